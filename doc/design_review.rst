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
     - rows peak_pm and bottom_pm (lowest margins 60.7 degrees at ss and 47.1 degrees at ff); at ff,
       85 C and 1.62 V rows peak_pm_fast_low_supply (89.3) and bottom_pm_fast_low_supply (43.8,
       pending)
   * - 19
     - Noise and comparator delay were to be signed off on the schematic, and no configuration of kind
       analog would check the drawn core, although the specification asks for extracted figures.
     - serious
     - a configuration of kind analog for the drawn core, with DRC, LVS and the noise, delay and
       tiamp_loop benches on the extracted netlist
     - none yet: the core is not drawn (pending item core_layout)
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
       startup_fast_low_supply (met), bottom_pm_fast_low_supply (pending); slow and cold, and passives
       against transistors, are not run yet (pending item crossings)

Changes since the review
------------------------

The TIAMP now takes CLR, CLR_B and IN. While CLR is high it kicks its two large bias lines to their
operating points and ties THR to IN through 1 kohm, because from 10 uA copies the lines took about 1 us
to charge after power-down. The ladder's taps are 7/16 and 9/16 of VDD rather than 0.8 and 1.0 V, and the
holds rest at VSS in power-down. READY's delay capacitor is charged from the bias cell's output mirror
rather than from its core, so that READY follows the currents that the blocks receive. These changes to
the plan have not been reviewed.
