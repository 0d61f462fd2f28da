"""Post scripts of the benches: read what a deck wrote with `wrdata` in $SIGNOFF_DIR and print figures.

    python3 -m kscc.post thd     # thd.dat:   v(xa) v(xb) v(vop) v(von)
    python3 -m kscc.post calib   # calib.dat: see CALIB_COLUMNS (at the simulator's time points)
    python3 -m kscc.post fixed   # fixed.dat: v(vdrv) v(vop)-v(von), the model at fixed codes

Figures are printed as `name = number` in the unit of their row. A missing or garbled record, a window
that never opened, or a run that never finished exits non-zero with a message: it is never a figure.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import measure

CALIB_COLUMNS = ["vdrv", "vd", "win", "rstn", "done", "sa", "sb", "ra", "rb", "ha", "hb", "err"]
CALIB_STEP = 50e-9  # s, the uniform grid the calibration record is resampled onto
LOGIC_THRESHOLD = 0.5  # V; the 1.2 V logic is 1.08..1.32 V at the corners
# calibration-bench windows, as the bench sequencer numbers them on win[2:0]
WIN_REF, WIN_REF_TOUCH, WIN_BEFORE, WIN_AFTER, WIN_AFTER_TOUCH = 1, 2, 3, 4, 5


def load_table(path):
    """A table that a deck wrote (ngspice wrdata: numbers in columns) as a 2-D array; a missing or garbled
    file raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing (the deck did not write it)")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise ValueError(f"{path}: garbled: {e}") from None


def read_wrdata(path, names, resample=None, held=()):
    """Read an ngspice wrdata file of len(names) vectors (x y pairs per vector) into time and columns;
    with resample = step, a record at the simulator's own time points is put on a uniform grid
    (linearly, but the columns named in held keep their last value: integers such as codes)."""
    raw = load_table(path)
    if raw.shape[0] < 16 or raw.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: expected {2 * len(names)} columns of at least 16 rows, got {raw.shape}")
    t = raw[:, 0]
    if not np.allclose(raw[:, 0::2], t[:, None], rtol=0, atol=1e-15):
        raise ValueError(f"{path}: vectors are on different time bases")
    cols = {n: raw[:, 2 * i + 1] for i, n in enumerate(names)}
    if resample:
        if np.any(np.diff(t) < 0):
            raise ValueError(f"{path}: time runs backwards")
        # XSPICE event iterations record a time point more than once: keep the last solution of each
        keep = np.r_[np.diff(t) > 0, True]
        t = t[keep]
        cols = {n: v[keep] for n, v in cols.items()}
        grid = np.arange(t[0], t[-1], resample)
        last = np.searchsorted(t, grid, side="right") - 1
        cols = {n: (v[last] if n in held else np.interp(grid, t, v)) for n, v in cols.items()}
        t = grid
    return t, cols


def emit(name, value, fmt="{:.6g}"):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = " + fmt.format(value))


def post_thd(folder: Path, periods=8):
    t, c = read_wrdata(folder / "thd.dat", ["xa", "xb", "vop", "von"])
    dt = t[1] - t[0]
    t1 = t[-1] + dt
    t0 = t1 - periods / measure.F_DRIVE
    if t0 < t[0] - 1e-12:
        raise ValueError(f"thd.dat holds under {periods} periods")
    for side in ("xa", "xb"):
        emit("thd_dbc", measure.thd_db(t, c[side], t0=t0, t1=t1))
    mask = t >= t0
    emit("ca_diff_peak_v", measure.peak((c["vop"] - c["von"])[mask]))


def windows(t, win, shortest=1e-6):
    """Spans (t_start, t_end) of each window id (the sequencer's win[2:0] as an integer). Runs shorter
    than `shortest` are the few nanoseconds where the three lines switch one after another: skipped."""
    code = np.rint(win).astype(int)
    edges = np.flatnonzero(np.diff(code)) + 1
    starts = np.r_[0, edges]
    ends = np.r_[edges, code.size]
    dt = t[1] - t[0]
    spans = {}
    for a, b in zip(starts, ends):
        w = code[a]
        if w == 0 or (b - a) * dt < shortest:
            continue
        if w in spans:
            raise ValueError(f"window {w} opens more than once")
        spans[w] = (t[a], t[b - 1] + dt)
    return spans


def calib_figures(folder: Path):
    """The calibration bench's figures from calib.dat in folder, as a dict in the units post_calib prints."""
    t, c = read_wrdata(folder / "calib.dat", CALIB_COLUMNS, resample=CALIB_STEP,
                       held=("win", "sa", "sb", "ra", "rb"))
    spans = windows(t, c["win"])
    for w in (WIN_REF, WIN_REF_TOUCH, WIN_BEFORE, WIN_AFTER, WIN_AFTER_TOUCH):
        if w not in spans:
            raise ValueError(f"calib.dat: measurement window {w} never opened (did the calibration finish?)")
    ph = {w: measure.phasor(t, c["vd"], c["vdrv"], *spans[w]) for w in spans}
    touch_ref = measure.touch_response(ph[WIN_REF_TOUCH], ph[WIN_REF])
    touch_after = measure.touch_response(ph[WIN_AFTER_TOUCH], ph[WIN_AFTER])
    before, after = abs(ph[WIN_BEFORE]), abs(ph[WIN_AFTER])
    rst = np.flatnonzero(c["rstn"] > LOGIC_THRESHOLD)
    done = np.flatnonzero(c["done"] > LOGIC_THRESHOLD)
    if not rst.size or not done.size:
        raise ValueError("calib.dat: reset never released or done never rose")
    if np.any(c["err"] > LOGIC_THRESHOLD):
        raise ValueError("calib.dat: the logic's comparator check failed (err rose; codes 0)")
    # offset_peak_v, the row's locked figure name, carries the 150 kHz amplitude, not the peak
    figs = {"offset_before_v": before, "offset_peak_v": after, "cut_db": 20 * np.log10(before / after),
            "touch_ref_mv": touch_ref * 1e3, "touch_after_mv": touch_after * 1e3,
            "touch_ratio": touch_after / touch_ref, "cal_time_ms": (t[done[0]] - t[rst[0]]) * 1e3}
    for name in ("sa", "sb", "ra", "rb"):
        figs["code_" + name] = int(round(c[name][-1]))
    return figs


def post_calib(folder: Path):
    for name, value in calib_figures(folder).items():
        emit(name, value, "{:d}" if name.startswith("code_") else "{:.6g}")


FIXED_PERIODS = 2  # whole drive periods at the end of fixed.dat that the amplitude is taken over


def fixed_amplitude(folder: Path, periods=FIXED_PERIODS):
    """The channel at fixed codes (benches/model/fixed.sp, the model; benches/model/fixed_tr.sp, the
    transistors): the 150 kHz amplitude (peak) of VOP - VON over the record's last whole drive periods,
    whole-period I/Q against VDRV."""
    t, c = read_wrdata(folder / "fixed.dat", ["vdrv", "vd"], resample=CALIB_STEP)
    t1 = t[-1] + CALIB_STEP
    t0 = t1 - periods / measure.F_DRIVE
    if t0 < t[0]:
        raise ValueError(f"fixed.dat holds under {periods} periods")
    return abs(measure.phasor(t, c["vd"], c["vdrv"], t0, t1))


def post_fixed(folder: Path):
    emit("amp_v", fixed_amplitude(folder))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("thd", "calib", "fixed"):
        print("usage: python3 -m kscc.post thd|calib|fixed", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        {"thd": post_thd, "calib": post_calib, "fixed": post_fixed}[argv[0]](folder)
    except ValueError as e:
        print(f"post {argv[0]}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
