reset: the slicer released from power-down with RST held, IN at the common mode and at 0 V
.include cells/slicer.spice

vdut vdd_dut 0 {vdd}
vaux vdd_aux 0 {vdd}
vin in_source 0 dc 0.9
rin in_source in 100

* PD falls at 20 ns, RST stays high
vpd_drive pd_source 0 pwl(0 0 20n 0 21n {vdd})
rpd pd_source pd_drive 100
xpd pd_drive 0 0 vdd_aux vdd_aux pd sky130_fd_sc_hd__inv_2
xrst 0 0 0 vdd_aux vdd_aux rst sky130_fd_sc_hd__inv_2

xs vdd_dut 0 in pd rst out slicer
xload out 0 0 vdd_aux vdd_aux load sky130_fd_sc_hd__inv_2
cload out 0 20f

.control
set wr_vecnames
set wr_singlescale
save vdut#branch vin#branch xs.vbt xs.vpk
tran 0.2n 1u
let idd = -i(vdut)
let iin = -i(vin)
let vbt = v(xs.vbt)
let vpk = v(xs.vpk)
wrdata reset_common.txt idd iin vpk vbt
alter vin dc = 0
tran 0.2n 1u
let idd = -i(vdut)
let iin = -i(vin)
let vbt = v(xs.vbt)
let vpk = v(xs.vpk)
wrdata reset_zero.txt idd iin vpk vbt
.endc
.end
