core_delay: the drawn core alone with its bias cell and holds as schematics, buf_2 and its load; trip from a coarse and a fine dc sweep, then steps 10 mV past it from 30 mV on the other side
.include cells/bias.spice
.include cells/peak_det.spice
.include cells/bottom_det.spice
.include benches/delay.inc
.end
