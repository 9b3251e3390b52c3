bursts: a 300 mV burst, then RST (seq 1), a short PD pulse (seq 2) or PD with IN at 0 V (seq 3), then a 40 mV burst
.include cells/slicer.spice
.include benches/stimuli/bursts.inc

.param seq = {sequence}
.param va1 = {seq == 3 ? 0 : 1.05} va0 = {seq == 3 ? 0 : 0.75}
.param vb1 = 0.92 vb0 = 0.88
.param pd_first = {seq == 3 ? vdd : 0}
.param pd_gap = {seq >= 2 ? vdd : 0}
.param rst_gap = {seq == 1 ? vdd : 0}

vdut vdd_dut 0 {vdd}
vaux vdd_aux 0 {vdd}
rin in_source in 100

* power-down and reset, inverted by the kit drivers; the second burst starts at 645 ns
vpd_drive pd_source 0 pwl(0 0 20n 0 21n {vdd-pd_first} 634n {vdd-pd_first} 635n {vdd-pd_gap} 644n {vdd-pd_gap} 645n {vdd})
vrst_drive rst_source 0 pwl(0 0 20n 0 21n {vdd} 619n {vdd} 620n {vdd-rst_gap} 644n {vdd-rst_gap} 645n {vdd})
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
save in out xs.thr xs.vpk xs.vbt
tran 0.2n 2100n
let thr = v(xs.thr)
let vpk = v(xs.vpk)
let vbt = v(xs.vbt)
wrdata bursts.txt in out thr vpk vbt
.endc
.end
