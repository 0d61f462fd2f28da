# kumselfcapcal: build, main job and tests.
#   make            Python packages, gm/ID tables, the logic's simulation image, and the drawn output stage:
#                   its GDS (layout/drv_out.py) and extracted netlist, and the model's modules (all that
#                   benches need)
#   make model      the channel's Verilog-A model: build/model/NAME.osdi from each model/NAME.va (OpenVAF)
#   make calib      the main job, about 70 s once built: the model's parameters from block simulations at tt
#                   (the `model` bench's first part), then the model channel calibrating with the product
#                   logic in d_cosim, 12 % on electrode A: codes, offset before and after, cut, and a PNG
#                   of the calibration in build/plots/calib_model_tt.png
#   make calib-tr   the same calibration on transistors (drv_out extracted, the rest schematic; about
#                   50 minutes on one core): prints the simulated time and the codes at every code change
#                   while it runs, then the figures, and build/plots/calib_tt.png
#   make check      the tests: pytest, then signoff run on every configuration in signoff/ (side by side)
#   make logic      the calibration logic's self-checking Icarus bench and reset test (tests/logic/run.sh,
#                   seconds; work in build/logic): PASS or FAIL a case, then failures and unknown_outputs
#   make datasheet  doc/datasheet.md and its plots doc/ds_*.png (python3 -m kscc.datasheet) from the run
#                   folders that the last `make check` left in this tree, named by this tree's commit;
#                   DS_ARGS passes --root, --commit, --sim and --sim-commit for a run made elsewhere
#   make calib-mismatch   longer record, not in CI: the whole-channel calibration at tt over 3 fixed-seed
#                   mismatch samples (HEAVY = 1 or 2 picks the heavy electrode); results in the README
#   make crossings  longer record, not in CI: each block's shortest bench at the crossings of process,
#                   supply, temperature and passives (crossings/); results in doc/crossings.md
#   make model-records   longer record, not in CI, on the model: the extraction bench `model` at tt, then
#                   calibration over mismatch 0..12 % on either side and Rp 1000..1800 ohm, and the touch
#                   response over codes (kscc/records.py) with its parameters; results in
#                   doc/model_records.md and its two plots, one row a run in build/records/records.csv
#   make model-records-nominal   the same records on the hand-written nominal parameters
#                   (tests/cases/model/params_nominal.spice), all in build/records-nominal/ (doc/ untouched)
#   make flow       the calibration logic (rtl/kscc_cal.sv) through the stock OpenROAD flow on ihp-sg13g2
#                   (flow/run.sh, 2 cores, about 4 minutes): routed layout in build/flow/, worst setup and
#                   hold slack over the slow and fast corners and the detailed router's violations
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: setup gmid rtl pex model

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

# the channel's model: one OpenVAF-compiled module a file (benches/model/*.sp load them with pre_osdi)
MODEL_VA := $(wildcard model/*.va)
model: $(MODEL_VA:model/%.va=build/model/%.osdi)
build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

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

MODEL_RUN := build/signoff/kumselfcapcal.sim.model/spec/model/tt
# (signoff sim exits 1 here, since model_agree is not measured in this part of the bench: its figures are
# printed all the same, and the plot's step fails if the calibration's record is missing)
calib: all
	-$(SIGNOFF) sim signoff/kumselfcapcal.toml model --corner tt -D model_parts=calib
	$(PYTHON) -m kscc.plots calib $(MODEL_RUN)/cal_a/calib.dat build/plots/calib_model_tt.png "model calibration at tt, 12 % on electrode A (parameters from block simulations at tt)"

CALIB_RUN := build/signoff/kumselfcapcal.sim.calib/spec/calib/tt_heavy_1.0
calib-tr: all
	$(PYTHON) -m kscc.progress $(CALIB_RUN)/run.log -- $(SIGNOFF) sim signoff/kumselfcapcal.toml calib --corner tt --at heavy=1
	$(PYTHON) -m kscc.plots calib $(CALIB_RUN)/calib.dat build/plots/calib_tt.png "calibration at tt, 12 % on electrode A (drv_out extracted)"

HEAVY ?= 1
calib-mismatch: all
	$(SIGNOFF) sim signoff/kumselfcapcal.toml calib --corner tt --at heavy=$(HEAVY) --samples 3

crossings: all
	$(SIGNOFF) run crossings/kumselfcapcal_crossings.toml --only spec

# the model's long records (kscc/records.py: at most 4 ngspice runs at once); the parameters come from the
# extraction bench's run folder at tt (signoff sim exits 1 as for `make calib`; kscc.records fails if the
# parameter file is missing)
MODEL_PARAMS := $(MODEL_RUN)/model_params.spice
model-records: all
	-$(SIGNOFF) sim signoff/kumselfcapcal.toml model --corner tt -D model_parts=calib
	$(PYTHON) -m kscc.records $(MODEL_PARAMS) build/records

model-records-nominal: setup rtl model
	$(PYTHON) -m kscc.records tests/cases/model/params_nominal.spice build/records-nominal --doc build/records-nominal

# the logic's flow needs no Python packages or simulation image: the script checks its own tools
flow:
	bash flow/run.sh

pytest: setup
	$(PYTHON) -m pytest -q tests

# the logic's bench against the behavioural channel (tests/logic/, cases in tests/cases/logic/), and its
# reset test: the command bench `logic` runs the same script
logic:
	bash tests/logic/run.sh

# the configurations run side by side on the 8 cores (signoff's -j: simulations at once): the channel's
# on 8, where its six calibration runs, the first of its benches, take 6 and the other benches run beside
# them on the rest; the drawn stage's on 1; each one's output is printed whole when both have ended
JOBS_kumselfcapcal := 8
JOBS_drv_out := 1
check: all pytest
	@mkdir -p build/check; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  case $$n in kumselfcapcal) j=$(JOBS_kumselfcapcal);; drv_out) j=$(JOBS_drv_out);; *) j=2;; esac; \
	  ( $(SIGNOFF) run -j $$j $$c > build/check/$$n.log 2>&1; echo $$? > build/check/$$n.rc ) & done; wait; \
	rc=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/check/$$n.log; r=$$(cat build/check/$$n.rc 2>/dev/null || echo 1); \
	  echo "== signoff run $$c: exit $$r"; [ "$$r" = 0 ] || rc=1; done; exit $$rc

# the datasheet reads a finished `make check` (it runs nothing): it stops on a missing or partial run
DS_ARGS ?=
datasheet: setup
	$(PYTHON) -m kscc.datasheet $(DS_ARGS)

clean:
	rm -rf build

.PHONY: all setup gmid rtl model gds pex layout-png calib calib-tr calib-mismatch crossings model-records \
	model-records-nominal flow pytest logic check datasheet clean
