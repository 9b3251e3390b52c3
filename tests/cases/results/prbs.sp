prbs: a deck of the tests of report.table, which holds the drawn core through the top
.include slicer.spice
.include holds.inc
.end
