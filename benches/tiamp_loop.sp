tiamp_loop: the TIAMP loop broken at FB of the core, blocks wired as in the slicer
.include cells/slicer.spice

vdd vdd 0 {vdd}

* static controls from kit drivers: PD and CLR low
xpd vdd 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2
xpdb pd 0 0 vdd vdd pd_b sky130_fd_sc_hd__inv_2
xclr vdd 0 0 vdd vdd clr sky130_fd_sc_hd__inv_2
xclrb clr 0 0 vdd vdd clr_b sky130_fd_sc_hd__inv_2

* each detector gets its own dc input, so that the holds sit at the swing's peak and bottom
vpeak peak_source 0 dc 0.92
vbottom bottom_source 0 dc 0.88
vin in_source 0 dc 0.9
rpeak peak_source peak_in 100
rbottom bottom_source bottom_in 100
rin in_source in 100

xbias vdd 0 pd pd_b ready ib_pk ib_bt ib_ti ib_cmp bias
xpeak vdd 0 pd pd_b clr clr_b ib_pk peak_in vpk vpk peak_det
xbottom vdd 0 pd pd_b clr clr_b ib_bt bottom_in vbt vbt bottom_det
xcore vdd 0 ib_ti ib_cmp clr clr_b in vpk vbt fb thr dout core
xout dout 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
xload out 0 0 vdd vdd load sky130_fd_sc_hd__inv_2
cload out 0 20f

* loop break
vinj fb thr dc 0 ac 0
iinj 0 thr dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
foreach swing 40 300
  if $swing = 40
    alter vpeak dc = 0.92
    alter vbottom dc = 0.88
  else
    alter vpeak dc = 1.05
    alter vbottom dc = 0.75
  end
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 10 10g
  let p = v(fb)
  let q = v(thr)
  wrdata swing{$swing}_v.txt p q
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 10 10g
  let current = i(vinj)
  wrdata swing{$swing}_i.txt current
end
.endc
.end
