"""Long records of the channel model (Verilog-A, build/model), too long for CI on transistors.

    python3 -m kscc.records PARAMS OUTDIR [--doc DIR] [--corner NAME] [--jobs N] [--grids LIST]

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
  c. the worst calibration time over the calibrations of (a) and (d), against the 8 ms bound;
  d. calibration with one electrode's series resistance 3, 6, 9, 12 % above 1380 ohm (rp_a or rp_b), the
     capacitances equal or with the 12 % on A or on B (design review R38), each with its lattice's best
     point: the smallest 150 kHz amplitude over every code the logic can set, by the model's equations
     as phasors (channel_phasor), checked by one run of benches/model/fixed.sp there; where that point
     sits at the ladder's last code, the record says whether a longer ladder would do better.
--grids runs some of them (mismatch: a; series: d; touch: b; default all three).
Every run has its own folder OUTDIR/runs/NAME holding model_params.spice (a copy of PARAMS), over.spice
(the run's .param lines, read after the deck) and the simulator's log; a run that fails is a row with
its message, never dropped. Outputs: OUTDIR/records.csv (one row a run), and in DIR (default doc/)
model_records.md (generated) with model_records_cut.png and model_records_touch.png.
At most 4 ngspice runs at once (--jobs, default 4), one thread each.
"""
import argparse
import csv
import os
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, post
from .model import setup_run
from .modelfit import ALL_NAMES, log_errors, put_number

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
RP_MISMATCH_PCT = (3, 6, 9, 12)     # series resistance above 1380 ohm on one electrode (design review R38)
RP_SIDES = ("A", "B")
CAP_WITH_RP = ((0, 1), (12, 1), (12, 2))   # (capacitance mismatch %, heavy): none, 12 % on A, 12 % on B
LADDER_STEPS = 15                   # the ladder's last code
GRIDS = ("mismatch", "series", "touch")   # grids (a), (d) with its lattice, (b)

CALIB_FIGURES = ["offset_before_v", "offset_peak_v", "cut_db", "touch_ref_mv", "touch_after_mv",
                 "touch_ratio", "cal_time_ms", "code_sa", "code_sb", "code_ra", "code_rb"]
COLUMNS = (["run", "kind", "grid", "status", "message", "folder", "command", "over",
            "mis_pct", "heavy", "rp_ohm", "rp_a", "rp_b", "rp_side", "rp_pct", "sa", "sb", "ra", "rb", "touch"]
           + CALIB_FIGURES + ["amp_v", "phasor_re", "phasor_im", "touch_mv", "touch_rel",
                              "lattice_codes", "lattice_v", "lattice_check_v", "after_phasor_v",
                              "reach_codes", "reach_v", "wall_s"])


# ---------------------------------------------------------------- the lattice (phasors of the model)

W_DRIVE = 2 * np.pi * measure.F_DRIVE
V_DRIVE = 1.2                       # V peak, the drive of every bench
C_PANEL = 280e-12                   # F a side
C_WIRE_X, C_WIRE_PAD = 60e-15, 100e-15   # the wire loads of benches/model/channel.sp and fixed.sp
R_SWITCH = 5.0                      # ohm, the mismatch switch, closed (kscc_panel's ron)


def read_params(path):
    """{name: value} of a parameter file's `.param` lines (`name = value` or several `name=value`); a
    missing, repeated or non-finite parameter of the model's interface raises."""
    values = {}
    for n, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.lower().startswith(".param"):
            continue
        for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            put_number(values, name.lower(), text, f"{path}:{n}", "given")
    missing = [k for k in ALL_NAMES if k not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing[:4])}")
    return values


def bits(code, n):
    """The n bits of each code, as an array [..., n] of 0 and 1."""
    return (np.asarray(code)[..., None] >> np.arange(n)) & 1


def side_admittance(p, r_code, rp, mis_frac):
    """The admittance from X of one side at 150 kHz: the driver's output and the CA's input capacitance,
    ladder R(code) with C(code), CX(code) of it at X, the wire loads, and the panel (rp, cp; mis_frac x cp
    behind the mismatch switch)."""
    n = 5 if "pir_rs4" in p else 4
    b = bits(r_code, n)
    r = p["pir_r0"] + b @ np.array([p[f"pir_rs{k}"] for k in range(n)])
    c = p["pir_c0"] + b @ np.array([p[f"pir_cs{k}"] for k in range(n)])
    cx = p["pir_cx0"] + b @ np.array([p[f"pir_cxs{k}"] for k in range(n)])
    y_e = 1j * W_DRIVE * C_PANEL + np.where(
        np.asarray(mis_frac) > 0, 1 / (R_SWITCH + 1 / (1j * W_DRIVE * np.maximum(mis_frac, 1e-30) * C_PANEL)), 0)
    y_pad = 1 / r + 1j * W_DRIVE * (c - cx + C_WIRE_PAD) + 1 / (rp + 1 / y_e)
    return 1j * W_DRIVE * (cx + C_WIRE_X + p["drv_co"] + p["ca_cin"]) + (1 - 1 / (r * y_pad)) / r


def describing(p, u):
    """The fundamental of ca_vsat tanh(u / ca_vsat) over u for a sine of amplitude u (8-point midpoint rule
    over a quarter period); 1 at 0."""
    th = (np.arange(8) + 0.5) * (np.pi / 2) / 8
    u = np.asarray(u, float)[..., None]
    vs = p["ca_vsat"]
    acc = np.sum(vs * np.tanh(u * np.sin(th) / vs) * np.sin(th), axis=-1)
    with np.errstate(invalid="ignore", divide="ignore"):
        return np.where(u[..., 0] > 0, acc / (4 * np.maximum(u[..., 0], 1e-300)), 1.0)


def channel_phasor(p, sa, sb, ra, rb, rp_a=1380.0, rp_b=1380.0, mis_a=0.0, mis_b=0.0, iterations=40):
    """The model channel's 150 kHz steady state: the phasor of VOP - VON against the drive (V peak), from
    the equations of model/*.va (the drive a CM loop that splits its current in the unit ratio, the CA's
    gain, networks and servo, the describing function of its limit). Codes may be arrays (broadcast)."""
    na = 80 + bits(sa, 5) @ np.array([p[f"drv_wa{k}"] for k in range(5)])
    nb = 80 + bits(sb, 5) @ np.array([p[f"drv_wb{k}"] for k in range(5)])
    fa, fb = na / (na + nb), nb / (na + nb)
    g = p["drv_g0"] / (1 + 1j * W_DRIVE / (2 * np.pi * p["drv_fp"]))
    ga, gb = p["drv_go"] * na / 160, p["drv_go"] * nb / 160
    ya, yb = side_admittance(p, ra, rp_a, mis_a), side_admittance(p, rb, rp_b, mis_b)
    a = p["ca_a0"] / (1 + 1j * W_DRIVE * p["ca_a0"] / (2 * np.pi * p["ca_fu"]))
    yf = 1 / p["ca_rfb"] + 1j * W_DRIVE * p["ca_cfb"]
    ys = (2 * np.pi * p["ca_fservo"] / (1j * W_DRIVE)) / p["ca_rfb"]
    n = np.ones(np.broadcast(na, nb, ya, yb).shape)
    for _ in range(iterations):
        t = n * a * (yf / 2 + ys)
        # KCL at XA and XB (currents in), unknowns XA, XB
        a11 = -g * fa / 2 - ga - t - yf - ya
        a12 = -g * fa / 2 + ga + t
        a21 = -g * fb / 2 + gb + t
        a22 = -g * fb / 2 - gb - t - yf - yb
        b1, b2 = -g * fa * V_DRIVE, -g * fb * V_DRIVE
        det = a11 * a22 - a12 * a21
        d = ((b1 * a22 - a12 * b2) - (a11 * b2 - a21 * b1)) / det
        u = np.abs(a * d)
        n_next = describing(p, u)
        done = np.max(np.abs(n_next - n)) < 1e-10
        n = n_next
        if done:
            break
    return n * a * d


def longer_ladder(p):
    """The parameters with a fifth ladder bit of twice the fourth's resistance and no capacitance step:
    codes up to 31, to tell how far past the ladder's end a case's best point lies."""
    return dict(p, pir_rs4=2 * p["pir_rs3"], pir_cs4=0.0, pir_cxs4=0.0)


def lattice_points(r_last=LADDER_STEPS):
    """Every code the logic can set: s on one side (the other 0), r on one side; as arrays sa, sb, ra, rb."""
    s = [(k, 0) for k in range(32)] + [(0, k) for k in range(1, 32)]
    r = [(k, 0) for k in range(r_last + 1)] + [(0, k) for k in range(1, r_last + 1)]
    pts = np.array([(sa, sb, ra, rb) for sa, sb in s for ra, rb in r])
    return pts[:, 0], pts[:, 1], pts[:, 2], pts[:, 3]


def lattice_best(p, rp_a, rp_b, mis_a, mis_b, r_last=LADDER_STEPS):
    """The lattice point of the smallest 150 kHz amplitude of VOP - VON: ((sa, sb, ra, rb), amplitude in V).
    With r_last above 15, p must carry a fifth ladder bit (longer_ladder)."""
    sa, sb, ra, rb = lattice_points(r_last)
    amp = np.abs(channel_phasor(p, sa, sb, ra, rb, rp_a, rp_b, mis_a, mis_b))
    i = int(np.argmin(amp))
    return (int(sa[i]), int(sb[i]), int(ra[i]), int(rb[i])), float(amp[i])


def codes_text(codes):
    return " ".join(str(int(c)) for c in codes)


# ---------------------------------------------------------------- the runs

def calib_runs():
    """Grid (a): one run a point; 0 % is run once (its heavy side switches no capacitance)."""
    runs = []
    for pct in MISMATCH_PCT:
        for heavy in (HEAVY[:1] if pct == 0 else HEAVY):
            for rp in RP_OHM:
                name = f"cal_m{pct:02d}_rp{rp}" + ("" if pct == 0 else f"_h{heavy}")
                runs.append({"run": name, "kind": "calib", "grid": "mismatch", "mis_pct": pct,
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
            runs.append({"run": f"fix_{tag}_t{touch}", "kind": "fixed", "grid": "touch",
                         "mis_pct": round(frac * 100),
                         "heavy": 1 if frac else "none", "rp_ohm": RP_NOMINAL,
                         "sa": sa, "sb": 0, "ra": 0, "rb": rb, "touch": touch,
                         "params": {"sa": sa, "sb": 0, "ra": 0, "rb": rb, "touch": touch,
                                    "rp": RP_NOMINAL, "mis_frac": frac}})
    return runs


def series_runs():
    """Grid (d), design review R38: calibration with one electrode's series resistance 3..12 % above
    1380 ohm, on A or on B, with equal capacitances and with the 12 % capacitance mismatch on A or on B."""
    runs = []
    for cap_pct, heavy in CAP_WITH_RP:
        for side in RP_SIDES:
            for pct in RP_MISMATCH_PCT:
                high = round(RP_NOMINAL * (1 + pct / 100), 3)
                rp_a, rp_b = (high, RP_NOMINAL) if side == "A" else (RP_NOMINAL, high)
                name = f"ser_m{cap_pct:02d}" + (f"_h{heavy}" if cap_pct else "") + f"_rp{side.lower()}{pct:02d}"
                runs.append({"run": name, "kind": "calib", "grid": "series", "mis_pct": cap_pct,
                             "heavy": heavy if cap_pct else "none", "rp_ohm": RP_NOMINAL, "rp_a": rp_a,
                             "rp_b": rp_b, "rp_side": side, "rp_pct": pct,
                             "params": {"heavy": heavy, "mis_frac": cap_pct / 100, "rp_a": rp_a, "rp_b": rp_b}})
    return runs


def panel_of(spec):
    """(rp_a, rp_b, mis_a, mis_b) of a run's panel."""
    q = spec["params"]
    frac = q.get("mis_frac", 0)
    return (q.get("rp_a", q.get("rp", RP_NOMINAL)), q.get("rp_b", q.get("rp", RP_NOMINAL)),
            frac if q.get("heavy", 1) == 1 else 0, frac if q.get("heavy", 1) == 2 else 0)


def lattice_runs(p, series):
    """For each run of grid (d): its lattice's best point by the phasor equations (channel_phasor), put in
    the run's spec; and the Verilog-A model at that point (benches/model/fixed.sp), one run each, as the
    check of the phasor copy and the figure of record. Where the best point sits at the ladder's end, the
    best on a ladder twice as long is kept beside it (reach_codes, reach_v)."""
    runs = []
    longer = longer_ladder(p)
    for spec in series:
        panel = panel_of(spec)
        codes, amp = lattice_best(p, *panel)
        spec.update(lattice_codes=codes_text(codes), lattice_v=amp)
        if LADDER_STEPS in codes[2:]:
            far, far_amp = lattice_best(longer, *panel, r_last=2 * LADDER_STEPS + 1)
            if far != codes:
                spec.update(reach_codes=codes_text(far), reach_v=far_amp)
        q = spec["params"]
        runs.append({"run": "lat_" + spec["run"][len("ser_"):], "kind": "fixed", "grid": "lattice",
                     "of": spec["run"], "mis_pct": spec["mis_pct"], "heavy": spec["heavy"],
                     "rp_ohm": RP_NOMINAL, "rp_a": spec["rp_a"], "rp_b": spec["rp_b"],
                     "rp_side": spec["rp_side"], "rp_pct": spec["rp_pct"],
                     "sa": codes[0], "sb": codes[1], "ra": codes[2], "rb": codes[3], "touch": 0,
                     "params": {"sa": codes[0], "sb": codes[1], "ra": codes[2], "rb": codes[3], "touch": 0,
                                "heavy": q["heavy"], "mis_frac": q["mis_frac"], "rp_a": q["rp_a"],
                                "rp_b": q["rp_b"]}})
    return runs


def join_lattice(rows, p):
    """Each grid (d) row gets the Verilog-A model's amplitude at its lattice point (lattice_check_v) and
    the phasor equations' amplitude at the codes its calibration ended on (after_phasor_v)."""
    by_name = {r["run"]: r for r in rows}
    for r in rows:
        if r.get("grid") != "lattice":
            continue
        cal = by_name.get(r["of"])
        if cal is not None and r["status"] == "ok":
            cal["lattice_check_v"] = r["amp_v"]
    for r in rows:
        if r.get("grid") == "series" and "code_sa" in r:
            frac = r["mis_pct"] / 100
            panel = (r["rp_a"], r["rp_b"], frac if r["heavy"] == 1 else 0, frac if r["heavy"] == 2 else 0)
            r["after_phasor_v"] = float(np.abs(channel_phasor(
                p, r["code_sa"], r["code_sb"], r["code_ra"], r["code_rb"], *panel)))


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


def run_all(specs, params_file: Path, outdir: Path, jobs: int):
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
    """(c): the largest calibration time over every calibration run, and the runs that gave no time
    (failed)."""
    cal = [r for r in rows if r["kind"] == "calib"]
    timed = [r for r in cal if r["status"] == "ok" and "cal_time_ms" in r]
    worst = max(timed, key=lambda r: r["cal_time_ms"]) if timed else None
    untimed = [r for r in cal if r not in timed]
    return worst, untimed


def cut_range(rows):
    vals = [r["cut_db"] for r in rows if r.get("grid") == "mismatch" and r["status"] == "ok" and r["mis_pct"] > 0]
    return (min(vals), max(vals)) if vals else None


def touch_grid(rows):
    """(b) as arrays over [r_b, s_a]: relative touch response and offset amplitude (no touch); NaN where a
    run failed."""
    rel = np.full((len(RB_CODES), len(SA_CODES)), np.nan)
    amp = np.full_like(rel, np.nan)
    ia = {c: i for i, c in enumerate(SA_CODES)}
    ib = {c: i for i, c in enumerate(RB_CODES)}
    for r in rows:
        if not r["run"].startswith("fix_") or r["run"].startswith("fix_ref") or r["status"] != "ok":
            continue
        at = ib[r["rb"]], ia[r["sa"]]
        if r["touch"] == 1 and "touch_rel" in r:
            rel[at] = r["touch_rel"]
        if r["touch"] == 0:
            amp[at] = r["amp_v"]
    return rel, amp


def fmt(v, spec="{:.3g}"):
    return spec.format(v) if isinstance(v, (int, float)) and np.isfinite(v) else "-"


def codes_status(r):
    """A record's final codes (s_a s_b r_a r_b, or '-') and its status cell."""
    codes = (" ".join(str(int(r[k])) for k in ("code_sa", "code_sb", "code_ra", "code_rb"))
             if "code_rb" in r else "-")
    status = "ok" if r["status"] == "ok" else "failed: " + r["message"].replace("|", "/")
    return codes, status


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
                         if r.get("grid", "mismatch") == "mismatch" and r["rp_ohm"] == rp and r["status"] == "ok"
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


def reach_text(r):
    """What the lattice says of a grid (d) row: whether the ladder's 15 steps reach its best point."""
    if "lattice_codes" not in r:
        return "-"
    if "reach_codes" in r:
        return (f"no: the best sits at the ladder's end (r = {LADDER_STEPS}); a ladder of "
                f"{2 * LADDER_STEPS + 1} steps would give {fmt(r['reach_v'] * 1e3, '{:.3g}')} mV at "
                f"{r['reach_codes']}")
    if LADDER_STEPS in [int(c) for c in str(r["lattice_codes"]).split()[2:]]:
        return "yes, at the ladder's end (no longer ladder does better)"
    return "yes"


def series_section(rows):
    """Grid (d) in model_records.md: one line a calibration run with its lattice's best point."""
    ser = sorted((r for r in rows if r.get("grid") == "series"),
                 key=lambda r: (r["mis_pct"], str(r["heavy"]), r["rp_side"], r["rp_pct"]))
    if not ser:
        return []
    L = ["## Calibration with one electrode's series resistance mismatched", ""]
    L.append("benches/model/channel.sp with Rp 3, 6, 9 or 12 % above 1380 ohm on one electrode (`rp_a`, "
             "`rp_b`), the capacitances equal or with the 12 % on A or on B; figures as above. The lattice "
             "is every code pair the logic can set (s on one side, 0..31; r on one side, 0..15): its best "
             "point is the code of the smallest 150 kHz amplitude of VOP - VON, found by evaluating the "
             "model's fixed-code steady state over the whole lattice (kscc.records.channel_phasor: the "
             "equations of model/*.va as phasors, the CA's limit by its describing function), and checked "
             "by one run of benches/model/fixed.sp at that point (the figure of record, `model at best`). "
             "Where the best point sits at the ladder's last code, the same search on a ladder twice as long "
             "tells whether the 15 steps fall short.")
    L.append("")
    L.append("| Rp A / B (ohm) | capacitance mismatch | offset before (V) | offset after (mV) | cut (dB) "
             "| calibration time (ms) | codes s_a s_b r_a r_b | lattice best: codes | lattice best (mV) "
             "| model at best (mV) | the ladder reaches | status |")
    L.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for r in ser:
        codes, status = codes_status(r)
        cap = f"{r['mis_pct']} % on {heavy_name(r['heavy'])}" if r["mis_pct"] else "none"
        L.append(f"| {r['rp_a']:g} / {r['rp_b']:g} | {cap} | {fmt(r.get('offset_before_v'), '{:.4g}')} | "
                 f"{fmt(r.get('offset_peak_v', float('nan')) * 1e3, '{:.3g}')} | "
                 f"{fmt(r.get('cut_db'), '{:.1f}')} | {fmt(r.get('cal_time_ms'), '{:.3f}')} | {codes} | "
                 f"{r.get('lattice_codes', '-')} | {fmt(r.get('lattice_v', float('nan')) * 1e3, '{:.3g}')} | "
                 f"{fmt(r.get('lattice_check_v', float('nan')) * 1e3, '{:.3g}')} | {reach_text(r)} | {status} |")
    L.append("")
    ok = [r for r in ser if r["status"] == "ok" and "cut_db" in r]
    if ok:
        lo, hi = min(ok, key=lambda r: r["cut_db"]), max(ok, key=lambda r: r["cut_db"])
        L.append(f"Cut over these runs: {lo['cut_db']:.1f} dB (`{lo['run']}`) to {hi['cut_db']:.1f} dB "
                 f"(`{hi['run']}`).")
    short = [r for r in ser if "reach_codes" in r]
    if short:
        L.append("Where the ladder's 15 steps cannot reach the best point (the lattice's best is at r = 15 and "
                 "a longer ladder would do better): " + "; ".join(
                     f"`{r['run']}`, best on the lattice {fmt(r['lattice_v'] * 1e3, '{:.3g}')} mV at "
                     f"{r['lattice_codes']}" for r in short) + ".")
    else:
        L.append("The ladder's 15 steps reach the lattice's best point in every case.")
    checked = [r for r in ser if "lattice_check_v" in r and "lattice_v" in r]
    if checked:
        dev = max(abs(r["lattice_check_v"] - r["lattice_v"]) for r in checked)
        L.append(f"The phasor equations against the Verilog-A model at the best points: largest difference "
                 f"{dev * 1e3:.3g} mV over {len(checked)} points.")
    after = [r for r in ok if "after_phasor_v" in r]
    if after:
        dev = max(abs(r["after_phasor_v"] - r["offset_peak_v"]) for r in after)
        L.append(f"At the calibrated codes, the phasor equations against the calibration's own offset after: "
                 f"largest difference {dev * 1e3:.3g} mV over {len(after)} runs.")
    L.append("")
    return L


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
    cal = sorted((r for r in rows if r["kind"] == "calib" and r.get("grid", "mismatch") == "mismatch"),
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
    L.append("# Model records: calibration over mismatch and Rp, over a series-resistance mismatch, touch "
             "response over codes")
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
        codes, status = codes_status(r)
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
        n_cal = sum(r["kind"] == "calib" for r in rows)
        panel = (f"Rp {worst['rp_a']} / {worst['rp_b']} ohm" if worst.get("grid") == "series"
                 else f"Rp {worst['rp_ohm']} ohm")
        L.append(f"Over the {n_cal} calibration runs (both grids of calibration): {worst['cal_time_ms']:.3f} ms "
                 f"at {worst['mis_pct']} % mismatch, heavy {heavy_name(worst['heavy'])}, {panel} (run "
                 f"`{worst['run']}`), {verdict} the 8 ms bound from reset.")
    else:
        L.append("No run gave a calibration time.")
    if untimed:
        L.append(f"Runs that gave no time (failed, listed above): "
                 + ", ".join(f"`{r['run']}`" for r in untimed) + ".")
    L.append("")
    L += series_section(rows)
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
    ap.add_argument("--grids", default=",".join(GRIDS),
                    help=f"the grids to run, comma-separated (default all: {','.join(GRIDS)})")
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
               + ("" if args.corner == "tt" else f" --corner {args.corner}")
               + ("" if args.grids == ",".join(GRIDS) else f" --grids {args.grids}"))
    try:
        p = read_params(params)
    except ValueError as e:
        print(f"records: {e}", file=sys.stderr)
        return 1
    grids = set(args.grids.split(","))
    unknown = grids - set(GRIDS)
    if unknown:
        print(f"records: unknown grid {', '.join(sorted(unknown))} (of {', '.join(GRIDS)})", file=sys.stderr)
        return 1
    series = series_runs() if "series" in grids else []
    specs = ((calib_runs() if "mismatch" in grids else []) + series + lattice_runs(p, series)
             + (fixed_runs() if "touch" in grids else []))
    t0 = time.monotonic()
    rows = run_all(specs, params, outdir, jobs)
    join_lattice(rows, p)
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
