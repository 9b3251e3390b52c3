.subckt peak_det VDD VSS PD PD_B CLR CLR_B IB IN FB HOLD

* bias
xb1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA diode, set by the bias cell
xb2 IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
xt tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ five diode copies, 10 uA
xbl HOLD IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA bleed
xpn pbias IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two diode copies, 4 uA for start-up speed
xpd pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA/um, short for start-up speed
xpu pbias PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage

* input steering, low during clear
xi1 IN CLR_B input VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes mid-rail at ss
xi2 IN CLR input VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes mid-rail at ss
xi3 input CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ota
x1 mirror input tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 0.5 uA/um
x2 gate FB tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches x1
x3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ balance level, shift at ff matches the bottom's
x4 gate mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches x3
x5 mirror PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
x6 gate PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage

* follower and attack limit
xs drain pbias VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 20 uA attack limit, above 10 uA at ss, off in power-down
xf drain gate HOLD VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.9 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 nA to 13 uA within 0.3 V
xcu VSS top gate gate sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ stops the gate past the attack drive, under 30 nA at the hold level at ff
xtn VDD HOLD top VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 0.05 uA/um, one native drop
xtk top IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 uA, recovers top from gate kicks

* rest clamp
* the pfet shift above HOLD moves with corner like the sum of the follower's and the
* clamp's native gate drives, which a native reference cannot copy without current from HOLD
xsh VSS HOLD shift shift sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.2 uA/um, tracks the natives, small load on HOLD
xsrc shift pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA
xr1 shift rest VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ 140 kohm, 0.28 V down at 2 uA
xsk rest IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode copy, 2 uA
xcl drain rest gate VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.9 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xf, rests gate below turn-on by the drop on xr1

* hold
xr HOLD cap VSS sky130_fd_pr__res_high_po w=0.69 l=3 $ 2 kohm zero for phase margin, 4 ns with the hold
xc cap VSS sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 $ 2 pF
xd HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 $ 0.4 pF, soaks gate kicks ahead of the resistor

cw_hold HOLD VSS 20f $ wire load, est.
cw_in IN VSS 10f $ wire load, est.
cw_ib IB VSS 5f $ wire load, est.
cw_gate gate VSS 2f $ wire load, est.
cw_rest rest VSS 5f $ wire load, est.
.ends
