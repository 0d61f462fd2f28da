# Test inputs of the datasheet generator

Hand-written, for tests/test_datasheet.py: a small configuration (signoff/, two corners, four rows) and a
run folder (run/) in the form `signoff run` leaves it: report.json with the spec check's items and notes,
spec/values.csv (a few rows, in the format signoff writes) and each bench run's cells file, whose first
lines say which netlist the run simulated. The figures are those of the noise and ladder benches at tt and
ss_cold, typed in; garbled_values.csv holds one line that must not parse.
