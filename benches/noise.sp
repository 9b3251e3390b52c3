noise: the core at its trip point, TIAMP in closed loop, holds tracking dc inputs 20 mV either side of the common mode
.include cells/slicer.spice

vdd vdd 0 {vdd}
.include benches/controls.inc

.param peak_level = 0.92 bottom_level = 0.88
.include benches/holds.inc
vin in_source 0 dc 0.9 ac 1
rin in_source in 100

xcore vdd 0 ib_ti ib_cmp pd kick kick_b clr clr_b in vpk vbt thr thr dout core
xout dout 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
xload out 0 0 vdd vdd load sky130_fd_sc_hd__inv_2
cload out 0 20f

.control
set wr_vecnames
set wr_singlescale
set trip_node = dout
.include benches/trip.inc
alter vin dc = $&level
noise v(xcore.xcomparator.pre_p, xcore.xcomparator.pre_n) vin dec 20 1k 500meg
* the spectrum is the plot before the integrated noise, whatever the plots are numbered
setplot previous
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
