* static controls from kit drivers: PD, CLR and the TIAMP kick low
xpd vdd 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2
xpdb pd 0 0 vdd vdd pd_b sky130_fd_sc_hd__inv_2
xclr vdd 0 0 vdd vdd clr sky130_fd_sc_hd__inv_2
xclrb clr 0 0 vdd vdd clr_b sky130_fd_sc_hd__inv_2
xkick vdd 0 0 vdd vdd kick sky130_fd_sc_hd__inv_1
xkickb kick 0 0 vdd vdd kick_b sky130_fd_sc_hd__inv_1
xbias vdd 0 pd pd_b ready ib_pk ib_bt ib_ti ib_cmp bias
