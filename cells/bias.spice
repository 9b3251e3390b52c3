.subckt bias VDD VSS PD PD_B READY IB_PK IB_BT IB_TI IB_CMP

* beta multiplier
XM1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ 2 uA a finger, moderate inversion
XM2 pgate ngate degen VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38 $ k = 4 against xm1
XR1 degen VSS VSS sky130_fd_pr__res_high_po w=1.41 l=31 $ 10 uA a branch at tt
XM3 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ 2 uA a finger, short for start-up speed
XM4 ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ matches xm3

* output mirror
* xm5 and xm10 are kept at l=4 against l=1 in xm1 on purpose. Their share of the
* core current is a quarter higher at ss (-40 C) and an eighth lower at ff (85 C),
* which halves the corner spread of every output.
XM5 pout ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=4 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 4 uA, long for drift and compliance
XM6 pout pout VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 2 uA a finger

* outputs
XM7 IB_PK pout VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger, 2 uA
XM8 IB_TI pout VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five fingers, 10 uA
XM9 IB_CMP pout VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 $ ten fingers, 20 uA, so the comparator's line settles in time at ss 85 C
XM10 IB_BT ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ half of xm5, 2 uA

* start-up
* kick rests high in power-down, where xm14 cuts the path of xm13. On release
* xm13 pulls pgate down until ngate comes up and xm12 takes kick low.
XM11 kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 0.4 to 1.1 uA
XM12 kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 0.8 of xm1, outruns xm11 early
XM13 pgate kick pull VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick of about twice the bias
XM14 pull PD_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drop under xm13

* power-down
XM15 pgate PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears pgate in a few ns
XM16 pout PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears pout in a few ns
XM17 ngate PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears ngate in a few ns

* ready delay
* ramp is charged from pout, so that the delay counts from the output currents and
* not from the core: at ff with VDD at 1.62 V the outputs lag the core by 20 ns, and
* a ramp charged from pgate let READY rise before IB_TI was up, which left the TIAMP's
* start-up kick no time. ramp_b falls once ramp is about one pfet threshold below VDD.
* That trip is low where the charging current is low (ss) and high where it is high
* (ff), which holds READY at 54 to 73 ns after PD, 25 ns or more after the outputs.
* Without bias current xm21 cannot pull ramp_b down.
XM18 ramp pout VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of the output mirror, 2 uA
XC1 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ 58 fF, trip 25 ns or more after the outputs
XM19 ramp PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
XM20 ramp_b ramp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips a threshold below VDD, holds ramp_b at low supply
XM21 ramp_b ngate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ some 0.4 uA, none without bias
XM22 READY ramp_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, keeps READY low at low supply
XM23 READY ramp_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives an or3b input and wire

* wire loads
cw_pgate pgate VSS 10f $ wire load, est.
cw_pout pout VSS 20f $ wire load, est.
cw_ngate ngate VSS 10f $ wire load, est.
cw_ib_pk IB_PK VSS 15f $ wire load, est.
cw_ib_bt IB_BT VSS 15f $ wire load, est.
cw_ib_ti IB_TI VSS 15f $ wire load, est.
cw_ib_cmp IB_CMP VSS 15f $ wire load, est.
cw_ready READY VSS 5f $ wire load, est.
.ends
