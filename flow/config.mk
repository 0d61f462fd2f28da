# kscc_cal (rtl/kscc_cal.sv) through the stock OpenROAD flow on ihp-sg13g2.
# Run by flow/run.sh: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk, output under build/flow/.
FLOW_SRC := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SRC)/..)

export DESIGN_NAME = kscc_cal
export PLATFORM    = ihp-sg13g2

# The logic is SystemVerilog (typedef enum, casts, block-local declarations): slang elaborates it as a
# simulator does.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/kscc_cal.sv
export SDC_FILE      = $(FLOW_SRC)/constraint.sdc

# Both ends of the library: the flow then repairs setup at slow (1.08 V, 125 C) and hold at fast
# (1.32 V, -40 C) in one session, in place of its default typical view alone.
export CORNERS = slow fast

# Hold repair aims 0.1 ns past zero, for the difference between the flow's last extraction and any
# later one on the same layout.
export HOLD_SLACK_MARGIN = 0.1

# Port budgets count from the clock port (flow/constraint.sdc), not from the registers' mean clock
# arrival, so the SDC needs no second reading once the tree is built: the flow's own timing repair after
# clock tree synthesis stands (no SKIP_CTS_REPAIR_TIMING, no POST_CTS_TCL). In flow/run.sh it found 8
# endpoints fed by the inputs inside the hold margin, the worst at -0.028 ns (rst_n into a register's
# reset; cmp into ch_b), and mended them with one hold buffer (before the reset synchroniser).

# Liberty's fanout limit of 8 binds the clock tree too: at most 8 registers a leaf buffer, and a
# buffer every 50 um on the trunk. On this 144 um core, 100 um put no buffer between the root and the
# 16 leaf buffers, so the root drove 16 (flow/run.sh with CTS_BUF_DISTANCE = 100); at 50 um the tree
# has three buffers a path and no fanout over 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# A small square die sized from the synthesised cells: 633 cells (68 registers), 9055 um2, at 40 % of
# the core leave room for the clock tree, port and hold buffers and routing: a core of about 149 um
# square and, with the platform's 17.5 um margin for the power ring, a die of about 185 um square (the
# flow bench in the CI run of commit 8523a4d; 575 cells and a 180 um die before the comparator check and
# the reset synchroniser). The core follows the cell count as the logic grows.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1

# Routing tracks on the cells' grid, and global routing with room to spare (flow/make_tracks.tcl,
# flow/fastroute.tcl): with the platform's tracks, pin access and detailed routing took 5 of the
# flow's 6 minutes.
export MAKE_TRACKS   = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# Filler without decap cells (the platform's list has sg13g2_decap_4 and _8).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
