delay: the core, buf_2 and its load, holds tracking dc inputs; trip from a slow dc sweep, then steps 10 mV past it from 30 mV on the other side
.include cells/slicer.spice

.param trip = 0.9

vdd vdd 0 {vdd}
xpd vdd 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2
xpdb pd 0 0 vdd vdd pd_b sky130_fd_sc_hd__inv_2
xclr vdd 0 0 vdd vdd clr sky130_fd_sc_hd__inv_2
xclrb clr 0 0 vdd vdd clr_b sky130_fd_sc_hd__inv_2

* each detector tracks its own dc input, so that the holds sit at the swing's peak and bottom
vpeak peak_source 0 dc 0.92
vbottom bottom_source 0 dc 0.88
rpeak peak_source peak_in 100
rbottom bottom_source bottom_in 100
vin in_source 0 pwl(0 {trip-0.03} 20n {trip-0.03} 21n {trip+0.01} 60n {trip+0.01} 61n {trip+0.03} 100n {trip+0.03} 101n {trip-0.01} 140n {trip-0.01})
rin in_source in 100

xbias vdd 0 pd pd_b ready ib_pk ib_bt ib_ti ib_cmp bias
xpeak vdd 0 pd pd_b clr clr_b ib_pk peak_in vpk vpk peak_det
xbottom vdd 0 pd pd_b clr clr_b ib_bt bottom_in vbt vbt bottom_det
xcore vdd 0 ib_ti ib_cmp clr clr_b in vpk vbt thr thr dout core
xout dout 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
xload out 0 0 vdd vdd load sky130_fd_sc_hd__inv_2
cload out 0 20f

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
