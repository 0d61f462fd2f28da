"""Plots for the datasheet and the main job.

    python3 -m kscc.plots calib RECORD.dat OUT.png     # CA output, codes and holds over a calibration run

The ds_* functions draw the datasheet's curves (python3 -m kscc.datasheet calls them with the run folders'
data files): small PNGs, each stamped at its top (a line of text and the PNG's Description) with what
generated it.
"""
import io
import sys
import textwrap
from pathlib import Path

import numpy as np

from . import measure, post


def calib(record: Path, out: Path, title="calibration at tt"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, c = post.read_wrdata(record, post.CALIB_COLUMNS, resample=post.CALIB_STEP,
                            held=("win", "sa", "sb", "ra", "rb"))
    ms = t * 1e3
    fig, ax = plt.subplots(3, 1, figsize=(8, 6.4), sharex=True, dpi=100)
    ax[0].plot(ms, c["vd"], lw=0.3, color="tab:blue")
    ax[0].set_ylabel("VOP - VON (V)")
    spans = post.windows(t, c["win"])
    names = {1: "ref", 2: "ref+touch", 3: "before", 4: "after", 5: "after+touch"}
    for w, (a, b) in spans.items():
        ax[0].axvspan(a * 1e3, b * 1e3, color="tab:orange", alpha=0.3)
        ax[0].text(a * 1e3, ax[0].get_ylim()[1] * 0.85, names.get(w, str(w)), fontsize=7, rotation=90)
    for name, col in (("s_a", "sa"), ("s_b", "sb"), ("r_a", "ra"), ("r_b", "rb")):
        ax[1].step(ms, c[col], where="post", label=name, lw=1)
    ax[1].set_ylabel("code")
    ax[1].legend(fontsize=7, ncol=4, loc="upper left")
    ax[2].plot(ms, c["ha"], lw=0.6, label="HA")
    ax[2].plot(ms, c["hb"], lw=0.6, label="HB")
    rst = np.flatnonzero(c["rstn"] > post.LOGIC_THRESHOLD)
    done = np.flatnonzero(c["done"] > post.LOGIC_THRESHOLD)
    for idx, label in ((rst, "reset released"), (done, "done")):
        if idx.size:
            for a in ax:
                a.axvline(ms[idx[0]], color="k", lw=0.6, ls="--")
            ax[2].text(ms[idx[0]], ax[2].get_ylim()[1] * 0.95, label, fontsize=7)
    ax[2].set_ylabel("hold (V)")
    ax[2].set_xlabel("time (ms)")
    ax[2].legend(fontsize=7, loc="lower right")
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


# ---------------------------------------------------------------- the datasheet's curves

DS_DPI = 90
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ff_hot": "tab:red"}


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return plt


def _save(fig, out: Path, title, stamp):
    """The figure as a PNG of at most 256 colours, with the stamp as a line at its top and as the PNG's
    Description (and the title as its Title)."""
    from PIL import Image, PngImagePlugin
    width = int(fig.get_figwidth() * 22)  # characters of 5.5 pt text a line
    fig.text(0.005, 0.995, textwrap.fill(stamp.replace("`", ""), width), fontsize=5.5, va="top", ha="left",
             color="0.35")
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=DS_DPI)
    import matplotlib.pyplot as plt
    plt.close(fig)
    buf.seek(0)
    img = Image.open(buf).convert("RGB").quantize(colors=256)
    info = PngImagePlugin.PngInfo()
    info.add_text("Title", title)
    info.add_text("Description", stamp)
    out.parent.mkdir(parents=True, exist_ok=True)
    img.save(out, format="PNG", optimize=True, pnginfo=info)


def period_amplitudes(t, vd, vdrv, f=measure.F_DRIVE):
    """The 150 kHz amplitude (peak) of vd, whole-period I/Q against vdrv, over each whole drive period of
    a uniformly sampled record from its start: (the periods' mid times, amplitudes)."""
    per = 1.0 / f
    dt = t[1] - t[0]
    n = int(np.floor((t[-1] + dt - t[0]) * f + 1e-9))
    if n < 1:
        raise ValueError("the record holds no whole drive period")
    mids, amps = [], []
    k = max(1, int(round(per / dt)))
    for i in range(n):
        t0 = t[0] + i * per
        a = max(0, int((t0 - t[0]) / dt) - 2)
        b = min(t.size, a + k + 8)
        amps.append(abs(measure.phasor(t[a:b], vd[a:b], vdrv[a:b], t0, t0 + per)))
        mids.append(t0 + per / 2)
    return np.array(mids), np.array(amps)


def _calib_record(path):
    t, c = post.read_wrdata(path, post.CALIB_COLUMNS, resample=post.CALIB_STEP,
                            held=("win", "sa", "sb", "ra", "rb"))
    rst = np.flatnonzero(c["rstn"] > post.LOGIC_THRESHOLD)
    done = np.flatnonzero(c["done"] > post.LOGIC_THRESHOLD)
    if not rst.size or not done.size:
        raise ValueError(f"{path}: reset never released or done never rose")
    return t, c, t[rst[0]], t[done[0]]


def ds_calib(record: Path, out: Path, title, stamp):
    plt = _pyplot()
    t, c, t_rst, t_done = _calib_record(record)
    mid, amp = period_amplitudes(t, c["vd"], c["vdrv"])
    fig, ax = plt.subplots(2, 1, figsize=(7.5, 4.4), sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    ms = mid * 1e3
    ax[0].semilogy(ms, amp, ".-", ms=2, lw=0.6, color="tab:blue")
    ax[0].set_ylabel("150 kHz amplitude\nof VOP - VON (V)")
    names = {post.WIN_REF: "ref", post.WIN_REF_TOUCH: "ref+touch", post.WIN_BEFORE: "before",
             post.WIN_AFTER: "after", post.WIN_AFTER_TOUCH: "after+touch"}
    for w, (a, b) in post.windows(t, c["win"]).items():
        ax[0].axvspan(a * 1e3, b * 1e3, color="tab:orange", alpha=0.3, lw=0)
        ax[0].text(a * 1e3, 1.02, names.get(w, str(w)), fontsize=6, rotation=90, va="bottom",
                   transform=ax[0].get_xaxis_transform())
    for x, label in ((t_rst, "reset released"), (t_done, "done")):
        for a in ax:
            a.axvline(x * 1e3, color="k", lw=0.6, ls="--")
        ax[1].text(x * 1e3, 0.97, " " + label, fontsize=6, va="top", transform=ax[1].get_xaxis_transform())
    for name, col in (("s_a", "sa"), ("s_b", "sb"), ("r_a", "ra"), ("r_b", "rb")):
        ax[1].step(t * 1e3, c[col], where="post", label=name, lw=1)
    ax[1].set_ylabel("code")
    ax[1].set_xlabel("time (ms)")
    ax[1].legend(ncol=4, loc="center left")
    ax[0].set_title(title, pad=30)
    fig.tight_layout(rect=(0, 0, 1, 0.95))
    _save(fig, out, title, stamp)


def ds_offset(bars, limit, out: Path, title, stamp):
    """bars: (corner, heavy, offset before V, offset after V, netlist) per calib run."""
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(7.0, 3.4))
    x = np.arange(len(bars))
    before = [b[2] for b in bars]
    after = [b[3] for b in bars]
    ax.bar(x - 0.18, before, 0.36, label="before (codes 0)", color="tab:gray")
    ax.bar(x + 0.18, after, 0.36, label="after (calibrated codes)", color="tab:blue")
    for i, (b, a) in enumerate(zip(before, after)):
        ax.text(i - 0.18, b * 1.08, f"{b:.3g} V", ha="center", fontsize=6)
        ax.text(i + 0.18, a * 1.08, f"{a * 1e3:.3g} mV", ha="center", fontsize=6)
    ax.axhline(limit, color="tab:red", ls="--", lw=0.8, label=f"limit after: {limit:g} V")
    ax.set_yscale("log")
    ax.set_ylim(0.01, 10)
    ax.set_xticks(x, [f"{b[0]}\n{'A' if b[1] == 1 else 'B'} heavy" for b in bars])
    ax.set_ylabel("150 kHz amplitude of VOP - VON (V)")
    ax.legend(loc="upper right", ncol=3)
    ax.set_title(title)
    fig.tight_layout(rect=(0, 0, 1, 0.94))
    _save(fig, out, title, stamp)


def read_ladder(path):
    """ladder.dat of benches/ladder.sp: (common modes, R in ohm as an array [CM, code])."""
    path = Path(path)
    raw = post.load_table(path)
    if raw.shape[1] != 6 or raw.shape[0] % 16 or raw.shape[0] < 32:
        raise ValueError(f"{path}: expected 6 columns and 16 codes a common mode, got {raw.shape}")
    cm, code, r = raw[:, 1].reshape(-1, 16), raw[:, 3].reshape(-1, 16), raw[:, 5].reshape(-1, 16)
    if not (np.all(code == np.arange(16)) and np.all(cm == cm[:, :1]) and np.all(np.isfinite(r))):
        raise ValueError(f"{path}: codes 0..15 at each common mode expected")
    return cm[:, 0], r


def ds_ladder(runs, window, out: Path, title, stamp):
    """runs: (corner, ladder.dat) in corner order; window: the step row's (min, max) in ohm."""
    plt = _pyplot()
    fig, ax = plt.subplots(1, 2, figsize=(7.5, 3.4))
    cmap = plt.get_cmap("viridis")
    data = {c: read_ladder(f) for c, f in runs}
    cm, r = data["tt"] if "tt" in data else data[runs[0][0]]
    for i, v in enumerate(cm):
        ax[0].plot(np.arange(16), r[i], lw=0.7, color=cmap(i / max(1, len(cm) - 1)))
    ax[0].set_xticks(range(0, 16, 3))
    sm = plt.cm.ScalarMappable(cmap=cmap, norm=plt.Normalize(cm.min(), cm.max()))
    fig.colorbar(sm, ax=ax[0], label="common mode (V)", fraction=0.05)
    ax[0].set_xlabel("code")
    ax[0].set_ylabel("R between X and PAD (ohm)")
    ax[0].set_title(f"R(code) at {'tt' if 'tt' in data else runs[0][0]}, each common mode")
    for c, _ in runs:
        _, rr = data[c]
        steps = np.diff(rr, axis=1)
        col = CORNER_COLOURS.get(c)
        ax[1].fill_between(np.arange(1, 16), steps.min(axis=0), steps.max(axis=0), color=col, alpha=0.25, lw=0)
        ax[1].plot(np.arange(1, 16), steps.min(axis=0), color=col, lw=0.8, label=c)
        ax[1].plot(np.arange(1, 16), steps.max(axis=0), color=col, lw=0.8)
    for w in window:
        ax[1].axhline(w, color="tab:red", ls="--", lw=0.8)
    ax[1].set_ylim(window[0] - 4, window[1] + 4)
    ax[1].set_xlabel("code after the step")
    ax[1].set_ylabel("step R(code) - R(code-1) (ohm)")
    ax[1].set_title("step, smallest..largest over common modes")
    ax[1].legend(loc="lower right")
    fig.suptitle(title, y=0.93)
    fig.tight_layout(rect=(0, 0, 1, 0.92))
    _save(fig, out, title, stamp)


def thd_harmonics(path, periods=8, harmonics=range(1, 10)):
    """thd.dat of benches/thd.sp: for XA and XB, the harmonics' amplitudes in dB against the fundamental
    over the last whole periods (the window of `python3 -m kscc.post thd`), and each THD in dBc."""
    t, c = post.read_wrdata(path, ["xa", "xb", "vop", "von"])
    dt = t[1] - t[0]
    t1 = t[-1] + dt
    t0 = t1 - periods / measure.F_DRIVE
    if t0 < t[0] - 1e-12:
        raise ValueError(f"{path} holds under {periods} periods")
    out = {}
    for side in ("xa", "xb"):
        h = np.array([abs(measure.harmonic(t, c[side], k, t0=t0, t1=t1)) for k in harmonics])
        out[side] = (20 * np.log10(h / h[0]), measure.thd_db(t, c[side], t0=t0, t1=t1))
    return out


def ds_thd(runs, limit, out: Path, title, stamp):
    """runs: (corner, thd.dat); limit: the THD row's bound in dBc."""
    plt = _pyplot()
    fig, ax = plt.subplots(1, 2, figsize=(7.5, 3.3), sharey=True)
    ks = np.arange(1, 10)
    for j, (c, f) in enumerate(runs):
        h = thd_harmonics(f)
        col = CORNER_COLOURS.get(c)
        for a, side in zip(ax, ("xa", "xb")):
            db, thd = h[side]
            x = ks + (j - (len(runs) - 1) / 2) * 0.2
            a.vlines(x[1:], -120, db[1:], color=col, lw=1.5)
            a.plot(x[1:], db[1:], "o", ms=2.5, color=col, label=f"{c}: THD {thd:.1f} dBc")
    for a, side in zip(ax, ("XA: code 31, 388.5 pF / 995 ohm", "XB: code 0, 280 pF / 1380 ohm")):
        a.axhline(limit, color="tab:red", ls="--", lw=0.8)
        a.text(9.4, limit - 1, f"limit {limit:g} dBc", color="tab:red", fontsize=6, ha="right", va="top")
        a.set_xticks(ks[1:])
        a.set_xlabel("harmonic of 150 kHz")
        a.set_title(side)
        a.set_ylim(-120, -12)
        a.legend(loc="upper center", ncol=3, fontsize=5.5, handletextpad=0.2, columnspacing=0.8)
    ax[0].set_ylabel("dB against the fundamental")
    fig.suptitle(title, y=0.93)
    fig.tight_layout(rect=(0, 0, 1, 0.92))
    _save(fig, out, title, stamp)


def read_noise(path):
    """noise.dat of benches/noise.sp: frequencies (Hz) and the input-referred spectra (A/rtHz) at VDRV
    1.65, 0.45 and 2.85 V."""
    path = Path(path)
    raw = post.load_table(path)
    if raw.shape[1] != 6 or raw.shape[0] < 2 or not np.allclose(raw[:, 0::2], raw[:, :1]):
        raise ValueError(f"{path}: expected three spectra on one frequency axis, got {raw.shape}")
    if not np.all(np.isfinite(raw)) or np.any(raw[:, 1::2] <= 0):
        raise ValueError(f"{path}: non-finite or non-positive noise")
    return raw[:, 0], {1.65: raw[:, 1], 0.45: raw[:, 3], 2.85: raw[:, 5]}


def read_noise_wide(path):
    """noise_wide.dat of benches/noise.sp: frequencies (Hz) and the input-referred spectrum (A/rtHz) over
    1 kHz .. 10 MHz at VDRV 1.65 V."""
    path = Path(path)
    raw = post.load_table(path)
    if raw.shape[1] != 2 or raw.shape[0] < 10:
        raise ValueError(f"{path}: expected one spectrum of at least 10 points, got {raw.shape}")
    if not np.all(np.isfinite(raw)) or np.any(raw[:, 1] <= 0):
        raise ValueError(f"{path}: non-finite or non-positive noise")
    return raw[:, 0], raw[:, 1]


def ds_noise(runs, limit, out: Path, title, stamp):
    """runs: (corner, noise.dat, noise_wide.dat); limit in pA/rtHz: the spectrum at VDRV 1.65 V over
    1 kHz .. 10 MHz, and the three drive levels' points at 140, 150 and 160 kHz."""
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(6.0, 3.2))
    for c, f, fw in runs:
        fr, s = read_noise_wide(fw)
        ax.loglog(fr, s * 1e12, "-", lw=0.9, label=f"{c}, VDRV 1.65 V")
        fr, spectra = read_noise(f)
        for (vdrv, s), mk in zip(spectra.items(), ("o", "s", "^")):
            ax.plot(fr, s * 1e12, mk, ms=3, label=f"{c}, VDRV {vdrv:g} V, 140..160 kHz")
    ax.axhline(limit, color="tab:red", ls="--", lw=0.8, label=f"limit {limit:g} pA/rtHz (at 150 kHz)")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (pA/rtHz)")
    ax.legend(loc="best", fontsize=6)
    ax.set_title(title)
    fig.tight_layout(rect=(0, 0, 1, 0.94))
    _save(fig, out, title, stamp)


def ds_model(fixed, model_record: Path, tr_record: Path, out: Path, title, stamp):
    """fixed: (corner, model amplitude V, transistor amplitude V, agreement %); the model's and the
    transistors' calibration records at one corner."""
    plt = _pyplot()
    fig, ax = plt.subplots(1, 2, figsize=(7.5, 3.4), gridspec_kw={"width_ratios": [2, 3]})
    x = np.arange(len(fixed))
    ax[0].bar(x - 0.18, [m[1] for m in fixed], 0.36, label="model", color="tab:orange")
    ax[0].bar(x + 0.18, [m[2] for m in fixed], 0.36, label="transistors", color="tab:blue")
    for i, m in enumerate(fixed):
        ax[0].text(i, max(m[1], m[2]) * 1.03, f"{m[3]:.2f} %", ha="center", fontsize=6)
    ax[0].set_xticks(x, [m[0] for m in fixed])
    ax[0].set_ylim(0, max(max(m[1], m[2]) for m in fixed) * 1.4)
    ax[0].set_ylabel("150 kHz amplitude of VOP - VON (V)")
    ax[0].set_title("fixed code s_a 16, r_b 8, 12 % on A")
    ax[0].legend(loc="upper left", ncol=2)
    for rec, label, col in ((model_record, "model", "tab:orange"), (tr_record, "transistors", "tab:blue")):
        t, c, t_rst, t_done = _calib_record(rec)
        mid, amp = period_amplitudes(t, c["vd"], c["vdrv"])
        ax[1].semilogy((mid - t_rst) * 1e3, amp, lw=0.8, color=col, label=label)
        ax[1].axvline((t_done - t_rst) * 1e3, color=col, ls="--", lw=0.6)
    ax[1].set_ylim(bottom=1e-3)
    ax[1].set_xlabel("time from reset released (ms); dashed: done")
    ax[1].set_ylabel("150 kHz amplitude (V)")
    ax[1].set_title("calibration at tt, 12 % on A")
    ax[1].legend(loc="upper right")
    fig.suptitle(title, y=0.93)
    fig.tight_layout(rect=(0, 0, 1, 0.92))
    _save(fig, out, title, stamp)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[0] != "calib":
        print(__doc__, file=sys.stderr)
        return 2
    calib(Path(argv[1]), Path(argv[2]), *(argv[3:4]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
