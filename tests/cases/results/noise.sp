noise: a deck of the tests of report.table
.include slicer.spice
.end
