"""Long records of the channel model (Verilog-A, build/model), too long for CI on transistors.

    python3 -m kscc.records PARAMS OUTDIR [--doc DIR] [--corner NAME] [--jobs N]

With the model parameters PARAMS (the model_params.spice that the extraction bench `model` writes, or a
hand-written one), it runs:
  a. calibration (benches/model/channel.sp, the product logic kscc_cal in d_cosim) over the mismatch
     0, 3, 6, 9, 12 % of 280 pF on either electrode (heavy 1: A, heavy 2: B; 0 % has no heavy side and is
     run once) and the panel's Rp 1000, 1200, 1380, 1600, 1800 ohm: offset before and after, cut,
     touch ratio, calibration time and codes, as `python3 -m kscc.post calib` prints them;
  b. the touch response over codes (benches/model/fixed.sp): s_a 0..31 and r_b 0..15 with the 12 % on A,
     |phasor with the 40 fF touch - phasor without|, two runs a point (the touch switch closed from the
     start, or open; records resampled by cubic interpolation, see resample_cubic), relative to the same
     difference at codes 0 on a matched panel;
  c. the worst calibration time over the grid of (a), against the 8 ms bound.
Every run has its own folder OUTDIR/runs/NAME holding model_params.spice (a copy of PARAMS), over.spice
(the run's .param lines, read after the deck) and the simulator's log; a run that fails is a row with
its message, never dropped. Outputs: OUTDIR/records.csv (one row a run), and in DIR (default doc/)
model_records.md (generated) with model_records_cut.png and model_records_touch.png.
At most 4 ngspice runs at once (--jobs, default 4), one thread each.
"""
import argparse
import csv
import os
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, post
from .model import setup_run
from .modelfit import log_errors

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "benches/model/channel.sp"
FIXED = ROOT / "benches/model/fixed.sp"

MISMATCH_PCT = (0, 3, 6, 9, 12)
HEAVY = (1, 2)                      # 1: mismatch on electrode A, 2: on B
RP_OHM = (1000, 1200, 1380, 1600, 1800)
RP_NOMINAL = 1380
TOUCH_MISMATCH = 0.12               # the touch grid's panel: 12 % on A
SA_CODES = range(32)
RB_CODES = range(16)
CAL_BOUND_MS = 8.0                  # specification: calibration ends within 8 ms of reset
CUT_MIN_DB, CUT_STRETCH_DB = 20.0, 26.0
OFFSET_BOUND_V = 0.8                # specification: differential output peak at calibrated codes
MAX_JOBS = 4                        # ngspice runs at once (the cores are shared with CI)

CALIB_FIGURES = ["offset_before_v", "offset_peak_v", "cut_db", "touch_ref_mv", "touch_after_mv",
                 "touch_ratio", "cal_time_ms", "code_sa", "code_sb", "code_ra", "code_rb"]
COLUMNS = (["run", "kind", "status", "message", "folder", "command", "over",
            "mis_pct", "heavy", "rp_ohm", "sa", "sb", "ra", "rb", "touch"]
           + CALIB_FIGURES + ["amp_v", "phasor_re", "phasor_im", "touch_mv", "touch_rel", "wall_s"])


# ---------------------------------------------------------------- the runs

def calib_runs():
    """Grid (a): one run a point; 0 % is run once (its heavy side switches no capacitance)."""
    runs = []
    for pct in MISMATCH_PCT:
        for heavy in (HEAVY[:1] if pct == 0 else HEAVY):
            for rp in RP_OHM:
                name = f"cal_m{pct:02d}_rp{rp}" + ("" if pct == 0 else f"_h{heavy}")
                runs.append({"run": name, "kind": "calib", "mis_pct": pct,
                             "heavy": "none" if pct == 0 else heavy, "rp_ohm": rp,
                             "params": {"heavy": heavy, "rp": rp, "mis_frac": pct / 100}})
    return runs


def fixed_runs():
    """Grid (b): the reference pair (codes 0, matched panel), then a pair at each (s_a, r_b), 12 % on A."""
    points = [("ref", 0, 0, 0.0)] + [(f"s{sa:02d}_r{rb:02d}", sa, rb, TOUCH_MISMATCH)
                                    for sa in SA_CODES for rb in RB_CODES]
    runs = []
    for tag, sa, rb, frac in points:
        for touch in (0, 1):
            runs.append({"run": f"fix_{tag}_t{touch}", "kind": "fixed", "mis_pct": round(frac * 100),
                         "heavy": 1 if frac else "none", "rp_ohm": RP_NOMINAL,
                         "sa": sa, "sb": 0, "ra": 0, "rb": rb, "touch": touch,
                         "params": {"sa": sa, "sb": 0, "ra": 0, "rb": rb, "touch": touch,
                                    "rp": RP_NOMINAL, "mis_frac": frac}})
    return runs


def over_text(params):
    return ".param " + " ".join(f"{k}={v:g}" for k, v in params.items())


def sim_errors(log: Path):
    """The simulator's error lines in a run's log (kscc.modelfit's reading of them), the first two, for
    the run's message; an empty string when there are none."""
    if not log.exists():
        return "no simulator log"
    return " / ".join(log_errors(log.read_text(errors="replace"))[:2])


MIN_GAP = 20e-9  # s; time points closer than this to the last kept one are dropped before resampling


def thin(t, min_gap=MIN_GAP):
    """Indices of the time points t (increasing) kept for resampling: each at least min_gap after the last
    kept one. Two points a fraction of a nanosecond apart (the simulator's last step, breakpoints) would
    make a cubic through them a derivative of the solver's noise: one point of the grid read 7 % off."""
    keep, last = [], -np.inf
    for i, x in enumerate(t):
        if x - last >= min_gap:
            keep.append(i)
            last = x
    return np.array(keep)


def resample_cubic(t, y, step):
    """y at the simulator's time points t (increasing, thinned) onto a uniform grid of step from t[0], by
    4-point Lagrange (cubic) interpolation. The touch response is the difference of two runs whose time points
    fall at different phases of the drive: linear resampling (post.read_wrdata) of a 100 ns record has a
    gain error of 1.1e-3 to 1.7e-3 that depends on that phase, up to 1 mV on a 2 V offset, half the touch;
    the cubic one's is a few 1e-6."""
    grid = np.arange(t[0], t[-1], step)
    i = np.clip(np.searchsorted(t, grid, side="right") - 2, 0, t.size - 4)
    idx = i[:, None] + np.arange(4)
    tt, yy = t[idx], y[idx]
    out = np.zeros_like(grid)
    for j in range(4):
        w = np.ones_like(grid)
        for k in range(4):
            if k != j:
                w *= (grid - tt[:, k]) / (tt[:, j] - tt[:, k])
        out += w * yy[:, j]
    return grid, out


def fixed_phasor(folder: Path):
    """The 150 kHz phasor of VOP - VON against VDRV over the last post.FIXED_PERIODS whole periods of
    fixed.dat: the window and method of `python3 -m kscc.post fixed` (its amp_v is the magnitude, within
    about 1e-3), on the record resampled by resample_cubic instead of linearly."""
    t, c = post.read_wrdata(folder / "fixed.dat", ["vdrv", "vd"])
    if np.any(np.diff(t) < 0):
        raise ValueError("fixed.dat: time runs backwards")
    keep = np.r_[np.diff(t) > 0, True]      # a time point recorded twice: its last solution
    keep = np.flatnonzero(keep)
    keep = keep[thin(t[keep])]
    t = t[keep]
    grid, vdrv = resample_cubic(t, c["vdrv"][keep], post.CALIB_STEP)
    _, vd = resample_cubic(t, c["vd"][keep], post.CALIB_STEP)
    t1 = grid[-1] + post.CALIB_STEP
    t0 = t1 - post.FIXED_PERIODS / measure.F_DRIVE
    if t0 < grid[0]:
        raise ValueError(f"fixed.dat holds under {post.FIXED_PERIODS} periods")
    return measure.phasor(grid, vd, vdrv, t0, t1)


def run_one(spec, params_file: Path, outdir: Path):
    folder = outdir / "runs" / spec["run"]
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("calib.dat", "fixed.dat"):
        (folder / old).unlink(missing_ok=True)
    over = over_text(spec["params"])
    deck = CHANNEL if spec["kind"] == "calib" else FIXED
    cmd = ["ngspice", "-b"] + setup_run(folder, deck.name, params_file.read_text(),
                                        f"* {spec['run']}: this run's parameters (kscc/records.py)\n{over}\n")
    row = {k: v for k, v in spec.items() if k != "params"}
    where = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    row.update(folder=str(where), over=over,
               command=(f"cd $ROOT/{where} && ngspice -b {deck.name} over.spice; "
                        + (f"cd $ROOT && SIGNOFF_DIR={where} python3 -m kscc.post calib"
                           if spec["kind"] == "calib" else "phasor of fixed.dat by kscc.records.fixed_phasor")))
    env = dict(os.environ, ROOT=str(ROOT))
    t_start = time.monotonic()
    log = folder / "ngspice.log"
    with open(log, "w") as fh:
        rc = subprocess.run(cmd, cwd=folder, env=env, stdout=fh, stderr=subprocess.STDOUT).returncode
    row["wall_s"] = round(time.monotonic() - t_start, 2)
    errors = sim_errors(log)
    sim_msg = "; ".join(m for m in ((f"ngspice exit {rc}" if rc else ""), errors) if m)
    try:
        if spec["kind"] == "calib":
            figs = post.calib_figures(folder)
            row.update({k: figs[k] for k in CALIB_FIGURES})
        else:
            ph = fixed_phasor(folder)
            row.update(amp_v=abs(ph), phasor_re=ph.real, phasor_im=ph.imag)
        ok, msg = not sim_msg, sim_msg
    except ValueError as e:
        ok, msg = False, "; ".join(m for m in (f"post {spec['kind']}: {e}", sim_msg) if m)
    row["status"] = "ok" if ok else "failed"
    row["message"] = msg if not ok else ""
    return row


def touch_pairs(rows):
    """Fill touch_mv and touch_rel into each touch = 1 row of grid (b) from its pair; returns the
    reference response (V) or None when the reference pair failed."""
    by_name = {r["run"]: r for r in rows}

    def diff(tag):
        a, b = by_name.get(f"fix_{tag}_t0"), by_name.get(f"fix_{tag}_t1")
        if not a or not b or a["status"] != "ok" or b["status"] != "ok":
            return None
        return abs(complex(b["phasor_re"], b["phasor_im"]) - complex(a["phasor_re"], a["phasor_im"]))

    ref = diff("ref")
    for r in rows:
        if r["kind"] != "fixed" or r.get("touch") != 1:
            continue
        tag = r["run"][len("fix_"):-len("_t1")]
        d = diff(tag)
        if d is None:
            if r["status"] == "ok":
                r["status"], r["message"] = "failed", "its touch-off partner run failed"
            continue
        r["touch_mv"] = d * 1e3
        if ref:
            r["touch_rel"] = d / ref
    return ref


def run_all(params_file: Path, outdir: Path, jobs: int):
    specs = calib_runs() + fixed_runs()
    rows = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for i, row in enumerate(pool.map(lambda s: run_one(s, params_file, outdir), specs), 1):
            rows.append(row)
            if row["kind"] == "calib" or row["status"] != "ok" or i % 64 == 0:
                note = row["message"] or (f"cut {row.get('cut_db', float('nan')):.1f} dB, "
                                          f"{row.get('cal_time_ms', float('nan')):.2f} ms"
                                          if row["kind"] == "calib" else "")
                print(f"[{i}/{len(specs)}] {row['run']}: {row['status']} {note}", flush=True)
    return rows


# ---------------------------------------------------------------- the summaries

def worst_cal_time(rows):
    """(c): the largest calibration time over grid (a), and the runs that gave no time (failed)."""
    cal = [r for r in rows if r["kind"] == "calib"]
    timed = [r for r in cal if r["status"] == "ok" and "cal_time_ms" in r]
    worst = max(timed, key=lambda r: r["cal_time_ms"]) if timed else None
    untimed = [r for r in cal if r not in timed]
    return worst, untimed


def cut_range(rows):
    vals = [r["cut_db"] for r in rows if r["kind"] == "calib" and r["status"] == "ok" and r["mis_pct"] > 0]
    return (min(vals), max(vals)) if vals else None


def touch_grid(rows):
    """(b) as arrays over [r_b, s_a]: relative touch response and offset amplitude (no touch); NaN where a
    run failed."""
    rel = np.full((len(RB_CODES), len(SA_CODES)), np.nan)
    amp = np.full_like(rel, np.nan)
    ia = {c: i for i, c in enumerate(SA_CODES)}
    ib = {c: i for i, c in enumerate(RB_CODES)}
    for r in rows:
        if r["kind"] != "fixed" or r["run"].startswith("fix_ref") or r["status"] != "ok":
            continue
        at = ib[r["rb"]], ia[r["sa"]]
        if r["touch"] == 1 and "touch_rel" in r:
            rel[at] = r["touch_rel"]
        if r["touch"] == 0:
            amp[at] = r["amp_v"]
    return rel, amp


def fmt(v, spec="{:.3g}"):
    return spec.format(v) if isinstance(v, (int, float)) and np.isfinite(v) else "-"


def heavy_name(h):
    return {1: "A", 2: "B"}.get(h, "none")


def picked_side(r):
    if "code_sa" not in r:
        return "-"
    a, b = r["code_sa"] > 0, r["code_sb"] > 0
    return "A" if a and not b else "B" if b and not a else "both" if a else "neither (s = 0)"


# ---------------------------------------------------------------- the outputs

def write_csv(rows, path: Path):
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=COLUMNS, extrasaction="ignore")
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()})


def plot_cut(rows, path: Path, caption, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colors = plt.cm.viridis(np.linspace(0, 0.9, len(RP_OHM)))
    for rp, col in zip(RP_OHM, colors):
        for heavy, ls, mk, ms, fill in ((1, "-", "o", 6, col), (2, "--", "s", 4, "none")):
            pts = sorted((r["mis_pct"], r["cut_db"]) for r in rows
                         if r["kind"] == "calib" and r["rp_ohm"] == rp and r["status"] == "ok"
                         and r["mis_pct"] > 0 and r["heavy"] == heavy)
            if pts:
                x, y = zip(*pts)
                ax.plot(x, y, ls=ls, marker=mk, ms=ms, mfc=fill, color=col,
                        label=f"Rp {rp} ohm, heavy {heavy_name(heavy)}")
    ax.axhline(CUT_MIN_DB, color="k", lw=0.8)
    ax.axhline(CUT_STRETCH_DB, color="k", lw=0.8, ls=":")
    ax.text(3, CUT_MIN_DB + 0.3, "20 dB (binding)", fontsize=7)
    ax.text(3, CUT_STRETCH_DB + 0.3, "26 dB (stretch)", fontsize=7)
    ax.set_xlabel("mismatch (% of 280 pF) on the heavy electrode")
    ax.set_ylabel("offset cut (dB)")
    ax.set_xticks([p for p in MISMATCH_PCT if p > 0])
    ax.set_title(f"Offset cut by calibration over mismatch and Rp (model, {corner})", fontsize=9)
    if ax.get_legend_handles_labels()[0]:
        ax.legend(fontsize=6, ncol=2, loc="best")
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.005, caption, fontsize=6)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def plot_touch(rel, mark, path: Path, caption, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.9), dpi=100)
    im = ax.imshow(rel, origin="lower", aspect="auto", cmap="viridis",
                   extent=(-0.5, len(SA_CODES) - 0.5, -0.5, len(RB_CODES) - 0.5))
    cs = ax.contour(np.arange(len(SA_CODES)), np.arange(len(RB_CODES)), rel,
                    levels=[0.7, 0.8, 0.9, 1.0], colors="w", linewidths=0.6)
    ax.clabel(cs, fontsize=6, fmt="%.1f")
    fig.colorbar(im, ax=ax, label="touch response / reference")
    if mark is not None:
        ax.plot(*mark, "r+", ms=10, mew=1.5, label=f"calibrated codes (12 % on A, Rp {RP_NOMINAL})")
        ax.legend(fontsize=6, loc="upper right")
    ax.set_xlabel("s_a (heavy electrode A's drive code)")
    ax.set_ylabel("r_b (light electrode B's ladder code)")
    ax.set_title(f"Touch response over codes, 12 % on A, s_b = r_a = 0 (model, {corner})", fontsize=9)
    fig.text(0.01, 0.005, caption, fontsize=6)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def git_state():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip()
        # tracked files only: this run's own outputs (doc/model_records*) are untracked until committed
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        return head + (" with uncommitted changes" if dirty else "") if head else "unknown commit"
    except OSError:
        return "unknown commit"


def write_doc(rows, ref, params_file, outdir, docdir, command, corner, wall_s, jobs):
    state = git_state()  # before this function writes its plots into the tree
    cal = sorted((r for r in rows if r["kind"] == "calib"),
                 key=lambda r: (r["mis_pct"], str(r["heavy"]), r["rp_ohm"]))
    n_fail = sum(r["status"] != "ok" for r in rows)
    source = f"model, corner {corner}, parameters {params_file}"
    caption = textwrap.fill(f"{command} ({source})", 130)
    worst, untimed = worst_cal_time(rows)
    cr = cut_range(rows)
    rel, amp = touch_grid(rows)
    ia = {c: i for i, c in enumerate(SA_CODES)}
    ib = {c: i for i, c in enumerate(RB_CODES)}
    nominal = next((r for r in cal if r["mis_pct"] == 12 and r["heavy"] == 1 and r["rp_ohm"] == RP_NOMINAL
                    and r["status"] == "ok" and "code_sa" in r), None)
    mark = (int(nominal["code_sa"]), int(nominal["code_rb"])) if nominal else None
    plot_cut(rows, docdir / "model_records_cut.png", caption, corner)
    plot_touch(rel, mark, docdir / "model_records_touch.png", caption, corner)

    L = []
    L.append("<!-- Generated by kscc/records.py: do not edit; rerun the command below. -->")
    L.append("# Model records: calibration over mismatch and Rp, touch response over codes")
    L.append("")
    L.append(f"Generated by `{command}` from the parameter file `{params_file}` (corner {corner}), on "
             f"{state}, {time.strftime('%Y-%m-%d')}; {len(rows)} runs, {jobs} at a time, "
             f"{wall_s / 60:.1f} min wall time; {n_fail} failed. Every figure here comes from the model "
             "(the Verilog-A modules of model/ through OpenVAF, benches/model/channel.sp with the product "
             "logic kscc_cal in d_cosim, and benches/model/fixed.sp), not from transistors. One row a run, "
             f"with its command and folder: `{outdir / 'records.csv'}`.")
    L.append("")
    L.append("## Calibration over mismatch and Rp")
    L.append("")
    L.append("benches/model/channel.sp, one run a point, the run's over.spice setting `heavy`, `rp` and "
             "`mis_frac` (mismatch x 280 pF on the heavy electrode, 40 fF touch on A); figures as "
             "`python3 -m kscc.post calib` prints them: offset = 150 kHz amplitude of VOP - VON; touch "
             "ratio = touch response after calibration over that at codes 0 on the matched panel of the "
             "same Rp. 0 % has no heavy side: one run, and the side column says which side the logic's "
             "codes moved.")
    L.append("")
    L.append("| mismatch | heavy | Rp (ohm) | offset before (V) | offset after (mV) | cut (dB) | touch ratio "
             "| calibration time (ms) | codes s_a s_b r_a r_b | side the logic took | status |")
    L.append("|---|---|---|---|---|---|---|---|---|---|---|")
    for r in cal:
        codes = (" ".join(str(int(r[k])) for k in ("code_sa", "code_sb", "code_ra", "code_rb"))
                 if "code_rb" in r else "-")
        status = "ok" if r["status"] == "ok" else "failed: " + r["message"].replace("|", "/")
        L.append(f"| {r['mis_pct']} % | {heavy_name(r['heavy'])} | {r['rp_ohm']} | "
                 f"{fmt(r.get('offset_before_v'), '{:.4g}')} | "
                 f"{fmt(r.get('offset_peak_v', float('nan')) * 1e3, '{:.3g}')} | "
                 f"{fmt(r.get('cut_db'), '{:.1f}')} | {fmt(r.get('touch_ratio'), '{:.3f}')} | "
                 f"{fmt(r.get('cal_time_ms'), '{:.3f}')} | {codes} | {picked_side(r)} | {status} |")
    L.append("")
    if cr:
        L.append(f"Cut over the mismatched runs (3 to 12 %, either side, every Rp): {cr[0]:.1f} to "
                 f"{cr[1]:.1f} dB (specification at 12 %, Rp 1380 ohm: at least 20 dB, stretch 26 dB).")
    else:
        L.append("Cut: no mismatched run gave a figure.")
    L.append("")
    L.append("![offset cut over mismatch and Rp](model_records_cut.png)")
    L.append("")
    L.append("## Worst calibration time")
    L.append("")
    if worst:
        verdict = "within" if worst["cal_time_ms"] <= CAL_BOUND_MS else "over"
        L.append(f"Over the {len(cal)} runs above: {worst['cal_time_ms']:.3f} ms at {worst['mis_pct']} % "
                 f"mismatch, heavy {heavy_name(worst['heavy'])}, Rp {worst['rp_ohm']} ohm (run "
                 f"`{worst['run']}`), {verdict} the 8 ms bound from reset.")
    else:
        L.append("No run gave a calibration time.")
    if untimed:
        L.append(f"Runs that gave no time (failed, listed above): "
                 + ", ".join(f"`{r['run']}`" for r in untimed) + ".")
    L.append("")
    L.append("## Touch response over codes")
    L.append("")
    L.append("benches/model/fixed.sp at s_a 0..31 and r_b 0..15 (s_b = r_a = 0), 12 % on electrode A, Rp "
             f"{RP_NOMINAL} ohm; two runs a point, the 40 fF touch switch on A closed from the start "
             "(`touch=1`) or open; response = |phasor with touch - phasor without| of VOP - VON at 150 kHz "
             "over the last 2 whole periods (the window of `python3 -m kscc.post fixed`, on the record "
             "resampled by cubic rather than linear interpolation: the two runs' time points fall at "
             "different phases of the drive, and the linear one's gain error, 1.1e-3 to 1.7e-3 by phase, "
             "would be up to half the touch on a 2 V offset), relative to the same difference at codes 0 on "
             "a matched panel"
             + (f" ({ref * 1e3:.4g} mV)." if ref else " (the reference pair failed: no relative figures)."))
    L.append("")
    if np.isfinite(rel).any():
        lo = np.unravel_index(np.nanargmin(rel), rel.shape)
        hi = np.unravel_index(np.nanargmax(rel), rel.shape)
        L.append(f"Over the grid: {np.nanmin(rel):.3f} (s_a {SA_CODES[lo[1]]}, r_b {RB_CODES[lo[0]]}) to "
                 f"{np.nanmax(rel):.3f} (s_a {SA_CODES[hi[1]]}, r_b {RB_CODES[hi[0]]}).")
        # numerical scatter: each point against the mean of its r_b neighbours (the response is smooth
        # in the codes, so this bounds what the two runs' difference adds)
        dev = np.abs(rel[1:-1] - 0.5 * (rel[:-2] + rel[2:]))
        if np.isfinite(dev).any():
            L.append(f"Scatter (a point against the mean of its r_b neighbours): median {np.nanmedian(dev):.4f}, "
                     f"largest {np.nanmax(dev):.4f}.")
        inside = np.isfinite(rel) & (amp <= OFFSET_BOUND_V)
        if inside.any():
            L.append(f"Over the codes whose offset amplitude (no touch) is at most {OFFSET_BOUND_V} V, the "
                     f"specification's bound at calibrated codes ({inside.sum()} of {rel.size} codes): "
                     f"{rel[inside].min():.3f} to {rel[inside].max():.3f}.")
        if mark and mark[0] in ia and mark[1] in ib:
            m = ib[mark[1]], ia[mark[0]]
            L.append(f"At the codes the calibration chose at 12 % on A, Rp {RP_NOMINAL} ohm (s_a {mark[0]}, "
                     f"r_b {mark[1]}): {rel[m]:.3f}, offset {amp[m] * 1e3:.3g} mV.")
        L.append("")
        cols = [c for c in (0, 4, 8, 12, 16, 20, 24, 28, 31) if c in ia]
        L.append("Relative touch response (rows r_b, columns s_a; every fourth s_a, the whole grid in "
                 "records.csv), and the offset amplitude without touch in V below it:")
        L.append("")
        L.append("| r_b \\ s_a | " + " | ".join(str(c) for c in cols) + " |")
        L.append("|---|" + "---|" * len(cols))
        for rb in RB_CODES:
            L.append(f"| {rb} | " + " | ".join(fmt(rel[ib[rb], ia[c]], "{:.3f}") for c in cols) + " |")
        L.append("")
        L.append("| r_b \\ s_a | " + " | ".join(str(c) for c in cols) + " |")
        L.append("|---|" + "---|" * len(cols))
        for rb in (b for b in (0, 4, 8, 12, 15) if b in ib):
            L.append(f"| {rb} | " + " | ".join(fmt(amp[ib[rb], ia[c]], "{:.3f}") for c in cols) + " |")
    else:
        L.append("No point of the grid gave a figure.")
    L.append("")
    L.append("![touch response over codes](model_records_touch.png)")
    L.append("")
    fails = [r for r in rows if r["status"] != "ok"]
    L.append("## Failed runs")
    L.append("")
    if fails:
        for r in fails:
            L.append(f"- `{r['run']}` ({r['over']}): {r['message']}")
    else:
        L.append("None.")
    L.append("")
    (docdir / "model_records.md").write_text("\n".join(L))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m kscc.records", description=__doc__.split("\n\n")[0])
    ap.add_argument("params", type=Path, help="the model's parameter file (model_params.spice)")
    ap.add_argument("outdir", type=Path, help="folder of the runs and records.csv")
    ap.add_argument("--doc", type=Path, default=ROOT / "doc",
                    help="folder of model_records.md and its plots (default doc/)")
    ap.add_argument("--corner", default="tt", help="the parameters' corner, as the outputs name it")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once (at most {MAX_JOBS})")
    args = ap.parse_args(sys.argv[1:] if argv is None else argv)
    if not args.params.is_file():
        print(f"records: {args.params}: no such parameter file", file=sys.stderr)
        return 1
    for mod in ("panel", "drv", "pir", "ca", "magdet", "comp"):
        if not (ROOT / "build/model" / f"{mod}.osdi").exists():
            print(f"records: build/model/{mod}.osdi missing (make model)", file=sys.stderr)
            return 1
    if not (ROOT / "build/rtl/calib_top.vvp").exists():
        print("records: build/rtl/calib_top.vvp missing (make rtl)", file=sys.stderr)
        return 1
    jobs = max(1, min(args.jobs, MAX_JOBS))
    params = args.params.resolve()
    outdir = args.outdir.resolve()
    docdir = args.doc.resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    docdir.mkdir(parents=True, exist_ok=True)

    def rel(p):
        try:
            return p.relative_to(ROOT)
        except ValueError:
            return p

    command = (f"python3 -m kscc.records {rel(params)} {rel(outdir)}"
               + ("" if docdir == ROOT / "doc" else f" --doc {rel(docdir)}")
               + ("" if args.corner == "tt" else f" --corner {args.corner}"))
    t0 = time.monotonic()
    rows = run_all(params, outdir, jobs)
    ref = touch_pairs(rows)
    wall = time.monotonic() - t0
    write_csv(rows, outdir / "records.csv")
    write_doc(rows, ref, rel(params), rel(outdir), docdir, command, args.corner, wall, jobs)
    worst, untimed = worst_cal_time(rows)
    cr = cut_range(rows)
    n_fail = sum(r["status"] != "ok" for r in rows)
    print(f"records: {len(rows)} runs in {wall / 60:.1f} min, {n_fail} failed; "
          f"wrote {rel(outdir / 'records.csv')}, {rel(docdir / 'model_records.md')} and two plots")
    if cr:
        print(f"records: cut {cr[0]:.1f} .. {cr[1]:.1f} dB over the mismatched runs")
    if worst:
        print(f"records: worst calibration time {worst['cal_time_ms']:.3f} ms ({worst['run']}), "
              f"bound {CAL_BOUND_MS:g} ms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
