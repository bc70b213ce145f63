# Project part of the results test configuration
include = "tests/cases/results/limits.toml"

[[spec]]
name   = "swing"
figure = "bench_tran.swing_mv"
max    = 20
unit   = "mV"

[[spec]]
name    = "swing_mc"
figure  = "bench_tran.swing_mv"
max     = 20
unit    = "mV"
samples = 3
at      = { vdd = 1.62 }
