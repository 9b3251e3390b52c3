.subckt bottom_det VDD VSS PD PD_B CLR CLR_B IB IN FB HOLD

* bias
xb1 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA diode, set by the bias cell
xb2 IB PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
xt tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ six diode copies, 12 uA
xbl HOLD IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 nA bleed
xn1 nbias IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode copy, 2 uA
xn2 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA/um
xn3 nbias PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
xq1 qbias IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a diode copy, 1 uA
xq2 qbias qbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 0.2 uA each
xq3 qbias PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage

* input steering, high during clear
xi1 IN CLR_B input VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes mid-rail at ss
xi2 IN CLR input VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, low leakage while input is high
xi3 input CLR_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage

* ota
* the pair's wells are on VDD, not on the tail: the body effect lifts the tail by about
* 0.2 V at ff, which keeps x2 saturated below the follower gate, and by only 0.03 V at ss
x1 mirror input tail VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.8 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ 0.06 uA/um for tail headroom at ss, L for gain at ff
x2 gate FB tail VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.8 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ matches x1, its kick at release stays above VBT
x3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=1 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ balance level between the ss and ff gate levels
x4 gate mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=1 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ matches x3
x5 mirror PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage

* follower and attack limit
xs drain nbias VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=1 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16 $ 13 uA attack limit, off in power-down
xf drain gate HOLD well sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA at 0.6 V at ss, gate above 0.1 V for VBT 0.75 V
xca VDD near gate VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bounds the gate swing below HOLD

* follower well
* the well follows IN while the detector tracks, for headroom at ss, and is moved onto HOLD while CLR is
* high, so that IN held low during a clear cannot forward-bias the source junction against the ladder
xw1 IN CLR_B well VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes IN near its low levels
xw2 IN CLR well VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes IN near its high levels
xw3 HOLD CLR_B well VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the well is a few fF

* rest clamp
* six natives in weak inversion fall below HOLD by about what the lvt follower needs at the
* bleed, so the clamp follows the pfet over corners without current from HOLD. The sixth stage
* makes the rest shallower at ss and deeper at ff, which matches the bottom's shift to the peak's.
xp1 chain PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ chain supply, off in power-down
xc1 chain HOLD near VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 nA/um
xc2 chain near middle VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 nA/um
xc3 chain middle lower VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 nA/um
xc4 chain lower deep VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 nA/um
xc5 chain deep fifth VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 nA/um
xc7 chain fifth far VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 nA/um
xk1 near qbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit finger, 0.2 uA
xk2 middle qbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit finger, 0.2 uA
xk3 lower qbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit finger, 0.2 uA
xk4 deep qbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit finger, 0.2 uA
xk5 fifth qbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit finger, 0.2 uA
xk7 far qbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit finger, 0.2 uA
xc6 VDD far copy VSS sky130_fd_pr__nfet_03v3_nvt w=3.5 l=0.9 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ absorbs the ota current at rest, width sets the rest depth
xk6 copy nbias VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 16 uA, above the tail
xcr gate gate copy VSS sky130_fd_pr__nfet_03v3_nvt w=0.5 l=0.9 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ rests gate 0.06 V (ss) to 0.18 V (ff) past turn-off

* start the chain from below, where the natives pull up fast
xp2 near PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp3 middle PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp4 lower PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp5 deep PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp6 fifth PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp7 far PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* hold
xr HOLD cap VSS sky130_fd_pr__res_high_po w=0.69 l=3 $ 2 kohm zero for phase margin, 4 ns with the hold
xc cap VSS sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 $ 2 pF
xd HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 $ 0.4 pF, soaks gate kicks ahead of the resistor

cw_hold HOLD VSS 20f $ wire load, est.
cw_in IN VSS 10f $ wire load, est.
cw_ib IB VSS 5f $ wire load, est.
cw_gate gate VSS 2f $ wire load, est.
cw_copy copy VSS 5f $ wire load, est.
cw_well well VSS 5f $ wire load, est.
.ends
