tiamp_loop: the TIAMP loop broken at FB of the core, blocks wired as in the slicer
.include cells/slicer.spice

vdd vdd 0 {vdd}
.include benches/controls.inc

.param peak_level = 0.92 bottom_level = 0.88
.include benches/holds.inc
vin in_source 0 dc 0.9
rin in_source in 100

xcore vdd 0 ib_ti ib_cmp pd kick kick_b clr clr_b in vpk vbt fb thr dout core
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
