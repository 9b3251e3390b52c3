* held by prbs.sp in the tests of report.table
