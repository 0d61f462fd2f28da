"""The long records' bookkeeping (kscc/records.py) without the simulator: the grids, the touch pairs, the
worst calibration time, and that a failed run stays a row with its message."""
import csv

import numpy as np
import pytest

from kscc import records


def test_calibration_grid_runs_zero_mismatch_once():
    runs = records.calib_runs()
    assert len(runs) == 5 + 4 * 2 * 5
    assert len({r["run"] for r in runs}) == len(runs)
    zero = [r for r in runs if r["mis_pct"] == 0]
    assert len(zero) == 5 and all(r["heavy"] == "none" for r in zero)
    assert {r["params"]["mis_frac"] for r in runs} == {0, 0.03, 0.06, 0.09, 0.12}
    assert {r["params"]["rp"] for r in runs} == {1000, 1200, 1380, 1600, 1800}


def test_touch_grid_is_pairs_over_every_code_and_a_reference():
    runs = records.fixed_runs()
    assert len(runs) == 2 * (1 + 32 * 16)
    ref = [r for r in runs if r["run"].startswith("fix_ref")]
    assert [r["params"]["mis_frac"] for r in ref] == [0.0, 0.0]
    assert all(r["params"]["sa"] == 0 and r["params"]["rb"] == 0 for r in ref)
    assert records.over_text({"sa": 3, "touch": 1, "mis_frac": 0.12}) == ".param sa=3 touch=1 mis_frac=0.12"


def fixed_row(tag, touch, ph, status="ok", sa=0, rb=0):
    return {"run": f"fix_{tag}_t{touch}", "kind": "fixed", "touch": touch, "sa": sa, "rb": rb,
            "status": status, "message": "" if status == "ok" else "post fixed: missing",
            "phasor_re": ph.real, "phasor_im": ph.imag, "amp_v": abs(ph)}


def test_touch_pairs_relative_to_reference_and_partner_failure():
    rows = [fixed_row("ref", 0, 0j), fixed_row("ref", 1, 0.002 + 0j),
            fixed_row("s01_r02", 0, 1.0 + 0j, sa=1, rb=2), fixed_row("s01_r02", 1, 1.0 + 0.0015j, sa=1, rb=2),
            fixed_row("s02_r02", 0, 1.0 + 0j, "failed", sa=2, rb=2),
            fixed_row("s02_r02", 1, 1.0 + 0.001j, sa=2, rb=2)]
    ref = records.touch_pairs(rows)
    assert ref == pytest.approx(0.002)
    assert rows[3]["touch_mv"] == pytest.approx(1.5)
    assert rows[3]["touch_rel"] == pytest.approx(0.75)
    assert rows[5]["status"] == "failed" and "partner" in rows[5]["message"]
    rel, amp = records.touch_grid(rows)
    assert rel[2, 1] == pytest.approx(0.75) and np.isnan(rel[2, 2])
    assert amp[2, 1] == pytest.approx(1.0)


def test_worst_time_skips_and_lists_failed_runs(tmp_path):
    rows = [{"run": "a", "kind": "calib", "status": "ok", "cal_time_ms": 1.2, "mis_pct": 12},
            {"run": "b", "kind": "calib", "status": "ok", "cal_time_ms": 2.5, "mis_pct": 3},
            {"run": "c", "kind": "calib", "status": "failed", "mis_pct": 6,
             "message": "post calib: calib.dat: measurement window 4 never opened"}]
    worst, untimed = records.worst_cal_time(rows)
    assert worst["run"] == "b" and [r["run"] for r in untimed] == ["c"]
    records.write_csv(rows, tmp_path / "r.csv")
    with open(tmp_path / "r.csv") as fh:
        back = list(csv.DictReader(fh))
    assert [r["status"] for r in back] == ["ok", "ok", "failed"]
    assert "never opened" in back[2]["message"]


def test_sim_errors_reads_the_log_as_modelfit_does(tmp_path):
    log = tmp_path / "ngspice.log"
    assert records.sim_errors(log) == "no simulator log"
    log.write_text("Circuit: model channel\nNo. of Data Rows : 120\n")
    assert records.sim_errors(log) == ""
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-4\ntran simulation(s) aborted\n")
    assert "Timestep too small" in records.sim_errors(log)


def test_cubic_resampling_reads_a_small_difference_of_two_runs():
    # two 2 V records 1/500 apart, on 100 ns points at different phases of the drive (as two runs of
    # fixed.sp): the difference of their phasors is read to 0.2 % with the cubic resampling, where the
    # linear one is off by about 10 %
    from kscc import measure, post
    w = 2 * np.pi * measure.F_DRIVE
    span = 40 / measure.F_DRIVE
    diffs = {}
    for cubic in (True, False):
        phasors = []
        for offset, amp in ((0.0, 2.0), (37e-9, 2.004)):
            t = np.r_[0.0, np.arange(offset + 1e-7, span, 1e-7)]
            vd, vdrv = amp * np.sin(w * t + 0.4), np.sin(w * t)
            if cubic:
                grid, vd = records.resample_cubic(t, vd, post.CALIB_STEP)
                _, vdrv = records.resample_cubic(t, vdrv, post.CALIB_STEP)
            else:
                grid = np.arange(t[0], t[-1], post.CALIB_STEP)
                vd, vdrv = np.interp(grid, t, vd), np.interp(grid, t, vdrv)
            t1 = grid[-1] + post.CALIB_STEP
            phasors.append(measure.phasor(grid, vd, vdrv, t1 - 4 / measure.F_DRIVE, t1))
        diffs[cubic] = abs(phasors[1] - phasors[0])
    assert diffs[True] == pytest.approx(0.004, rel=2e-3)
    assert abs(diffs[False] / 0.004 - 1) > 0.05


def test_thin_drops_points_closer_than_the_gap():
    t = np.array([0.0, 0.03e-9, 100e-9, 200e-9, 299.99e-9, 300e-9])
    assert records.thin(t).tolist() == [0, 2, 3, 4]
