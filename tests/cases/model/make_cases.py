"""Synthetic records of the model's block decks (benches/model/param_*.sp), made from known parameters, in
the formats the decks write: wrdata sweeps (x y pairs per vector) and ngspice `print` lines.

    python3 tests/cases/model/make_cases.py     # rewrites the case folders beside this file

KNOWN holds the parameters the committed cases were made with; tests/test_modelfit.py imports the writers
to make records with doubled or negated parameters as well.
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
F_GRID = 1.5 * 10 ** (np.arange(71) / 10)  # 1.5 Hz .. 15 MHz, 10 points a decade, as the decks sweep
NOISE = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"

KNOWN = {
    "drv": dict(wa=[1.02, 1.97, 4.05, 7.9, 16.2], wb=[0.98, 2.03, 3.96, 8.1, 15.8], g0=3.52, fp=4100.0,
                go=5.9e-6, co=2.45e-12, r0=0.9996),
    "pir": dict(r0=145.0, rs=[20.0, 40.5, 81.0, 163.0], c0=4.2e-12, cs=[0.01e-12, -0.02e-12, 0.03e-12, -0.04e-12],
                cx0=1.9e-12, cxs=[0.02e-12, 0.05e-12, -0.01e-12, 0.08e-12]),
    "ca": dict(rfb=198e3, cfb=20.05e-12, a0=305.0, fu=19.5e6, vsat=3.0, vos=50e-6, fservo=3460.0, vcm=1.6506,
               cin=1.62e-12),
    "magdet": dict(h=[0.536, 0.545, 0.566, 0.618, 0.796, 1.108, 1.427, 1.882], droop=8.5),
    "comp": dict(off=-0.14e-3, vddl=1.2),
}


def wrdata(path, x, cols):
    np.savetxt(path, np.column_stack([v for c in cols for v in (x, c)]), fmt="%.12e")


def printed(path, values):
    """ngspice's `print` of scalars, between its own chatter."""
    lines = [NOISE]
    lines += [f"{name} = {value:.10e}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def drv(folder, wa, wb, g0, fp, go, co, r0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    g = g0 / (1 + 1j * F_GRID / fp)
    wrdata(folder / "drv_g.dat", F_GRID, [g.real, g.imag, np.full(F_GRID.size, r0)])
    values = {f"drv_r_a{k}": r0 * (80 + wa[k]) / 80 for k in range(5)}
    values.update({f"drv_r_b{k}": r0 * 80 / (80 + wb[k]) for k in range(5)})
    values["drv_go"] = go
    values["drv_co"] = co
    printed(folder / "param_drv.log", values)


CMS = 1.65 + 1.2 * np.sin(np.radians(np.array([-75, -45, -15, 15, 45, 75])))


def pir(folder, r0, rs, c0, cs, cx0, cxs):
    """Floor and steps vary over the common modes about their means (the fit averages them)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = {}
    tilt = np.linspace(-1, 1, CMS.size)
    for m, cm in enumerate(CMS):
        values[f"pir_cm{m}"] = cm
    for m in range(CMS.size):
        for code in range(16):
            bits = [(code >> k) & 1 for k in range(4)]
            r = r0 * (1 + 0.03 * tilt[m]) + sum(b * s * (1 - 0.05 * tilt[m]) for b, s in zip(bits, rs))
            values[f"pir_r_m{m}_c{code}"] = r
    for m in range(CMS.size):
        for code in range(16):
            bits = [(code >> k) & 1 for k in range(4)]
            values[f"pir_c_m{m}_c{code}"] = c0 * (1 + 0.1 * tilt[m]) + sum(b * s for b, s in zip(bits, cs))
    for m in range(CMS.size):
        for code in range(16):
            bits = [(code >> k) & 1 for k in range(4)]
            values[f"pir_cx_m{m}_c{code}"] = cx0 * (1 - 0.1 * tilt[m]) + sum(b * s for b, s in zip(bits, cxs))
    printed(folder / "param_pir.log", values)


def ca(folder, rfb, cfb, a0, fu, vsat, vos, fservo, vcm, cin):
    """cin: the input capacitance over the drive's swing; the record's values at the common modes lean
    with the level (an odd lean: the swing's weights are even about 1.65 V, so the fit returns cin)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    f = F_GRID
    a = a0 / (1 + 1j * f * a0 / fu)
    y = 1 / rfb + 2j * np.pi * f * cfb
    ys = fservo / (rfb * 1j * f)
    wrdata(folder / "ca_ac.dat", f, [a.real, a.imag, y.real, y.imag, y.real, y.imag, ys.real, ys.imag])
    vid = np.arange(-120, 121) * 0.25e-3
    vod = vsat * np.tanh(a0 * (vid - vos) / vsat)
    # wrdata's sweep variable is the source swept (VID/2 about 1.65 V), then VOD and VID
    wrdata(folder / "ca_dc.dat", vid / 2, [vod, vid])
    values = {"ca_vcm": vcm}
    for m, cm in enumerate(CMS):
        values[f"ca_cm{m}"] = cm
        values[f"ca_cin_m{m}"] = cin * (1 + 0.2 * (cm - 1.65) / 1.2)
    printed(folder / "param_ca.log", values)


MD_SLOT_PEAKS = [0.1, 0.05, 0.2, 0.0, 0.5, 1.0, 1.5, 2.2]  # param_magdet's slot order
MD_PEAKS = [0.0, 0.05, 0.1, 0.2, 0.5, 1.0, 1.5, 2.2]


def magdet(folder, h, droop):
    """h: held levels at the table's peaks (ascending); the record lists them in the deck's slot order."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = {}
    for k, pk in enumerate(MD_SLOT_PEAKS):
        values[f"md_pk{k}"] = pk
        values[f"md_h{k}"] = h[MD_PEAKS.index(pk)]
    t0, t1 = 33.328e-6, 103.328e-6
    values.update(md_hold0=h[2], md_hold1=h[2] + droop * (t1 - t0), md_thold0=t0, md_thold1=t1)
    printed(folder / "param_magdet.log", values)


def comp_staircase(folder, off, vddl, lo=-3e-3, step=0.1e-3, n=61):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    d = lo + step * np.arange(n)
    values = {}
    for k in range(n):
        values[f"cmp_d{k}"] = d[k]
        values[f"cmp_o{k}"] = vddl if d[k] > off else 1e-9
    values["cmp_vddl"] = vddl
    printed(folder / "param_comp.log", values)


def comp_bisection(folder, off, vddl, span=4e-3, halvings=8):
    """The record param_comp.sp writes: the bracket's ends, then halvings."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lo, hi = -span, span
    tried = [lo, hi]
    for _ in range(halvings):
        mid = (lo + hi) / 2
        tried.append(mid)
        if mid > off:
            hi = mid
        else:
            lo = mid
    values = {}
    for k, d in enumerate(tried):
        values[f"cmp_d{k}"] = d
        values[f"cmp_o{k}"] = vddl if d > off else 1e-9
    values["cmp_vddl"] = vddl
    printed(folder / "param_comp.log", values)


def main():
    drv(HERE / "drv", **KNOWN["drv"])
    pir(HERE / "pir", **KNOWN["pir"])
    ca(HERE / "ca", **KNOWN["ca"])
    magdet(HERE / "magdet", **KNOWN["magdet"])
    comp_staircase(HERE / "comp_staircase", **KNOWN["comp"])
    comp_bisection(HERE / "comp_bisection", **KNOWN["comp"])
    # garbled and short records, from the good ones
    bad = HERE / "garbled"
    bad.mkdir(exist_ok=True)
    text = (HERE / "drv" / "drv_g.dat").read_text().split("\n")
    (bad / "drv_g.dat").write_text("\n".join(text[:30] + ["1.5e5 0.0 1.5e5 nonsense 1.5e5"] + text[30:]))
    (bad / "param_drv.log").write_text((HERE / "drv" / "param_drv.log").read_text())
    short = HERE / "short"
    short.mkdir(exist_ok=True)
    (short / "drv_g.dat").write_text("\n".join(text[:5]) + "\n")
    (short / "param_drv.log").write_text((HERE / "drv" / "param_drv.log").read_text())
    nan = HERE / "nan"
    nan.mkdir(exist_ok=True)
    (nan / "drv_g.dat").write_text((HERE / "drv" / "drv_g.dat").read_text())
    log = (HERE / "drv" / "param_drv.log").read_text().split("\n")
    (nan / "param_drv.log").write_text("\n".join("drv_r_a3 = nan" if l.startswith("drv_r_a3 ") else l for l in log))
    cut = HERE / "cut"  # a deck that stopped before its last print
    cut.mkdir(exist_ok=True)
    (cut / "param_magdet.log").write_text("\n".join(
        l for l in (HERE / "magdet" / "param_magdet.log").read_text().split("\n") if not l.startswith("md_hold1")))


if __name__ == "__main__":
    main()
