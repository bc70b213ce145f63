# Locked part of the results test configuration
[[spec]]
name   = "gain"
figure = "bench_ac.gain_db"
min    = 30
unit   = "dB"

[[spec]]
name    = "gain_900"
figure  = "bench_ac.gain_db"
min     = 40
unit    = "dB"
stretch = true
