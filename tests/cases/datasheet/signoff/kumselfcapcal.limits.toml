# test case: corners and locked rows of a small configuration
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.135
temp = -20
params = {vddl = 1.08}

[[spec]]
name = "ladder_step"
about = "Transistors: each input-resistor ladder step, bypass resistance included"
figure = "ladder.step_ohm"
min = 14
max = 26
unit = "ohm"

[[spec]]
name = "noise"
about = "Schematic .noise, typical: input-referred differential current noise at 150 kHz, panel attached"
figure = "noise.in_pa_rthz"
max = 20
unit = "pA/rtHz"
corners = ["tt"]
reason = "the specification states the noise at the typical corner"

[[spec]]
name = "logic_bench"
about = "Calibration logic: failed checks in its self-checking bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "logic simulation has no process corner"
