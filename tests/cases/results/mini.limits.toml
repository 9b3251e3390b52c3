# a small locked-style table for the tests of report.table
kind = "models"

[[spec]]
name = "slice"
figure = "prbs.bit_errors"
max = 0
about = "PRBS7 bit errors after 400 ns"

[[spec]]
name = "acquisition"
figure = "prbs.acq_ns"
max = 400
unit = "ns"
about = "acquisition from release of power-down and reset"

[[spec]]
name = "model_agreement"
figure = "model.thr_agree_mv"
max = 2
unit = "mV"
about = "model threshold error against the transistors"
