"""kscc/pex.py on a hand-written extraction (tests/cases/pex/): fingers merged by drawn instance, sums
kept, capacitors kept; a missing or left-over finger and a garbled number are errors."""
import json
import os

import pytest

from kscc import pex

CASE = os.path.join(os.path.dirname(__file__), "cases", "pex")


def load():
    with open(os.path.join(CASE, "magic.spice")) as f:
        text = f.read()
    with open(os.path.join(CASE, "segments.json")) as f:
        segs = json.load(f)["segments"]
    return text, segs


def devices(lines):
    return [line.split() for line in lines if line.startswith("XS")]


def test_merge_counts_and_sums():
    text, segs = load()
    out = pex.merge(text, segs)
    devs = devices(out)
    assert len(devs) == 4
    seg0 = devs[0]
    assert seg0[1:6] == ["XA", "NG", "VSS", "VSS", "sg13_hv_nmos"]
    p = dict(kv.split("=") for kv in seg0[6:])
    assert p["w"] == "4u" and p["ng"] == "2" and p["l"] == "1u"
    # drain side after orientation: X0 has XA as its source (0.68p), X1 has XA as drain (0.38p)
    assert pex.num(p["ad"]) == pytest.approx(0.68e-12 + 0.38e-12)
    assert pex.num(p["as"]) == pytest.approx(0.38e-12 + 0.68e-12)
    assert p["pre_layout"] == "0"
    assert [line for line in out if line.startswith("C")] == ["C0 XA VSS 12.5f", "C1 NG XA 1.5f"]


def test_missing_finger_fails():
    text, segs = load()
    segs[1][4] = 3
    with pytest.raises(SystemExit):
        pex.merge(text, segs)


def test_left_over_finger_fails():
    text, segs = load()
    with pytest.raises(SystemExit):
        pex.merge(text, segs[:3])


def test_wrong_gate_net_fails():
    text, segs = load()
    segs[2][2] = "SAB0"
    with pytest.raises(SystemExit):
        pex.merge(text, segs)


def test_garbled_number_fails():
    text, segs = load()
    with pytest.raises(ValueError):
        pex.merge(text.replace("ad=0.38p pd=2.38u as=0.68p", "ad=0.3?8p pd=2.38u as=0.68p", 1), segs)
