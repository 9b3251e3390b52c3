tiamp_dc: the TIAMP and comparator schematics with the holds at the peak and bottom of a 300 mV swing, split-tail currents of both pairs
.include cells/slicer.spice
.include cells/tiamp.spice
.include cells/comparator.spice

vdd vdd 0 {vdd}
.include benches/controls.inc

.param peak_level = 1.05 bottom_level = 0.75
.include benches/holds.inc
vin in_source 0 dc 0.9
rin in_source in 100

* the cells of the core as schematics, since the extracted core keeps no device names to read currents from
xtiamp vdd 0 ib_ti pd kick kick_b in vpk vbt thr thr tiamp
xcomparator vdd 0 ib_cmp pd clr clr_b in thr dout comparator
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
let tail_a1 = @m.xtiamp.xm12.msky130_fd_pr__nfet_01v8[id]
let tail_a2 = @m.xtiamp.xm13.msky130_fd_pr__nfet_01v8[id]
let tail_b1 = @m.xtiamp.xm16.msky130_fd_pr__nfet_01v8[id]
let tail_b2 = @m.xtiamp.xm17.msky130_fd_pr__nfet_01v8[id]
wrdata tiamp_dc.txt thr peak bottom tail_a1 tail_a2 tail_b1 tail_b2
.endc
.end
