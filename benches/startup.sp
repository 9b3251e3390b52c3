startup: VDD ramps from 0 in 10 us with PD and RST low and a 40 mV PRBS7 after it, then PD is pulsed and released
.include cells/slicer.spice
.include benches/stimuli/startup.inc

.param vone = 0.92 vzero = 0.88

vdut vdd_dut 0 pwl(0 0 10u {vdd})
vaux vdd_aux 0 {vdd}
rin in_source in 100

* PD pulse from 10.8 to 11.3 us, RST low
vpd_drive pd_source 0 pwl(0 {vdd} 10.8u {vdd} 10.801u 0 11.3u 0 11.301u {vdd})
rpd pd_source pd_drive 100
xpd pd_drive 0 0 vdd_aux vdd_aux pd sky130_fd_sc_hd__inv_2
xrst vdd_aux 0 0 vdd_aux vdd_aux rst sky130_fd_sc_hd__inv_2

xs vdd_dut 0 in pd rst out slicer
xload out 0 0 vdd_aux vdd_aux load sky130_fd_sc_hd__inv_2
cload out 0 20f

.control
set wr_vecnames
set wr_singlescale
save in out vdd_dut xs.ready xs.clr xs.ib_ti xs.ib_cmp
tran 0.5n 11.8u
let vdd = v(vdd_dut)
let ready = v(xs.ready)
let clr = v(xs.clr)
let ib_ti = v(xs.ib_ti)
let ib_cmp = v(xs.ib_cmp)
wrdata startup.txt in out vdd ready clr ib_ti ib_cmp
.endc
.end
