# kumselfcapcal: build, main job and tests.
#   make            Python packages, gm/ID tables, the logic's simulation image, and the drawn output stage:
#                   its GDS (layout/drv_out.py) and extracted netlist (all that benches need)
#   make calib      the main job: calibration of the whole channel at tt (heavy electrode A), codes,
#                   offset before and after, and a PNG of the CA output envelope in build/plots/
#   make check      the tests: pytest, then signoff run on every configuration in signoff/ (side by side)
#   make calib-mismatch   longer record, not in CI: the whole-channel calibration at tt over 3 fixed-seed
#                   mismatch samples (HEAVY = 1 or 2 picks the heavy electrode); results in the README
#   make crossings  longer record, not in CI: each block's shortest bench at the crossings of process,
#                   supply, temperature and passives (crossings/); results in doc/crossings.md
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: setup gmid rtl pex

setup: build/.setup
build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

gmid: build/gmid/nmos_tt.npz
build/gmid/nmos_tt.npz: kscc/gmid.py
	$(PYTHON) -m kscc.gmid build --out build/gmid

rtl: build/rtl/calib_top.vvp
build/rtl/calib_top.vvp: rtl/kscc_cal.sv benches/rtl/calib_seq.sv benches/rtl/calib_top.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s calib_top $^

# the drawn output stage: GDS from the KLayout script (kit PCells), Magic's extraction by `signoff
# extract`, and the fingers of each drawn instance merged (kscc/pex.py) into the netlist benches simulate
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
gds: build/gds/drv_out.gds
build/gds/drv_out.gds: layout/drv_out.py
	mkdir -p build/gds
	klayout -zz -r layout/drv_out.py -rd out=$@

pex: build/pex/drv_out.spice
build/pex/drv_out.spice: build/gds/drv_out.gds kscc/pex.py spice/drv_out.spice signoff/drv_out.toml
	$(SIGNOFF) extract signoff/drv_out.toml drv_out -D pex=
	mkdir -p build/pex
	$(PYTHON) -m kscc.pex build/extracted/drv_out.spice build/gds/drv_out.segments.json $@

layout-png: build/gds/drv_out.gds
	klayout -zz -r layout/render.py -rd gds=$< -rd png=doc/drv_out_layout.png -rd width=1600

CALIB_RUN := build/signoff/kumselfcapcal.sim.calib/spec/calib/tt_heavy_1.0
calib: all
	$(SIGNOFF) sim signoff/kumselfcapcal.toml calib --corner tt --at heavy=1
	$(PYTHON) -m kscc.plots calib $(CALIB_RUN)/calib.dat build/plots/calib_tt.png "calibration at tt, 12 % on electrode A (drv_out extracted)"

HEAVY ?= 1
calib-mismatch: all
	$(SIGNOFF) sim signoff/kumselfcapcal.toml calib --corner tt --at heavy=$(HEAVY) --samples 3

crossings: all
	$(SIGNOFF) run crossings/kumselfcapcal_crossings.toml --only spec

pytest: setup
	$(PYTHON) -m pytest -q tests

# the configurations run side by side (the drawn stage's short runs fill the cores that the channel's
# six calibration runs leave idle); each one's output is printed whole when all have ended
check: all pytest
	@mkdir -p build/check; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( $(SIGNOFF) run $$c > build/check/$$n.log 2>&1; echo $$? > build/check/$$n.rc ) & done; wait; \
	rc=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/check/$$n.log; r=$$(cat build/check/$$n.rc 2>/dev/null || echo 1); \
	  echo "== signoff run $$c: exit $$r"; [ "$$r" = 0 ] || rc=1; done; exit $$rc

clean:
	rm -rf build

.PHONY: all setup gmid rtl gds pex layout-png calib calib-mismatch crossings pytest check clean
