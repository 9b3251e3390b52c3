Threshold core layout
=====================

The threshold core (cells/core.spice: the TIAMP and the comparator) is drawn by layout/core.tcl, a Magic
script that places the kit's own device generators (sky130::*_draw for nfet_01v8, nfet_01v8_lvt,
pfet_01v8, pfet_01v8_lvt, pfet_01v8_hvt, res_high_po and cap_mim_m3_1) and wires them with explicit
coordinates. `make layout` runs it in batch and writes build/layout/core.gds, a flat copy of the cell
core. The block measures 173.9 um by 151.4 um (26,330 um²).

.. image:: core_layout.png

Floorplan
---------

The TIAMP fills the left part. Its tail array lies across the middle, the input quad, cascode mirror,
bias mirror and kick switches sit above it in one substrate ring, and the PMOS fold sources, bias and
kick devices are at the top in one well. The three lvt cascodes with their body on their source
(XM9, XM20, XM21) each have their own well to the right. The two 2 pF capacitors and the TIAMP's
resistors are at the bottom. The output device's gate bias (XM46 in its own well, XR7 and the 0.5 pF
XC3) takes the free corner at the top right, and XM45 sits at the end of the bias mirror row.

The comparator takes the right part and is drawn for speed. One substrate ring holds the first pair
and its tails on the lower shelf and, on the shelf above, the second pair with the output stage's
input pair (XM7 to XM10) next to the output stage's NMOS mirror and gates. The output stage's PMOS
mirror and gates are in one well just above that ring, and the second-stage loads beside it. The
first-stage loads lie directly under the first pair, with the kickback capacitors under the tails.
pre_n and pre_p therefore each run as one metal3 drop from their load through both rows of the first
pair to the gates of the second pair, and one metal4 trunk to their capacitor. The gate tracks of the
second pair and of the output stage's input pair are split, pre_p and mid_p above the rows and pre_n
and mid_n below them. Each track then runs beside a net of the same phase, which keeps
Miller-multiplied coupling off the critical nodes. Fingers of 0.15 um length are drawn as islands of
one finger, because the poly pads of shared-diffusion fingers at that length violate poly spacing.

Each transistor is drawn finger by finger with the finger width of the schematic (w/nf), so that the
extracted netlist uses the same model bin. Fingers that share a source or drain share diffusion. Every
source and drain column is strapped to a metal2 track of its net that runs over the row, and every
gate is brought to a metal2 track above or below the row. Metal3 drops and metal4 trunks join the
tracks. The script stops if two nets come within spacing on metal2, metal3 or metal4, or if metal3
comes near a MIM capacitor.

Matching
--------

.. list-table::
   :header-rows: 1
   :widths: 18 20 62

   * - Group
     - Devices
     - Arrangement
   * - TIAMP input quad
     - XM10, XM11, XM14, XM15
     - Two rows of two runs, A C C A and B D D B over D B B D and C A A C (A = XM10, B = XM11, C = XM14, D = XM15), so that all four share one centroid. Each run ends in a dummy shorted to its end column.
   * - TIAMP tails
     - XM5, XM12, XM13, XM16, XM17
     - Four rows of 20 fingers with the drains in mirrored orders (ABCDEEDCBA and its rotations), every device twice in every row, one dummy on VSS at each end.
   * - Fold and tail sources
     - XM18, XM19, XM4
     - Two rows, ABACBA over BACBAB (A = XM18, B = XM19, C = XM4), dummies on VDD at the ends.
   * - Cascode mirror
     - XM24, XM25
     - One row of three islands, A, B B and A, with dummies on VSS at the ends.
   * - Bias mirror
     - XM1, XM2, XM8, XM45
     - XM1 and XM8 at the ends of XM2, dummies shorted to IB and casc_p, XM45 on its own island at the end with a dummy on own_p.
   * - Degeneration resistors
     - XR3, XR4
     - Side by side, with a shorted dummy strip on each side.
   * - Comparator first pair
     - XM5, XM6
     - Two rows, n p p n n p p n over p n n p p n n p (drain columns of two fingers), dummies on tail1.
   * - Comparator tails
     - XM1 to XM4
     - Two rows in opposite orders, dummies at the ends.
   * - Comparator second pair
     - XM7, XM8
     - One row of single-finger islands in the order A B B A A B B A, gates of A above and of B below.
   * - Output stage input pair
     - XM9, XM10
     - The same, A B B A, in the next row of the shelf.
   * - Output stage NMOS mirror
     - XM15, XM16
     - One run, B B A A B B (A = XM15), on one finger width.
   * - Output stage PMOS mirrors
     - XM11, XM13 and XM12, XM14
     - Two rows side by side, B B, A A, B B (A = XM11, B = XM13) and C D D C (C = XM12, D = XM14), so that the diode nets never share a row.
   * - Comparator loads
     - XR1, XR2 and XR3, XR4
     - Each pair side by side between two shorted dummy strips.

Every NMOS group has a substrate guard ring tied to VSS, with tap lines between shelves where a row
would otherwise lie more than 15 um from a tap. Every PMOS group has a well ring tied to VDD, or to
the source of the cascode that owns the well.

Ports
-----

Every port is labelled on metal2 in the top cell, on a track of its own net.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Label placed on
   * - VDD, VSS
     - the TIAMP well ring and the lowest tail ring
   * - IB_TI
     - the gate track of XM29 in the TIAMP's grounded-source row
   * - IB_CMP
     - the drain track of the comparator's reference diode
   * - PD, KICK, KICK_B
     - the gate tracks of the TIAMP's power-down and kick switches
   * - CLR
     - the gate track of the comparator's output clear device XM22
   * - CLR_B
     - a metal2 stub of its own inside the comparator ring, since no comparator device uses it
   * - IN
     - the end of the TIAMP's precharge resistor XR6
   * - VPK, VBT, FB
     - the gate tracks of the input quad
   * - THR
     - the drain track of the TIAMP output device XM26
   * - DOUT
     - the drain track of the comparator's output gate

Checks
------

`signoff run signoff/core.toml` holds the drawn core to zero DRC errors (the kit's KLayout deck and
Magic's full rules), an LVS match against the three schematic files, and the comparator delay at
10 mV overdrive (benches/core_delay.sp) on the extracted netlist at every corner. The testbench holds
the extracted core with the bias cell, both detectors and the control drivers as schematics, so the
core's bias currents and holds come from their own blocks. The configuration has no locked limits file,
so its limit is the specification's 2.5 ns, written in it. The planted fault
tests/faults/quad_drain_on_wrong_fold.patch straps one drain column of the input quad to the wrong
fold node, and LVS must fail on it.

The figures below come from `signoff run signoff/core.toml` in `make check` on commit 3362ae8, which
ended SIGNOFF PASS. The delay is that of the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - Result
     - Status
   * - DRC, KLayout deck and Magic full rules
     - no error
     - met
   * - LVS
     - unique match, 85 devices and 15 ports
     - met
   * - comparator delay at 10 mV overdrive, extracted
     - 1.87 ns at tt, 2.31 ns at ss, 1.56 ns at ff
     - met (limit 2.5 ns)
   * - planted fault (quad drain on the wrong fold)
     - LVS fails on it
     - caught

The extracted wiring adds 2,646 fF over the whole core (tail_g 597 fF, THR 299 fF). On the comparator's
own nets it adds 51 and 53 fF to pre_n and pre_p, of which about 25 fF each lies between the first pair's
own drain and source columns, 14 to 16 fF to mid_n and mid_p, 13 to 15 fF to diode_p and diode_n and
12 to 24 fF to each net of the output stage.

The slicer's configuration gives the core its layout key, so every slicer testbench simulates the
extracted core, and cells/core.spice carries no estimated wire loads. The one exception is tiamp_dc,
which reads the split-tail currents by device name and so holds the TIAMP and comparator schematics.
