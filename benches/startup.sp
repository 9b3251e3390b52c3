startup: VDD ramps from 0 in 10 us with PD and RST low and a 40 mV PRBS7 follows; then a 25 ns RST, then PD is pulsed and released with IN at rest
.include cells/slicer.spice
.include benches/stimuli/startup.inc

.param vone = 0.92 vzero = 0.88

vdut vdd_dut 0 pwl(0 0 10u {vdd})
vaux vdd_aux 0 {vdd}
rin in_source in 100

* RST from 10.8 to 10.825 us, as the datasheet asks once VDD is in range; PD from 11.6 to 12.1 us
vpd_drive pd_source 0 pwl(0 {vdd} 11.6u {vdd} 11.601u 0 12.1u 0 12.101u {vdd})
vrst_drive rst_source 0 pwl(0 {vdd} 10.8u {vdd} 10.801u 0 10.824u 0 10.825u {vdd})
rpd pd_source pd_drive 100
rrst rst_source rst_drive 100
xpd pd_drive 0 0 vdd_aux vdd_aux pd sky130_fd_sc_hd__inv_2
xrst rst_drive 0 0 vdd_aux vdd_aux rst sky130_fd_sc_hd__inv_2

xs vdd_dut 0 in pd rst out slicer
xload out 0 0 vdd_aux vdd_aux load sky130_fd_sc_hd__inv_2
cload out 0 20f

.control
set wr_vecnames
set wr_singlescale
save in out vdd_dut xs.ready xs.clr xs.ib_ti xs.ib_cmp xs.vpk xs.vbt xs.thr
tran 0.5n 12.6u
let vdd = v(vdd_dut)
let ready = v(xs.ready)
let clr = v(xs.clr)
let ib_ti = v(xs.ib_ti)
let ib_cmp = v(xs.ib_cmp)
let vpk = v(xs.vpk)
let vbt = v(xs.vbt)
let thr = v(xs.thr)
wrdata startup.txt in out vdd ready clr ib_ti ib_cmp vpk vbt thr
.endc
.end
