"""The model's parameter extraction (kscc/modelfit.py) on synthetic records with known answers
(tests/cases/model/, made by its make_cases.py), on records made with a doubled or negated parameter (the
fit must follow, not return the known value), and on missing, short or garbled records (they raise)."""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from kscc import modelfit as mf

CASES = Path(__file__).resolve().parent / "cases" / "model"
_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)
KNOWN = cases.KNOWN

REL = 1e-6  # synthetic records are exact: the fits must return their parameters to this


def close(a, b, rel=REL, abs_=0.0):
    return a == pytest.approx(b, rel=rel, abs=abs_)


# ---- driver -----------------------------------------------------------------------------------------

def drv_fit(folder):
    params, notes = mf.fit_drv(**mf.read_drv(folder))
    return params


def test_drv_known():
    k = KNOWN["drv"]
    p = drv_fit(CASES / "drv")
    assert [p[f"drv_wa{i}"] for i in range(5)] == pytest.approx(k["wa"], rel=REL)
    assert [p[f"drv_wb{i}"] for i in range(5)] == pytest.approx(k["wb"], rel=REL)
    assert close(p["drv_g0"], k["g0"])
    assert close(p["drv_fp"], k["fp"])
    assert close(p["drv_go"], k["go"])
    assert close(p["drv_co"], k["co"])


def test_drv_doubled_and_negated(tmp_path):
    k = dict(KNOWN["drv"])
    k.update(g0=2 * k["g0"], fp=2 * k["fp"], go=-k["go"], co=2 * k["co"], wa=[-w for w in k["wa"]],
             wb=[2 * w for w in k["wb"]])
    cases.drv(tmp_path, **k)
    p = drv_fit(tmp_path)
    assert close(p["drv_g0"], 2 * KNOWN["drv"]["g0"]) and not close(p["drv_g0"], KNOWN["drv"]["g0"])
    assert close(p["drv_fp"], 2 * KNOWN["drv"]["fp"]) and not close(p["drv_fp"], KNOWN["drv"]["fp"])
    assert close(p["drv_go"], -KNOWN["drv"]["go"]) and not close(p["drv_go"], KNOWN["drv"]["go"])
    assert close(p["drv_co"], 2 * KNOWN["drv"]["co"]) and not close(p["drv_co"], KNOWN["drv"]["co"])
    for i in range(5):
        assert close(p[f"drv_wa{i}"], -KNOWN["drv"]["wa"][i]) and not close(p[f"drv_wa{i}"], KNOWN["drv"]["wa"][i])
        assert close(p[f"drv_wb{i}"], 2 * KNOWN["drv"]["wb"][i])


def test_drv_negated_g0(tmp_path):
    k = dict(KNOWN["drv"], g0=-KNOWN["drv"]["g0"])
    cases.drv(tmp_path, **k)
    p = drv_fit(tmp_path)
    assert close(p["drv_g0"], -KNOWN["drv"]["g0"])
    assert close(p["drv_fp"], KNOWN["drv"]["fp"])


def test_one_pole_fit_ignores_points_above_its_limit():
    f = cases.F_GRID
    g = 3.0 / (1 + 1j * f / 5e3) / (1 + 1j * f / 50e6)  # a second pole far above the fit limit
    g0, fp, resid = mf.fit_one_pole(f, g, 1.5e6)
    assert close(g0, 3.0, rel=1e-3) and close(fp, 5e3, rel=1e-2) and resid < 0.05


# ---- input ladder -----------------------------------------------------------------------------------

def pir_fit(folder):
    params, notes = mf.fit_pir(**mf.read_pir(folder))
    return params, notes


def test_pir_known():
    k = KNOWN["pir"]
    p, notes = pir_fit(CASES / "pir")
    assert close(p["pir_r0"], k["r0"])
    assert [p[f"pir_rs{i}"] for i in range(4)] == pytest.approx(k["rs"], rel=REL)
    assert close(p["pir_c0"], k["c0"])
    assert [p[f"pir_cs{i}"] for i in range(4)] == pytest.approx(k["cs"], rel=REL)
    assert close(p["pir_cx0"], k["cx0"])
    assert [p[f"pir_cxs{i}"] for i in range(4)] == pytest.approx(k["cxs"], rel=REL)
    r_dev, cx_dev = notes.values()  # the case is bit-additive at every common mode
    assert r_dev < 1e-6 and cx_dev < 1e-20


def test_pir_doubled_and_negated(tmp_path):
    k = KNOWN["pir"]
    rs = list(k["rs"])
    rs[2] *= 2
    cs = list(k["cs"])
    cs[1] = -cs[1]
    cxs = list(k["cxs"])
    cxs[3] = -2 * cxs[3]
    cases.pir(tmp_path, r0=2 * k["r0"], rs=rs, c0=k["c0"], cs=cs, cx0=k["cx0"], cxs=cxs)
    p, _ = pir_fit(tmp_path)
    assert close(p["pir_r0"], 2 * k["r0"]) and not close(p["pir_r0"], k["r0"])
    assert close(p["pir_rs2"], 2 * k["rs"][2]) and not close(p["pir_rs2"], k["rs"][2])
    assert close(p["pir_rs1"], k["rs"][1])
    assert close(p["pir_cs1"], -k["cs"][1]) and not close(p["pir_cs1"], k["cs"][1])
    assert close(p["pir_cxs3"], -2 * k["cxs"][3]) and not close(p["pir_cxs3"], k["cxs"][3])
    assert close(p["pir_cx0"], k["cx0"])


def test_pir_needs_every_code(tmp_path):
    cases.pir(tmp_path, **KNOWN["pir"])
    log = tmp_path / "param_pir.log"
    log.write_text("\n".join(l for l in log.read_text().split("\n") if not l.startswith("pir_r_m3_c9 ")))
    with pytest.raises(ValueError, match="pir_r_m3_c9"):
        mf.read_pir(tmp_path)


# ---- charge amplifier -------------------------------------------------------------------------------

def ca_fit(folder):
    params, notes = mf.fit_ca(**mf.read_ca(folder))
    return params


def test_ca_known():
    k = KNOWN["ca"]
    p = ca_fit(CASES / "ca")
    for name in ("rfb", "cfb", "a0", "fu", "fservo", "vcm", "cin"):
        assert close(p["ca_" + name], k[name]), name
    assert close(p["ca_vsat"], k["vsat"], rel=1e-6)


def test_ca_doubled_and_negated(tmp_path):
    k = dict(KNOWN["ca"])
    k.update(rfb=2 * k["rfb"], cfb=2 * k["cfb"], a0=-k["a0"], fu=2 * k["fu"], vsat=2 * k["vsat"],
             fservo=-k["fservo"], vcm=2 * k["vcm"], cin=2 * k["cin"])
    cases.ca(tmp_path, **k)
    p = ca_fit(tmp_path)
    for name in ("rfb", "cfb", "a0", "fu", "vsat", "fservo", "vcm", "cin"):
        assert close(p["ca_" + name], k[name]), name
        assert not close(p["ca_" + name], KNOWN["ca"][name]), name


def test_ca_swapped_gain_sign_keeps_fu(tmp_path):
    k = dict(KNOWN["ca"], a0=-KNOWN["ca"]["a0"])
    cases.ca(tmp_path, **k)
    p = ca_fit(tmp_path)
    assert close(p["ca_a0"], -KNOWN["ca"]["a0"]) and close(p["ca_fu"], KNOWN["ca"]["fu"])


def test_ca_needs_150khz_point(tmp_path):
    cases.ca(tmp_path, **KNOWN["ca"])
    raw = np.loadtxt(tmp_path / "ca_ac.dat")
    raw = raw[np.abs(raw[:, 0] - 150e3) > 1]  # drop the drive frequency's row
    np.savetxt(tmp_path / "ca_ac.dat", raw, fmt="%.12e")
    with pytest.raises(ValueError, match="no point at 150000"):
        ca_fit(tmp_path)


def test_ca_input_weighs_levels_by_the_drive():
    # C(v) = c0 + c1 (v - 1.65)^2 over v = 1.65 + 1.2 sin(theta): the fundamental's C is c0 + c1 1.2^2 / 4
    cm = 1.65 + 1.2 * np.sin(np.radians((np.arange(6) + 0.5) * 30 - 90))
    got = mf.fit_input(cm, 1e-12 + 0.5e-12 * (cm - 1.65) ** 2)
    assert close(got, 1e-12 + 0.5e-12 * 1.2 ** 2 / 4, rel=1e-9)


def test_ca_input_level_outside_the_swing_raises():
    with pytest.raises(ValueError, match="outside the drive's swing"):
        mf.fit_input([0.3, 1.65, 2.0], [1e-12, 1e-12, 1e-12])


def test_ca_needs_every_input_level(tmp_path):
    cases.ca(tmp_path, **KNOWN["ca"])
    log = tmp_path / "param_ca.log"
    log.write_text("\n".join(l for l in log.read_text().split("\n") if not l.startswith("ca_cin_m4 ")))
    with pytest.raises(ValueError, match="ca_cin_m4"):
        mf.read_ca(tmp_path)


# ---- magnitude detector -----------------------------------------------------------------------------

def md_fit(folder):
    params, _ = mf.fit_magdet(**mf.read_magdet(folder))
    return params


def test_magdet_known():
    k = KNOWN["magdet"]
    p = md_fit(CASES / "magdet")
    assert [p[f"md_p{i}"] for i in range(1, 9)] == list(mf.MD_PEAKS)
    assert [p[f"md_h{i}"] for i in range(1, 9)] == pytest.approx(k["h"], rel=REL)
    assert close(p["md_droop"], k["droop"])


def test_magdet_doubled_and_negated(tmp_path):
    k = KNOWN["magdet"]
    cases.magdet(tmp_path, h=[2 * x for x in k["h"]], droop=-k["droop"])
    p = md_fit(tmp_path)
    assert [p[f"md_h{i}"] for i in range(1, 9)] == pytest.approx([2 * x for x in k["h"]], rel=REL)
    assert not close(p["md_h3"], k["h"][2])
    assert close(p["md_droop"], -k["droop"]) and not close(p["md_droop"], k["droop"])


def test_magdet_rejects_a_falling_table(tmp_path):
    h = list(KNOWN["magdet"]["h"])
    h[4], h[5] = h[5], h[4]
    cases.magdet(tmp_path, h=h, droop=1.0)
    with pytest.raises(ValueError, match="does not rise"):
        md_fit(tmp_path)


def test_magdet_cut_record_raises():
    with pytest.raises(ValueError, match="md_hold1"):
        mf.read_magdet(CASES / "cut")


# ---- comparator -------------------------------------------------------------------------------------

def cmp_fit(folder):
    params, notes = mf.fit_comp(**mf.read_comp(folder))
    return params["cmp_off"], list(notes.values())[0]


def test_comp_staircase_known():
    off, res = cmp_fit(CASES / "comp_staircase")
    assert abs(off - KNOWN["comp"]["off"]) <= res <= 0.05e-3 + 1e-12


def test_comp_bisection_known():
    off, res = cmp_fit(CASES / "comp_bisection")
    assert abs(off - KNOWN["comp"]["off"]) <= res < 16e-6


@pytest.mark.parametrize("scale", [2, -1])
def test_comp_doubled_and_negated(tmp_path, scale):
    known = KNOWN["comp"]["off"]
    cases.comp_bisection(tmp_path, off=scale * known, vddl=1.2)
    off, res = cmp_fit(tmp_path)
    assert abs(off - scale * known) <= res
    assert abs(off - known) > 4 * res


def test_comp_inconsistent_decisions_raise(tmp_path):
    cases.comp_staircase(tmp_path, **KNOWN["comp"])
    log = tmp_path / "param_comp.log"
    log.write_text(log.read_text().replace("cmp_o2 = 1.0000000000e-09", "cmp_o2 = 1.2000000000e+00"))
    with pytest.raises(ValueError, match="lies below"):
        cmp_fit(tmp_path)


def test_comp_flip_outside_raises(tmp_path):
    cases.comp_staircase(tmp_path, off=5e-3, vddl=1.2)
    with pytest.raises(ValueError, match="all decisions alike"):
        cmp_fit(tmp_path)


# ---- missing, short and garbled records -------------------------------------------------------------

@pytest.mark.parametrize("reader", [mf.read_drv, mf.read_pir, mf.read_ca, mf.read_magdet, mf.read_comp])
def test_missing_record_raises(tmp_path, reader):
    with pytest.raises(ValueError, match="missing"):
        reader(tmp_path)


def test_garbled_sweep_raises():
    with pytest.raises(ValueError, match="garbled"):
        mf.read_drv(CASES / "garbled")


def test_short_sweep_raises():
    with pytest.raises(ValueError, match="expected .* at least 16 rows"):
        mf.read_drv(CASES / "short")


def test_nan_value_raises():
    with pytest.raises(ValueError, match="drv_r_a3"):
        mf.read_drv(CASES / "nan")


def test_value_printed_twice_raises(tmp_path):
    (tmp_path / "x.log").write_text("a = 1\nb = 2\na = 3\n")
    with pytest.raises(ValueError, match="printed twice"):
        mf.read_values(tmp_path / "x.log")


def test_value_not_a_number_raises(tmp_path):
    (tmp_path / "x.log").write_text("a = 1.2.3\n")
    with pytest.raises(ValueError, match="not a number"):
        mf.read_values(tmp_path / "x.log")


def test_ngspice_error_lines_are_found():
    log = ("Note: Starting dynamic gmin stepping\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "Error: no such vector v(xa)\ntran simulation(s) aborted\n")
    found = mf.log_errors(log)
    assert len(found) == 2 and found[0].startswith("Error")
    assert mf.log_errors("Note: Dynamic gmin stepping completed\nWarning: redefinition of .subckt ca_amp, ignored\n") == []


# ---- the parameter file -----------------------------------------------------------------------------

def test_parameter_file(tmp_path):
    params = {name: i + 0.5 for i, name in enumerate(mf.ALL_NAMES)}
    mf.write_params(tmp_path / "model_params.spice", params, "ss_cold")
    lines = (tmp_path / "model_params.spice").read_text().split("\n")
    assert "generated by kscc.modelfit" in lines[0] and "ss_cold" in lines[0]
    got = dict(l.split()[1::2] for l in lines if l.startswith(".param"))
    assert list(got) == mf.ALL_NAMES
    assert [float(v) for v in got.values()] == [params[n] for n in mf.ALL_NAMES]
    assert not re.search(r"\d{4}-\d\d-\d\d|\d\d:\d\d", "\n".join(lines[:2]))  # date-free
