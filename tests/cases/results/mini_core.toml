# a small analog configuration for the tests of report.table
kind = "analog"

[[spec]]
name = "cmp_delay"
figure = "core_delay.tpd_ns"
max = 2.5
unit = "ns"
about = "comparator delay on the extracted core"
