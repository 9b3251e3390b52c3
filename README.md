# grove slicer

The grove slicer is an adaptive-threshold data slicer, a SKY130 hard macro for the receive path of a
125 Mb/s burst-mode optical link. It takes the single-ended output of the transimpedance stage (0.9 V
common mode, 40 to 300 mV peak to peak), finds the middle of the eye without trim, and delivers CMOS data
from a sky130_fd_sc_hd__buf_2. A peak detector and a bottom detector hold the extremes of the signal on
MIM capacitors, a three-input amplifier (TIAMP) sets the threshold at their average by current tracking
between two degenerated nfet_01v8_lvt pairs, and a continuous-time comparator slices the input against
it. A self-biased bias cell feeds every block and raises READY once its currents are up.

```
 IN ─┬────────► peak_det ─── VPK ──┐       ┌──────────── core ─────────────┐
     │                             ├─────► │ tiamp    THR = (VPK + VBT)/2 ─┐│
     ├────────► bottom_det ─ VBT ──┘       │                               ││
     │                                     │ comparator   IN > THR ────────┴┼─ DOUT ─► buf_2 ─► OUT
     └───────────────────────────────────► │                                │
                                           └────────────────────────────────┘
 PD, RST, READY ─► kit gates ─► CLR, CLR_B, PD_B ─► clear ladder      bias ─► IB_PK IB_BT IB_TI IB_CMP, READY
```

## Results

The figures below come from one run, the .ci/run of 2026-12-25 on a clean clone of commit 95953dc with
an empty HOME and a copy of the shared folder beside it (`make check`, 68 min 31 s on 8 cores), which
ended SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/slicer.toml and
signoff/passives.toml: every row that misses is in signoff/pending with its reason and its attempts.
The commits after it change only this README, the design notes, and report.table and its tests:
report.table now marks a pending row whose bench ran but gave no value as "pending (not measured)"
rather than "pending (not built)". The table was typed out by `make results` (report/table.py) from the tables that run wrote
(build/signoff/NAME/spec/table.md for core, slicer and passives). Every figure that signoff/pending
cites is the same in this run.
From says what was simulated: "extracted layout" is the threshold core alone in signoff/core.toml;
"schematic, core extracted" is transistor-level SPICE of the bias cell, the detectors and the clear
gates with junction areas and estimated wire loads, around the netlist extracted from the drawn
threshold core (TIAMP and comparator); "schematic" is a testbench that holds the core's own schematics
(tiamp_dc, which reads the split tails' currents). No figure is from the model, which is not built yet.
The core's row comes first, then the passives rows (signoff/passives.toml), the slicer's locked rows
(slice_tt to logic_routing) and the project's own rows from the design reviews. Rows ending in
_fast_low_supply, _typical_range, _slow_hot, _typical_hot, _slow_high_supply and _fast_cold hold some
of the crossings of supply and temperature that no corner reaches: the prbs rows hold every crossing
of 1.62 and 1.98 V with -40 and 85 C for tt, ss and ff devices; the loop margin, tail and start-up rows
hold only ff at 1.62 V (-40 and 85 C), tt at 1.62 and 1.98 V (-40 and 27 C) and ss at 1.62 V and
85 C, and `make crossings` runs their other crossings outside CI; the offset rows hold ff at 1.62 V,
-40 C. The rows of signoff/passives.toml hold the prbs testbench at the two
passives crossings. No row holds the skewed corners sf and fs. At them, at 1.62 V, -40 C and at
1.98 V, 85 C, THR sits 19.6 to 70.5 mV off the midpoint of a 40 mV burst, which is not sliced (28 to
66 of 131 bits wrong after 400 ns), while a 300 mV burst is (`signoff sim` of prbs on a scratch
configuration with those four corners, cells of commit ad55278, schematic with the core extracted; at
fs the testbench found no trip point, so its bit_errors function counted the bits on the waveforms).
Where is the case that gave the worst figure.

| Row | What | Limit | Worst | Where | Status | From |
|---|---|---|---|---|---|---|
| cmp_delay (core) | comparator delay at 10 mV overdrive, worst edge, on the extracted core | at most 2.5 | 2.3097 ns | ss | met | extracted layout |
| slice_passives | PRBS7 bit errors after 400 ns, ss devices with low passives at 1.62 V, -40 C and ff devices with high passives at 1.98 V, 85 C | at most 0 | 0 | ss_passives_low polarity=1 swing=0.04 | met | schematic, core extracted |
| thr_err_40_passives | systematic threshold error, 40 mV swing, ss devices with low passives at 1.62 V, -40 C and ff devices with high passives at 1.98 V, 85 C | at most 2 | 3.5257 mV | ss_passives_low polarity=1 swing=0.04 | pending | schematic, core extracted |
| thr_err_300_passives | systematic threshold error, 300 mV swing, ss devices with low passives at 1.62 V, -40 C and ff devices with high passives at 1.98 V, 85 C | at most 15 | 3.2495 mV | ff_passives_high polarity=1 swing=0.3 | met | schematic, core extracted |
| acquisition_passives | acquisition from release of power-down and reset, ss devices with low passives at 1.62 V, -40 C and ff devices with high passives at 1.98 V, 85 C | at most 400 | 1396.2 ns | ff_passives_high polarity=1 swing=0.04 | pending | schematic, core extracted |
| thr_ripple_40_passives | THR's peak excursion after 400 ns, 40 mV swing, ss devices with low passives at 1.62 V, -40 C and ff devices with high passives at 1.98 V, 85 C | at most 1 | 3.0989 mV | ff_passives_high polarity=1 swing=0.04 | pending | schematic, core extracted |
| peak_error_40_passives | mean VPK less the input's peak, 40 mV swing, ss devices with low passives at 1.62 V, -40 C and ff devices with high passives at 1.98 V, 85 C | at most 2 | 9.9083 mV | ff_passives_high polarity=1 swing=0.04 | pending | schematic, core extracted |
| bottom_error_40_passives | mean VBT less the input's bottom, 40 mV swing, ss devices with low passives at 1.62 V, -40 C and ff devices with high passives at 1.98 V, 85 C | at most 2 | 9.3901 mV | ff_passives_high polarity=-1 swing=0.04 | pending | schematic, core extracted |
| peak_error_300_passives | mean VPK less the input's peak, 300 mV swing, ss devices with low passives at 1.62 V, -40 C and ff devices with high passives at 1.98 V, 85 C | at most 15 | 12.045 mV | ss_passives_low polarity=-1 swing=0.3 | met | schematic, core extracted |
| bottom_error_300_passives | mean VBT less the input's bottom, 300 mV swing, ss devices with low passives at 1.62 V, -40 C and ff devices with high passives at 1.98 V, 85 C | at most 15 | 15.56 mV | ss_passives_low polarity=1 swing=0.3 | pending | schematic, core extracted |
| overshoot_40_passives | end-of-attack overshoot of the worse hold, 40 mV swing, ss devices with low passives at 1.62 V, -40 C and ff devices with high passives at 1.98 V, 85 C | at most 2 | 7.442 mV | ff_passives_high polarity=1 swing=0.04 | pending | schematic, core extracted |
| overshoot_300_passives | end-of-attack overshoot of the worse hold, 300 mV swing, ss devices with low passives at 1.62 V, -40 C and ff devices with high passives at 1.98 V, 85 C | at most 15 | 22.456 mV | ff_passives_high polarity=-1 swing=0.3 | pending | schematic, core extracted |
| slice_tt | PRBS7 bit errors after 400 ns, typical corner | at most 0 | 0 | tt polarity=1 swing=0.04 | met | schematic, core extracted |
| slice | PRBS7 bit errors after 400 ns | at most 0 | 0 | tt polarity=1 swing=0.04 | met | schematic, core extracted |
| noise | input-referred noise at the trip point, 1 kHz to 500 MHz (.noise estimate) | at most 0.5 | 0.33498 mV rms | ff | met | schematic, core extracted |
| noise_stretch | input-referred noise, stretch goal | at most 0.3 | 0.33498 mV rms | ff | missed (stretch, gates nothing) | schematic, core extracted |
| thr_err_40 | systematic threshold error during PRBS7, 40 mV swing | at most 2 | 0.85929 mV | ss polarity=1 swing=0.04 | met | schematic, core extracted |
| thr_err_300 | systematic threshold error during PRBS7, 300 mV swing | at most 15 | 3.9304 mV | ff polarity=1 swing=0.3 | met | schematic, core extracted |
| offset_sigma | slicing offset sigma, detectors through comparator (mismatch) | at most 4 | 2.6103 mV | tt swing=0.3, sigma of 30 samples | met | schematic, core extracted |
| cmp_delay | comparator delay at 10 mV overdrive, worst edge | at most 2.5 | 2.2501 ns | ss | met | schematic, core extracted |
| acquisition | acquisition from release of power-down and reset | at most 400 | 1450 ns | ss polarity=-1 swing=0.04 | pending | schematic, core extracted |
| pd_current | power-down supply current, fast corner, 85 C | at most 5 | 0.70329 uA | ff | met | schematic, core extracted |
| active_current | active supply current during PRBS7, typical corner | at most 2 | 1.2067 mA | tt polarity=-1 swing=0.3 | met | schematic, core extracted |
| tiamp_pm | TIAMP phase margin into the comparator | at least 55 | 66.871 deg | ff | met | schematic, core extracted |
| peak_pm | peak detector loop phase margin while tracking | at least 45 | 60.228 deg | ss | met | schematic, core extracted |
| bottom_pm | bottom detector loop phase margin while tracking | at least 45 | 46.588 deg | ff | met | schematic, core extracted |
| startup | bias start-up, from power-down release or supply ramp | at most 100 | 85.255 ns | ss | met | schematic, core extracted |
| model_agreement | model threshold error against the transistors | at most 2 | none | - | pending (not built) | - |
| logic_bench | failed checks of the control logic's self-checking bench | at most 0 | none | - | pending (not built) | - |
| logic_reset | outputs of the control logic still unknown after reset | at most 0 | none | - | pending (not built) | - |
| logic_slack | worst slack of the routed control logic, slow and fast corners, 5 % derate | at least 0 | none | - | pending (not built) | - |
| logic_routing | routing and design-rule violations of the routed control logic | at most 0 | none | - | pending (not built) | - |
| burst_acquisition | 40 mV burst after a 300 mV burst and a 25 ns RST (1) or a 10 ns PD pulse (2), or after PD with IN at 0 V (3) | at most 400 | 1430 ns | ss sequence=2 | pending | schematic, core extracted |
| burst_slice | bit errors of that 40 mV burst after 400 ns | at most 0 | 0 | tt sequence=1 | met | schematic, core extracted |
| overshoot_40 | end-of-attack overshoot of the worse hold, 40 mV swing | at most 2 | 6.7381 mV | ff polarity=-1 swing=0.04 | pending | schematic, core extracted |
| overshoot_300 | end-of-attack overshoot of the worse hold, 300 mV swing | at most 15 | 21.95 mV | ff polarity=1 swing=0.3 | pending | schematic, core extracted |
| peak_error_40 | mean VPK less the input's peak, 40 mV swing | at most 2 | 8.7026 mV | ff polarity=1 swing=0.04 | pending | schematic, core extracted |
| bottom_error_40 | mean VBT less the input's bottom, 40 mV swing | at most 2 | 8.9759 mV | ff polarity=-1 swing=0.04 | pending | schematic, core extracted |
| peak_error_300 | mean VPK less the input's peak, 300 mV swing | at most 15 | 11.769 mV | ss polarity=-1 swing=0.3 | met | schematic, core extracted |
| bottom_error_300 | mean VBT less the input's bottom, 300 mV swing | at most 15 | 17.253 mV | ss polarity=1 swing=0.3 | pending | schematic, core extracted |
| thr_ripple_40 | THR's peak excursion after 400 ns, 40 mV swing; half the 2 mV band that acquisition holds THR to | at most 1 | 4.0802 mV | ss polarity=-1 swing=0.04 | pending | schematic, core extracted |
| offset_slice | bit errors after 400 ns of every mismatch sample of the offset testbench | at most 0 | 0 | tt swing=0.04 sample 1 | met | schematic, core extracted |
| offset_slice_fast_low_supply | bit errors after 400 ns of every mismatch sample, 40 mV swing, at ff, 1.62 V, -40 C | at most 0 | 13 | ff swing=0.04 temp=-40 vdd=1.62 sample 10 | pending | schematic, core extracted |
| offset_mean_fast_low_supply | mean slicing offset of the mismatch samples, the systematic threshold error, 40 mV swing, at ff, 1.62 V, -40 C | at least -2, at most 2 | none | - | pending (not measured) | - |
| offset_sigma_fast_low_supply | slicing offset sigma of the mismatch samples, 40 mV swing, at ff, 1.62 V, -40 C | at most 4 | none | - | pending (not measured) | - |
| tail_ratio | worst split-tail imbalance at 300 mV swing (side against side, pair against pair); 1.5 % across 10 kohm at 20 uA is 1.5 mV of pair offset, half the TIAMP's 3 mV share of thr_err_300 | at most 1.5 | 1.308 % | ss | met | schematic |
| bottom_tail_vsd | bottom OTA tail Vsd with VBT at 0.88 V, enough to saturate a weak-inversion tail | at least 0.1 | 0.11424 V | ss | met | schematic, core extracted |
| clear_time | CLR held after PD falls, whatever READY does | at least 25 | 57.29 ns | ff | met | schematic, core extracted |
| ramp_slice | bit errors of a 40 mV burst from 400 ns after a 10 us VDD ramp, with no RST | at most 0 | 24 | tt | pending | schematic, core extracted |
| reset_slice | bit errors of that burst from 400 ns after a 25 ns RST, once VDD is in range | at most 0 | 0 | tt | met | schematic, core extracted |
| slice_fast_low_supply | PRBS7 bit errors after 400 ns, at ff, 1.62 V, -40 and 85 C | at most 0 | 0 | ff polarity=1 swing=0.04 temp=-40 vdd=1.62 | met | schematic, core extracted |
| thr_err_40_fast_low_supply | systematic threshold error, 40 mV swing, at ff, 1.62 V, -40 and 85 C | at most 2 | 12.673 mV | ff polarity=1 swing=0.04 temp=-40 vdd=1.62 | pending | schematic, core extracted |
| thr_err_300_fast_low_supply | systematic threshold error, 300 mV swing, at ff, 1.62 V, -40 and 85 C | at most 15 | 4.7735 mV | ff polarity=1 swing=0.3 temp=-40 vdd=1.62 | met | schematic, core extracted |
| acquisition_fast_low_supply | acquisition from release of power-down and reset, at ff, 1.62 V, -40 and 85 C | at most 400 | 1272.7 ns | ff polarity=1 swing=0.04 temp=85 vdd=1.62 | pending | schematic, core extracted |
| thr_ripple_40_fast_low_supply | THR's peak excursion after 400 ns, 40 mV swing, at ff, 1.62 V, -40 and 85 C | at most 1 | 2.92 mV | ff polarity=-1 swing=0.04 temp=-40 vdd=1.62 | pending | schematic, core extracted |
| peak_error_40_fast_low_supply | mean VPK less the input's peak, 40 mV swing, at ff, 1.62 V, -40 and 85 C | at most 2 | 4.235 mV | ff polarity=-1 swing=0.04 temp=-40 vdd=1.62 | pending | schematic, core extracted |
| bottom_error_40_fast_low_supply | mean VBT less the input's bottom, 40 mV swing, at ff, 1.62 V, -40 and 85 C | at most 2 | 21.754 mV | ff polarity=1 swing=0.04 temp=-40 vdd=1.62 | pending | schematic, core extracted |
| peak_error_300_fast_low_supply | mean VPK less the input's peak, 300 mV swing, at ff, 1.62 V, -40 and 85 C | at most 15 | 11.001 mV | ff polarity=-1 swing=0.3 temp=-40 vdd=1.62 | met | schematic, core extracted |
| bottom_error_300_fast_low_supply | mean VBT less the input's bottom, 300 mV swing, at ff, 1.62 V, -40 and 85 C | at most 15 | 0.98545 mV | ff polarity=1 swing=0.3 temp=85 vdd=1.62 | met | schematic, core extracted |
| overshoot_40_fast_low_supply | end-of-attack overshoot of the worse hold, 40 mV swing, at ff, 1.62 V, -40 and 85 C | at most 2 | 5.3455 mV | ff polarity=-1 swing=0.04 temp=85 vdd=1.62 | pending | schematic, core extracted |
| overshoot_300_fast_low_supply | end-of-attack overshoot of the worse hold, 300 mV swing, at ff, 1.62 V, -40 and 85 C | at most 15 | 22.713 mV | ff polarity=1 swing=0.3 temp=85 vdd=1.62 | pending | schematic, core extracted |
| tiamp_pm_fast_low_supply | TIAMP phase margin, at ff, 1.62 V, -40 and 85 C | at least 55 | 61.146 deg | ff temp=85 vdd=1.62 | met | schematic, core extracted |
| peak_pm_fast_low_supply | peak detector loop margin, lowest over the follower currents, at ff, 1.62 V, -40 and 85 C | at least 45 | 88.275 deg | ff temp=-40 vdd=1.62 | met | schematic, core extracted |
| bottom_pm_fast_low_supply | bottom detector loop margin, lowest over the follower currents, at ff, 1.62 V, -40 and 85 C | at least 45 | 43.479 deg | ff temp=85 vdd=1.62 | pending | schematic, core extracted |
| bottom_tail_vsd_fast_low_supply | bottom OTA tail Vsd with VBT at 0.88 V, at ff, 1.62 V, -40 and 85 C | at least 0.1 | 0.2458 V | ff temp=-40 vdd=1.62 | met | schematic, core extracted |
| startup_fast_low_supply | bias start-up, from power-down release or supply ramp, at ff, 1.62 V, -40 and 85 C | at most 100 | 72.484 ns | ff temp=85 vdd=1.62 | met | schematic, core extracted |
| slice_typical_range | PRBS7 bit errors after 400 ns, at tt, 1.62 and 1.98 V, -40 and 27 C | at most 0 | 0 | tt polarity=1 swing=0.04 temp=-40 vdd=1.62 | met | schematic, core extracted |
| thr_err_40_typical_range | systematic threshold error, 40 mV swing, at tt, 1.62 and 1.98 V, -40 and 27 C | at most 2 | 6.6552 mV | tt polarity=1 swing=0.04 temp=-40 vdd=1.62 | pending | schematic, core extracted |
| thr_err_300_typical_range | systematic threshold error, 300 mV swing, at tt, 1.62 and 1.98 V, -40 and 27 C | at most 15 | 5.4797 mV | tt polarity=1 swing=0.3 temp=27 vdd=1.98 | met | schematic, core extracted |
| acquisition_typical_range | acquisition from release of power-down and reset, at tt, 1.62 and 1.98 V, -40 and 27 C | at most 400 | 1363.7 ns | tt polarity=1 swing=0.04 temp=-40 vdd=1.98 | pending | schematic, core extracted |
| thr_ripple_40_typical_range | THR's peak excursion after 400 ns, 40 mV swing, at tt, 1.62 and 1.98 V, -40 and 27 C | at most 1 | 2.9833 mV | tt polarity=-1 swing=0.04 temp=-40 vdd=1.62 | pending | schematic, core extracted |
| peak_error_40_typical_range | mean VPK less the input's peak, 40 mV swing, at tt, 1.62 and 1.98 V, -40 and 27 C | at most 2 | 5.5493 mV | tt polarity=1 swing=0.04 temp=27 vdd=1.98 | pending | schematic, core extracted |
| bottom_error_40_typical_range | mean VBT less the input's bottom, 40 mV swing, at tt, 1.62 and 1.98 V, -40 and 27 C | at most 2 | 8.7071 mV | tt polarity=1 swing=0.04 temp=-40 vdd=1.62 | pending | schematic, core extracted |
| peak_error_300_typical_range | mean VPK less the input's peak, 300 mV swing, at tt, 1.62 and 1.98 V, -40 and 27 C | at most 15 | 10.377 mV | tt polarity=-1 swing=0.3 temp=-40 vdd=1.62 | met | schematic, core extracted |
| bottom_error_300_typical_range | mean VBT less the input's bottom, 300 mV swing, at tt, 1.62 and 1.98 V, -40 and 27 C | at most 15 | 9.7989 mV | tt polarity=1 swing=0.3 temp=-40 vdd=1.98 | met | schematic, core extracted |
| overshoot_40_typical_range | end-of-attack overshoot of the worse hold, 40 mV swing, at tt, 1.62 and 1.98 V, -40 and 27 C | at most 2 | 6.6806 mV | tt polarity=1 swing=0.04 temp=27 vdd=1.62 | pending | schematic, core extracted |
| overshoot_300_typical_range | end-of-attack overshoot of the worse hold, 300 mV swing, at tt, 1.62 and 1.98 V, -40 and 27 C | at most 15 | 6.3632 mV | tt polarity=1 swing=0.3 temp=27 vdd=1.98 | met | schematic, core extracted |
| tiamp_pm_typical_range | TIAMP phase margin, at tt, 1.62 and 1.98 V, -40 and 27 C | at least 55 | 69.653 deg | tt temp=27 vdd=1.62 | met | schematic, core extracted |
| peak_pm_typical_range | peak detector loop margin, lowest over the follower currents, at tt, 1.62 and 1.98 V, -40 and 27 C | at least 45 | 73.627 deg | tt temp=-40 vdd=1.98 | met | schematic, core extracted |
| bottom_pm_typical_range | bottom detector loop margin, lowest over the follower currents, at tt, 1.62 and 1.98 V, -40 and 27 C | at least 45 | 45.696 deg | tt temp=27 vdd=1.62 | met | schematic, core extracted |
| bottom_tail_vsd_typical_range | bottom OTA tail Vsd with VBT at 0.88 V, at tt, 1.62 and 1.98 V, -40 and 27 C | at least 0.1 | 0.17855 V | tt temp=-40 vdd=1.62 | met | schematic, core extracted |
| startup_typical_range | bias start-up, from power-down release or supply ramp, at tt, 1.62 and 1.98 V, -40 and 27 C | at most 100 | 78.154 ns | tt temp=27 vdd=1.62 | met | schematic, core extracted |
| slice_slow_hot | PRBS7 bit errors after 400 ns, at ss, 1.62 V, 85 C | at most 0 | 0 | ss polarity=1 swing=0.04 temp=85 vdd=1.62 | met | schematic, core extracted |
| thr_err_40_slow_hot | systematic threshold error, 40 mV swing, at ss, 1.62 V, 85 C | at most 2 | 1.4318 mV | ss polarity=1 swing=0.04 temp=85 vdd=1.62 | met | schematic, core extracted |
| thr_err_300_slow_hot | systematic threshold error, 300 mV swing, at ss, 1.62 V, 85 C | at most 15 | 4.0091 mV | ss polarity=1 swing=0.3 temp=85 vdd=1.62 | met | schematic, core extracted |
| acquisition_slow_hot | acquisition from release of power-down and reset, at ss, 1.62 V, 85 C | at most 400 | 1397.6 ns | ss polarity=1 swing=0.04 temp=85 vdd=1.62 | pending | schematic, core extracted |
| thr_ripple_40_slow_hot | THR's peak excursion after 400 ns, 40 mV swing, at ss, 1.62 V, 85 C | at most 1 | 3.4412 mV | ss polarity=-1 swing=0.04 temp=85 vdd=1.62 | pending | schematic, core extracted |
| peak_error_40_slow_hot | mean VPK less the input's peak, 40 mV swing, at ss, 1.62 V, 85 C | at most 2 | 1.1981 mV | ss polarity=-1 swing=0.04 temp=85 vdd=1.62 | met | schematic, core extracted |
| bottom_error_40_slow_hot | mean VBT less the input's bottom, 40 mV swing, at ss, 1.62 V, 85 C | at most 2 | 2.2275 mV | ss polarity=1 swing=0.04 temp=85 vdd=1.62 | pending | schematic, core extracted |
| peak_error_300_slow_hot | mean VPK less the input's peak, 300 mV swing, at ss, 1.62 V, 85 C | at most 15 | 4.6964 mV | ss polarity=1 swing=0.3 temp=85 vdd=1.62 | met | schematic, core extracted |
| bottom_error_300_slow_hot | mean VBT less the input's bottom, 300 mV swing, at ss, 1.62 V, 85 C | at most 15 | 11.189 mV | ss polarity=1 swing=0.3 temp=85 vdd=1.62 | met | schematic, core extracted |
| overshoot_40_slow_hot | end-of-attack overshoot of the worse hold, 40 mV swing, at ss, 1.62 V, 85 C | at most 2 | 8.772 mV | ss polarity=1 swing=0.04 temp=85 vdd=1.62 | pending | schematic, core extracted |
| overshoot_300_slow_hot | end-of-attack overshoot of the worse hold, 300 mV swing, at ss, 1.62 V, 85 C | at most 15 | 8.8069 mV | ss polarity=1 swing=0.3 temp=85 vdd=1.62 | met | schematic, core extracted |
| tiamp_pm_slow_hot | TIAMP phase margin, at ss, 1.62 V, 85 C | at least 55 | 73.23 deg | ss temp=85 vdd=1.62 | met | schematic, core extracted |
| peak_pm_slow_hot | peak detector loop margin, lowest over the follower currents, at ss, 1.62 V, 85 C | at least 45 | 72.141 deg | ss temp=85 vdd=1.62 | met | schematic, core extracted |
| bottom_pm_slow_hot | bottom detector loop margin, lowest over the follower currents, at ss, 1.62 V, 85 C | at least 45 | 48.704 deg | ss temp=85 vdd=1.62 | met | schematic, core extracted |
| bottom_tail_vsd_slow_hot | bottom OTA tail Vsd with VBT at 0.88 V, at ss, 1.62 V, 85 C | at least 0.1 | 0.29232 V | ss temp=85 vdd=1.62 | met | schematic, core extracted |
| startup_slow_hot | bias start-up, from power-down release or supply ramp, at ss, 1.62 V, 85 C | at most 100 | 98.811 ns | ss temp=85 | met | schematic, core extracted |
| slice_typical_hot | PRBS7 bit errors after 400 ns, at tt, 1.62 and 1.98 V, 85 C | at most 0 | 0 | tt polarity=1 swing=0.04 temp=85 vdd=1.62 | met | schematic, core extracted |
| thr_err_40_typical_hot | systematic threshold error, 40 mV swing, at tt, 1.62 and 1.98 V, 85 C | at most 2 | 2.958 mV | tt polarity=1 swing=0.04 temp=85 vdd=1.98 | pending | schematic, core extracted |
| thr_err_300_typical_hot | systematic threshold error, 300 mV swing, at tt, 1.62 and 1.98 V, 85 C | at most 15 | 6.0389 mV | tt polarity=1 swing=0.3 temp=85 vdd=1.98 | met | schematic, core extracted |
| acquisition_typical_hot | acquisition from release of power-down and reset, at tt, 1.62 and 1.98 V, 85 C | at most 400 | 1272.4 ns | tt polarity=1 swing=0.04 temp=85 vdd=1.62 | pending | schematic, core extracted |
| thr_ripple_40_typical_hot | THR's peak excursion after 400 ns, 40 mV swing, at tt, 1.62 and 1.98 V, 85 C | at most 1 | 3.1464 mV | tt polarity=1 swing=0.04 temp=85 vdd=1.98 | pending | schematic, core extracted |
| peak_error_40_typical_hot | mean VPK less the input's peak, 40 mV swing, at tt, 1.62 and 1.98 V, 85 C | at most 2 | 8.2642 mV | tt polarity=1 swing=0.04 temp=85 vdd=1.98 | pending | schematic, core extracted |
| bottom_error_40_typical_hot | mean VBT less the input's bottom, 40 mV swing, at tt, 1.62 and 1.98 V, 85 C | at most 2 | 4.2952 mV | tt polarity=-1 swing=0.04 temp=85 vdd=1.62 | pending | schematic, core extracted |
| peak_error_300_typical_hot | mean VPK less the input's peak, 300 mV swing, at tt, 1.62 and 1.98 V, 85 C | at most 15 | 4.7125 mV | tt polarity=-1 swing=0.3 temp=85 vdd=1.62 | met | schematic, core extracted |
| bottom_error_300_typical_hot | mean VBT less the input's bottom, 300 mV swing, at tt, 1.62 and 1.98 V, 85 C | at most 15 | 6.7187 mV | tt polarity=1 swing=0.3 temp=85 vdd=1.98 | met | schematic, core extracted |
| overshoot_40_typical_hot | end-of-attack overshoot of the worse hold, 40 mV swing, at tt, 1.62 and 1.98 V, 85 C | at most 2 | 7.6719 mV | tt polarity=1 swing=0.04 temp=85 vdd=1.62 | pending | schematic, core extracted |
| overshoot_300_typical_hot | end-of-attack overshoot of the worse hold, 300 mV swing, at tt, 1.62 and 1.98 V, 85 C | at most 15 | 18.172 mV | tt polarity=-1 swing=0.3 temp=85 vdd=1.98 | pending | schematic, core extracted |
| slice_slow_high_supply | PRBS7 bit errors after 400 ns, at ss, 1.98 V, -40 and 85 C | at most 0 | 0 | ss polarity=1 swing=0.04 temp=-40 vdd=1.98 | met | schematic, core extracted |
| thr_err_40_slow_high_supply | systematic threshold error, 40 mV swing, at ss, 1.98 V, -40 and 85 C | at most 2 | 4.8406 mV | ss polarity=1 swing=0.04 temp=85 vdd=1.98 | pending | schematic, core extracted |
| thr_err_300_slow_high_supply | systematic threshold error, 300 mV swing, at ss, 1.98 V, -40 and 85 C | at most 15 | 7.5094 mV | ss polarity=1 swing=0.3 temp=85 vdd=1.98 | met | schematic, core extracted |
| acquisition_slow_high_supply | acquisition from release of power-down and reset, at ss, 1.98 V, -40 and 85 C | at most 400 | 1444 ns | ss polarity=1 swing=0.04 temp=-40 vdd=1.98 | pending | schematic, core extracted |
| thr_ripple_40_slow_high_supply | THR's peak excursion after 400 ns, 40 mV swing, at ss, 1.98 V, -40 and 85 C | at most 1 | 3.287 mV | ss polarity=1 swing=0.04 temp=85 vdd=1.98 | pending | schematic, core extracted |
| peak_error_40_slow_high_supply | mean VPK less the input's peak, 40 mV swing, at ss, 1.98 V, -40 and 85 C | at most 2 | 7.4689 mV | ss polarity=-1 swing=0.04 temp=85 vdd=1.98 | pending | schematic, core extracted |
| bottom_error_40_slow_high_supply | mean VBT less the input's bottom, 40 mV swing, at ss, 1.98 V, -40 and 85 C | at most 2 | 3.9746 mV | ss polarity=1 swing=0.04 temp=-40 vdd=1.98 | pending | schematic, core extracted |
| peak_error_300_slow_high_supply | mean VPK less the input's peak, 300 mV swing, at ss, 1.98 V, -40 and 85 C | at most 15 | 3.6722 mV | ss polarity=-1 swing=0.3 temp=85 vdd=1.98 | met | schematic, core extracted |
| bottom_error_300_slow_high_supply | mean VBT less the input's bottom, 300 mV swing, at ss, 1.98 V, -40 and 85 C | at most 15 | 15.061 mV | ss polarity=1 swing=0.3 temp=-40 vdd=1.98 | pending | schematic, core extracted |
| overshoot_40_slow_high_supply | end-of-attack overshoot of the worse hold, 40 mV swing, at ss, 1.98 V, -40 and 85 C | at most 2 | 6.5466 mV | ss polarity=-1 swing=0.04 temp=85 vdd=1.98 | pending | schematic, core extracted |
| overshoot_300_slow_high_supply | end-of-attack overshoot of the worse hold, 300 mV swing, at ss, 1.98 V, -40 and 85 C | at most 15 | 10.601 mV | ss polarity=-1 swing=0.3 temp=85 vdd=1.98 | met | schematic, core extracted |
| slice_fast_cold | PRBS7 bit errors after 400 ns, at ff, 1.98 V, -40 C | at most 0 | 0 | ff polarity=1 swing=0.04 temp=-40 vdd=1.98 | met | schematic, core extracted |
| thr_err_40_fast_cold | systematic threshold error, 40 mV swing, at ff, 1.98 V, -40 C | at most 2 | 5.3336 mV | ff polarity=-1 swing=0.04 temp=-40 vdd=1.98 | pending | schematic, core extracted |
| thr_err_300_fast_cold | systematic threshold error, 300 mV swing, at ff, 1.98 V, -40 C | at most 15 | 1.6295 mV | ff polarity=1 swing=0.3 temp=-40 vdd=1.98 | met | schematic, core extracted |
| acquisition_fast_cold | acquisition from release of power-down and reset, at ff, 1.98 V, -40 C | at most 400 | 1270.3 ns | ff polarity=1 swing=0.04 temp=-40 vdd=1.98 | pending | schematic, core extracted |
| thr_ripple_40_fast_cold | THR's peak excursion after 400 ns, 40 mV swing, at ff, 1.98 V, -40 C | at most 1 | 2.9876 mV | ff polarity=-1 swing=0.04 temp=-40 vdd=1.98 | pending | schematic, core extracted |
| peak_error_40_fast_cold | mean VPK less the input's peak, 40 mV swing, at ff, 1.98 V, -40 C | at most 2 | 3.4449 mV | ff polarity=1 swing=0.04 temp=-40 vdd=1.98 | pending | schematic, core extracted |
| bottom_error_40_fast_cold | mean VBT less the input's bottom, 40 mV swing, at ff, 1.98 V, -40 C | at most 2 | 14.08 mV | ff polarity=-1 swing=0.04 temp=-40 vdd=1.98 | pending | schematic, core extracted |
| peak_error_300_fast_cold | mean VPK less the input's peak, 300 mV swing, at ff, 1.98 V, -40 C | at most 15 | 2.0933 mV | ff polarity=-1 swing=0.3 temp=-40 vdd=1.98 | met | schematic, core extracted |
| bottom_error_300_fast_cold | mean VBT less the input's bottom, 300 mV swing, at ff, 1.98 V, -40 C | at most 15 | 3.1877 mV | ff polarity=1 swing=0.3 temp=-40 vdd=1.98 | met | schematic, core extracted |
| overshoot_40_fast_cold | end-of-attack overshoot of the worse hold, 40 mV swing, at ff, 1.98 V, -40 C | at most 2 | 2.0767 mV | ff polarity=-1 swing=0.04 temp=-40 vdd=1.98 | pending | schematic, core extracted |
| overshoot_300_fast_cold | end-of-attack overshoot of the worse hold, 300 mV swing, at ff, 1.98 V, -40 C | at most 15 | 3.0305 mV | ff polarity=-1 swing=0.3 temp=-40 vdd=1.98 | met | schematic, core extracted |
| reset_current | supply current with RST held after power-down release, worse of IN at the common mode and at 0 V | at most 2 | 1.9548 mA | tt | met | schematic, core extracted |
| reset_current_corners | supply current with RST held, printed at every corner; the limit binds at tt alone (row reset_current) | at most 2 | 2.452 mA | ff | missed (stretch, gates nothing) | schematic, core extracted |

doc/prbs_tt.png shows the prbs testbench at tt (1.8 V, 27 C) at both swings, polarity 1, from `make
plot` on a fresh clone of commit e32a016 (schematic, core extracted); its figures are those of the
table. After 400 ns at 40 mV, THR stays within -2.1 and +3.2 mV of the 0.9 V midpoint (0.34 mV on
average), VPK within 0.920 to 0.924 V and VBT within 0.876 to 0.881 V, and OUT follows IN with no bit
error. As CLR falls at 89 ns, VBT jumps by 0.14 V for 2 ns and OUT gives one runt pulse of 0.4 ns,
which no row counts (design notes, Runt pulse on OUT when the clear ends).

Rows pending are not signed off. Only a last line of SIGNOFF PASS signs the macro off; SIGNOFF OPEN
means that what failed is all on the pending list.

After power-up the slicer needs one RST pulse (at least 25 ns) once VDD is within 1.62 to 1.98 V: on a
supply ramp READY rises near VDD = 1 V, and the clear levels taken at that supply leave VBT below the
bottom of a 40 mV burst (row ramp_slice, 24 bit errors without RST; row reset_slice, none with it). The
same RST is needed after any dip of VDD below 1.62 V, during a burst or between bursts. READY does not
fall on such a dip, so neither the clear nor the TIAMP's start-up kick runs again until RST is asserted.

Bias start-up (the rows named startup) is measured from power-down release with VDD present and on a
10 us VDD ramp with PD and RST low. On a supply ramp of some tens of nanoseconds it takes longer than the
100 ns of the row at ss and 85 C.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| IN | analog input | 0.9 V common mode, 40 to 300 mV peak to peak |
| OUT | output | sliced data, high when IN is above the threshold, low while CLR is high |
| PD | input | power-down, active high |
| RST | input | clears both detectors between bursts, active high, at least 25 ns |

CLR = RST or PD or not READY. While CLR is high a res_high_po ladder sets VPK to 7/16 and VBT to 9/16 of
VDD through lvt transmission gates, the detector followers are held off by steering their OTA inputs, and
OUT is held low.

## Use

The project needs `signoff`, the sign-off command of this workplace; its last line must read SIGNOFF PASS
for the macro to be signed off. It also needs ngspice, Magic and netgen on PATH, the sky130A kit under
$PDK_ROOT, and Python 3 with the packages in requirements.txt.

```
make plot         # prbs testbench at tt, writes doc/prbs_tt.png (IN, THR, VPK, VBT and OUT)
make layout       # the threshold core's GDS, build/layout/core.gds, from layout/core.tcl in Magic
make layout-plot  # doc/core_layout.png of that GDS, drawn by KLayout's Python module ($PYTHON_EXE)
make crossings    # each block's shortest testbench at the supply, temperature and passives crossings
make check        # the pytest tests, the layout, then signoff run on each configuration in signoff/
make results      # the results table below, typed out from the tables of the last make check
```

`make check` is the test command that CI runs; .ci/run calls it and nothing else. Every target that
needs Python builds the environment build/venv from requirements.txt first, so `make plot` and
`make check` work on a fresh clone. `make check` accepts SIGNOFF PASS or SIGNOFF OPEN and prints
signoff/pending, the list of what is not met or not built yet. `make sim BENCH=noise CORNER=ss` runs
one testbench at one corner while designing. `make crossings` runs outside CI; its
table is in the document Crossings, in doc/. A whole `make check` took 68 min 31 s on 8 cores in
the .ci/run above, over the 30 minutes that CI aims at: the prbs rows at the crossings of supply,
temperature and passives add 28 runs of the longest testbench, and the mismatch rows at ff, 1.62 V,
-40 C add 30 runs of the offset testbench (design notes, Time of make check on the extracted core).

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: bias, peak_det, bottom_det, tiamp, comparator, core, and the top, slicer |
| benches | ngspice testbenches; benches/stimuli holds their input sources, written by benches/make_stimuli.py |
| measure | the testbenches' measurement scripts |
| tests | pytest tests of the measurement scripts; tests/cases holds the inputs they use, tests/faults the planted faults |
| layout | core.tcl, the Magic script that draws the threshold core, and plot.py, which pictures it |
| crossings | the configuration and table script of `make crossings` |
| report | table.py, which types the results table out of a signoff run's tables |
| signoff | the configurations (slicer and passives of kind models, core of kind analog), the files in signoff/parts that they share, the locked limits and the pending list |
| doc | design review, design notes, plots |
