det_loop: each detector's loop broken at FB while it tracks a dc input, follower current swept from the bleed to the attack current
.include cells/slicer.spice

vdd vdd 0 {vdd}
.include benches/controls.inc

* the peak and the bottom of a 40 mV swing
vpeak peak_source 0 dc 0.92
vbottom bottom_source 0 dc 0.88
vin in_source 0 dc 0.9
rpeak peak_source peak_in 100
rbottom bottom_source bottom_in 100
rin in_source in 100

xpeak vdd 0 pd pd_b clr clr_b ib_pk peak_in peak_fb vpk peak_det
xbottom vdd 0 pd pd_b clr clr_b ib_bt bottom_in bottom_fb vbt bottom_det
xcore vdd 0 ib_ti ib_cmp pd kick kick_b clr clr_b in vpk vbt thr thr dout core
xout dout 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
xload out 0 0 vdd vdd load sky130_fd_sc_hd__inv_2
cload out 0 20f

* extra follower current on each hold
ipeak vpk 0 dc 0
ibottom 0 vbt dc 0

* loop breaks
vpeak_inj peak_fb vpk dc 0 ac 0
ipeak_inj 0 vpk dc 0 ac 0
vbottom_inj bottom_fb vbt dc 0 ac 0
ibottom_inj 0 vbt dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
op
let tail_vsd = v(vdd) - v(xbottom.tail)
echo "tail_vsd_v = $&tail_vsd"

foreach extra 0 50n 150n 500n 1.5u 5u 10u
  alter ipeak dc = $extra
  alter ibottom dc = $extra

  alter vpeak_inj ac = 1
  ac dec 40 10 10g
  let p = v(peak_fb)
  let q = v(vpk)
  wrdata peak_{$extra}_v.txt p q
  alter vpeak_inj ac = 0
  alter ipeak_inj ac = 1
  ac dec 40 10 10g
  let current = i(vpeak_inj)
  wrdata peak_{$extra}_i.txt current
  alter ipeak_inj ac = 0

  alter vbottom_inj ac = 1
  ac dec 40 10 10g
  let p = v(bottom_fb)
  let q = v(vbt)
  wrdata bottom_{$extra}_v.txt p q
  alter vbottom_inj ac = 0
  alter ibottom_inj ac = 1
  ac dec 40 10 10g
  let current = i(vbottom_inj)
  wrdata bottom_{$extra}_i.txt current
  alter ibottom_inj ac = 0
end
.endc
.end
