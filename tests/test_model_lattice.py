"""The model records' series-resistance grid and code lattice (kscc/records.py) without the simulator: the
parameter reader, the phasor copy of the model's equations, the lattice's best point and the ladder's reach."""
from pathlib import Path

import numpy as np
import pytest

from kscc import records
from kscc.modelfit import ALL_NAMES

NOMINAL = Path(__file__).resolve().parent / "cases" / "model" / "params_nominal.spice"


@pytest.fixture(scope="module")
def p():
    return records.read_params(NOMINAL)


def test_params_read_in_both_forms(tmp_path, p):
    assert set(ALL_NAMES) <= set(p)
    one = tmp_path / "one.spice"
    one.write_text("\n".join(f".param {k} = {v!r}" for k, v in p.items()) + "\n")
    assert records.read_params(one) == p


def test_params_missing_or_twice_raise(tmp_path, p):
    f = tmp_path / "m.spice"
    f.write_text("\n".join(f".param {k} = {v!r}" for k, v in p.items() if k != "ca_cin") + "\n")
    with pytest.raises(ValueError, match="missing ca_cin"):
        records.read_params(f)
    f.write_text(NOMINAL.read_text() + ".param drv_co=3e-12\n")
    with pytest.raises(ValueError, match="drv_co given twice"):
        records.read_params(f)


def test_matched_panel_at_codes_zero_is_null(p):
    assert abs(records.channel_phasor(p, 0, 0, 0, 0)) < 1e-9


def test_sides_mirror(p):
    a = records.channel_phasor(p, 9, 0, 0, 10, mis_a=0.12)
    b = records.channel_phasor(p, 0, 9, 10, 0, mis_b=0.12)
    assert abs(a) > 1e-3 and a == pytest.approx(-b, rel=1e-9)


def test_describing_function_limits(p):
    vs = p["ca_vsat"]
    n = records.describing(p, np.array([0.0, 1e-4, 100 * vs]))
    assert n[0] == 1 and n[1] == pytest.approx(1, abs=1e-8)
    assert n[2] == pytest.approx(4 / np.pi / 100, rel=2e-3)  # a square wave's fundamental


def test_lattice_is_every_code_the_logic_sets():
    sa, sb, ra, rb = records.lattice_points()
    assert sa.size == 63 * 31
    assert len(set(zip(sa, sb, ra, rb))) == sa.size
    assert not np.any((sa > 0) & (sb > 0)) and not np.any((ra > 0) & (rb > 0))
    assert sa.max() == 31 and ra.max() == records.LADDER_STEPS


def test_lattice_best_is_the_smallest_point(p):
    codes, amp = records.lattice_best(p, 1380, 1380, 0.12, 0)
    assert codes[0] > 0 and codes[1] == 0 and codes[2] == 0 and codes[3] > 0
    sa, sb, ra, rb = records.lattice_points()
    every = np.abs(records.channel_phasor(p, sa, sb, ra, rb, 1380, 1380, 0.12, 0))
    assert amp == pytest.approx(every.min()) and amp < 0.05 * every.max()


def test_series_grid():
    runs = records.series_runs()
    assert len(runs) == 3 * 2 * 4 and len({r["run"] for r in runs}) == len(runs)
    for r in runs:
        q = r["params"]
        high = records.RP_NOMINAL * (1 + r["rp_pct"] / 100)
        assert (q["rp_a"], q["rp_b"]) == pytest.approx(
            (high, records.RP_NOMINAL) if r["rp_side"] == "A" else (records.RP_NOMINAL, high))
        assert records.panel_of(r)[2:] == ((q["mis_frac"], 0) if q["heavy"] == 1 else (0, q["mis_frac"]))
    assert {r["rp_pct"] for r in runs} == {3, 6, 9, 12}


def test_ladder_end_is_told(p):
    """12 % more Rp and 12 % more capacitance on the same electrode: r wants more than 15 steps."""
    series = [r for r in records.series_runs() if r["run"] in ("ser_m12_h1_rpa12", "ser_m12_h1_rpb12")]
    lattice = records.lattice_runs(p, series)
    short, fine = series
    assert short["lattice_codes"].split()[3] == str(records.LADDER_STEPS)
    assert int(short["reach_codes"].split()[3]) > records.LADDER_STEPS
    assert short["reach_v"] < short["lattice_v"]
    assert records.reach_text(short).startswith("no:")
    assert "reach_codes" not in fine and records.reach_text(fine) == "yes"
    assert [r["run"] for r in lattice] == ["lat_m12_h1_rpa12", "lat_m12_h1_rpb12"]
    assert lattice[0]["params"]["rb"] == records.LADDER_STEPS and lattice[0]["params"]["rp_a"] == short["rp_a"]


def test_join_lattice(p):
    series = [r for r in records.series_runs() if r["run"] == "ser_m00_rpa06"]
    lat = records.lattice_runs(p, series)
    rows = [dict(series[0], status="ok", code_sa=0, code_sb=0, code_ra=0, code_rb=4),
            dict(lat[0], status="ok", amp_v=0.0123)]
    records.join_lattice(rows, p)
    assert rows[0]["lattice_check_v"] == 0.0123
    assert rows[0]["after_phasor_v"] == pytest.approx(abs(records.channel_phasor(
        p, 0, 0, 0, 4, rows[0]["rp_a"], rows[0]["rp_b"])))
    failed = [dict(series[0], status="ok"), dict(lat[0], status="failed", message="x")]
    records.join_lattice(failed, p)
    assert "lattice_check_v" not in failed[0] and "after_phasor_v" not in failed[0]


def test_series_section_lists_short_ladder(p):
    series = [r for r in records.series_runs() if r["run"] in ("ser_m12_h1_rpa12", "ser_m00_rpb03")]
    records.lattice_runs(p, series)
    rows = [dict(r, status="ok", message="") for r in series]
    text = "\n".join(records.series_section(rows))
    assert "ladder's 15 steps cannot reach" in text and "`ser_m12_h1_rpa12`" in text
    assert text.count("\n| 1") == 2
