Threshold core layout
=====================

The threshold core (cells/core.spice: the TIAMP and the comparator) is drawn by layout/core.tcl, a Magic
script that places the kit's own device generators (sky130::*_draw for nfet_01v8, nfet_01v8_lvt,
pfet_01v8, pfet_01v8_lvt, pfet_01v8_hvt, res_high_po and cap_mim_m3_1) and wires them with explicit
coordinates. `make layout` runs it in batch and writes build/layout/core.gds, a flat copy of the cell
core. The block measures 168.6 um by 149.5 um (25,209 um²).

.. image:: core_layout.png

Floorplan
---------

The TIAMP fills the left part. Its tail array lies across the middle, the input quad, cascode mirror,
bias mirror and kick switches sit above it in one substrate ring, and the PMOS fold sources, bias and
kick devices are at the top in one well. The three lvt cascodes with their body on their source
(XM9, XM20, XM21) each have their own well to the right. The two 2 pF capacitors and the TIAMP's
resistors are at the bottom. The comparator takes the right part, with its first pair, tails and
second pair in one ring, its loads and kickback capacitors above them, and its output stage alone in
the lower right corner, as far as the block allows from the input quad and the TIAMP's stage1 node.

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
     - XM1, XM2, XM8
     - XM1 and XM8 at the ends of XM2, dummies shorted to IB and casc_p.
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
     - One row, A B B A A B B A by finger.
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
     - the gate track of the comparator tails
   * - PD, KICK, KICK_B
     - the gate tracks of the TIAMP's power-down and kick switches
   * - CLR, CLR_B
     - the gate tracks of the comparator's clear devices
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
     - unique match, 96 devices and 51 nets after merging
     - met
   * - comparator delay at 10 mV overdrive, extracted
     - 2.42 ns at tt, 2.94 ns at ss, 2.02 ns at ff
     - missed at ss (limit 2.5 ns)
   * - planted fault (quad drain on the wrong fold)
     - LVS fails on it
     - caught

The delay misses at ss because of the comparator's wiring capacitance. Without it the same netlist
gives 2.01 ns at ss. The row is in signoff/pending with its breakdown by net.

The slicer's configuration gives the core its layout key, so every slicer testbench simulates the
extracted core, and cells/core.spice carries no estimated wire loads.
