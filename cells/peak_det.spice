.subckt peak_det VDD VSS PD PD_B CLR CLR_B IB IN FB HOLD

* bias
xb1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA diode, set by the bias cell
xb2 IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
xt tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four diode copies, 8 uA
xbl HOLD IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA bleed

* input steering, low during clear
xi1 IN CLR_B input VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes mid-rail at ss
xi2 IN CLR input VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes mid-rail at ss
xi3 input CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ota
x1 mirror input tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ gain near 40 with the load
x2 gate FB tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches x1
x3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ balance level 0.18 V above follower turn-on
x4 gate mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches x3
x5 mirror PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
x6 gate PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage

* follower and gate clamps
xs drain PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fully on at the attack current
xf drain gate HOLD VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 nA at 45 mV, 10 uA at the attack clamp
xcl drain HOLD gate VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rests gate 0.25 V below turn-on
xcu VSS HOLD gate gate sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds attack drive near 0.5 V

* hold
xr HOLD cap VSS sky130_fd_pr__res_high_po w=0.69 l=3 $ 2 kohm zero for phase margin
xc cap VSS sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 $ 2 pF
xd HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 $ 0.4 pF, soaks gate kicks ahead of the resistor

cw_hold HOLD VSS 20f $ wire load, est.
cw_in IN VSS 10f $ wire load, est.
cw_ib IB VSS 5f $ wire load, est.
cw_gate gate VSS 2f $ wire load, est.
.ends
