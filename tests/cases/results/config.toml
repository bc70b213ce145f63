# Project part of the results test configuration
include = "tests/cases/results/limits.toml"

[[spec]]
name   = "swing"
figure = "bench_tran.swing_mv"
max    = 20
unit   = "mV"
