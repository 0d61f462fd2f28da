#!/usr/bin/env bash
# kscc_cal through the stock OpenROAD flow (flow/config.mk, flow/constraint.sdc) on ihp-sg13g2, from a
# clean build/flow/ every time, on 2 cores. Prints the flow's wall time and three figures read from its
# final metrics:
#   setup_slack_ns    worst setup slack of the routed design, slow and fast corners (extracted RC)
#   hold_slack_ns     worst hold slack, same
#   route_violations  DRC violations left by the detailed router
# Any failure of the flow, a missing metrics file or an unreadable value exits non-zero.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
die() { echo "flow: $*" >&2; exit 1; }

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
[ -f "$FLOW_HOME/Makefile" ] || die "no flow Makefile in FLOW_HOME ($FLOW_HOME)"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || die "required tool '$tool' is not installed"
done

# The same flow whether started by hand, by `make flow` or by signoff: no make flags or variables from a
# calling make, and no KLayout path (the Makefile exports the kit's for the drawn stage; the flow's GDS
# merge reads the platform's own technology file).
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES KLAYOUT_PATH

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  die "the flow failed (log: build/flow/flow.log)"
fi
echo "flow: wall time $(( $(date +%s) - start )) s on 2 cores (log: build/flow/flow.log)"

python3 - "$work/logs/ihp-sg13g2/kscc_cal/base" <<'PY'
import json, math, sys
logs = sys.argv[1]

def metric(step, key):
    path = f"{logs}/{step}.json"
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, ValueError) as e:
        sys.exit(f"flow: cannot read {path}: {e}")
    if key not in data:
        sys.exit(f"flow: {path} has no {key}")
    try:
        value = float(data[key])
    except (TypeError, ValueError):
        sys.exit(f"flow: {path}: {key} is not a number: {data[key]!r}")
    if not math.isfinite(value):
        sys.exit(f"flow: {path}: {key} is {value}")
    return value

setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")
drc = metric("5_2_route", "detailedroute__route__drc_errors")
if drc != int(drc) or drc < 0:
    sys.exit(f"flow: detailedroute__route__drc_errors is not a count: {drc}")
drv = [metric("6_report", f"finish__timing__drv__{k}") for k in ("max_slew", "max_cap", "max_fanout")]
print("flow: electrical violations at the end (max slew, max capacitance, max fanout): "
      + ", ".join(str(int(v)) for v in drv))
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"route_violations = {int(drc)}")
PY
