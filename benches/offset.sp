offset: the slicer acquires on PRBS7, then a slow triangle crosses its threshold
.include cells/slicer.spice
.include benches/stimuli/offset.inc

.param sw = {swing}
.param vone = {0.9 + sw/2} vzero = {0.9 - sw/2}
* the triangle spans the whole eye, so that any slicing level that still slices is found
.param vlow = {0.9 - sw/2} vhigh = {0.9 + sw/2}

vdut vdd_dut 0 {vdd}
vaux vdd_aux 0 {vdd}
rin in_source in 100

* power-down and reset, released at 20 ns
vcontrol control_source 0 pwl(0 0 20n 0 21n {vdd})
rcontrol control_source control 100
xpd control 0 0 vdd_aux vdd_aux pd sky130_fd_sc_hd__inv_2
xrst control 0 0 vdd_aux vdd_aux rst sky130_fd_sc_hd__inv_2

xs vdd_dut 0 in pd rst out slicer
xload out 0 0 vdd_aux vdd_aux load sky130_fd_sc_hd__inv_2
cload out 0 20f

.control
set wr_vecnames
set wr_singlescale
save in out xs.thr xs.vpk xs.vbt
tran 0.2n 960n
let thr = v(xs.thr)
let vpk = v(xs.vpk)
let vbt = v(xs.vbt)
wrdata offset.txt in out thr vpk vbt
.endc
.end
