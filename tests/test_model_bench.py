"""The model bench's own pieces (kscc/model.py and its decks) without the simulator: the agreement figure,
the codes handed to a run, and what the decks must hold (the servo's hold, per-side Rp, run lengths)."""
import re
from pathlib import Path

import pytest

from kscc import measure, model

DECKS = Path(__file__).resolve().parents[1] / "benches" / "model"
SERVO_SETTLE_SLOWEST_US = 103.2  # stab_servo's settle_us at ss_cold, the slowest corner


def test_agreement_is_relative_to_transistors():
    assert model.agreement(0.050, 0.0475) == pytest.approx(100 * 0.0025 / 0.0475)
    assert model.agreement(0.045, 0.0475) == pytest.approx(100 * 0.0025 / 0.0475)


@pytest.mark.parametrize("tr", [0.0, -1e-3, float("nan")])
def test_agreement_without_a_transistor_amplitude_raises(tr):
    with pytest.raises(ValueError, match="nothing to compare"):
        model.agreement(0.05, tr)


def test_code_params():
    assert model.code_params({"rb": 10, "sa": 9, "ra": 0, "sb": 0}) == "sa=9 sb=0 ra=0 rb=10"
    assert model.code_params(model.FIXED_CODES) == "sa=16 sb=0 ra=0 rb=8"


def tran_stop_us(deck):
    m = re.search(r"^tran\s+\S+\s+(\d+(?:\.\d+)?)u\b", (DECKS / deck).read_text(), re.M)
    assert m, f"{deck}: no tran line"
    return float(m[1])


def test_transistor_run_outlasts_the_servo_by_24_periods():
    periods_after = (tran_stop_us("fixed_tr.sp") - SERVO_SETTLE_SLOWEST_US) * 1e-6 * measure.F_DRIVE
    assert periods_after >= 24


def test_channel_passes_the_servo_hold_and_fixed_codes_hold_it_low():
    channel = (DECKS / "channel.sp").read_text()
    assert re.search(r"^NCA xa xb vop von hold mca$", channel, re.M)
    assert "dpkrst dpksel dcmpclk dhold]" in channel and "pkrst pksel cmpclk hold] fromlogic" in channel
    assert re.search(r"^NCA xa xb vop von lo mca$", (DECKS / "fixed.sp").read_text(), re.M)
    assert re.search(r"^R21 0 lhold 500$", (DECKS / "fixed_tr.sp").read_text(), re.M)


@pytest.mark.parametrize("deck", ["channel.sp", "fixed.sp"])
def test_panel_has_rp_per_side(deck):
    text = (DECKS / deck).read_text()
    assert re.search(r"^\.param rp_a=\{rp\} rp_b=\{rp\}$", text, re.M)
    assert re.search(r"^\.model mpanel_a kscc_panel rp=\{rp_a\}", text, re.M)
    assert re.search(r"^\.model mpanel_b kscc_panel rp=\{rp_b\}", text, re.M)
