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

RESULTS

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
make check     # the pytest tests, then signoff run on each configuration in signoff/
```

`make check` is the test command that CI runs (.ci/run installs the Python packages into build/venv
first). It accepts SIGNOFF PASS or SIGNOFF OPEN and prints signoff/pending, the list of what is not met or
not built yet. `make sim BENCH=noise CORNER=ss` runs one testbench at one corner while designing.

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: bias, peak_det, bottom_det, tiamp, comparator, core, and the top, slicer |
| benches | ngspice testbenches; benches/stimuli holds their input sources, written by benches/make_stimuli.py |
| measure | the testbenches' measurement scripts |
| tests | pytest tests of the measurement scripts; tests/cases holds the inputs they use |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review, design notes, plots |
