"""Known-answer tests of the waveform measurements (kscc.measure)."""
import numpy as np
import pytest

from kscc import measure

F = measure.F_DRIVE
W = 2 * np.pi * F


def record(periods=8, n=512, t0=0.0):
    return t0 + np.arange(periods * n) / (n * F)


def test_amplitude_is_peak_not_twice_or_half():
    t = record()
    a = measure.harmonic(t, 1.3 * np.sin(W * t + 0.4) + 0.7)
    assert abs(a) == pytest.approx(1.3, rel=1e-6)


def test_phase_sign_against_drive():
    t = record()
    ref = 1.2 * np.sin(W * t) + 1.65
    lead = 0.5 * np.sin(W * t + np.deg2rad(30))
    lag = 0.5 * np.sin(W * t - np.deg2rad(30))
    assert np.rad2deg(np.angle(measure.phasor(t, lead, ref, t[0], t[-1] + t[1]))) == pytest.approx(30, abs=1e-6)
    assert np.rad2deg(np.angle(measure.phasor(t, lag, ref, t[0], t[-1] + t[1]))) == pytest.approx(-30, abs=1e-6)


def test_window_takes_whole_periods_only():
    t = record(periods=10)
    y = np.sin(W * t)
    # a window of 2.6 periods is cut to 2; a partial period would bias the amplitude
    a = measure.harmonic(t, y, t0=t[100], t1=t[100] + 2.6 / F)
    assert abs(a) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(ValueError):
        measure.harmonic(t, y, t0=t[0], t1=t[0] + 0.5 / F)


@pytest.mark.parametrize("samples, periods", [(266, 2), (267, 2), (200, 1), (533, 4)])
def test_window_one_sample_short_still_counts_its_periods(samples, periods):
    """Review finding R25: two periods on a 50 ns grid span 266 or 267 samples (13.30 or 13.35 us); 266
    must count as two periods, and a window of 1.5 periods as one."""
    dt = 50e-9
    t = np.arange(2000) * dt
    y = 0.4 * np.sin(W * t + 0.2) + 0.1 * np.sin(W * t / 3)  # a slow term that a partial period would leak
    t0 = t[300]
    tt, _, n = measure.whole_periods(t, y, t0, t0 + samples * dt)
    assert n == periods
    assert tt[-1] < t0 + periods / F


def test_two_period_window_amplitude_on_50ns_grid():
    dt = 50e-9
    t = np.arange(4000) * dt
    a = measure.harmonic(t, 0.4 * np.sin(W * t + 0.2), t0=t[700], t1=t[700] + 266 * dt)
    assert abs(a) == pytest.approx(0.4, rel=1e-3)  # linear resampling of 133 points a period: 2e-4


@pytest.mark.parametrize("angle_deg", [90, 180])
def test_touch_is_phasor_difference(angle_deg):
    """Review finding R4: a 2 mV touch at 90 and 180 degrees to an 80 mV residual (40 times larger)."""
    t = record()
    ref = np.sin(W * t)
    residual = 0.080 * np.sin(W * t + 0.3)
    touch = 0.002 * np.sin(W * t + 0.3 + np.deg2rad(angle_deg))
    p0 = measure.phasor(t, residual, ref, t[0], t[-1] + t[1])
    p1 = measure.phasor(t, residual + touch, ref, t[0], t[-1] + t[1])
    assert measure.touch_response(p1, p0) == pytest.approx(0.002, rel=1e-6)
    scalar = abs(p1) - abs(p0)  # what an amplitude difference would read: about 0 and -1 of the touch
    assert abs(scalar / 0.002 - {90: 0.0, 180: -1.0}[angle_deg]) < 0.03


def test_thd_of_known_harmonics():
    t = record(periods=8, n=256)
    y = np.sin(W * t) + 0.01 * np.sin(3 * W * t + 1) + 0.005 * np.cos(5 * W * t)
    assert measure.thd_db(t, y) == pytest.approx(20 * np.log10(np.hypot(0.01, 0.005)), abs=1e-6)


def test_thd_ignores_offset_and_counts_harmonic_nine():
    t = record(periods=8, n=256)
    y = 2.0 + np.sin(W * t) + 0.02 * np.sin(9 * W * t)
    assert measure.thd_db(t, y) == pytest.approx(20 * np.log10(0.02), abs=1e-6)


def test_peak_of_differential_takes_either_sign():
    assert measure.peak([-0.7, 0.5, 0.1]) == pytest.approx(0.7)
    assert measure.peak([0.7, -0.5, 0.1]) == pytest.approx(0.7)


@pytest.mark.parametrize("values", [[-40.0, -37.0], [-37.0, -40.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "max") == -37.0
    assert measure.worst(values, "min") == -40.0


@pytest.mark.parametrize("bad", [
    dict(t=[], y=[]),
    dict(t=np.arange(100.0), y=np.r_[np.zeros(99), np.nan]),
    dict(t=np.r_[np.arange(50.0), np.arange(50.0) + 50.5], y=np.zeros(100)),
    dict(t=np.arange(100.0), y=np.zeros(99)),
])
def test_garbled_waveforms_fail(bad):
    with pytest.raises(ValueError):
        measure.harmonic(bad["t"], bad["y"], f=0.01)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        measure.worst([], "max")
    with pytest.raises(ValueError):
        measure.worst([1.0], "mean")
