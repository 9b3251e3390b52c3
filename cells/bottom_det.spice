.subckt bottom_det VDD VSS PD PD_B CLR CLR_B IB IN FB HOLD

* bias
xb1 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA diode, set by the bias cell
xb2 IB PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
xt tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ three diode copies, 6 uA
xbl HOLD IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA bleed
xn1 sink IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode copy, 2 uA
xn2 sink sink VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA per um
xn3 sink PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage

* input steering, high during clear
xi1 IN CLR_B input VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes mid-rail at ss
xi2 IN CLR input VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, low leakage while input is high
xi3 input CLR_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage

* ota
x1 mirror input tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 0.075 uA/um, tail headroom at ss
x2 gate FB tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches x1
x3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balance level 0.1 V below follower turn-on
x4 gate mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches x3
x5 mirror PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage

* follower and gate clamps
xs drain PD_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fully on at the attack current
xf drain gate HOLD IN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 nA at 0.11 V, well on IN
xca VDD HOLD gate VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds attack drive near 0.6 V
xny VDD HOLD copy VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of HOLD, 0.6 V down
xsk copy sink VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four diode copies, 8 uA, above the tail
xcr gate gate copy VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rests gate 0.17 V past turn-on

* hold
xr HOLD cap VSS sky130_fd_pr__res_high_po w=0.69 l=3 $ 2 kohm zero for phase margin
xc cap VSS sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 $ 2 pF
xd HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 $ 0.4 pF, soaks gate kicks ahead of the resistor

cw_hold HOLD VSS 20f $ wire load, est.
cw_in IN VSS 10f $ wire load, est.
cw_ib IB VSS 5f $ wire load, est.
cw_gate gate VSS 2f $ wire load, est.
.ends
