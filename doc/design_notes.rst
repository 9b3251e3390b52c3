Design notes
============

Each entry is a failure met while the slicer was designed, with its cause and the fix now in the
cell. Figures are from the schematic: from ``signoff sim`` at the corner named or, where an entry says
so, from ngspice on copies of a signoff run's netlists with one cell changed. They describe the cut of
the day and are not the figures of the run that the README's results table names.

Bias cell
---------

Headroom of the beta multiplier at ss
   With pfets of W/L = 1 the pfet gates needed 1.25 V of drive at tt, which left about 0.2 V for the
   resistor-side nfet at 1.62 V. The pfets are now W/L = 2 (five fingers of 1 um at L = 0.5).

Slow start-up (53 ns at tt, 75 ns at ss)
   The start-up node charged from zero after power-down through a weak pull-up, and the core settled
   with a 25 to 35 ns time constant because its gates were large for 4 uA. The start-up node is now
   kept charged in power-down, and the core runs at 10 uA a branch with pfets of L = 0.5 and nfets
   of L = 1.

Start-up kick that depended on VDD
   A kick from the pfet gate line to the nfet gate line could only pull the pfet line down to the nfet
   line's level. It stalled at ss (0.46 V needed, 0.75 V reached) and overshot by 49 % at ff. The kick
   now pulls the pfet gate line to VSS.

Kick into the nfet gate line
   Injecting into the nfet gate line, released by a sense on the pfet mirror, was slow at ss, and at ff
   the sense node never fully released, which added 11 % to every current. It was dropped.

Overshoot from a strong kick
   A kick device of L = 1 overshot 3.8 times at ss. The overshoot charged the READY capacitor, so READY
   rose at 14 ns, before a clear could finish. The kick is now L = 2 (about twice the bias current) and
   is released by a mirror at 0.8 of the core diode.

READY delay spread
   READY taken from a plain inverter on the timing capacitor tracked the current spread of the corners
   (26.6 ns at ff, 122 ns at ss). The comparator now trips about one pfet threshold below VDD, which is
   low where the charging current is low, and READY lands at 35 to 47 ns after PD falls.

READY ahead of the output currents at ff with VDD at 1.62 V
   The READY capacitor was charged from the core's pfet gate, while the outputs follow through the
   slower output mirror. At ff, 85 C and 1.62 V the outputs lagged the core by about 20 ns and READY
   rose 2 ns after IB_TI began to rise, so the TIAMP's start-up kick (which runs while CLR is high and IB
   flows) never ran. Its tail line then charged from 20 uA for 600 ns, THR went to 1.33 V and down to
   0.6 V, and 1 to 3 bits after 400 ns were wrong (row slice_fast_low_supply). The capacitor is now
   charged from the output mirror and is 58 fF, so READY rises 54 to 73 ns after PD, 25 ns or more
   after the outputs, and the kick lands the tail line by 65 ns at every corner (prbs at tt, ss, ff and
   ff at 1.62 V, run in a copy of the netlist).

READY glitch at low supply
   On a supply ramp READY reached 0.47 V at a supply of 0.68 V, because every device was below threshold
   and a leaky L = 0.15 driver pulled it up. The READY inverter is now skewed low and the comparator
   output has a stronger pull-up.

Corner spread of the outputs
   With the outputs mirrored from the core gates the currents spread by -34 % and +39 % over the corners,
   the PTAT-over-R drift of a beta multiplier in weak inversion. The outputs are now fed from mirrors of
   L = 4 against the core's L = 1, whose share of the core current rises at -40 C and falls at 85 C,
   which gives -19 % and +24 %.

IB_BT compliance
   At L = 2 the sink missed its 3 % compliance over the bottom detector's node range (2.5 % at 1.62 V
   less margin). It is now L = 4, and its width (2.4 um) was set from simulation because the ratio to
   the L = 1 core diode is off by 1.33.

Detectors
---------

Slow peak attack
   A native follower of W = 0.42 turns on near +0.2 V because of its narrow-width threshold shift, and gave
   only 2.4 uA, so attacks took about 400 ns. The follower is now W = 3.

Bottom rest clamp of a native diode
   A native diode used as the bottom rest clamp conducted about 7 uA at Vgs = 0 when reversed and held the
   bottom hold 85 mV high. It was replaced by a chain of natives below a copy of HOLD.

Spikes on the bottom hold at 300 mV swing
   Gate steps coupled through the pair's gate-drain capacitance and the 2 kohm series resistor put
   +-23 mV spikes on the hold. A 0.4 pF MIM capacitor now sits directly on HOLD, ahead of the resistor.

Rest clamps that did not track the follower over corners
   In the first cut both rest clamps moved the wrong way against the followers' thresholds: at ff the
   bottom follower stayed on at rest and pulled 208 nA off its hold (26 to 47 mV low), and the peak rested
   only 62 mV below turn-on. The peak clamp is now referred to a pfet shift above HOLD less a drop across
   140 kohm, which matches the sum of the two native gate drives over corners within about 20 mV,
   and the bottom clamp to a chain of six native drops below HOLD. Both followers rest 0.13 to 0.20 V past
   turn-off at every corner.

Bottom pair in triode at ff
   With the pair's wells on the tail, the bottom follower's tracking gate sat only 70 mV below the tail at
   ff, and the pair device on FB left saturation. The pair's wells are on VDD, whose body effect lifts the
   tail by about 0.2 V at ff and by 0.03 V at ss.

Static shifts that did not cancel in THR
   A five-transistor OTA balances at a level set by its rail (VDD less a pfet Vsg for the peak, an nfet
   Vgs for the bottom) while the follower needs a level set by HOLD and its threshold, so each hold sits
   off its peak or bottom by that gap over the loop gain. With the bottom loop at about a third of the
   peak's gain, the shifts were -7 and +13 mV at ss and +6 and -12 mV at ff, and thr_err at 40 mV was
   3.1 mV. The bottom pair is now 96/0.8 with a 12 uA tail, and a sixth native in its rest chain makes its
   rest shallower at ss and deeper at ff, so that its shifts mirror the peak's: thr_err at 40 mV is 0.03
   to 0.62 mV at every corner. The individual shifts remain (-6.9 and +6.0 mV at ss, +8.7 and -9.0 mV at
   ff), and the stronger bottom loop drives a larger follower pulse at each falling edge of IN at ff,
   which through the 2 kohm series resistor raises the end-of-attack overshoot at 300 mV to 22 to 25 mV.
   Tuned at the three corner points, the two shifts do not cancel between them. ``signoff sim`` of prbs
   on the cells of commit ad55278 gave thr_err at 40 mV of 2.5 to 5.3 mV at 1.98 V (tt at 85 C, ss at
   -40 and 85 C, ff at -40 C, where VBT sits 14.1 mV below the bottom) and 3.5 mV with ss devices and low
   passives; at ff, 1.62 V, -40 C it is 12.7 mV, and one of the offset testbench's 30 mismatch samples
   there holds THR outside the eye and fails to slice a 40 mV burst (13 bits wrong after 400 ns). Not
   mended: see Replica servo on both holds and the two replica studies below.

Bottom loop margin at ff with VDD at 1.62 V (open)
   With fast devices at 85 C and 1.62 V the bottom detector's loop has 43.8 degrees at the largest
   follower current of the sweep (47.1 degrees at ff and 1.98 V). The margin falls as the follower
   current rises and the hold pole moves up; more capacitance on the OTA output or less OTA current
   makes it worse, so the OTA output is the second pole there. In copies of the det_loop and prbs netlists: 3 kohm in
   series with the hold and 0.2 pF ahead of it gave 50.1 degrees, but the end-of-attack overshoot rose
   from 24.3 to 30.9 mV at ff (300 mV swing) and from 1.5 to 5.0 mV at ss (40 mV); 3 kohm alone gave
   46.4 degrees with the same rise at ss; 40 fF on the OTA output or a tail of 8 uA lowered the margin
   to 40.5 and 41.5 degrees. None was taken; the row is pending.

Bottom follower well forward-biased during a clear with IN low
   The bottom follower's well sat on IN, so with IN at 0 V and RST held the ladder drove VBT (9/16 of VDD)
   into the source-to-well junction. The reset testbench took 104 uA out of IN at tt and 276 uA at ff, and
   VBT cleared to 0.907 V at tt instead of 1.01 V. While CLR is high the well is now switched from IN to
   HOLD (an lvt transmission gate from IN, an lvt pfet from HOLD), so it still follows IN while the detector
   tracks. IN carries under 0.01 uA in that case at tt, ss and ff, VBT clears to the same level with IN at
   0 V as at the common mode, and the supply current with RST held fell from 1.61 to 1.55 mA at tt. The
   tracking figures (prbs, det_loop) moved by less than 0.1 mV and 0.7 degrees.

Replica-referred level shift for the bottom detector (studied, not taken)
   A replica of the follower at its bleed density was tried as the reference for both the balance and the
   rest. The OTA was turned to an nfet_01v8 input with a pfet_01v8_lvt mirror on VDD, whose balance level
   lies above the follower gate at every corner, and a native source follower with a servo-set drop across
   200 kohm moved the OTA output onto the gate. A 5 uA replica path (mirror diode, native, drop, replica
   follower fed from its own source current) and a small nfet amplifier set the drop so that the replica
   source equals HOLD. Three points stopped it from being taken, all in copies of the prbs and det_loop
   netlists. With the OTA gain left near 80 the loop had 11 to 35 degrees at ss and tt between 0.5 and
   5 uA of follower current, because the OTA output pole fell near 7 MHz. A 200 kohm resistor from the
   OTA output to its mirror diode set the gain near 40 and gave 66 to 100 degrees at tt, ss, ff and ff at
   1.62 V, but VBT then sat 3 to 7 mV off the bottom at 40 mV swing with up to 11 mV of ripple, and 15 to
   21 mV high at 300 mV. At ss the detector's nbias reaches its level about 70 ns after PD falls, only
   5 ns before CLR does, so the servo settles after the first attack and the late shift left VBT up to
   19 mV below the bottom, from where only the bleed raises it. The measured mismatch of the kit devices
   (about 11 mV um for pfet_01v8_lvt, 6.2 for nfet_01v8_lvt, 4.8 for nfet_01v8) also puts the small,
   fast OTA that the refresh needs above the 1.8 mV offset target unless its mirror is degenerated.

Replica-set mirror rail for the peak detector (studied, not taken)
   The peak OTA's mirror was moved from VDD onto a rail that a native follower drives, and a
   five-transistor servo set that rail so that a copy of one mirror finger lands on a level taken from a
   copy of the follower on FB. A 0.1 V gate shift across 200 um of res_high_po, an lvt clamp on the OTA
   output and a 10 nA bleed of five 0.42/14 devices in series on IB completed it. In copies of the prbs
   and det_loop netlists it failed on four counts. VPK sat 81 to 223 mV off at tt and ss, so acquisition
   failed there. The loop had 35 degrees at tt and 29 at ss at the attack currents with a 16 uA tail. The
   servo ran out of output range at ff, and at ss the rail needed 1.64 V where 1.54 V was available.
   After PD release the 35 long bleed gates put 1.7 pF on IB, which was still at 0.65 V 200 ns later,
   and the servo loops latched low. Its measurements of the native at about 10 nA (source 0.92 to
   0.95 V, drain 1.65 V) show why a diode replica cannot serve: Vgs of a 3/0.9 device is -0.028 V at tt,
   +0.090 V at ss -40 C and -0.134 V at ff 85 C. L = 1 is not a valid native length, and a 0.42/40 nfet
   has no model bin.

Lower bleed on both holds (studied, not taken)
   With each bleed cut to about 12 nA (four 50 nA devices in series) and nothing else changed, prbs at
   40 mV gave acquisition of 173 to 267 ns at tt and 257 to 268 ns at ff, and THR's ripple fell to 1.35 to
   1.55 mV. At ss acquisition stayed at 1446 to 1450 ns, because the bottom hold, with 4.4 to 7.1 mV of
   ripple, crept over microseconds. The hold errors grew, since a follower at rest then carries more than
   its bleed: VPK sat 5.5 to 6.2 mV above the peak at tt and 12.8 to 13.9 mV at ff. A lower bleed is
   only useful once each follower's rest is referred to the follower itself.

Replica servo on both holds (studied, not taken)
   Each OTA was given a replica of itself with both inputs on FB, driving a replica follower at the
   bleed, and a servo that sets a correction current (into the gate for the peak, into the balance sink
   for the bottom) until the replica follower's source sits at FB, so that the static shift follows the
   follower over supply and temperature. In copies of the cells, ngspice dc runs at tt, at ss and ff
   with both passives pairings, at 1.62 and 1.98 V and -40, 27 and 85 C (25 conditions) gave static
   shifts of -0.36 to 0.00 mV for the peak (was -5.1 to +13.1) and -0.24 to +0.30 mV for the bottom (was
   -1.2 to -30.4) at 40 mV, and det_loop gave 49.2 degrees or more for the peak and 45.4 or more for the bottom.
   It was not taken, for three reasons. In prbs at 40 mV the holds no longer reached their extremes on
   short runs: VPK sat 2.1 to 3.3 mV below the peak and VBT 10.8 to 16.1 mV above the bottom at ss
   (3.9 to 4.7 mV at ff, 1.98 V, -40 C), which put THR about 4.7 mV off at ss, where thr_err_40 is met
   now; with the static shift gone, each gate's rest 0.2 to 0.3 V past turn-off sets the error. The
   bottom servo settled 0.4 to 1 us after PD release. The replicas added mismatch: in dc mismatch runs
   of 40 samples at tt the sigma of the peak hold rose from 3.76 to 5.44 mV and of the bottom from 2.51
   to 4.41 mV, and the offset testbench at tt gave 4.02 mV with the peak's replica alone, against 4. A peak replica four
   times wider with longer mirrors brought its sigma to 3.10 mV; its loop margin was not run. What the
   holds still need is a rest referred to the replica gate, a few tens of millivolts past turn-off, so
   that each refreshes on every bit.

Clear ladder
------------

Clear level of VBT below the highest bottom at ss
   The first ladder (4:1:4 units of 1 kohm between a pfet_01v8 switch of 8/0.15 and an nfet_01v8 switch of
   4/0.15) set VBT to 0.845 V at ss, below the highest bottom of a 40 mV swing (0.88 V), because the pfet
   switch had several times the resistance of the nfet and pulled both taps down. The ladder is now 7:2:7
   units of about 280 ohm, and the switches were sized in simulation for equal resistance (pfet 120/0.5,
   nfet 8/0.15). The taps are 0.795 and 1.011 V at tt, 0.711 and 0.906 V at ss, 0.880 and 1.117 V at ff, on
   the correct side of the lowest peak (0.92 V) and the highest bottom (0.88 V) at every corner. Because
   they are fractions of VDD they cannot stay inside 0.93 to 1.10 V for VBT over the whole supply range.

Leakage of the ladder in power-down
   The bottom switch follows CLR alone, so that the ladder and both holds rest at VSS in power-down
   instead of floating. The top switch then holds off the whole supply, so it is L = 0.5 rather than 0.15,
   whose off current at ff (about 440 nA for 10 um) would have flowed through the ladder.

Threshold core
--------------

Threshold 1.09 us late after power-down
   The TIAMP bias lines carry about 1500 um² (bias_p) and 2900 um² (tail_g) of gate and rest at the
   rails in power-down. Fed from 10 uA copies, the folds and tails turned on hundreds of nanoseconds
   after release, and THR could not move until they did. A kick mirror, active only while CLR is high and
   IB flows, now pulls bias_p down and tail_g up with about 60 times the bias current, and switched short
   diodes catch each line near its operating point. The bias_p diode, the second-stage load and the
   casc_n feed moved to L = 1, which takes about 400 um² off bias_p.

Boost window of 16 ns
   IB arrives only 16 to 18 ns before READY ends CLR, so a kick that loaded IB or passed through a chain
   of mirrors finished after CLR. The IB diode and its copies are now L = 1 devices of 2.5 um, the kick
   taps IB with one L = 0.5 device, and the bias_p diode runs at 40 uA to recover faster from the kick.

Tail ratio with a short tail diode
   A tail diode of L = 1 and a bias_p copy of L = 0.5 moved the tails 5 % up and the folds 7 % down at ss.
   The cascode current halved to 5 uA, and the fold nodes collapsed after a small THR error. The tail feed
   and diode keep the fold and tail lengths (L = 5 and L = 4) and now run at 20 uA, and the bias_p copy
   keeps the length of the IB diode.

Tail overshoot from the kick
   A catch diode sized for 90 % landed the tails 10 mV above their operating point at tt, and the excess
   tail current starved the folds until XM5 had discharged the line. The catch is now 540 um wide. The
   landing still spreads from about 60 % at ss, where CLR ends the kick early, to about 130 % at ff.

Output excursion at release
   THR rested at 0 V and slewed at about 10 V/us through the Miller capacitor. OUT is now tied to IN
   through 1 kohm while CLR is high, and stage1 is held low in power-down so that XM26 cannot draw
   current from IN. At release stage1 must still recharge the Miller capacitor, and THR rises by 0.2 to
   0.4 V for about 40 ns. The Miller capacitor is now 2 pF, which halves that charge, and the phase
   margin fell from 76 to 57 degrees.

Precharge of OUT to half VDD
   A divider that pulled OUT to half VDD during the kick lost to the output stage, whose stage1 was still
   near 0 V, and a replica that held stage1 could not charge the Miller capacitor within the window. Both
   were dropped in favour of the path to IN.

TIAMP margin at ff after the Miller capacitor was halved
   With 2 pF of Miller capacitance and the 2.2 kohm nulling resistor the TIAMP loop had 52.7 degrees at
   ff and 48.4 degrees at ff with VDD at 1.62 V (tiamp_loop). The nulling resistor is now 3.5 kohm, which
   moves the zero toward the crossover: 66.6, 72.5 and 62.0 degrees at tt, ss and ff, 57.1 degrees at ff
   and 1.62 V. The input-referred noise rose from 0.26 to 0.28 mV rms at tt (0.33 mV rms at ff, over the
   0.3 mV stretch goal). A 6.4 kohm resistor gave 78.7 degrees at ff but 0.37 mV rms there.

Clear switches too weak for VBT at ss
   With lvt transmission gates of 2/0.15 and 4/0.35 the clear reached only 0.82 to 0.85 V on VBT at ss
   (target 0.906 V), because both devices have little drive at 0.9 V with 1.62 V of gate swing. VBT then
   started below the bottom of a 40 mV swing and rose only on the bleed: 65 bit errors at ss. Each hold's
   switch is now mostly the device whose injected charge at release pushes the hold away from the signal
   (a 16/0.15 nfet for VPK, a 32/0.35 pfet for VBT).

Clear from a rail within 25 ns
   After a supply ramp without RST the bottom hold sits near 0.4 V at ss, and a 25 ns RST then left it at
   0.79 V (23 bit errors), because the clear path (ladder, switch and the detector's 2 kohm in series with
   its 2 pF) had a time constant near 10 ns. The ladder units are now about 150 ohm (2.4 kohm in all,
   0.75 mA while the ladder is on) with switches of 240/0.5 and 16/0.15, and the same RST clears the hold.

Comparator kickback on THR
   At every input edge the comparator's input device on INN pushed 1.2 to 1.3 mV onto THR, through its
   gate-drain capacitance and, as the shared tail moved, its gate-source capacitance. Two 32 fF MIM
   capacitors now return that charge from the opposite preamplifier output (INN to pre_n, INP to pre_p).
   The cancellation is exact at tt and leaves under 0.4 mV a edge at ss and ff, where the MIM value and the
   device capacitances move apart; the delay rose by 0.03 to 0.07 ns. The rest of the THR ripple at 40 mV
   swing (2.3 to 2.8 mV peak) is the holds' own. Its cause is slow refresh rather than droop over one run.
   Each follower gate rests 0.2 to 0.3 V past turn-off and climbs back with about a 5 ns time constant,
   so neither hold refreshes on runs of one or two bits. Each then droops on its 50 nA bleed for 100 to
   200 ns between refreshes, and where one hold refreshes while the other droops the errors add in THR.
   A plain ngspice copy of the prbs run at ss and 40 mV (polarity 1) shows it bit by bit after 800 ns.
   VPK sits 5 to 7 mV below the peak and VBT 3 to 6 mV above the bottom. An isolated one lifts VPK by
   0.4 to 0.6 mV and an isolated zero lowers VBT by about as much, so neither hold reaches its level
   within one bit. A run of seven ones lifts VPK by 2.4 mV and a run of five zeros lowers VBT by 3.6 mV,
   and THR follows the recent density of the pattern, 5.1 mV peak to peak (thr_ripple_mv 2.59).

Supply current with RST held
   The TIAMP's start-up kick (about 1.5 mA) ran whenever CLR was high and IB flowed, so with RST held the
   supply took 3.4 mA at tt and 4.6 mA at ff, beside the ladder's 0.75 mA. The kick and the THR
   precharge to IN now run only while KICK is high, from PD release until READY (a kit nor2 of PD and
   READY), once and for at most the READY delay. With RST held after release the supply takes 1.60 mA at
   tt and 2.10 mA at ff (reset bench, ``signoff sim ... reset --corner tt,ff``), and IN is no longer
   loaded through the 1 kohm path then.

Start-up at ss, 85 C
   Start-up at ss and 85 C took 107.7 ns, and 132 ns once the comparator's first pair was doubled,
   against 100 ns. Two causes added. The comparator's bias line (about 2.4 pF of tail gate) was fed from
   10 uA, and its stages were switched off while CLR was high, so the step when CLR fell was still
   settling 20 ns after READY. The TIAMP's output load took its gate from bias_p, which the kick pulls far
   down, so THR rose by 0.3 to 0.5 V around READY and its swing reached the comparator's line through the
   first pair's tail. The comparator's line now carries 20 uA, CLR gates only its output NOR (PD holds its
   stages in power-down), and XM27 takes its gate from its own diode through a 30 kohm and 0.5 pF low-pass.
   Start-up is 83.5 ns at ss, 97.0 ns at ss 85 C and 98.3 ns at tt -40 C 1.62 V (startup bench at every
   corner and crossing row). Without the low-pass the IB line's noise reached THR and the input-referred
   noise rose from 0.28 to 0.37 mV rms at tt and from 0.33 to 0.44 at ff; with it, 0.28 and 0.33. Taking
   XM27's gate from bias_p outside the kick instead gave 101 to 114 ns, because its current stepped when
   the switch changed over.

Comparator offset
   A mismatch run of the core alone (core_offset bench, 30 samples at tt, holds from sources) gave 2.09 mV
   sigma for the comparator and 1.53 mV for the TIAMP, and the slicer's offset bench split its 3.32 mV
   into 2.7 mV for each hold (entering halved), 1.5 to 1.7 mV for the TIAMP and 1.8 mV for the comparator.
   The comparator's first pair is now 160/0.25 (was 80/0.25), which gives 1.57 mV on the same samples, and
   the kickback capacitors doubled with it to 64 fF. The delay at ss rose from 1.66 to 1.91 ns.

Comparator delay on the drawn core
   The first drawn comparator gave 2.94 ns at ss (2.42 at tt, 2.02 at ff) against 1.91 ns on its
   schematic. Its wiring put 58 fF on pre_n and pre_p, and the output stage sat 40 um below the second
   pair. The comparator was redrawn with the second pair and the output stage's NMOS on the shelf next
   to the first pair, the output stage's PMOS just above them, the first-stage loads under the first
   pair and the kickback capacitors under the tails. That left about 25 fF on each of pre_n and pre_p
   between the first pair's own drain and source columns, so the stages were also made faster: the
   first stage now runs 360 uA into 2.2 kohm (was 240 uA into 3.2 kohm), the second 240 uA into
   3.7 kohm (was 160 uA into 5.5 kohm), and the output stage carries twice its current, with its devices
   doubled. The comparator's nominal current rises from 0.58 to 1.02 mA. The extracted core now gives
   1.87 ns at tt, 2.31 ns at ss and 1.56 ns at ff (signoff run signoff/core.toml). With the extracted
   core the slicer's noise bench gives 0.30 mV rms at ff (was 0.34 on the schematic), and the prbs bench
   at tt gives no bit error and 1.21 mA of active current (was 0.86 mA). The comparator's
   offset on the core_offset samples (30 at tt, schematic) rose from 1.46 to 1.50 mV sigma, since the
   first stage's gain is lower.

TIAMP tail ratio at ss
   The split tails of pair A sit 0.3 V above those of pair B at 300 mV swing, and at L = 4 they carried
   1.51 % more current at ss. Wider tails made it worse (1.69 % at W = 320), so the cause is channel-length
   modulation rather than headroom. The tails and their diode are now L = 5, which gives 1.31 % at ss,
   1.02 % at tt and 0.87 % at ff (tiamp_dc).

THR far off after READY at ss, 85 C
   make crossings found acquisition at 300 mV swing of 404 to 412 ns at ss, 85 C and 1.62 V. A plain
   ngspice copy of that prbs run, with the TIAMP's inner nodes saved, showed why. While the kick drove
   900 uA into tail_g, both pairs' source nodes rose above the fold nodes and the pairs were cut off, so
   the fold current charged the mirror gate to about 1.0 V against 0.6 V in operation. After READY the
   overcharged mirror held stage1 near VSS and THR overshot to 1.18 V (1.2 V at tt), then slewed back on
   a mirror gate that decays only on its own subthreshold current. Landing bias_p at its current rather
   than 1.4 times it, or precharging THR to the ladder's midpoint instead of IN, changed nothing. A tail
   kick of 240 uA (XM36 at 24/0.5) keeps THR within its settling, and acquisition at 300 mV is 324 to
   339 ns at ss 85 C and 196 to 281 ns at tt, ss, ff and the other crossings (copies of the prbs run;
   the rows ending in _slow_hot now hold it).

TIAMP margin on the extracted core at ff with VDD at 1.62 V
   With the drawn core in every slicer testbench the TIAMP's margin at ff with VDD at 1.62 V fell to
   51.1 degrees at 85 C and 54.7 at -40 C (55 asked), against 55.2 and 58.3 on the schematic, since THR
   carries about 0.3 pF of wiring. THR then swung by up to 0.35 V after READY, the swing reached the
   comparator's bias line through its first pair, and start-up at ff, -40 C and 1.62 V took 141 ns. The
   zero resistor XR5 is now 5.2 kohm (was 3.5 kohm), which gives 61.1 degrees at ff 85 C 1.62 V and 62 to
   80 degrees elsewhere (tiamp_loop on copies of the extracted runs, then signoff sim), and start-up there
   is back to 62.2 ns. The larger resistor adds its noise: the noise testbench gives 0.335 mV rms at ff
   (0.30 before), within the 0.5 mV row but over the 0.3 mV stretch goal (make check on commit c4d1fa0).

Tail currents of the extracted core
   The extracted core keeps its net names but not its device names, so tiamp_dc could no longer read
   the split tails' currents and the tail_ratio row had no value. The testbench now holds the TIAMP and
   comparator schematics, which makes tail_ratio a schematic figure.

Delay testbenches on the extracted core
   Every dc point of the delay testbenches needs gmin stepping, about 2 s a point with the extracted core,
   so the trip's sweeps took 8 minutes a corner and CI ran 35 minutes. The sweeps now step 2 mV, then
   0.1 mV within 2 mV of the trip, which moves the delay by under 0.01 ns and takes 3 minutes.

Supply current with RST held after the comparator's speed-up
   The faster comparator carries 1.02 mA where it carried 0.58 mA, and its stages run while CLR is high,
   so with RST held the supply takes 1.95 mA at tt (2 mA asked) and 2.45 mA at ff. A ladder of twice the
   resistance gave 1.74 and 2.16 mA, but after a supply ramp a 25 ns RST then left VBT too low at ss
   (23 bit errors in the startup testbench), so the ladder is unchanged.

Time of make check on the extracted core
   The whole make check on commit c4d1fa0 took 31 min 55 s on 8 cores, over the 30 minutes that CI
   aims at: 4 minutes for signoff/core.toml, then 28 minutes for signoff/slicer.toml. The noise
   testbench found the trip with a dc sweep of 301 points, each needing gmin stepping on the extracted
   core, which took 224 to 595 s a corner. It now steps 2 mV, then 0.1 mV within 2 mV of the trip, as
   the delay testbenches do: 77 s at tt, with 0.298 mV rms against 0.297 (signoff sim of the noise
   testbench at tt). The two configurations now run side by side, so that the core's three delay runs
   share the cores with the slicer's runs instead of going first. The .ci/run on a clean clone of
   commit 6c754d9 then took 28 min 31 s, with every figure but the noise rows' unchanged.
   The rows of commit 25dcc6d, prbs at every crossing of 1.62 and 1.98 V with -40 and 85 C for tt, ss
   and ff (20 runs), prbs at the two passives crossings (8 runs) and the offset testbench's 30 mismatch
   samples at ff, 1.62 V, -40 C, took the .ci/run on a clean clone of commit 95953dc to 68 min 31 s.
   Summed over the run folders' times, the slicer's 60 prbs runs took 346 minutes and the 8 passives
   runs 107, with the three configurations' runs sharing the 8 cores (a load of about 19). The rows stay
   in CI, since they gate figures that no corner reaches; CI is over its 30-minute aim (open).

Runt pulse on OUT when the clear ends (open)
   In the prbs testbench at tt with 40 mV swing and polarity 1 (the .ci/run on a clean clone of commit
   e32a016), OUT rises to 1.27 V for about 0.4 ns at 89 ns, as CLR falls, although THR (0.994 V) is
   100 mV above IN (0.887 V) then; at the same moment VBT jumps from 1.011 to 1.154 V and is back by
   91 ns. The jump fits the charge of the bottom hold's clear switch at release, and the pulse the
   comparator's output NOR being released by CLR before its stages have settled, but neither was
   simulated apart, so the cause is not shown. No row counts the pulse, since bits are counted from
   400 ns, but logic downstream could take it for an edge. It is not mended.

