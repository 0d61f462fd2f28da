"""Parameters of the channel model from block simulations at one corner.

    python3 -m kscc.modelfit

runs the block decks benches/model/param_{pir,drv,ca,magdet,comp}.sp with ngspice at the corner that
signoff gives ($SIGNOFF_HEADER: the kit's corner lines and parameters; $SIGNOFF_NETLIST: the leaf cells,
drv_out extracted), in $SIGNOFF_DIR/params/, reads what each wrote, fits the model's parameters and writes
$SIGNOFF_DIR/model_params.spice (one .param line each, SI units), then prints each as `name = value`.
The parameters, their definitions and units are those of the model's interface (drv_*, pir_*, ca_*,
md_*, cmp_*). ngspice finds the kit's compiled device models through the start-up file signoff names
(SPICE_USERINIT_DIR).

A deck that fails, a record that is missing, short or garbled, and a value that is not finite raise
ValueError with a message, and the command exits non-zero: no parameter ever takes a default value.

The fits are pure functions of arrays (fit_*), apart from the readers (read_*), so that they are tested
on synthetic records without ngspice (tests/test_modelfit.py).
"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import post

DECK_DIR = Path(__file__).resolve().parent.parent / "benches" / "model"
F_DRIVE = 150e3
UNITS = 80  # always-on units of each driver output
MD_PEAKS = (0.0, 0.05, 0.1, 0.2, 0.5, 1.0, 1.5, 2.2)  # V, the detector table's peaks
CA_F_LOW = 1.5  # Hz, the low frequency of the gain and the first point of param_ca's sweep
CA_F_SERVO = 1.5e3  # Hz, where the servo's current is read: an integrator there (its leak corner is near 20 Hz)
DRV_F_FIT = 1.5e6  # Hz, G(f) is fitted up to here (10 x the drive; the next pole is above 10 MHz)
CMP_HOLD_LEVEL_PEAK = 0.1  # V, the detector's peak whose held level is the comparator's input level
DRIVE_CM, DRIVE_PEAK = 1.65, 1.2  # V, the drive sine's level and amplitude (the common mode of XA, XB)

# parameter names in the interface's order
DRV_NAMES = ([f"drv_wa{k}" for k in range(5)] + [f"drv_wb{k}" for k in range(5)]
             + ["drv_g0", "drv_fp", "drv_go", "drv_co"])
PIR_NAMES = (["pir_r0"] + [f"pir_rs{k}" for k in range(4)] + ["pir_c0"] + [f"pir_cs{k}" for k in range(4)]
             + ["pir_cx0"] + [f"pir_cxs{k}" for k in range(4)])
CA_NAMES = ["ca_rfb", "ca_cfb", "ca_a0", "ca_fu", "ca_vsat", "ca_fservo", "ca_vcm", "ca_cin"]
MD_NAMES = [f"md_p{k}" for k in range(1, 9)] + [f"md_h{k}" for k in range(1, 9)] + ["md_droop"]
CMP_NAMES = ["cmp_off"]
ALL_NAMES = DRV_NAMES + PIR_NAMES + CA_NAMES + MD_NAMES + CMP_NAMES


# ---- records ----------------------------------------------------------------------------------------

_VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                         r"timestep too small|no such command|unable to find definition|"
                         r"unable to open input file|^\s*undefined parameter|too (few|many) parameters",
                         re.I)


def put_number(values, name, text, where, verb):
    """values[name] = float(text); text that is not a finite number, or a name met twice, raises (where
    names the file, or file and line; verb says how the name came, as 'printed' or 'given')."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {name} is not finite ({text})")
    if name in values:
        raise ValueError(f"{where}: {name} {verb} twice")
    values[name] = value


def read_values(path):
    """{name: value} of the `name = number` lines that a deck printed (ngspice `print` of a scalar). A name
    printed twice, or a value that is not a finite number, raises: it is a garbled record."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: missing (the deck did not run)")
    values = {}
    for line in path.read_text(errors="replace").split("\n"):
        m = _VALUE_LINE.match(line)
        if not m:
            continue
        name, text = m[1].lower(), m[2]
        put_number(values, name, text, path, "printed")
    return values


def need(values, names, where):
    """The values of the given names, in order; a missing one raises."""
    missing = [n for n in names if n not in values]
    if missing:
        raise ValueError(f"{where}: missing {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    return np.array([values[n] for n in names])


def read_sweep(path, names, rows=16):
    """Columns of a wrdata record (post.read_wrdata): the sweep variable and each named real vector; every
    value must be finite and the sweep must increase."""
    x, cols = post.read_wrdata(path, names)
    if x.size < rows:
        raise ValueError(f"{path}: {x.size} rows, expected at least {rows}")
    arrays = [x] + [cols[n] for n in names]
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError(f"{path}: non-finite values")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{path}: the sweep variable does not increase")
    return x, cols


def at_point(x, y, x0, rel=1e-3, what="sweep"):
    """y at the sweep point x0, which must be one of the points (within rel)."""
    i = int(np.argmin(np.abs(x - x0)))
    if abs(x[i] - x0) > rel * abs(x0):
        raise ValueError(f"{what}: no point at {x0:g} (nearest {x[i]:g})")
    return y[i]


def finite(params, where):
    bad = [k for k, v in params.items() if not np.isfinite(v)]
    if bad:
        raise ValueError(f"{where}: non-finite {', '.join(bad)}")
    return params


# ---- driver -----------------------------------------------------------------------------------------

def fit_weights(r0, ra, rb):
    """Group weights in units of the base's 1/80 from the current ratios r = |i_A|/|i_B| at 150 kHz: r0 with
    both outputs at code 0, ra[k] with group k alone on A, rb[k] with group k alone on B. The common gate
    drive cancels in each ratio: A's strength at code 2^k over code 0 is ra[k]/r0, B's is r0/rb[k]."""
    ra, rb = np.asarray(ra, float), np.asarray(rb, float)
    if ra.shape != (5,) or rb.shape != (5,):
        raise ValueError("weights need five ratios per output")
    if r0 <= 0 or np.any(ra <= 0) or np.any(rb <= 0):
        raise ValueError("current ratios must be positive")
    return UNITS * (ra / r0 - 1), UNITS * (r0 / rb - 1)


def fit_one_pole(f, g, fmax):
    """g0 and fp of G(f) = g0 / (1 + j f / fp) by least squares of the relative error over f <= fmax:
    1/G = a + j f b is linear in a = 1/g0, b = 1/(g0 fp), and G (a + j f b) - 1 is the relative error."""
    f, g = np.asarray(f, float), np.asarray(g, complex)
    sel = f <= fmax
    if np.count_nonzero(sel) < 3:
        raise ValueError("G(f): fewer than 3 points below the fit limit")
    f, g = f[sel], g[sel]
    m = np.vstack([g, 1j * f * g]).T
    lhs = np.vstack([m.real, m.imag])
    rhs = np.r_[np.ones(f.size), np.zeros(f.size)]
    (a, b), *_ = np.linalg.lstsq(lhs, rhs, rcond=None)
    if a == 0 or b == 0:
        raise ValueError("G(f): no one-pole response in the record")
    g0, fp = 1 / a, a / b
    resid = np.max(np.abs(g * (a + 1j * f * b) - 1))
    return g0, fp, resid


def fit_drv(r0, ra, rb, f, g, go, co):
    wa, wb = fit_weights(r0, ra, rb)
    g0, fp, resid = fit_one_pole(f, g, DRV_F_FIT)
    params = {f"drv_wa{k}": wa[k] for k in range(5)}
    params.update({f"drv_wb{k}": wb[k] for k in range(5)})
    params.update(drv_g0=g0, drv_fp=fp, drv_go=go, drv_co=co)
    return finite(params, "drv"), {"drv: G(f) against its one-pole fit up to 1.5 MHz, largest relative deviation": resid}


def read_drv(folder):
    folder = Path(folder)
    f, c = read_sweep(folder / "drv_g.dat", ["g_re", "g_im", "r"])
    values = read_values(folder / "param_drv.log")
    ra = need(values, [f"drv_r_a{k}" for k in range(5)], "param_drv")
    rb = need(values, [f"drv_r_b{k}" for k in range(5)], "param_drv")
    go, co = need(values, ["drv_go", "drv_co"], "param_drv")
    r0 = at_point(f, c["r"], F_DRIVE, what="drv_g.dat")
    return dict(r0=r0, ra=ra, rb=rb, f=f, g=c["g_re"] + 1j * c["g_im"], go=go, co=co)


# ---- input ladder -----------------------------------------------------------------------------------

def fit_pir(cm, r, c, cx):
    """R(code), C(code) and CX(code), C's share at X, averaged over the common modes cm (equal weights:
    the deck samples the sine at equal phase steps); r, c and cx are arrays [common mode, code] of 16
    codes. Floor and bit steps by their definition: R(0) and R(2^k) - R(0), the same for C and CX."""
    r, c, cx, cm = (np.asarray(a, float) for a in (r, c, cx, cm))
    if (r.ndim != 2 or r.shape[1] != 16 or r.shape != c.shape or r.shape != cx.shape or r.shape[0] != cm.size
            or cm.size < 2):
        raise ValueError(f"pir: expected [common mode, 16 codes] arrays, got {r.shape}, {c.shape}, "
                         f"{cx.shape}, {cm.shape}")
    ra, ca, cxa = r.mean(axis=0), c.mean(axis=0), cx.mean(axis=0)
    params = {"pir_r0": ra[0]}
    params.update({f"pir_rs{k}": ra[1 << k] - ra[0] for k in range(4)})
    params["pir_c0"] = ca[0]
    params.update({f"pir_cs{k}": ca[1 << k] - ca[0] for k in range(4)})
    params["pir_cx0"] = cxa[0]
    params.update({f"pir_cxs{k}": cxa[1 << k] - cxa[0] for k in range(4)})
    # how far the bit-additive model (floor plus the steps of the bits in) is from every code
    codes = np.arange(16)
    bits = (codes[:, None] >> np.arange(4)[None, :]) & 1

    def deviation(values, step_name):
        steps = np.array([params[f"{step_name}{k}"] for k in range(4)])
        return np.max(np.abs(values - (values[0] + bits @ steps)))

    return finite(params, "pir"), {
        "pir: R(code) against floor + bit steps, largest deviation (ohm)": deviation(ra, "pir_rs"),
        "pir: CX(code) against floor + bit steps, largest deviation (F)": deviation(cxa, "pir_cxs")}


def read_pir(folder):
    values = read_values(Path(folder) / "param_pir.log")
    ncm = len([n for n in values if re.fullmatch(r"pir_cm\d+", n)])
    if ncm < 2:
        raise ValueError(f"param_pir: {ncm} common modes in the record")
    cm = need(values, [f"pir_cm{m}" for m in range(ncm)], "param_pir")
    r = np.array([need(values, [f"pir_r_m{m}_c{k}" for k in range(16)], "param_pir") for m in range(ncm)])
    c = np.array([need(values, [f"pir_c_m{m}_c{k}" for k in range(16)], "param_pir") for m in range(ncm)])
    cx = np.array([need(values, [f"pir_cx_m{m}_c{k}" for k in range(16)], "param_pir") for m in range(ncm)])
    return dict(cm=cm, r=r, c=c, cx=cx)


# ---- charge amplifier -------------------------------------------------------------------------------

def fit_network(ya, yb, f=F_DRIVE):
    """RFB || CFB of one side from the networks' admittances at f (the mean of both sides)."""
    y = (complex(ya) + complex(yb)) / 2
    return 1 / y.real, y.imag / (2 * np.pi * f)


def fit_gain(a_low, a_drive, f_drive=F_DRIVE):
    """a0 and fu of A(s) = a0 / (1 + s a0 / (2 pi fu)): 1/A = 1/a0 + j f/fu, so a0 from the real part of
    1/A at the low frequency and fu from the imaginary part of 1/A at the drive frequency."""
    inv_low, inv_drive = 1 / complex(a_low), 1 / complex(a_drive)
    if inv_low.real == 0 or inv_drive.imag == 0:
        raise ValueError("A(f): no one-pole response in the record")
    return 1 / inv_low.real, f_drive / inv_drive.imag


def fit_servo(ys, rfb, f=CA_F_SERVO):
    """Servo corner from its current per side over VOD at f: i = VOD / RFB x (2 pi fservo / s), so
    fservo = Re(Y_s RFB j f)."""
    return (complex(ys) * rfb * 1j * f).real


def fit_input(cm, cin, level=DRIVE_CM, peak=DRIVE_PEAK):
    """The input capacitance over the drive's swing from its small-signal values cin at the common modes
    cm: for v = level + peak sin(theta), the fundamental of C(v) dv/dt is peak w (1/pi) int C cos^2, so
    each level weighs 1 - ((cm - level) / peak)^2. Every level must lie inside the swing."""
    cm, cin = np.asarray(cm, float), np.asarray(cin, float)
    if cm.size < 2 or cin.shape != cm.shape:
        raise ValueError(f"ca input: {cin.size} values at {cm.size} common modes")
    w = 1 - ((cm - level) / peak) ** 2
    if np.any(w <= 0):
        raise ValueError(f"ca input: common modes {np.round(cm, 4).tolist()} outside the drive's swing")
    return float(np.sum(w * cin) / np.sum(w))


def fit_tanh(vid, vod, gain, iterations=200):
    """vsat of VOD = vsat tanh(gain (VID - vos) / vsat), the model's limit on its linear output, by least
    squares (Levenberg-Marquardt, at most `iterations` steps) with the model's gain fixed and the input
    offset vos free; returns (vsat, vos). The tanh is odd in vsat: vsat is returned positive."""
    x, y = np.asarray(vid, float), np.asarray(vod, float)
    if x.size < 8 or x.size != y.size:
        raise ValueError("DC transfer: fewer than 8 points")
    if not gain:
        raise ValueError("DC transfer: no gain to fit the limit with")
    k = int(np.argmin(np.abs(y)))
    p = np.array([np.max(np.abs(y)) * np.sign(gain), x[k] - y[k] / gain])

    def model(p):
        u = gain * (x - p[1]) / p[0]
        t = np.tanh(u)
        s = 1 - t ** 2
        return p[0] * t - y, np.vstack([t - u * s, -s * gain]).T

    r, jac = model(p)
    cost, lam = r @ r, 1e-3
    for _ in range(iterations):
        h = jac.T @ jac
        step = np.linalg.solve(h + lam * np.diag(np.diag(h)), -jac.T @ r)
        trial = p + step
        rt, jt = model(trial)
        if rt @ rt < cost:
            p, r, jac, cost, lam = trial, rt, jt, rt @ rt, lam / 3
            if np.all(np.abs(step) <= 1e-12 * (np.abs(p) + 1e-9)):
                break
        else:
            lam *= 4
            if lam > 1e12:  # no step lowers the cost: at the minimum
                break
    else:
        raise ValueError(f"DC transfer: the tanh fit did not settle in {iterations} steps")
    return abs(p[0]), p[1]


def fit_ca(f, a, ya, yb, ys, vid, vod, vcm, cm, cin):
    rfb, cfb = fit_network(at_point(f, ya, F_DRIVE, what="ca_ac.dat"), at_point(f, yb, F_DRIVE, what="ca_ac.dat"))
    a0, fu = fit_gain(at_point(f, a, CA_F_LOW, what="ca_ac.dat"), at_point(f, a, F_DRIVE, what="ca_ac.dat"))
    vsat, vos = fit_tanh(vid, vod, a0)
    fservo = fit_servo(at_point(f, ys, CA_F_SERVO, what="ca_ac.dat"), rfb)
    params = dict(ca_rfb=rfb, ca_cfb=cfb, ca_a0=a0, ca_fu=fu, ca_vsat=vsat, ca_fservo=fservo, ca_vcm=vcm,
                  ca_cin=fit_input(cm, cin))
    rms = np.sqrt(np.mean((vsat * np.tanh(a0 * (np.asarray(vid) - vos) / vsat) - np.asarray(vod)) ** 2))
    return finite(params, "ca"), {"ca: DC transfer against the tanh, rms deviation (V)": rms,
                                  "ca: DC transfer, input offset (V)": vos}


def read_ca(folder):
    folder = Path(folder)
    f, c = read_sweep(folder / "ca_ac.dat", ["a_re", "a_im", "ya_re", "ya_im", "yb_re", "yb_im", "ys_re", "ys_im"])
    vid_sweep, d = read_sweep(folder / "ca_dc.dat", ["vod", "vid"])
    values = read_values(folder / "param_ca.log")
    (vcm,) = need(values, ["ca_vcm"], "param_ca")
    ncm = len([n for n in values if re.fullmatch(r"ca_cm\d+", n)])
    cm = need(values, [f"ca_cm{m}" for m in range(ncm)], "param_ca")
    cin = need(values, [f"ca_cin_m{m}" for m in range(ncm)], "param_ca")
    z = {k: c[k + "_re"] + 1j * c[k + "_im"] for k in ("a", "ya", "yb", "ys")}
    return dict(f=f, a=z["a"], ya=z["ya"], yb=z["yb"], ys=z["ys"], vid=d["vid"], vod=d["vod"], vcm=vcm,
                cm=cm, cin=cin)


# ---- magnitude detector -----------------------------------------------------------------------------

def fit_magdet(pk, h, hold0, hold1, t0, t1):
    """The held-level table at the interface's peaks (the record's slots in any order; each peak must be
    applied within 1 mV) and the droop, the holding capacitor's change per second."""
    pk, h = np.asarray(pk, float), np.asarray(h, float)
    if pk.size != len(MD_PEAKS) or h.size != pk.size:
        raise ValueError(f"magdet: {pk.size} slots, expected {len(MD_PEAKS)}")
    order = np.argsort(pk)
    pk, h = pk[order], h[order]
    if np.max(np.abs(pk - np.array(MD_PEAKS))) > 1e-3:
        raise ValueError(f"magdet: peaks {np.round(pk, 4).tolist()} are not the table's {list(MD_PEAKS)}")
    if np.any(np.diff(h) <= 0):
        raise ValueError(f"magdet: held level does not rise with the peak: {np.round(h, 4).tolist()}")
    if not t1 > t0:
        raise ValueError("magdet: the droop's hold times do not increase")
    params = {f"md_p{k + 1}": MD_PEAKS[k] for k in range(len(MD_PEAKS))}
    params.update({f"md_h{k + 1}": h[k] for k in range(len(MD_PEAKS))})
    params["md_droop"] = (hold1 - hold0) / (t1 - t0)
    return finite(params, "magdet"), {}


def read_magdet(folder):
    values = read_values(Path(folder) / "param_magdet.log")
    n = len(MD_PEAKS)
    pk = need(values, [f"md_pk{k}" for k in range(n)], "param_magdet")
    h = need(values, [f"md_h{k}" for k in range(n)], "param_magdet")
    hold0, hold1, t0, t1 = need(values, ["md_hold0", "md_hold1", "md_thold0", "md_thold1"], "param_magdet")
    return dict(pk=pk, h=h, hold0=hold0, hold1=hold1, t0=t0, t1=t1)


# ---- comparator -------------------------------------------------------------------------------------

def fit_comp(d, o, vddl):
    """Offset from decisions o (logic levels of supply vddl) taken at input differences d = HA - HB, in
    any order (a bisection's or a staircase's): every decision 0 must lie below every decision 1; the
    offset is the middle of the gap between the highest 0 and the lowest 1 (its half width is the
    resolution)."""
    d, o = np.asarray(d, float), np.asarray(o, float)
    if d.size < 3 or o.size != d.size:
        raise ValueError(f"comp: {d.size} decisions")
    if vddl <= 0 or np.any((o > 0.2 * vddl) & (o < 0.8 * vddl)):
        raise ValueError("comp: a decision is not a logic level")
    one = o > vddl / 2
    if one.all() or not one.any():
        raise ValueError("comp: all decisions alike (the flip is outside the inputs tried)")
    below, above = d[~one].max(), d[one].min()
    if below >= above:
        raise ValueError(f"comp: a decision 1 at {above:.4g} V lies below a decision 0 at {below:.4g} V")
    return finite({"cmp_off": (below + above) / 2}, "comp"), {"comp: resolution (V)": (above - below) / 2}


def read_comp(folder):
    values = read_values(Path(folder) / "param_comp.log")
    n = len([name for name in values if re.fullmatch(r"cmp_d\d+", name)])
    d = need(values, [f"cmp_d{k}" for k in range(n)], "param_comp")
    o = need(values, [f"cmp_o{k}" for k in range(n)], "param_comp")
    (vddl,) = need(values, ["cmp_vddl"], "param_comp")
    return dict(d=d, o=o, vddl=vddl)


# ---- running the decks ------------------------------------------------------------------------------

def log_errors(text):
    return [line.strip()[:200] for line in text.split("\n") if _ERROR_LINE.search(line)]


def run_deck(name, header, netlist, folder, corner, extra=()):
    """Write the run deck of benches/model/NAME.sp in folder (title, the corner's .include lines, extra
    lines, the body) and run ngspice there; stdout goes to NAME.log, stderr to NAME.err. Returns the wall
    time. A non-zero exit or an error line in either raises."""
    body = (DECK_DIR / f"{name}.sp").read_text()
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {name} at {corner}, run by kscc.modelfit", f".include {header}",
                               f".include {netlist}", *extra, body]))
    log, err = folder / f"{name}.log", folder / f"{name}.err"
    for stale in (log, err):
        stale.unlink(missing_ok=True)
    start = time.monotonic()
    with open(log, "w") as out, open(err, "w") as errout:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=errout)
    wall = time.monotonic() - start
    found = log_errors(log.read_text(errors="replace")) + log_errors(err.read_text(errors="replace"))
    if done.returncode != 0 or found:
        why = found[0] if found else f"exit code {done.returncode}"
        raise ValueError(f"{name}: ngspice failed at {corner}: {why} (see {log})")
    return wall


def write_params(path, params, corner):
    lines = [f"* generated by kscc.modelfit: kumselfcapcal channel model parameters at corner {corner}",
             "* from the block decks benches/model/param_*.sp; SI units (ohm, F, S, Hz, V, V/s)"]
    lines += [f".param {name} = {params[name]:.9g}" for name in ALL_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def extract(header, netlist, folder, corner, note=print):
    """Run the five decks in folder/params and fit; returns (parameters, wall times, fit notes)."""
    work = Path(folder) / "params"
    work.mkdir(parents=True, exist_ok=True)
    params, walls, notes = {}, {}, {}

    def step(name, reader, fitter, extra=()):
        walls[name] = run_deck(name, header, netlist, work, corner, extra)
        note(f"modelfit: {name} ran in {walls[name]:.1f} s")
        p, n = fitter(**reader(work))
        params.update(p)
        notes.update(n)

    step("param_pir", read_pir, fit_pir)
    step("param_drv", read_drv, fit_drv)
    step("param_ca", read_ca, fit_ca)
    step("param_magdet", read_magdet, fit_magdet)
    hcm = params[f"md_h{MD_PEAKS.index(CMP_HOLD_LEVEL_PEAK) + 1}"]
    step("param_comp", read_comp, fit_comp, extra=[f".param hcm = {hcm:.6g}"])
    missing = [n for n in ALL_NAMES if n not in params]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return params, walls, notes


def main():
    try:
        env = {k: os.environ.get(f"SIGNOFF_{k.upper()}") for k in ("header", "netlist", "dir", "corner")}
        unset = [f"SIGNOFF_{k.upper()}" for k, v in env.items() if not v]
        if unset:
            raise ValueError(f"{', '.join(unset)} not set (signoff sets them for a command bench)")
        header, netlist = Path(env["header"]).resolve(), Path(env["netlist"]).resolve()
        for p in (header, netlist):
            if not p.exists():
                raise ValueError(f"{p}: missing")
        folder = Path(env["dir"]).resolve()
        params, _, notes = extract(header, netlist, folder, env["corner"],
                                   note=lambda s: print(s, file=sys.stderr))
        for k, v in notes.items():
            print(f"modelfit: {k}: {v:.4g}", file=sys.stderr)
        write_params(folder / "model_params.spice", params, env["corner"])
        for name in ALL_NAMES:
            print(f"{name} = {params[name]:.6g}")
    except ValueError as e:
        print(f"modelfit: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
