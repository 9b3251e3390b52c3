Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix now in the
cell. Figures are from the schematic, simulated with ``signoff sim`` at the corner named.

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
