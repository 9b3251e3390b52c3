delay: the core, buf_2 and its load, holds tracking dc inputs; trip from a coarse and a fine dc sweep, then steps 10 mV past it from 30 mV on the other side
.include cells/slicer.spice

.param trip = 0.9

vdd vdd 0 {vdd}
.include benches/controls.inc

.param peak_level = 0.92 bottom_level = 0.88
.include benches/holds.inc
vin in_source 0 pwl(0 {trip-0.03} 20n {trip-0.03} 21n {trip+0.01} 60n {trip+0.01} 61n {trip+0.03} 100n {trip+0.03} 101n {trip-0.01} 140n {trip-0.01})
rin in_source in 100

xcore vdd 0 ib_ti ib_cmp pd kick kick_b clr clr_b in vpk vbt thr thr dout core
xout dout 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
xload out 0 0 vdd vdd load sky130_fd_sc_hd__inv_2
cload out 0 20f

.control
set wr_vecnames
set wr_singlescale
* every dc point needs gmin stepping, so the sweeps are short: 2 mV steps, then 0.1 mV steps within 2 mV of the trip
dc vin 0.86 0.94 2m
let half = 0.5 * v(vdd)[0]
meas dc coarse find v(in) when v(out)=$&half rise=1
let low = coarse - 0.002
let high = coarse + 0.002
dc vin $&low $&high 0.1m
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
