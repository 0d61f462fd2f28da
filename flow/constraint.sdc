# kscc_cal: timing constraints for the stock OpenROAD flow (flow/config.mk).
# The logic runs on the 1.2 V supply at 1.2 MHz; every other port is a slow level-shifted analog signal,
# so the budgets below are generous fractions of the period. Ports are taken by all_inputs and
# all_outputs, never by name, so a new port is constrained as its neighbours are.
current_design kscc_cal

set clk_period 833.333 ;# 1.2 MHz
set clk_port [get_ports clk]
create_clock -name clk -period $clk_period $clk_port

# Each side of the derate is 5 %: cell and wire delays, early 0.95, late 1.05 (the specification's
# flow rows are judged with it).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set data_inputs [all_inputs -no_clocks]

# Inputs (cmp from the comparator through ls_dn; rst_n, asynchronous, into the logic's two-flip-flop
# reset synchroniser, whose recovery check these budgets also set):
# -max 50 %: the comparator is strobed by cmp_clk one clock edge after the register launches it, and
#   its result crosses ls_up and ls_dn (at most 50 ns each, 6 % of a clock: spice/ls_up.spice,
#   spice/ls_dn.spice) plus its own decision, so it settles well inside half a clock; the logic keeps
#   the other half.
# -min 0: no credit for the level shifters' least delay, which no bench bounds: an input may change
#   right at the clock edge, and the flow's hold repair answers for it.
set_input_delay -max [expr {0.50 * $clk_period}] -clock clk $data_inputs
set_input_delay -min 0.0 -clock clk $data_inputs

# Outputs (codes, pk_rst, pk_sel, cmp_clk, done) drive ls_up cells, which switch pir gates and the
# hold and comparator timing:
# -max 90 %: the logic's share is the first 10 % of the clock (83 ns) after the edge; with ls_up's
#   50 ns, pk_rst and cmp_clk reach the 3.3 V side within a sixth of a clock, small against the
#   detection window (16 clocks) they start and end.
# -min 0: the 3.3 V side samples nothing with this clock, so it asks no hold time of the outputs.
set_output_delay -max [expr {0.90 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Drivers and loads: ls_dn's output inverter (hv devices, 9 ns edges into 0.2 pF at ss_cold) is weaker
# than any library cell, so inputs get the weakest buffer; the clock arrives from the controller's
# buffer. Each output drives one ls_up input (about 15 fF) and its wire across the channel: 50 fF.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $clk_port
set_load 0.05 [all_outputs]
