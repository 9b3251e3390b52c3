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

Every figure below is from the schematic: transistor-level SPICE of every block with junction areas
and estimated wire loads, simulated in ngspice. None is from an extracted layout (the run predates the
drawn core) or from the model (not built yet). All come from one run, `signoff run signoff/slicer.toml` of
2026-12-24 on the cells of commit 2a75a06, copied from the table that run wrote
(build/signoff/slicer/spec/table.md). The locked rows come first; rows marked (project) are the
project's own, from the design reviews. Where is the case that gave the worst figure. The .ci/run on a
clean clone of commit 8e2cbfc gave the same figures and ended SIGNOFF OPEN: every row that failed is in
signoff/pending with its reason and its attempts.

| Row | What | Limit | Worst | Where | Status | From |
|---|---|---|---|---|---|---|
| slice_tt | PRBS7 bit errors after 400 ns, typical corner | at most 0 | 0 | tt polarity=1 swing=0.04 | met | schematic |
| slice | PRBS7 bit errors after 400 ns | at most 0 | 0 | tt polarity=1 swing=0.04 | met | schematic |
| noise | input-referred noise at the trip point, 1 kHz to 500 MHz (.noise estimate) | at most 0.5 | 0.33672 mV rms | ff | met | schematic |
| noise_stretch | input-referred noise, stretch goal | at most 0.3 | 0.33672 mV rms | ff | missed (stretch goal, gates nothing) | schematic |
| thr_err_40 | systematic threshold error during PRBS7, 40 mV swing | at most 2 | 0.65265 mV | tt polarity=1 swing=0.04 | met | schematic |
| thr_err_300 | systematic threshold error during PRBS7, 300 mV swing | at most 15 | 4.0667 mV | ff polarity=1 swing=0.3 | met | schematic |
| offset_sigma | slicing offset sigma, detectors through comparator (mismatch) | at most 4 | 3.3229 mV | tt swing=0.04, sigma of 30 samples | met | schematic |
| cmp_delay | comparator delay at 10 mV overdrive, worst edge | at most 2.5 | 1.6627 ns | ss | met | schematic |
| acquisition | acquisition from release of power-down and reset | at most 400 | 1395.9 ns | ss polarity=1 swing=0.04 | pending | schematic |
| pd_current | power-down supply current, fast corner, 85 C | at most 5 | 0.17324 uA | ff | met | schematic |
| active_current | active supply current during PRBS7, typical corner | at most 2 | 0.85699 mA | tt polarity=-1 swing=0.3 | met | schematic |
| tiamp_pm | TIAMP phase margin into the comparator | at least 55 | 62.151 deg | ff | met | schematic |
| peak_pm | peak detector loop phase margin while tracking | at least 45 | 60.652 deg | ss | met | schematic |
| bottom_pm | bottom detector loop phase margin while tracking | at least 45 | 47.079 deg | ff | met | schematic |
| startup | bias start-up, from power-down release or supply ramp | at most 100 | 89.806 ns | ss | met | schematic |
| model_agreement | model threshold error against the transistors | at most 2 | none | - | pending (model not built) | - |
| burst_acquisition (project) | 40 mV burst after a 300 mV burst and a 25 ns RST (1) or a 10 ns PD pulse (2), or after PD with IN at 0 V (3) | at most 400 | 268.31 ns | tt sequence=2 | met | schematic |
| burst_slice (project) | bit errors of that 40 mV burst after 400 ns | at most 0 | 0 | tt sequence=1 | met | schematic |
| overshoot_40 (project) | end-of-attack overshoot of the worse hold, 40 mV swing | at most 2 | 5.0242 mV | tt polarity=1 swing=0.04 | pending | schematic |
| overshoot_300 (project) | end-of-attack overshoot of the worse hold, 300 mV swing | at most 15 | 24.296 mV | ff polarity=1 swing=0.3 | pending | schematic |
| peak_error_40 (project) | mean VPK less the input's peak, 40 mV swing | at most 2 | 8.7032 mV | ff polarity=1 swing=0.04 | pending | schematic |
| bottom_error_40 (project) | mean VBT less the input's bottom, 40 mV swing | at most 2 | 8.9624 mV | ff polarity=-1 swing=0.04 | pending | schematic |
| peak_error_300 (project) | mean VPK less the input's peak, 300 mV swing | at most 15 | 11.749 mV | ss polarity=-1 swing=0.3 | met | schematic |
| bottom_error_300 (project) | mean VBT less the input's bottom, 300 mV swing | at most 15 | 17.425 mV | ss polarity=1 swing=0.3 | pending | schematic |
| tail_ratio (project) | worst split-tail imbalance at 300 mV swing (side against side, pair against pair); 1.5 % across 10 kohm at 20 uA is 1.5 mV of pair offset, half the TIAMP's 3 mV share of thr_err_300 | at most 1.5 | 1.5087 % | ss | pending | schematic |
| bottom_tail_vsd (project) | bottom OTA tail Vsd with VBT at 0.88 V, enough to saturate a weak-inversion tail | at least 0.1 | 0.11424 V | ss | met | schematic |
| clear_time (project) | CLR held after PD falls, whatever READY does | at least 25 | 55.26 ns | ff | met | schematic |
| ramp_slice (project) | bit errors of a 40 mV burst from 400 ns after a 10 us VDD ramp, with no RST | at most 0 | 24 | tt | pending | schematic |
| reset_slice (project) | bit errors of that burst from 400 ns after a 25 ns RST, once VDD is in range | at most 0 | 0 | tt | met | schematic |
| tiamp_pm_fast_low_supply (project) | TIAMP phase margin at ff, 85 C, 1.62 V | at least 55 | 57.29 deg | ff vdd=1.62 | met | schematic |
| slice_fast_low_supply (project) | PRBS7 bit errors after 400 ns at ff, 85 C, 1.62 V | at most 0 | 0 | ff polarity=1 swing=0.04 vdd=1.62 | met | schematic |
| peak_pm_fast_low_supply (project) | peak detector loop margin, lowest over the follower currents, at ff, 85 C, 1.62 V | at least 45 | 89.258 deg | ff vdd=1.62 | met | schematic |
| bottom_pm_fast_low_supply (project) | bottom detector loop margin, lowest over the follower currents, at ff, 85 C, 1.62 V | at least 45 | 43.817 deg | ff vdd=1.62 | pending | schematic |
| startup_fast_low_supply (project) | bias start-up at ff, 85 C, 1.62 V | at most 100 | 85.277 ns | ff vdd=1.62 | met | schematic |

Rows pending are not signed off. Only a last line of SIGNOFF PASS signs the macro off; SIGNOFF OPEN
means that what failed is all on the pending list.

After power-up the slicer needs one RST pulse (at least 25 ns) once VDD is within 1.62 to 1.98 V: on a
supply ramp READY rises near VDD = 1 V, and the clear levels taken at that supply leave VBT below the
bottom of a 40 mV burst (row ramp_slice, 24 bit errors without RST; row reset_slice, none with it).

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
make plot      # prbs testbench at tt, writes doc/prbs_tt.png (IN, THR, VPK, VBT and OUT)
make layout    # the threshold core's GDS, build/layout/core.gds, from layout/core.tcl in Magic
make layout-plot  # doc/core_layout.png of that GDS, drawn by KLayout's Python module ($PYTHON_EXE)
make check     # the pytest tests, the layout, then signoff run on each configuration in signoff/
```

`make check` is the test command that CI runs (.ci/run installs the Python packages into build/venv
first). It accepts SIGNOFF PASS or SIGNOFF OPEN and prints signoff/pending, the list of what is not met or
not built yet. `make sim BENCH=noise CORNER=ss` runs one testbench at one corner while designing.
A whole `make check` takes about 9 minutes on 8 cores (8 min 31 s in the .ci/run of 2026-12-24 on a clean
clone of commit 8e2cbfc), under the 30 minutes that CI aims at.

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: bias, peak_det, bottom_det, tiamp, comparator, core, and the top, slicer |
| benches | ngspice testbenches; benches/stimuli holds their input sources, written by benches/make_stimuli.py |
| measure | the testbenches' measurement scripts |
| tests | pytest tests of the measurement scripts; tests/cases holds the inputs they use, tests/faults the planted faults |
| layout | core.tcl, the Magic script that draws the threshold core, and plot.py, which pictures it |
| signoff | the configurations (slicer of kind models, core of kind analog), the locked limits and the pending list |
| doc | design review, design notes, plots |
