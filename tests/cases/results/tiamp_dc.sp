tiamp_dc: a deck of the tests of report.table, which holds the core schematic through an include
.include slicer.spice
.include schematics.inc
.end
