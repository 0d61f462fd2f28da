# test case: the configuration that includes the limits, its benches and one stretch row of its own
include = "signoff/kumselfcapcal.limits.toml"

[[bench]]
name = "ladder"
deck = "benches/ladder.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[spec]]
name = "ladder_step_stretch"
about = "Ladder step, a tighter window that gates nothing"
figure = "ladder.step_ohm"
max = 22
unit = "ohm"
stretch = true
