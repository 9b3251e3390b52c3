pd: supply current of the slicer held in power-down, IN at the common mode and at 0 V
.include cells/slicer.spice

vdut vdd_dut 0 {vdd}
vaux vdd_aux 0 {vdd}
vin in_source 0 dc 0.9
rin in_source in 100

* PD high and RST low from the start
xpd 0 0 0 vdd_aux vdd_aux pd sky130_fd_sc_hd__inv_2
xrst vdd_aux 0 0 vdd_aux vdd_aux rst sky130_fd_sc_hd__inv_2

xs vdd_dut 0 in pd rst out slicer
xload out 0 0 vdd_aux vdd_aux load sky130_fd_sc_hd__inv_2
cload out 0 20f

.control
set wr_vecnames
set wr_singlescale
save vdut#branch
tran 1n 1u
let idd = -i(vdut)
wrdata pd_common.txt idd
alter vin dc = 0
tran 1n 1u
let idd = -i(vdut)
wrdata pd_zero.txt idd
.endc
.end
