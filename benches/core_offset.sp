core_offset: the core alone with its holds from sources, trip point against threshold from a slow dc sweep, for mismatch runs while sizing
.include cells/slicer.spice

vdd vdd 0 {vdd}
.include benches/controls.inc

vpeak peak_source 0 dc 0.92
vbottom bottom_source 0 dc 0.88
rpeak peak_source vpk 100
rbottom bottom_source vbt 100
vin in_source 0 dc 0.9
rin in_source in 100

xcore vdd 0 ib_ti ib_cmp pd kick kick_b clr clr_b in vpk vbt thr thr dout core
xout dout 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
xload out 0 0 vdd vdd load sky130_fd_sc_hd__inv_2
cload out 0 20f

.control
dc vin 0.88 0.92 0.5m
let half = 0.5 * v(vdd)[0]
meas dc coarse find v(in) when v(dout)=$&half rise=1
let low = coarse - 0.001
let high = coarse + 0.001
dc vin $&low $&high 0.02m
let half = 0.5 * v(vdd)[0]
meas dc trip find v(in) when v(dout)=$&half rise=1
meas dc threshold find v(thr) when v(dout)=$&half rise=1
let comparator_mv = 1000 * (trip - threshold)
let tiamp_mv = 1000 * (threshold - 0.9)
echo "comparator_mv = $&comparator_mv"
echo "tiamp_mv = $&tiamp_mv"
.endc
.end
