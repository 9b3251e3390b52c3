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

* trip point of a second core, at this swing's hold levels
vtrip_peak trip_vpk 0 {0.9 + sw/2}
vtrip_bottom trip_vbt 0 {0.9 - sw/2}
vtrip trip_source 0 pwl(0 0.885 100n 0.885 700n 0.915 1300n 0.885)
rtrip trip_source trip_in 100
xtrip_bias vdd_aux 0 0 vdd_aux trip_ready trip_ib_pk trip_ib_bt trip_ib_ti trip_ib_cmp bias
xtrip_core vdd_aux 0 trip_ib_ti trip_ib_cmp 0 vdd_aux trip_in trip_vpk trip_vbt trip_thr trip_thr trip_dout core
xtrip_buf trip_dout 0 0 vdd_aux vdd_aux trip_out sky130_fd_sc_hd__buf_2
xtrip_peak_load trip_ib_pk trip_ib_pk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrip_bottom_load trip_ib_bt trip_ib_bt vdd_aux vdd_aux sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
