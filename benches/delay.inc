* the delay testbench around the core, shared by delay (the slicer's cells) and core_delay (the core alone): the core,
* buf_2 and its load, holds tracking dc inputs; trip from benches/trip.inc, then steps 10 mV past it from 30 mV on
* the other side, through 100 ohm with 1 ns edges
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
set trip_node = out
.include benches/trip.inc
let in = v(in)
let out = v(out)
wrdata delay_dc.txt in out
alterparam trip = $&level
reset
tran 0.01n 140n
wrdata delay.txt in out
.endc
