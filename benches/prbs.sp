prbs: the slicer slicing PRBS7 through 100 ohm, with a second core sweeping its own trip point
.include cells/slicer.spice
.include benches/stimuli/prbs.inc

.param sw = {swing} pol = {polarity}
.param vone = {0.9 + pol*sw/2} vzero = {0.9 - pol*sw/2}

* supplies
vdut vdd_dut 0 {vdd}
vaux vdd_aux 0 {vdd}

* input
rin in_source in 100

* power-down and reset, released at 20 ns
vcontrol control_source 0 pwl(0 0 20n 0 21n {vdd})
rcontrol control_source control 100
xpd control 0 0 vdd_aux vdd_aux pd sky130_fd_sc_hd__inv_2
xrst control 0 0 vdd_aux vdd_aux rst sky130_fd_sc_hd__inv_2

* device under test
xs vdd_dut 0 in pd rst out slicer
xload out 0 0 vdd_aux vdd_aux load sky130_fd_sc_hd__inv_2
cload out 0 20f

* trip point of a second core, its holds tracking dc inputs at this swing's peak and bottom
vtrip_peak trip_peak_source 0 {0.9 + sw/2}
vtrip_bottom trip_bottom_source 0 {0.9 - sw/2}
rtrip_peak trip_peak_source trip_peak_in 100
rtrip_bottom trip_bottom_source trip_bottom_in 100
vtrip trip_source 0 pwl(0 0.86 100n 0.86 700n 0.94 1300n 0.86)

* the core starts as in the slicer, with CLR and the TIAMP kick held for its first 80 ns, so that its
* operating point does not depend on how ngspice reached it
vtrip_clear trip_clear_source 0 pwl(0 0 80n 0 81n {vdd})
rtrip_clear trip_clear_source trip_clear_drive 100
xtrip_clr trip_clear_drive 0 0 vdd_aux vdd_aux trip_clr sky130_fd_sc_hd__inv_2
xtrip_clr_b trip_clr 0 0 vdd_aux vdd_aux trip_clr_b sky130_fd_sc_hd__inv_2
rtrip trip_source trip_in 100
xtrip_bias vdd_aux 0 0 vdd_aux trip_ready trip_ib_pk trip_ib_bt trip_ib_ti trip_ib_cmp bias
xtrip_peak vdd_aux 0 0 vdd_aux 0 vdd_aux trip_ib_pk trip_peak_in trip_vpk trip_vpk peak_det
xtrip_bottom vdd_aux 0 0 vdd_aux 0 vdd_aux trip_ib_bt trip_bottom_in trip_vbt trip_vbt bottom_det
xtrip_core vdd_aux 0 trip_ib_ti trip_ib_cmp 0 trip_clr trip_clr_b trip_clr trip_clr_b trip_in trip_vpk trip_vbt trip_thr trip_thr trip_dout core
xtrip_buf trip_dout 0 0 vdd_aux vdd_aux trip_out sky130_fd_sc_hd__buf_2
xtrip_load trip_out 0 0 vdd_aux vdd_aux trip_load sky130_fd_sc_hd__inv_2

.control
set wr_vecnames
set wr_singlescale
save in out xs.thr xs.vpk xs.vbt vdut#branch trip_in trip_thr trip_out
tran 0.2n 1470n
let thr = v(xs.thr)
let vpk = v(xs.vpk)
let vbt = v(xs.vbt)
let idd = -i(vdut)
wrdata prbs.txt in out thr vpk vbt idd trip_in trip_thr trip_out
.endc
.end
