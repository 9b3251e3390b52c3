.subckt slicer VDD VSS IN PD RST OUT

* control gates
xpdb PD VSS VSS VDD VDD pd_b sky130_fd_sc_hd__inv_2
xclr RST PD ready VSS VSS VDD VDD clr sky130_fd_sc_hd__or3b_2
xclrb clr VSS VSS VDD VDD clr_b sky130_fd_sc_hd__inv_2
xladb clr pd_b VSS VSS VDD VDD ladder_b sky130_fd_sc_hd__nand2_1
xlad ladder_b VSS VSS VDD VDD ladder sky130_fd_sc_hd__inv_1

* blocks
xbias VDD VSS PD pd_b ready ib_pk ib_bt ib_ti ib_cmp bias
xpeak VDD VSS PD pd_b clr clr_b ib_pk IN vpk vpk peak_det
xbottom VDD VSS PD pd_b clr clr_b ib_bt IN vbt vbt bottom_det
xcore VDD VSS ib_ti ib_cmp clr clr_b IN vpk vbt thr thr dout core
xout dout VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_2

* clear ladder
* 4:1:4 units put the taps at 4/9 and 5/9 of VDD (0.80 and 1.00 V at 1.8 V)
XMLP ladder_top ladder_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 % of the ladder
XR1 ladder_top ladder_1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.4 $ unit, about 1 kohm
XR2 ladder_1 ladder_2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.4
XR3 ladder_2 ladder_3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.4
XR4 ladder_3 clear_high VSS sky130_fd_pr__res_high_po w=1.41 l=3.4
XR5 clear_high clear_low VSS sky130_fd_pr__res_high_po w=1.41 l=3.4
XR6 clear_low ladder_6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.4
XR7 ladder_6 ladder_7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.4
XR8 ladder_7 ladder_8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.4
XR9 ladder_8 ladder_bottom VSS sky130_fd_pr__res_high_po w=1.41 l=3.4
XMLN ladder_bottom ladder VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 % of the ladder

* clear switches
* lvt so that they conduct at mid-rail at ss, small so that the charge they inject at release stays near 1 mV
XMPKN vpk clr clear_low VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ns with the ladder on 2 pF
XMPKP vpk clr_b clear_low VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lower level needs the pfet at ss
XMBTN vbt clr clear_high VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the peak side
XMBTP vbt clr_b clear_high VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the peak side

* wire loads, est.
cw_in IN VSS 40f $ to both detectors and the comparator
cw_vpk vpk VSS 25f
cw_vbt vbt VSS 25f
cw_clr clr VSS 30f
cw_clr_b clr_b VSS 30f
cw_pd_b pd_b VSS 20f
cw_ready ready VSS 5f
cw_ib_pk ib_pk VSS 10f
cw_ib_bt ib_bt VSS 10f
cw_ib_ti ib_ti VSS 10f
cw_ib_cmp ib_cmp VSS 10f
cw_dout dout VSS 5f
cw_clear_low clear_low VSS 10f
cw_clear_high clear_high VSS 10f
.ends
