* included by tiamp_dc.sp in the tests of report.table
.include core.spice
