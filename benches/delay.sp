delay: the core, buf_2 and its load, holds tracking dc inputs; trip from a coarse and a fine dc sweep, then steps 10 mV past it from 30 mV on the other side
.include cells/slicer.spice
.include benches/delay.inc
.end
