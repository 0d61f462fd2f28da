#!/usr/bin/env bash
# The calibration logic's self-checking bench and reset test, in Icarus (the command bench `logic`).
#
#   bash tests/logic/run.sh
#
# From the project's root (the script finds it from its own place), in a work folder: $SIGNOFF_DIR when set,
# else build/logic. Compiles and runs
#   tests/logic/tb_kscc_cal.sv  rtl/kscc_cal.sv against the behavioural channel (tests/logic/kscc_chan_bhv.sv,
#                               tests/cases/logic/model_tt.svh) over the cases of tests/cases/logic/cases.txt
#   tests/logic/tb_reset.sv     rtl/kscc_cal.sv's outputs after reset from power-up
# prints each case's PASS or FAIL line and each reset read, then the two figures, one a line:
#   failures = N          failed checks over all cases (row logic_bench), less those of the listed misses
#                         (tests/cases/logic/misses.txt, each printed with its reason); a listed case that
#                         passes counts as one failure
#   unknown_outputs = N   output bits unknown after reset (row logic_reset)
# Exits non-zero, with no figure line, if a compile or a simulation fails (exit code, $fatal, an error line
# of the simulator), if the bench ran fewer cases than the file lists, or if a figure line is missing or
# printed twice. A failed check is not an error: it is counted in the figure.
set -u

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
WORK="${SIGNOFF_DIR:-$ROOT/build/logic}"
CASES="$ROOT/tests/cases/logic/cases.txt"
MISSES="$ROOT/tests/cases/logic/misses.txt"

die() { echo "logic: $*" >&2; exit 1; }

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || die "$tool not found"
done
[ -f "$CASES" ] || die "$CASES missing"
[ -f "$MISSES" ] || die "$MISSES missing"
mkdir -p "$WORK" || die "can't make $WORK"
cd "$ROOT" || die "can't enter $ROOT"

# compile NAME TOP FILES...: $WORK/NAME.vvp, log in $WORK/NAME.iverilog.log
compile() {
  local name="$1"; shift
  iverilog -g2012 -Wall -I tests/cases/logic -o "$WORK/$name.vvp" "$@" > "$WORK/$name.iverilog.log" 2>&1 \
    || { cat "$WORK/$name.iverilog.log" >&2; die "compile of $name failed (see $WORK/$name.iverilog.log)"; }
}

# simulate NAME ARGS...: $WORK/NAME.log; a non-zero exit or an error line of vvp fails
simulate() {
  local name="$1"; shift
  vvp -n "$WORK/$name.vvp" "$@" > "$WORK/$name.log" 2>&1
  local rc=$?
  [ "$rc" = 0 ] || { tail -n 20 "$WORK/$name.log" >&2; die "simulation $name failed (exit $rc, see $WORK/$name.log)"; }
  if grep -E -q '^(VVP ERROR|ERROR|FATAL|Error)|error:|internal error|%[a-z/]+ error' "$WORK/$name.log"; then
    grep -E '^(VVP ERROR|ERROR|FATAL|Error)|error:|internal error|%[a-z/]+ error' "$WORK/$name.log" | head -n 5 >&2
    die "simulation $name printed error lines (see $WORK/$name.log)"
  fi
}

# figure NAME LOG: the number of the one line `NAME = N` in LOG
figure() {
  local n
  n=$(grep -c -E "^$1 = [0-9]+$" "$2")
  [ "$n" = 1 ] || die "$2: $n lines '$1 = N' (one expected)"
  sed -n -E "s/^$1 = ([0-9]+)$/\1/p" "$2"
}

compile tb_kscc_cal rtl/kscc_cal.sv tests/logic/kscc_chan_bhv.sv tests/logic/tb_kscc_cal.sv
compile tb_reset rtl/kscc_cal.sv tests/logic/tb_reset.sv

simulate tb_kscc_cal "+cases=$CASES"
simulate tb_reset

listed=$(grep -c -v -E '^[[:space:]]*(#|$)' "$CASES")
ran=$(sed -n -E 's/^cases run: ([0-9]+)$/\1/p' "$WORK/tb_kscc_cal.log")
[ -n "$ran" ] && [ "$ran" = "$listed" ] || die "the bench ran ${ran:-no} cases of the $listed listed"
printed=$(grep -c -E '^(PASS|FAIL) ' "$WORK/tb_kscc_cal.log")
[ "$printed" = "$listed" ] || die "the bench printed $printed PASS or FAIL lines for $listed cases"

failures=$(figure failures "$WORK/tb_kscc_cal.log") || exit 1
unknown=$(figure unknown_outputs "$WORK/tb_reset.log") || exit 1

# listed misses: their failed checks leave the figure; a listed case that passes is one failure
while read -r name reason; do
  case "$name" in ''|'#'*) continue ;; esac
  grep -q -E "^[[:space:]]*$name[[:space:]]" "$CASES" || die "$MISSES: $name is not a case"
  line=$(grep -E "^(PASS|FAIL) $name " "$WORK/tb_kscc_cal.log")
  if [[ "$line" =~ ^FAIL\ $name\ \(([0-9]+)\ of ]]; then
    failures=$((failures - BASH_REMATCH[1]))
    echo "listed miss $name (${BASH_REMATCH[1]} failed checks): $reason"
  else
    failures=$((failures + 1))
    echo "listed miss $name passes: take it off $MISSES"
  fi
done < "$MISSES"
[ "$failures" -ge 0 ] || die "failures below zero after the listed misses"

grep -E '^(PASS|FAIL) ' "$WORK/tb_kscc_cal.log"
grep -E '^u_[a-z_]+ .*: [0-9]+ unknown of [0-9]+ ' "$WORK/tb_reset.log"
echo "failures = $failures"
echo "unknown_outputs = $unknown"
