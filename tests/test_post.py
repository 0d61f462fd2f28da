"""The bench post scripts on synthetic records with known answers, and on missing or garbled ones."""
import numpy as np
import pytest

from kscc import measure, post

F = measure.F_DRIVE
W = 2 * np.pi * F


def write_wrdata(path, t, cols):
    np.savetxt(path, np.column_stack([x for c in cols for x in (t, c)]), fmt="%.12e")


def test_thd_post(tmp_path, capsys):
    t = np.arange(16 * 256) / (256 * F)
    xa = 1.65 + 1.2 * np.sin(W * t) + 0.012 * np.sin(2 * W * t)
    xb = 1.65 + 1.2 * np.sin(W * t) + 0.0012 * np.sin(3 * W * t)
    vop = 1.65 + 0.3 * np.sin(W * t)
    von = 1.65 - 0.3 * np.sin(W * t)
    write_wrdata(tmp_path / "thd.dat", t, [xa, xb, vop, von])
    post.post_thd(tmp_path)
    lines = capsys.readouterr().out.split("\n")
    vals = [float(l.split("=")[1]) for l in lines if l.startswith("thd_dbc")]
    assert vals == pytest.approx([-40.0, -60.0], abs=1e-3)
    peak = [float(l.split("=")[1]) for l in lines if l.startswith("ca_diff_peak_v")]
    assert peak == pytest.approx([0.6], rel=1e-4)


def calib_record(before=1.7, after=0.1, touch_ref=0.002, touch_after=0.0019, t_rst=200e-6, t_done=1.2e-3):
    n = 128
    per = 1 / F
    total = t_done + 20 * per
    t = np.arange(int(round(total * F)) * n) / (n * F)
    # the simulator's own time points are not uniform: jitter them (the post script resamples)
    t = t + np.where(np.arange(t.size) % 2, 0.2, -0.2) / (n * F)
    t[0] = 0.0
    vdrv = 1.65 + 1.2 * np.sin(W * t)
    win = np.zeros_like(t, dtype=int)
    # windows: ref, ref+touch, before, after, after+touch; each 2 periods
    starts = {1: 10 * per, 2: 15 * per, 3: 20 * per, 4: t_done + 5 * per, 5: t_done + 12 * per}
    amp = np.zeros_like(t)
    vd = np.zeros_like(t)
    for w, s in starts.items():
        m = (t >= s - 1e-12) & (t < s + 2 * per - 1e-12)
        win[m] = w
    # the differential output: residual by phase, plus the touch at 90 degrees to it where it is on
    resid = np.where(t < 18 * per, 0.0, np.where(t < t_done, before, after))
    touch = np.where((t >= 13 * per) & (t < 18 * per), touch_ref, 0.0)
    touch = np.where(t >= t_done + 10 * per, touch_after, touch)
    vd = resid * np.sin(W * t + 0.5) + touch * np.sin(W * t + 0.5 + np.pi / 2)
    logic = lambda x: np.where(x, 1.2, 0.0)
    cols = {"vdrv": vdrv, "vd": vd, "win": win.astype(float), "rstn": logic(t >= t_rst), "done": logic(t >= t_done),
            "ha": np.zeros_like(t), "hb": np.zeros_like(t), "err": np.zeros_like(t)}
    for p, v in {"sa": 10, "sb": 0, "ra": 0, "rb": 9}.items():
        cols[p] = np.where(t >= t_done, float(v), 0.0)
    return t, [cols[c] for c in post.CALIB_COLUMNS]


def figures(out):
    res = {}
    for line in out.splitlines():
        k, v = line.split(" = ")
        res.setdefault(k, []).append(float(v))
    return res


def test_calib_post_known_answers(tmp_path, capsys):
    t, cols = calib_record()
    write_wrdata(tmp_path / "calib.dat", t, cols)
    post.post_calib(tmp_path)
    f = figures(capsys.readouterr().out)
    # two linear resamplings (simulator points -> 50 ns -> 256 a period) lose about 0.05 % of a sine
    assert f["offset_before_v"][0] == pytest.approx(1.7, rel=2e-3)
    assert f["offset_peak_v"][0] == pytest.approx(0.1, rel=2e-3)
    assert f["cut_db"][0] == pytest.approx(20 * np.log10(17), abs=0.02)
    assert f["touch_ratio"][0] == pytest.approx(0.95, rel=1e-3)
    assert f["cal_time_ms"][0] == pytest.approx(1.0, abs=0.001)
    assert (f["code_sa"], f["code_sb"], f["code_ra"], f["code_rb"]) == ([10], [0], [0], [9])


def test_calib_post_without_done_fails(tmp_path):
    t, cols = calib_record()
    cols[post.CALIB_COLUMNS.index("done")] = np.zeros_like(t)
    i = post.CALIB_COLUMNS.index("win")  # windows 4 and 5 never open: the run stopped in calibration
    cols[i] = np.where(t < 1.0e-3, cols[i], 0.0)
    write_wrdata(tmp_path / "calib.dat", t, cols)
    with pytest.raises(ValueError, match="never opened"):
        post.post_calib(tmp_path)



def test_calib_post_with_err_fails(tmp_path):
    """A calibration whose comparator check failed (err high, codes 0) yields no figures."""
    t, cols = calib_record()
    cols[post.CALIB_COLUMNS.index("err")] = np.where(t >= 1.0e-3, 1.2, 0.0)
    write_wrdata(tmp_path / "calib.dat", t, cols)
    with pytest.raises(ValueError, match="comparator check failed"):
        post.post_calib(tmp_path)


def fixed_record(periods=9, amp=1.31, early=0.8, n=64):
    """A fixed-code record as ngspice writes it from a start at zero: its first point at 1 ns, time points
    not uniform (about 100 ns apart), the drive from t = 0; VOP - VON steps from `early` to `amp` a quarter
    period before the last two periods and carries a DC offset and a third harmonic that must not count."""
    t = np.arange(periods * n + 1) / (n * F)
    t = t + np.where(np.arange(t.size) % 2, 0.2, -0.2) / (n * F)
    t[0], t[-1] = 1e-9, periods / F
    vdrv = 1.65 + 1.2 * np.sin(W * t)
    a = np.where(t < (periods - 2.25) / F, early, amp)
    vd = -0.013 + a * np.sin(W * t + 2.1) + 0.05 * np.sin(3 * W * t)
    return t, [vdrv, vd]


def test_fixed_post_known_answer(tmp_path, capsys, monkeypatch):
    t, cols = fixed_record()
    write_wrdata(tmp_path / "fixed.dat", t, cols)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["fixed"]) == 0
    f = figures(capsys.readouterr().out)
    assert list(f) == ["amp_v"]
    # linear resampling of points 1/64 period apart onto 50 ns, then onto 256 a period
    assert f["amp_v"][0] == pytest.approx(1.31, rel=2e-3)


def test_fixed_post_short_or_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, cols = fixed_record(periods=1)
    write_wrdata(tmp_path / "fixed.dat", t, cols)
    assert post.main(["fixed"]) == 1
    (tmp_path / "fixed.dat").write_text("0 1.65 0 0.1\n1e-7 1.7 1e-7 nan-ish\n" * 20)
    assert post.main(["fixed"]) == 1
    t, cols = fixed_record()
    write_wrdata(tmp_path / "fixed.dat", t, cols[:1])  # one vector where two were written
    assert post.main(["fixed"]) == 1


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["thd"]) == 1
    assert post.main(["calib"]) == 1
    assert post.main(["fixed"]) == 1


def test_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "thd.dat").write_text("0 1 0 1 0 1 0 1\nnot a number\n" * 20)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["thd"]) == 1


def test_truncated_record_fails(tmp_path, monkeypatch):
    t = np.arange(3 * 256) / (256 * F)
    write_wrdata(tmp_path / "thd.dat", t, [np.sin(W * t)] * 4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["thd"]) == 1


def test_unknown_bench_is_usage_error():
    assert post.main(["ladder"]) == 2


def test_repeated_time_points_keep_the_last(tmp_path):
    t = np.array([0.0, 1.0, 1.0, 2.0, 3.0] + list(np.arange(4, 40.0)))
    y = np.array([0.0, 5.0, 1.0, 2.0, 3.0] + list(np.arange(4, 40.0)))
    write_wrdata(tmp_path / "r.dat", t, [y])
    tt, c = post.read_wrdata(tmp_path / "r.dat", ["y"], resample=0.5)
    assert c["y"][2] == pytest.approx(1.0)   # at t = 1: the later solution
    assert c["y"][3] == pytest.approx(1.5)


def test_time_running_backwards_fails(tmp_path):
    t = np.r_[np.arange(20.0), 5.0, np.arange(21.0, 40.0)]
    write_wrdata(tmp_path / "r.dat", t, [t])
    with pytest.raises(ValueError, match="backwards"):
        post.read_wrdata(tmp_path / "r.dat", ["y"], resample=0.5)
