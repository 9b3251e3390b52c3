.subckt slicer VDD VSS IN PD RST OUT

* control gates
xpdb PD VSS VSS VDD VDD pd_b sky130_fd_sc_hd__inv_2 $ PD_B for the bias, the detectors and the ladder gate
xclr RST PD ready VSS VSS VDD VDD clr sky130_fd_sc_hd__or3b_2 $ CLR = RST or PD or not READY; _2 for the clear switches and 30 fF of wire
xclrb clr VSS VSS VDD VDD clr_b sky130_fd_sc_hd__inv_2 $ CLR_B, same drive as CLR
xladb clr pd_b VSS VSS VDD VDD ladder_b sky130_fd_sc_hd__nand2_1 $ ladder on only while CLR is high and PD low; one pfet gate to drive
xkick PD ready VSS VSS VDD VDD kick sky130_fd_sc_hd__nor2_1 $ TIAMP kick from PD release until READY; four switch gates
xkickb kick VSS VSS VDD VDD kick_b sky130_fd_sc_hd__inv_1 $ two gates

* blocks
xbias VDD VSS PD pd_b ready ib_pk ib_bt ib_ti ib_cmp bias
xpeak VDD VSS PD pd_b clr clr_b ib_pk IN vpk vpk peak_det
xbottom VDD VSS PD pd_b clr clr_b ib_bt IN vbt vbt bottom_det
xcore VDD VSS ib_ti ib_cmp PD kick kick_b clr clr_b IN vpk vbt thr thr dout core
xout dout VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_2 $ the output buffer that the specification names

* clear ladder
* 7:2:7 units put the taps at 7/16 and 9/16 of VDD (0.79 and 1.01 V at 1.8 V), low enough in impedance
* to clear a hold from either rail within a 25 ns RST; the bottom switch follows CLR alone, so that in power-down the
* ladder and both holds rest at VSS
XMLP ladder_top ladder_b VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=12 ad=20.88 as=22.62 pd=163.48 ps=179.16 $ 50 ohm, long against leakage in power-down
XR1 ladder_top ladder_1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, about 150 ohm
XR2 ladder_1 ladder_2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, as XR1
XR3 ladder_2 ladder_3 VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, as XR1
XR4 ladder_3 ladder_4 VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, as XR1
XR5 ladder_4 ladder_5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, as XR1
XR6 ladder_5 ladder_6 VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, as XR1
XR7 ladder_6 clear_high VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, as XR1
XR8 clear_high ladder_8 VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, as XR1
XR9 ladder_8 clear_low VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, as XR1
XR10 clear_low ladder_10 VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, as XR1
XR11 ladder_10 ladder_11 VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, as XR1
XR12 ladder_11 ladder_12 VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, as XR1
XR13 ladder_12 ladder_13 VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, as XR1
XR14 ladder_13 ladder_14 VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, as XR1
XR15 ladder_14 ladder_15 VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, as XR1
XR16 ladder_15 ladder_bottom VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ unit, as XR1
XMLN ladder_bottom clr VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 50 ohm, matches the top switch

* clear switches
* lvt so that they conduct at mid-rail at ss; each hold's switch is mostly the device whose charge at
* release pushes the hold further from the signal (the nfet for VPK, the pfet for VBT)
XMPKN vpk clr clear_low VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ clears the hold from a rail in 25 ns at ss
XMPKP vpk clr_b clear_low VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, for the upper levels at ff
XMBTN vbt clr clear_high VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, for the lower levels at ss
XMBTP vbt clr_b clear_high VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ clears the hold from a rail in 25 ns at ss

* wire loads, est.
cw_in IN VSS 40f $ to both detectors and the comparator
cw_vpk vpk VSS 25f $ hold to the TIAMP and the clear switch
cw_vbt vbt VSS 25f $ hold to the TIAMP and the clear switch
cw_clr clr VSS 30f $ to every block and both clear switches
cw_clr_b clr_b VSS 30f $ as CLR
cw_pd_b pd_b VSS 20f $ to the bias, the detectors and the ladder gate
cw_ready ready VSS 8f $ bias to the or3b and the nor2, short
cw_kick kick VSS 10f $ to the TIAMP's kick switches
cw_kick_b kick_b VSS 5f $ to the TIAMP's kick switch
cw_ib_pk ib_pk VSS 10f $ bias line to the peak detector
cw_ib_bt ib_bt VSS 10f $ bias line to the bottom detector
cw_ib_ti ib_ti VSS 10f $ bias line to the TIAMP
cw_ib_cmp ib_cmp VSS 10f $ bias line to the comparator
cw_dout dout VSS 5f $ comparator to buf_2, short
cw_clear_low clear_low VSS 10f $ ladder tap to the VPK switch
cw_clear_high clear_high VSS 10f $ ladder tap to the VBT switch
.ends
