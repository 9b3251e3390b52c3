delay: the core, buf_2 and its load; trip from a slow dc sweep, then steps 10 mV past it from 30 mV on the other side
.include cells/slicer.spice

.param trip = 0.9

vdd vdd 0 {vdd}
xpd vdd 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2
xpdb pd 0 0 vdd vdd pd_b sky130_fd_sc_hd__inv_2
xclr vdd 0 0 vdd vdd clr sky130_fd_sc_hd__inv_2
xclrb clr 0 0 vdd vdd clr_b sky130_fd_sc_hd__inv_2

vpeak vpk 0 dc 0.92
vbottom vbt 0 dc 0.88
vin in_source 0 pwl(0 {trip-0.03} 20n {trip-0.03} 21n {trip+0.01} 60n {trip+0.01} 61n {trip+0.03} 100n {trip+0.03} 101n {trip-0.01} 140n {trip-0.01})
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
dc vin 0.86 0.94 0.1m
let in = v(in)
let out = v(out)
wrdata delay_dc.txt in out
let half = 0.5 * v(vdd)[0]
meas dc level find v(in) when v(out)=$&half rise=1
alterparam trip = $&level
reset
tran 0.01n 140n
wrdata delay.txt in out
.endc
.end
