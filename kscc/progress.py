"""Runs a long command and prints the progress lines that its simulation writes to a log file.

    python3 -m kscc.progress LOG -- COMMAND ...

While COMMAND runs, every new line of LOG that starts with "kscc_cal:" (the calibration bench's logic
prints its simulated time and codes at every code change: benches/rtl/calib_top.sv) is printed as it
appears, checked once every few seconds; COMMAND's own output follows when it ends, and its exit code is
this command's. The polling is only for display: nothing is decided by time.
"""
import subprocess
import sys
import time
from pathlib import Path

PREFIX = "kscc_cal:"
POLL_S = 5


def new_lines(log: Path, seen: int):
    """Progress lines of log past the first `seen` ones; (lines, new count)."""
    if not log.exists():
        return [], seen
    lines = [ln for ln in log.read_text(errors="replace").splitlines() if ln.startswith(PREFIX)]
    return lines[seen:], len(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[1] != "--":
        print("usage: python3 -m kscc.progress LOG -- COMMAND ...", file=sys.stderr)
        return 2
    log, cmd = Path(argv[0]), argv[2:]
    log.unlink(missing_ok=True)
    proc = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seen = 0
    while proc.poll() is None:
        time.sleep(POLL_S)
        lines, seen = new_lines(log, seen)
        for ln in lines:
            print(ln, flush=True)
    lines, seen = new_lines(log, seen)
    for ln in lines:
        print(ln)
    sys.stdout.write(proc.stdout.read())
    return proc.returncode


if __name__ == "__main__":
    sys.exit(main())
