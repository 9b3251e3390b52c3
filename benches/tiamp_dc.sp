tiamp_dc: the core with its holds tracking the peak and bottom of a 300 mV swing, split-tail currents of both pairs
.include cells/slicer.spice

vdd vdd 0 {vdd}
.include benches/controls.inc

.param peak_level = 1.05 bottom_level = 0.75
.include benches/holds.inc
vin in_source 0 dc 0.9
rin in_source in 100

xcore vdd 0 ib_ti ib_cmp pd kick kick_b clr clr_b in vpk vbt thr thr dout core
xout dout 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
xload out 0 0 vdd vdd load sky130_fd_sc_hd__inv_2
cload out 0 20f

.control
set wr_vecnames
set wr_singlescale
op
let thr = v(thr)
let peak = v(vpk)
let bottom = v(vbt)
let tail_a1 = @m.xcore.xtiamp.xm12.msky130_fd_pr__nfet_01v8[id]
let tail_a2 = @m.xcore.xtiamp.xm13.msky130_fd_pr__nfet_01v8[id]
let tail_b1 = @m.xcore.xtiamp.xm16.msky130_fd_pr__nfet_01v8[id]
let tail_b2 = @m.xcore.xtiamp.xm17.msky130_fd_pr__nfet_01v8[id]
wrdata tiamp_dc.txt thr peak bottom tail_a1 tail_a2 tail_b1 tail_b2
.endc
.end
