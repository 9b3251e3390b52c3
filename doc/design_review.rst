Design review
=============

The plan was reviewed before design by reviewers who had not written it and had only the
specification and the plan. Each line below is a fault they showed with a worked case, the fix that the
plan then took, and the signoff row or run that now covers it. "None yet" means that nothing in the
project exercises the case so far. Rows named here are in ``signoff/slicer.toml`` (locked rows come from
the specification's table, the others are the project's own).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss, 1.62 V, -40 C, 300 mV: each TIAMP pair sees +-150 mV and nearly switches, so THR follows
       the ratio of the tail currents (about 5 mV per 1 % at ss) rather than the average.
     - serious
     - split-tail res_high_po degeneration in each pair, long-channel tails that saturate within 0.1 V
     - rows thr_err_300 and offset_sigma (both swings); row tail_ratio (tiamp_dc)
   * - 2
     - Release at 40 mV: the OTA rails during the attack and must swing the follower gate 0.5 to 0.8 V
       once HOLD passes the peak, overshooting by 20 to 59 mV, which the bleed takes microseconds to
       remove.
     - serious
     - follower gate clamped relative to HOLD, attack current set from the overshoot bound, followers
       held off during CLR by steering the OTA input
     - rows acquisition, thr_err_40, overshoot_40 and overshoot_300 (prbs)
   * - 3
     - 40 mV, tt: between refreshes the OTA output rails, so a hold refreshes only on runs of three or
       more bits and the two holds carry different sawtooths, 1 to 5 mV of THR error.
     - serious
     - the gate clamp of case 2, so both detectors refresh every bit as mirror images
     - rows thr_err_40, peak_error_40 and bottom_error_40 (prbs)
   * - 4
     - A 300 mV burst leaves IN at 0.75 V, RST clears both holds to IN and a 40 mV burst follows: VBT can
       only rise on the bleed and the first 3.6 us slice wrong. PD release with IN at 0 V leaves VBT at
       0 V for 35 us.
     - serious
     - CLR sets VPK below the lowest peak and VBT above the highest bottom (about 0.8 and 1.0 V) from a
       gated res_high_po ladder
     - rows burst_acquisition and burst_slice, sequences 1 (RST) and 3 (PD with IN at 0 V)
   * - 5
     - tt, bleed point: with OTA gains of 150 to 300 the hold loop has 13 to 24 degrees of margin.
     - serious
     - OTA gain near 40, margin taken over the whole range of follower current
     - rows peak_pm and bottom_pm (det_loop sweeps the follower current from the bleed to 10 uA, the attack current)
   * - 6
     - ss, 300 mV: with 100 ns of bias start-up the pattern's leading ones are gone before the bias is
       up and acquisition passes 400 ns.
     - serious
     - bias and READY fast, attacks budgeted within the pattern's first runs, short attacks from the
       clear levels
     - rows acquisition (both polarities) and startup
   * - 7
     - 40 mV: the bottom follower's well on VBT couples 17 to 20 fC of gate swing onto the hold, putting
       THR 2.1 to 2.5 mV high.
     - serious
     - well to IN, or a clamp that holds the coupling under 0.2 mV
     - rows thr_err_40 and bottom_error_40
   * - 8
     - ss, 40 mV: VBT 0.88 V plus 0.73 V of Vsg leaves 10 mV for the bottom OTA tail.
     - serious
     - bottom OTA pair in deep weak inversion with a weak-inversion tail, follower sized for its attack
       current
     - row bottom_tail_vsd (det_loop) at every corner; prbs at ss
   * - 9
     - PD release: CLR fell a gate delay after PD while the bias took tens of ns, so the follower gates
       floated; a supply ramp with PD and RST low never cleared the holds.
     - moderate
     - READY from the bias cell, CLR = RST or PD or not READY
     - rows startup, clear_time and ramp_slice (startup); pd_current
   * - 10
     - The delay bench's falling step ended 30 mV past the trip, so a slow falling edge passed.
     - moderate
     - steps from trip - 30 to trip + 10 mV and from trip + 30 to trip - 10 mV, trip found per corner
     - row cmp_delay (delay)
   * - 11
     - The noise bench held THR, leaving out the TIAMP, and divided by the gain at each frequency.
     - moderate
     - TIAMP in closed loop, holds from sources, integrated output noise over the low-frequency gain
     - rows noise and noise_stretch (noise)
   * - 12
     - Mean THR cannot show a comparator trip point away from the preamplifier's balance.
     - moderate
     - thr_err_mv adds the trip offset of a second core swept in the same deck
     - rows thr_err_40 and thr_err_300 (prbs)
   * - 13
     - ss: buf_2 takes 0.40 to 0.64 ns with slow input edges.
     - moderate
     - 0.45 ns for the buffer, output-stage edges of 0.2 ns or less
     - row cmp_delay at ss
   * - 14
     - ss, IN at 0.9 V: standard-threshold clear switches barely conduct at mid-rail, so a short RST
       leaves a high VPK.
     - minor
     - lvt transmission gates, RST at least 25 ns
     - rows burst_acquisition and burst_slice, sequence 1 (25 ns RST)
   * - 15
     - The PRBS bench opened on seven ones at one polarity, so the bottom attack order was never
       varied.
     - minor
     - IN rests at the first bit's opposite level, polarity 1 and -1 on every prbs row
     - prbs rows at polarity 1 and -1
   * - 16
     - The CPU estimate left out the model's transistor runs and the faults.
     - minor
     - about 140 CPU-minutes planned, faults aimed at short benches
     - CI time recorded in the README

Second review
-------------

A second reading of the plan and the specification, with no simulation, gave five more cases. Each was
then simulated where the design allowed, and the result is in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A short PD pulse with RST low ends the clear as soon as READY rises, and READY had no minimum
       delay, so a hold left high by a 300 mV burst could survive into a 40 mV burst.
     - serious
     - READY comes from a capacitor charged by a copy of the output current and discharged while PD is
       high, so CLR stays high 55 to 75 ns after PD falls at every corner
     - rows clear_time (startup, 55.3 ns at worst, ff) and burst_slice, burst_acquisition at sequence 2
       (10 ns PD pulse; met)
   * - 18
     - The detector loop was to be checked at the bleed and attack points only, while its two poles meet
       near 1.5 uA of follower current, where the margin can fall to about 20 degrees.
     - serious
     - det_loop sweeps the follower current (bleed plus 0 to 10 uA) and reports the lowest margin; each
       hold has 2 kohm in series with its 2 pF for a zero
     - rows peak_pm and bottom_pm (lowest margins 60.2 degrees at ss and 46.6 degrees at ff, make
       check on commit c4d1fa0); at ff and 1.62 V rows peak_pm_fast_low_supply (88.3) and
       bottom_pm_fast_low_supply (43.5 at 85 C, pending)
   * - 19
     - Noise and comparator delay were to be signed off on the schematic, and no configuration of kind
       analog would check the drawn core, although the specification asks for extracted figures.
     - serious
     - a configuration of kind analog for the drawn core, with DRC, LVS and the noise, delay and
       tiamp_loop benches on the extracted netlist
     - signoff/core.toml (kind analog): DRC, LVS and row cmp_delay on the extracted core; every bench
       of signoff/slicer.toml simulates the extracted core (rows noise, tiamp_pm and the rest), and the
       fault quad_drain_on_wrong_fold is caught by LVS
   * - 20
     - On a 10 us supply ramp READY ends the clear at partial VDD, the ladder's levels scale with it, VBT
       is left below the bottom and every bit reads 1 for microseconds; start_ns passed because READY
       rose before the ramp ended.
     - serious
     - start_ns now waits for the bias nodes to settle; the datasheet asks for RST once VDD is in range;
       a supply monitor that holds READY low until 1.45 V was not found
     - rows ramp_slice (24 errors at every corner, pending), reset_slice (met) and startup
   * - 21
     - Fast devices at 85 C with a 1.62 V supply were never simulated, although the specification names
       that crossing.
     - moderate
     - the crossing is run as rows on tiamp_loop, prbs, det_loop and startup. The TIAMP loop had 48.4
       degrees there, and a 3.5 kohm nulling resistor gives 57.3. prbs gave 1 to 3 bit errors because
       READY rose before IB_TI and the TIAMP's start-up kick never ran; READY now counts from the
       output currents. The bottom detector's loop has 43.8 degrees, under 45, and three attempts
       traded it against end-of-attack overshoot.
     - rows tiamp_pm_fast_low_supply, slice_fast_low_supply, peak_pm_fast_low_supply and
       startup_fast_low_supply (met), bottom_pm_fast_low_supply (pending); the other crossings and the
       passives against the transistors in make crossings (Crossings, Results; run on the schematic
       core) and, for ss at 85 C and tt at both supply ends, the rows ending in _slow_hot and
       _typical_range

Review of the first cut
-----------------------

The first cut (every block as transistors, 13 of 15 binding locked rows met) was read as netlists and
waveforms and simulated on copies of its netlists. The table gives each case found, the fix taken and the
row or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - 40 mV, every corner: THR wanders by 2.2 to 3.1 mV with the pattern and acquisition ends at 1077 to
       1396 ns, because neither hold refreshes on runs of one or two bits and each droops for 100 to 200 ns.
     - serious
     - not mended. Three attempts are recorded (a TIAMP start-up boost, comparator kickback cancellation, a 12 nA bleed on both holds); refresh on runs of one needs each follower's rest referred to the follower, which neither replica study reached (design notes, Detectors)
     - rows acquisition and thr_ripple_40 at every corner, and their crossing rows
   * - 23
     - tt 1.98 V, ff 85 C 1.62 V, ss 85 C 1.98 V, 40 mV: thr_err is 2.74, 4.78 and 4.83 mV, because the peak
       OTA balances against VDD and the bottom's against VSS, so the two holds' shifts cancel at one supply
       only.
     - serious
     - not mended. A replica-set mirror rail (peak) and a servo-set level shift from a follower replica (bottom) were studied in copies of the netlists and not taken, for loop margin, headroom and start-up (design notes, Detectors); the rows are pending
     - rows thr_err_40, peak_error_40 and bottom_error_40 at every corner, thr_err_40_typical_range and
       thr_err_40_fast_low_supply (tt at 1.62 and 1.98 V, ff at 1.62 V, -40 and 85 C)
   * - 24
     - ff -40 C 1.62 V, 40 mV: thr_err is 12.1 mV (VBT 20 mV below the bottom), tt -40 C 1.62 V 5.8 mV,
       because the bottom's rest chain matched its follower at the three corner points only.
     - serious
     - not mended. The bottom level-shift study referred the rest to a replica but left VBT 3 to 7 mV off at 40 mV once its loop had margin (design notes, Detectors); the rows are pending
     - rows thr_err_40_fast_low_supply and thr_err_40_typical_range, with the hold error rows there
   * - 25
     - RST held at tt and ff: the supply takes 3.40 and 4.58 mA, because the TIAMP's start-up kick ran
       whenever CLR was high.
     - serious
     - the kick and the THR precharge run from PD release until READY only (KICK = NOR of PD and READY);
       the ladder's 0.75 mA at tt is budgeted
     - rows reset_current (tt, 2 mA) and reset_current_corners (printed at every corner, reset bench)
   * - 26
     - ss 85 C: bias start-up takes 107.7 ns, because the comparator's bias line charged from 10 uA.
     - moderate
     - the comparator's line carries 20 uA and its stages run while CLR is high; the TIAMP's output load
       no longer follows the kicked bias_p
     - row startup_slow_hot (startup at ss, 85 C)
   * - 27
     - The bursts bench's second burst held runs of five bits at most after its 400 ns window.
     - moderate
     - the second burst is 180 bits, one whole PRBS7 period after its window
     - rows burst_acquisition and burst_slice
   * - 28
     - The crossing rows gated bit errors alone, so a thr_err of 4.78 mV at ff 85 C 1.62 V was printed and
       judged by nothing.
     - moderate
     - every figure with a limit that prbs, det_loop, tiamp_loop and startup print is a row at the
       crossings (rows ending in _fast_low_supply and _typical_range)
     - those rows
   * - 29
     - The pending list said that the hold shifts cancel in THR, that slow and cold was not run (it is the
       ss corner), and that droop caused the ripple of case 22.
     - minor
     - the pending list and the design notes now say what the runs show
     - signoff/pending, read against the run of record
   * - 30
     - Plain ngspice stops on the kit's binned models with nf devices unless the kit's settings are read.
     - minor
     - a .spiceinit with ``set ngbehavior=hsa`` and ``set ng_nomodcheck`` in every plain run folder
     - none needed
   * - 31
     - While CLR is high THR was tied to IN through 1 kohm, pushing up to 0.2 mA into the transimpedance
       stage, and with IN low the bottom follower's well-to-IN junction was forward biased. These changes
       were never reviewed.
     - moderate
     - the precharge runs during the kick only; the bottom follower's well is on IN only while tracking;
       a fresh review of the changed plan (next section)
     - reset bench (in_ua and in_zero_ua, IN current with RST held at the common mode and at 0 V)

Review of the changed plan
--------------------------

The changes above (THR precharged to IN through 1 kohm during the kick, ladder taps at 7/16 and 9/16 of
VDD, READY from the output mirror, the kick once after PD release) and the planned detector change (levels
referred to replicas of the followers, bleed near 15 nA) were reviewed by a reviewer who had only the
specification and the plan, by hand calculation and single-device ngspice sweeps.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Peak replica: at the bleed density the native follower needs Vgs of -0.36 V at tt, -0.17 V at ss
       -40 C and -0.55 V at ff 85 C, which a native wired as a diode cannot copy (it sits near 0 V in
       triode). The OTA would balance 0.17 to 0.55 V above the bleed level and VPK would sit 4 to 14 mV
       high, or run away.
     - serious
     - no diode replica was built. The peak study held its native replica in saturation from a servo and measured Vgs of a 3/0.9 native at about 10 nA as -0.028, +0.090 and -0.134 V at tt, ss -40 C and ff 85 C, which confirms the finding; the study was not taken
     - rows peak_error_40 at every corner and at the crossing rows; det_loop
   * - 33
     - Rest clamp at a few times the bleed density is hundreds of um wide, puts 274 fF on the OTA output and
       gives a 170 ns recovery, so no single-bit run refreshes.
     - serious
     - no rest clamp sits on an OTA output in the product. The peak study's lvt clamp there showed the trade of shift against refresh time that the finding predicts, and was not taken
     - rows thr_ripple_40 and acquisition; prbs prints each hold's own ripple (vpk_ripple_mv, vbt_ripple_mv)
   * - 34
     - A mirror moved onto a replica-set rail can swing past balance only by its own Vgs less Vdsat: at ff
       85 C too little for the attack current, at ss -40 C no headroom.
     - serious
     - the mirrors stay on their rails. In the peak study the replica-set rail needed 1.64 V at ss where 1.54 V was available, and the servo ran out of range at ff, as the finding predicts
     - rows acquisition at ff and ss, bottom_error_40 and peak_error_40 at every corner
   * - 35
     - On a supply ramp with PD and RST low the kick window opens with the ramp and closes at READY, near
       1 V of supply, and RST alone no longer opens it.
     - moderate
     - none in the circuit: on a 10 us ramp the TIAMP's lines charge from their own copies before VDD is in
       range, and the datasheet asks for one RST once VDD is in range
     - row reset_slice (a 40 mV burst after the ramp and one 25 ns RST, every corner)
   * - 36
     - The READY delay from the ramp alone is 27 to 44 ns; VBT must climb from VSS to within 31 mV of
       0.911 V (1.62 V) within it.
     - minor
     - READY comes 55 to 90 ns after PD falls once the bias start-up is added; the clear gates are 16 and
       32 um
     - rows clear_time, burst_acquisition (sequence 3, PD with IN at 0 V) and acquisition at every corner
   * - 37
     - At 1.62 V the 9/16 tap (0.911 V) is 31 mV above a 40 mV bottom; with ss devices and low resistors
       the pfet ladder switch must be 74 ohm or less.
     - minor
     - none needed. With ss devices and low passives at -40 C and 1.62 V, VBT clears to 0.905 V (the tap is 0.911 V), and prbs at 40 mV slices every bit after 400 ns
     - make crossings (ss devices with low passives: reset and prbs); see the crossings table
   * - 38
     - The bleed follows the bias current, 1.36 to 1.7 times nominal at ff 85 C, and the hold is 11 % low,
       so a 15 nA bleed droops 0.53 mV over 56 ns there.
     - minor
     - the bleed stays at 50 nA, which droops 1.2 mV over the longest run at tt on 2.4 pF, over the 0.5 mV asked; a 12 nA bleed met the droop but raised the hold errors to 13.9 mV at ff (design notes, Lower bleed on both holds); pending with the detector rows
     - row thr_ripple_40 at ff and at the crossing rows

Findings on the built slicer
----------------------------

Faults that runs of the built slicer showed after the reviews above.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - 1.98 V crossings, ss with low passives, 40 mV: thr_err 2.5 to 5.3 mV; one mismatch sample at ff, 1.62 V, -40 C misses.
     - serious
     - not mended; replica servo not taken
     - prbs crossing rows, signoff/passives.toml, ff offset rows
   * - 40
     - Unstated: start-up on a fast VDD ramp, RST after a VDD dip, and sf and fs, where 40 mV is not sliced.
     - moderate
     - the README states each
     - README (supply dips, start-up, crossing rows)
