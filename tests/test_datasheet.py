"""The datasheet generator (kscc/datasheet.py) on the hand-written run of tests/cases/datasheet/: a row's
value, corner and netlist land in the table; a missing input, an unparsed line or a figure that report.json
and values.csv disagree on stops it."""
import hashlib
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from kscc import datasheet as ds
from kscc import plots

CASE = Path(__file__).parent / "cases" / "datasheet"


def table(run=CASE / "run"):
    cfg = ds.load_config(ds.Folder(CASE), "kumselfcapcal")
    rows = ds.collect(cfg, run, ds.read_values(run / "spec/values.csv"),
                      ds.read_report(run / "report.json", "kumselfcapcal"))
    return cfg, rows, ds.rows_table(cfg, rows, "RUN X")


def line_of(md, name):
    found = [l for l in md.splitlines() if l.startswith(f"| {name} |")]
    assert len(found) == 1, md
    return [c.strip() for c in found[0].strip("|").split(" | ")]


def test_rows_land_with_value_corner_and_netlist():
    _, rows, md = table()
    noise = line_of(md, "noise")
    assert noise[2] == "4.21186 pA/rtHz (tt)"
    assert noise[3] == "-"                       # one corner: no per-corner column
    assert noise[4] == "at most 20 pA/rtHz"
    assert noise[5] == "met"
    assert noise[6] == "tt"
    assert noise[7] == "drv_out extracted, rest schematic"
    assert noise[8] == "RUN X"
    step = line_of(md, "ladder_step")
    assert step[2] == "23.308 ohm (ss_cold); 4 values"
    assert step[3] == "tt 19.787..20.963 (2 values); ss_cold 20.843..23.308 (2 values)"
    assert step[6] == "tt, ss_cold"
    assert step[7] == "schematic"


def test_stretch_and_pending_rows_say_so():
    _, _, md = table()
    stretch = line_of(md, "ladder_step_stretch")
    assert stretch[5] == "not met (stretch, gates nothing)"
    logic = line_of(md, "logic_bench")
    assert logic[2] == "not measured: no bench logic"
    assert logic[5].startswith("open (signoff/pending): not built yet")
    assert logic[7] == "-"


def test_values_by_place_in_both_orders():
    # the same text whatever order values.csv holds them in
    cfg = ds.load_config(ds.Folder(CASE), "kumselfcapcal")
    vals = [{"where": "tt", "corner": "tt", "value": v} for v in (20.963, 19.787)]
    vals += [{"where": "ss_cold", "corner": "ss_cold", "value": v} for v in (23.308, 20.843)]
    assert ds.by_corner(cfg, vals) == "tt 19.787..20.963 (2 values); ss_cold 20.843..23.308 (2 values)"
    assert ds.by_corner(cfg, vals[::-1]) == "tt 19.787..20.963 (2 values); ss_cold 20.843..23.308 (2 values)"
    places = [{"where": w, "corner": w.split()[0], "value": v}
              for w, v in (("ss_cold heavy=2", 0.0451493), ("tt heavy=1", 0.0474761), ("tt heavy=2", 0.0484604))]
    text = "tt heavy=1 0.0474761; tt heavy=2 0.0484604; ss_cold heavy=2 0.0451493"
    assert ds.by_corner(cfg, places) == text and ds.by_corner(cfg, places[::-1]) == text
    assert ds.by_corner(cfg, places[:1]) == "-"


def test_unparsed_values_line_fails():
    with pytest.raises(ds.DatasheetError, match="unparsed value"):
        ds.read_values(CASE / "garbled_values.csv")


def test_short_line_and_wrong_header_fail(tmp_path):
    f = tmp_path / "values.csv"
    f.write_text("row,where,value,unit,netlist\nnoise,tt,4.2\n")
    with pytest.raises(ds.DatasheetError, match="unparsed line"):
        ds.read_values(f)
    f.write_text("row,value\nnoise,4.2\n")
    with pytest.raises(ds.DatasheetError, match="first line"):
        ds.read_values(f)
    with pytest.raises(ds.DatasheetError, match="missing"):
        ds.read_values(tmp_path / "none.csv")


def test_missing_run_folder_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    shutil.rmtree(run / "spec/ladder/ss_cold")
    with pytest.raises(ds.DatasheetError, match="missing run folder"):
        table(run)


def test_worst_not_in_values_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    rep = json.loads((run / "report.json").read_text())
    rep["checks"]["spec"]["items"][1]["text"] = "4.5 pA/rtHz (at most 20) at tt"
    (run / "report.json").write_text(json.dumps(rep))
    with pytest.raises(ds.DatasheetError, match="not in spec/values.csv"):
        table(run)


def test_partial_run_and_missing_row_fail(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    rep = json.loads((run / "report.json").read_text())
    rep["not_run"] = ["faults"]
    (run / "report.json").write_text(json.dumps(rep))
    with pytest.raises(ds.DatasheetError, match="not a whole run"):
        table(run)
    rep["not_run"] = []
    del rep["checks"]["spec"]["items"][1]
    (run / "report.json").write_text(json.dumps(rep))
    with pytest.raises(ds.DatasheetError, match="0 items named noise"):
        table(run)


def test_main_fails_loudly_on_a_missing_run_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    assert ds.main(["--root", str(tmp_path), "--commit", "HEAD", "--out", str(out)]) == 1
    assert "report.json: missing" in capsys.readouterr().err
    assert not out.exists()


def test_inputs_must_be_files_of_the_commit():
    commit = ds.Commit("HEAD")
    good = hashlib.sha256(commit.read_bytes("Makefile")).hexdigest()
    assert ds.check_inputs({"inputs": {"Makefile": good, "build/pex/drv_out.spice": "0" * 64}}, commit, "r") == 1
    assert ds.check_inputs({"inputs": {"benches/../Makefile": good}}, commit, "r") == 1
    with pytest.raises(ds.DatasheetError, match="not the file of commit"):
        ds.check_inputs({"inputs": {"Makefile": "0" * 64}}, commit, "r")
    with pytest.raises(ds.DatasheetError, match="no input"):
        ds.check_inputs({"inputs": {}}, commit, "r")


def test_sim_deck_must_be_the_deck_of_the_commit(tmp_path):
    commit = ds.Commit("HEAD")
    deck = commit.read("benches/ladder.sp").splitlines()
    body = [l for l in deck[1:] if l.strip() and not l.startswith("*")]
    # as signoff writes it: indentation dropped, its .param lines before .end
    run = [l.strip() for l in body[:-1]] + [".param vdd=3.3", ".param signoff_spare0=0", body[-1]]
    (tmp_path / "run.sp").write_text("* run at tt\n.include cells.spice\n" + "\n".join(run) + "\n")
    ds.check_sim_deck(tmp_path, commit, "benches/ladder.sp")
    (tmp_path / "run.sp").write_text("* run at tt\n.include cells.spice\n" + "\n".join(run[:-5] + run[-3:]) + "\n")
    with pytest.raises(ds.DatasheetError, match="not the deck"):
        ds.check_sim_deck(tmp_path, commit, "benches/ladder.sp")


def test_pins_of_the_channel_and_logic():
    commit = ds.Commit("HEAD")
    described, ports = ds.channel_pins(commit.read("spice/channel.spice"))
    assert "LCMP" in ports and "LHOLD" in ports and "IREF" in ports and len(ports) == 34
    pins = {p["name"]: p for p in ds.logic_pins(commit.read("rtl/kscc_cal.sv"))}
    assert pins["s_a"]["width"] == "[4:0]" and pins["s_a"]["dir"] == "output"
    assert pins["err"]["what"] == "the comparator check failed: codes 0 (with done)"
    wired = {p["name"]: p["channel"] for p in ds.wiring(list(pins.values()), ports)}
    assert wired["servo_hold"] == "LHOLD" and wired["s_b"] == "LSB0..4" and wired["done"] == "-"
    with pytest.raises(ds.DatasheetError, match="channel has .*LHOLD"):
        ds.wiring([p for p in pins.values() if p["name"] != "servo_hold"], ports)
    text = commit.read("spice/channel.spice").replace("*   IREF          10 uA", "*   IREFX         10 uA")
    with pytest.raises(ds.DatasheetError, match="ports without a comment: IREF"):
        ds.channel_pins(text)


def test_printed_figures_missing_or_twice_fail(tmp_path):
    (tmp_path / "run.log").write_text("offset_peak_v = 0.0475\n")
    (tmp_path / "post.log").write_text("cut_db = 30.1\n")
    assert ds.printed(tmp_path, ["cut_db", "offset_peak_v"]) == {"cut_db": 30.1, "offset_peak_v": 0.0475}
    with pytest.raises(ds.DatasheetError, match="no offset_before_v"):
        ds.printed(tmp_path, ["offset_before_v"])
    (tmp_path / "run.log").write_text("cut_db = 29\n")
    with pytest.raises(ds.DatasheetError, match="twice"):
        ds.printed(tmp_path, ["cut_db"])
    with pytest.raises(ds.DatasheetError, match="no run.log"):
        ds.printed(tmp_path / "none", ["cut_db"])


def test_plot_data_readers_refuse_garbled_files(tmp_path):
    f = tmp_path / "ladder.dat"
    rows = [[i, 0.45, i, i % 16, i, 140 + 20 * (i % 16)] for i in range(32)]
    np.savetxt(f, rows)
    cm, r = plots.read_ladder(f)
    assert list(cm) == [0.45, 0.45] and r[1, 3] == 200
    np.savetxt(f, rows[:-1])
    with pytest.raises(ValueError):
        plots.read_ladder(f)
    g = tmp_path / "noise.dat"
    g.write_text("1.4e5 4.2e-12 1.4e5 4.1e-12 1.4e5 nan\n1.5e5 4.2e-12 1.5e5 4.1e-12 1.5e5 4.4e-12\n")
    with pytest.raises(ValueError, match="non-finite"):
        plots.read_noise(g)


def test_period_amplitudes_of_a_known_sine():
    f = 150e3
    t = np.arange(20 * 256) / (256 * f)
    vdrv = 1.65 + 1.2 * np.sin(2 * np.pi * f * t)
    amp = np.where(t < 10 / f, 1.5, 0.05)
    mid, a = plots.period_amplitudes(t, amp * np.sin(2 * np.pi * f * t + 0.3), vdrv)
    assert len(a) == 20
    assert a[:10] == pytest.approx(1.5, rel=1e-6) and a[10:] == pytest.approx(0.05, rel=1e-6)
