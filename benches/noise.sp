noise: the core at its trip point, TIAMP in closed loop, holds from sources 20 mV either side of the common mode
.include cells/slicer.spice

vdd vdd 0 {vdd}
xpd vdd 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2
xpdb pd 0 0 vdd vdd pd_b sky130_fd_sc_hd__inv_2
xclr vdd 0 0 vdd vdd clr sky130_fd_sc_hd__inv_2
xclrb clr 0 0 vdd vdd clr_b sky130_fd_sc_hd__inv_2

vpeak vpk 0 dc 0.92
vbottom vbt 0 dc 0.88
vin in_source 0 dc 0.9 ac 1
rin in_source in 100

xbias vdd 0 pd pd_b ready ib_pk ib_bt ib_ti ib_cmp bias
xcore vdd 0 ib_ti ib_cmp clr clr_b in vpk vbt thr thr dout core
xout dout 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
xload out 0 0 vdd vdd load sky130_fd_sc_hd__inv_2
cload out 0 20f
xpeak_load ib_pk ib_pk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbottom_load ib_bt ib_bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set wr_vecnames
set wr_singlescale
dc vin 0.87 0.93 0.2m
let half = 0.5 * v(vdd)[0]
meas dc trip find v(in) when v(dout)=$&half rise=1
alter vin dc = $&trip
noise v(xcore.xcomparator.pre_p, xcore.xcomparator.pre_n) vin dec 20 1k 500meg
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
