"""The behavioural channel model of the logic bench (tests/logic/kscc_chan_bhv.sv) against the Verilog-A
model (model/*.va) at fixed codes.

    python3 tests/logic/va_check.py [MODEL_PARAMS]

MODEL_PARAMS: the parameter file of both models (default: the one `make calib` writes at tt, from which
tests/cases/logic/model_tt.svh is generated; the behavioural model reads model_tt.svh, so the two must be
the same run). For each point of POINTS (codes, and the panel: mismatch on electrode A, Rp) it runs
benches/model/fixed.sp (the Verilog-A model, transient from zero, the last two drive periods; one ngspice
run at a time, one thread) and tests/logic/tb_points.sv (Icarus), and prints the 150 kHz amplitude of
VOP - VON and its peak from both, with their differences. Work folder: build/logic/va_check/. Needs
`make model` (the compiled modules). A simulation that fails or a record that is missing stops the script
with a non-zero exit; the differences are printed, not judged.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kscc import model, post  # noqa: E402

DEFAULT_PARAMS = ROOT / "build/signoff/kumselfcapcal.sim.model/spec/model/tt/model_params.spice"
WORK = ROOT / "build" / "logic" / "va_check"
# (s_a, s_b, r_a, r_b, mis_frac, rp): the calibration bench's panel over the lattice (codes 0, the
# calibrated point and its neighbours, far corners, the check slot's code), the diagonal case's panel at
# its stop point and optimum, the tie case's panel at its two tied codes
POINTS = [
    (0, 0, 0, 0, 0.12, 1380), (9, 0, 0, 9, 0.12, 1380), (8, 0, 0, 8, 0.12, 1380),
    (10, 0, 0, 10, 0.12, 1380), (9, 0, 0, 8, 0.12, 1380), (9, 0, 0, 10, 0.12, 1380),
    (8, 0, 0, 9, 0.12, 1380), (10, 0, 0, 9, 0.12, 1380), (8, 0, 0, 10, 0.12, 1380),
    (10, 0, 0, 8, 0.12, 1380), (16, 0, 0, 8, 0.12, 1380),
    (4, 0, 0, 12, 0.12, 1380), (0, 0, 0, 15, 0.12, 1380), (0, 0, 7, 0, 0.12, 1380),
    (20, 0, 0, 3, 0.12, 1380), (0, 5, 0, 0, 0.12, 1380), (0, 8, 0, 0, 0.12, 1380),
    (31, 0, 0, 0, 0.12, 1380),
    (8, 0, 0, 8, 0.1175, 1380), (9, 0, 0, 9, 0.1175, 1380),
    (9, 0, 0, 9, 0.12, 1397), (9, 0, 0, 10, 0.12, 1397),
]


def run(cmd, cwd, log):
    with open(log, "w") as f:
        rc = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise RuntimeError(f"{' '.join(map(str, cmd))} failed (exit {rc}), see {log}")


def va_point(params_text, p):
    sa, sb, ra, rb, mis, rp = p
    folder = WORK / f"va_{sa}_{sb}_{ra}_{rb}_{mis:g}_{rp:g}"
    over = f".param vddl=1.2 sa={sa} sb={sb} ra={ra} rb={rb} rp={rp} mis_frac={mis}\n"
    args = model.setup_run(folder, "fixed.sp", params_text, over)
    run(["ngspice", "-b", *args], folder, folder / "run.log")
    bad = model.modelfit.log_errors((folder / "run.log").read_text(errors="replace"))
    if bad:
        raise RuntimeError(f"{folder}: ngspice error lines: {'; '.join(bad[:3])}")
    amp = post.fixed_amplitude(folder)
    t, c = post.read_wrdata(folder / "fixed.dat", ["vdrv", "vd"], resample=post.CALIB_STEP)
    span = t >= t[-1] - post.FIXED_PERIODS / 150e3
    vd = c["vd"][span] - np.mean(c["vd"][span])
    return amp, float(np.max(np.abs(vd)))


def main(argv):
    params = Path(argv[0]) if argv else DEFAULT_PARAMS
    if not params.exists():
        print(f"va_check: {params} missing (make calib writes it)", file=sys.stderr)
        return 1
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        pts = WORK / "points.txt"
        pts.write_text("".join(f"{sa} {sb} {ra} {rb} 1 {mis} {rp}\n" for sa, sb, ra, rb, mis, rp in POINTS))
        vvp = WORK / "points.vvp"
        run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tests/cases/logic"), "-o", str(vvp),
             str(ROOT / "tests/logic/kscc_chan_bhv.sv"), str(ROOT / "tests/logic/tb_points.sv")],
            ROOT, WORK / "iverilog.log")
        run(["vvp", "-n", str(vvp), f"+points={pts}"], ROOT, WORK / "points.log")
        bhv = []
        for line in (WORK / "points.log").read_text().split("\n"):
            if line.startswith("point "):
                w = line.split()
                bhv.append((float(w[w.index("vod") + 1]), float(w[w.index("pin") + 1])))
        if len(bhv) != len(POINTS):
            raise RuntimeError(f"tb_points printed {len(bhv)} points of {len(POINTS)}")
        text = params.read_text()
        print("s_a s_b r_a r_b  mis    Rp   | Verilog-A: amplitude  peak | behavioural: vod  pin | diff amp  peak")
        worst = []
        for p, (vod, pin) in zip(POINTS, bhv):
            amp, peak = va_point(text, p)
            da, dp = 100 * (vod / amp - 1), 100 * (pin / peak - 1)
            worst.append((vod, da, dp))
            print(f"{p[0]:3d} {p[1]:3d} {p[2]:3d} {p[3]:3d}  {p[4]:.4f} {p[5]:5g} |  {amp:9.5f} V {peak:9.5f} V |"
                  f" {vod:9.5f} V {pin:9.5f} V | {da:+6.2f} % {dp:+6.2f} %", flush=True)
        for lim in (2.5, 10.0):
            sel = [w for w in worst if w[0] <= lim]
            print(f"points with |vod| <= {lim} V: {len(sel)}, largest amplitude difference "
                  f"{max(abs(w[1]) for w in sel):.2f} %, largest peak difference {max(abs(w[2]) for w in sel):.2f} %")
    except (OSError, RuntimeError, ValueError) as e:
        print(f"va_check: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
