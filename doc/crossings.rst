Crossings
=========

The corners of the sign-off (tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high resistors and
capacitors, ff at 1.98 V and 85 C with low ones) tie supply, temperature and passives to the devices.
`make crossings` runs each block's shortest testbench once at the crossings that they leave out:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Crossing
     - Supply, temperature
     - Why
   * - ss
     - 1.62 V, 85 C
     - slow devices with the least overdrive and the slowest start
   * - ff
     - 1.62 V, -40 C and 85 C
     - fast devices with the least headroom for the detectors' rest levels
   * - tt
     - 1.62 V and 1.98 V, 27 C
     - supply dependence of the hold shifts and the clear levels
   * - ss devices, low resistors and capacitors
     - 1.62 V, -40 C
     - ladder and switches against slow devices, loop poles moved by the passives
   * - ff devices, high resistors and capacitors
     - 1.98 V, 85 C
     - the opposite pairing

The configuration crossings/slicer.toml includes signoff/slicer.toml and adds the two passives corners,
and `--at` pins supply and temperature, so each bench runs once per crossing (prbs four times, at both
swings and polarities). The runs are outside CI. In every sign-off run the rows of
signoff/slicer.toml that end in _fast_low_supply, _typical_range and _slow_hot hold every bench's
figures at the first three crossings of the table (the tt rows at -40 C as well as 27 C); the rows
ending in _typical_hot, _slow_high_supply and _fast_cold hold the prbs testbench at the other crossings
of 1.62 and 1.98 V with -40 and 85 C, and signoff/passives.toml holds it at the two passives
crossings. The other benches at those crossings run only here.

Results
-------

The table below was typed out by crossings/table.py from the logs of `make crossings` on commit 2289067,
with the threshold core as a schematic (the drawn core was not in that run). Each figure is the worst
over the runs of that bench at that crossing.

.. list-table::
   :header-rows: 1
   :widths: 10 12 18 48 12

   * - Block
     - Bench
     - Crossing
     - Figures (worst over the runs)
     - Run
   * - bias
     - startup
     - ff, 1.62 V, -40 C
     - start-up 62.27 ns
     - make crossings, 2289067
   * - bias
     - startup
     - ff, 1.62 V, 85 C
     - start-up 67.31 ns
     - make crossings, 2289067
   * - bias
     - startup
     - ff passives high, 1.98 V, 85 C
     - start-up 91.66 ns
     - make crossings, 2289067
   * - bias
     - startup
     - ss, 1.62 V, 85 C
     - start-up 96.96 ns
     - make crossings, 2289067
   * - bias
     - startup
     - ss passives low, 1.62 V, -40 C
     - start-up 65.26 ns
     - make crossings, 2289067
   * - bias
     - startup
     - tt, 1.62 V, 27 C
     - start-up 76.77 ns
     - make crossings, 2289067
   * - bias
     - startup
     - tt, 1.98 V, 27 C
     - start-up 74.32 ns
     - make crossings, 2289067
   * - detectors
     - det_loop
     - ff, 1.62 V, -40 C
     - peak 88.33 deg, bottom 49.13 deg, tail Vsd 0.2458 V
     - make crossings, 2289067
   * - detectors
     - det_loop
     - ff, 1.62 V, 85 C
     - peak 89.26 deg, bottom 43.91 deg, tail Vsd 0.4221 V
     - make crossings, 2289067
   * - detectors
     - det_loop
     - ff passives high, 1.98 V, 85 C
     - peak 89.59 deg, bottom 52.09 deg, tail Vsd 0.7318 V
     - make crossings, 2289067
   * - detectors
     - det_loop
     - ss, 1.62 V, 85 C
     - peak 72.24 deg, bottom 48.82 deg, tail Vsd 0.2923 V
     - make crossings, 2289067
   * - detectors
     - det_loop
     - ss passives low, 1.62 V, -40 C
     - peak 54.65 deg, bottom 51.65 deg, tail Vsd 0.1062 V
     - make crossings, 2289067
   * - detectors
     - det_loop
     - tt, 1.62 V, 27 C
     - peak 81.12 deg, bottom 46.02 deg, tail Vsd 0.2746 V
     - make crossings, 2289067
   * - detectors
     - det_loop
     - tt, 1.98 V, 27 C
     - peak 76.97 deg, bottom 50.36 deg, tail Vsd 0.5643 V
     - make crossings, 2289067
   * - TIAMP
     - tiamp_dc
     - ff, 1.62 V, -40 C
     - tail ratio 1.299 %, THR error 0.9139 mV
     - make crossings, 2289067
   * - TIAMP
     - tiamp_dc
     - ff, 1.62 V, 85 C
     - tail ratio 0.8795 %, THR error 0.7485 mV
     - make crossings, 2289067
   * - TIAMP
     - tiamp_dc
     - ff passives high, 1.98 V, 85 C
     - tail ratio 0.917 %, THR error 0.7903 mV
     - make crossings, 2289067
   * - TIAMP
     - tiamp_dc
     - ss, 1.62 V, 85 C
     - tail ratio 0.9167 %, THR error 0.6964 mV
     - make crossings, 2289067
   * - TIAMP
     - tiamp_dc
     - ss passives low, 1.62 V, -40 C
     - tail ratio 1.275 %, THR error 0.6856 mV
     - make crossings, 2289067
   * - TIAMP
     - tiamp_dc
     - tt, 1.62 V, 27 C
     - tail ratio 1.03 %, THR error 0.752 mV
     - make crossings, 2289067
   * - TIAMP
     - tiamp_dc
     - tt, 1.98 V, 27 C
     - tail ratio 1.02 %, THR error 0.6963 mV
     - make crossings, 2289067
   * - TIAMP
     - tiamp_loop
     - ff, 1.62 V, -40 C
     - margin 58.3 deg
     - make crossings, 2289067
   * - TIAMP
     - tiamp_loop
     - ff, 1.62 V, 85 C
     - margin 55.16 deg
     - make crossings, 2289067
   * - TIAMP
     - tiamp_loop
     - ff passives high, 1.98 V, 85 C
     - margin 68.04 deg
     - make crossings, 2289067
   * - TIAMP
     - tiamp_loop
     - ss, 1.62 V, 85 C
     - margin 65.32 deg
     - make crossings, 2289067
   * - TIAMP
     - tiamp_loop
     - ss passives low, 1.62 V, -40 C
     - margin 61.73 deg
     - make crossings, 2289067
   * - TIAMP
     - tiamp_loop
     - tt, 1.62 V, 27 C
     - margin 62.17 deg
     - make crossings, 2289067
   * - TIAMP
     - tiamp_loop
     - tt, 1.98 V, 27 C
     - margin 67.78 deg
     - make crossings, 2289067
   * - comparator
     - delay
     - ff, 1.62 V, -40 C
     - delay 1.354 ns
     - make crossings, 2289067
   * - comparator
     - delay
     - ff, 1.62 V, 85 C
     - delay 1.474 ns
     - make crossings, 2289067
   * - comparator
     - delay
     - ff passives high, 1.98 V, 85 C
     - delay 1.711 ns
     - make crossings, 2289067
   * - comparator
     - delay
     - ss, 1.62 V, 85 C
     - delay 2.087 ns
     - make crossings, 2289067
   * - comparator
     - delay
     - ss passives low, 1.62 V, -40 C
     - delay 1.53 ns
     - make crossings, 2289067
   * - comparator
     - delay
     - tt, 1.62 V, 27 C
     - delay 1.702 ns
     - make crossings, 2289067
   * - comparator
     - delay
     - tt, 1.98 V, 27 C
     - delay 1.508 ns
     - make crossings, 2289067
   * - clear ladder
     - reset
     - ff, 1.62 V, -40 C
     - RST held 1.534 mA, VBT clear 0.9019 V
     - make crossings, 2289067
   * - clear ladder
     - reset
     - ff, 1.62 V, 85 C
     - RST held 1.638 mA, VBT clear 0.9106 V
     - make crossings, 2289067
   * - clear ladder
     - reset
     - ff passives high, 1.98 V, 85 C
     - RST held 1.48 mA, VBT clear 1.116 V
     - make crossings, 2289067
   * - clear ladder
     - reset
     - ss, 1.62 V, 85 C
     - RST held 1.299 mA, VBT clear 0.9112 V
     - make crossings, 2289067
   * - clear ladder
     - reset
     - ss passives low, 1.62 V, -40 C
     - RST held 1.641 mA, VBT clear 0.9054 V
     - make crossings, 2289067
   * - clear ladder
     - reset
     - tt, 1.62 V, 27 C
     - RST held 1.411 mA, VBT clear 0.9081 V
     - make crossings, 2289067
   * - clear ladder
     - reset
     - tt, 1.98 V, 27 C
     - RST held 1.714 mA, VBT clear 1.114 V
     - make crossings, 2289067
   * - slicer
     - prbs, 40 mV
     - ff, 1.62 V, -40 C
     - 0 bit errors, acquisition 1276 ns, THR error 12.32 mV, THR ripple 2.865 mV, VPK error 4.222 mV, VBT error 21.14 mV, overshoot 1.647 mV
     - make crossings, 2289067
   * - slicer
     - prbs, 40 mV
     - ff, 1.62 V, 85 C
     - 0 bit errors, acquisition 1276 ns, THR error 4.814 mV, THR ripple 2.682 mV, VPK error 1.925 mV, VBT error 11.87 mV, overshoot 6.612 mV
     - make crossings, 2289067
   * - slicer
     - prbs, 40 mV
     - ff passives high, 1.98 V, 85 C
     - 0 bit errors, acquisition 1271 ns, THR error 0.9452 mV, THR ripple 2.948 mV, VPK error 9.918 mV, VBT error 9.339 mV, overshoot 7.331 mV
     - make crossings, 2289067
   * - slicer
     - prbs, 40 mV
     - ss, 1.62 V, 85 C
     - 0 bit errors, acquisition 1396 ns, THR error 1.408 mV, THR ripple 3.353 mV, VPK error 0.4693 mV, VBT error 2.081 mV, overshoot 9.327 mV
     - make crossings, 2289067
   * - slicer
     - prbs, 40 mV
     - ss passives low, 1.62 V, -40 C
     - 0 bit errors, acquisition 1278 ns, THR error 3.185 mV, THR ripple 3.186 mV, VPK error 7.261 mV, VBT error 1.317 mV, overshoot 2.193 mV
     - make crossings, 2289067
   * - slicer
     - prbs, 40 mV
     - tt, 1.62 V, 27 C
     - 0 bit errors, acquisition 1269 ns, THR error 1.776 mV, THR ripple 2.718 mV, VPK error 1.698 mV, VBT error 2.235 mV, overshoot 6.299 mV
     - make crossings, 2289067
   * - slicer
     - prbs, 40 mV
     - tt, 1.98 V, 27 C
     - 0 bit errors, acquisition 1270 ns, THR error 2.688 mV, THR ripple 2.609 mV, VPK error 5.548 mV, VBT error 0.7249 mV, overshoot 4.591 mV
     - make crossings, 2289067
   * - slicer
     - prbs, 300 mV
     - ff, 1.62 V, -40 C
     - 0 bit errors, acquisition 267.9 ns, THR error 4.371 mV, THR ripple 7.227 mV, VPK error 10.96 mV, VBT error 0.6886 mV, overshoot 6.08 mV
     - make crossings, 2289067
   * - slicer
     - prbs, 300 mV
     - ff, 1.62 V, 85 C
     - 0 bit errors, acquisition 264.6 ns, THR error 1.586 mV, THR ripple 8.529 mV, VPK error 5.877 mV, VBT error 0.9811 mV, overshoot 22.81 mV
     - make crossings, 2289067
   * - slicer
     - prbs, 300 mV
     - ff passives high, 1.98 V, 85 C
     - 0 bit errors, acquisition 275.5 ns, THR error 3.339 mV, THR ripple 8.335 mV, VPK error 3.515 mV, VBT error 0.7757 mV, overshoot 21.99 mV
     - make crossings, 2289067
   * - slicer
     - prbs, 300 mV
     - ss, 1.62 V, 85 C
     - 0 bit errors, acquisition 339.4 ns, THR error 4.055 mV, THR ripple 7.779 mV, VPK error 5.035 mV, VBT error 11.14 mV, overshoot 9.199 mV
     - make crossings, 2289067
   * - slicer
     - prbs, 300 mV
     - ss passives low, 1.62 V, -40 C
     - 0 bit errors, acquisition 268.7 ns, THR error 2.761 mV, THR ripple 7.125 mV, VPK error 12.05 mV, VBT error 15.73 mV, overshoot 3.957 mV
     - make crossings, 2289067
   * - slicer
     - prbs, 300 mV
     - tt, 1.62 V, 27 C
     - 0 bit errors, acquisition 270 ns, THR error 1.49 mV, THR ripple 5.485 mV, VPK error 7.249 mV, VBT error 8.002 mV, overshoot 5.848 mV
     - make crossings, 2289067
   * - slicer
     - prbs, 300 mV
     - tt, 1.98 V, 27 C
     - 0 bit errors, acquisition 260.8 ns, THR error 5.516 mV, THR ripple 4.562 mV, VPK error 1.28 mV, VBT error 8.134 mV, overshoot 6.323 mV
     - make crossings, 2289067

Failing cases
-------------

Every figure of the bias cell, the TIAMP, the comparator and the clear ladder is within its row at every
crossing. Two cases failed on the first run of `make crossings`, on commit d0c6108 before the change
below, and one of them was mended.

* ss at 1.62 V and 85 C: acquisition at 300 mV swing was 404 to 412 ns, because THR overshot by up to
  0.3 V after READY (design notes, THR far off after READY at ss, 85 C). The TIAMP's tail kick was cut
  from 900 to 240 uA, which gives 324 to 339 ns. The rows ending in _slow_hot keep this crossing.
* In the second run the threshold error at 40 mV, met at the three corners, failed at four crossings:
  12.32 and 4.814 mV with ff devices at 1.62 V (-40 and 85 C), 3.185 mV with ss devices and low
  passives, and 2.688 mV at tt, 1.98 V, 27 C. The two holds' static shifts cancel in THR only near the
  corners (design notes, Static shifts that did not cancel in THR). Rows at every crossing of 1.62 and
  1.98 V with -40 and 85 C and at the two passives crossings now gate it in every sign-off run, and
  those that miss stand in signoff/pending.
* The other failing figures of the second run are detector figures at 40 mV swing (acquisition, THR
  ripple, hold errors, overshoot) that also fail at the corners and stand in signoff/pending, the
  bottom detector's margin at ff, 85 C, 1.62 V (pending as bottom_pm_fast_low_supply), and the bottom
  hold's error at 300 mV with ss devices and low passives (15.7 mV against 15), which the row
  bottom_error_300_passives of signoff/passives.toml now gates and signoff/pending lists.
