"""Waveform measurements of the channel: whole-period I/Q phasors against the drive, touch response as a
phasor difference, THD over harmonics 2..9, and the peak of a differential waveform.

All functions take uniformly sampled waveforms (ngspice `linearize`) and raise ValueError on a missing,
empty, non-finite, non-uniform or too short input, so that a garbled record can never read as a figure.
"""
import numpy as np

F_DRIVE = 150e3


def _check(t, y, name="waveform"):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.ndim != 1 or t.size != y.size:
        raise ValueError(f"{name}: time and values must be 1-D and of equal length ({t.shape} vs {y.shape})")
    if t.size < 16:
        raise ValueError(f"{name}: only {t.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError(f"{name}: non-finite samples")
    dt = np.diff(t)
    if np.any(dt <= 0):
        raise ValueError(f"{name}: time does not increase")
    if np.ptp(dt) > 1e-3 * dt.mean():
        raise ValueError(f"{name}: samples are not uniform (linearize the record first)")
    return t, y


SAMPLES_PER_PERIOD = 256


def whole_periods(t, y, t0, t1, f=F_DRIVE):
    """The largest whole number n of periods of f in [t0, t1] from t0, as y resampled (linearly) onto
    SAMPLES_PER_PERIOD points a period: a sum over these points is exact for harmonics up to 127.
    A window read off a sampled record (its first and last sample inside the true window) can come out up
    to one sample short of its true span: the count allows that one sample (design review R25: two periods
    on a 50 ns grid are 266 samples, 13.30 us, not 1 period)."""
    dt = t[1] - t[0]
    n = int(np.floor((t1 - t0 + dt) * f + 1e-9))
    if n < 1:
        raise ValueError(f"window {t0:.4g}..{t1:.4g} s holds no whole period of {f:g} Hz")
    if t0 < t[0] - 1e-3 * dt or t0 + n / f > t[-1] + dt * (1 + 1e-3):
        raise ValueError(f"window {t0:.4g}..{t0 + n / f:.4g} s is outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    if (n / f) / dt < 16:
        raise ValueError(f"window {t0:.4g}..{t0 + n / f:.4g} s holds under 16 samples")
    tt = t0 + np.arange(n * SAMPLES_PER_PERIOD) / (SAMPLES_PER_PERIOD * f)
    # the last sample stands for the interval up to t[-1] + dt: extend flat
    return tt, np.interp(tt, np.r_[t, t[-1] + dt], np.r_[y, y[-1]]), n


def harmonic(t, y, k=1, f=F_DRIVE, t0=None, t1=None):
    """Complex peak amplitude of harmonic k of y over whole periods in [t0, t1] (default: the whole record,
    cut to whole periods from its start): y ~ Re(A exp(j 2 pi k f t))."""
    t, y = _check(t, y)
    t0 = t[0] if t0 is None else t0
    t1 = t[-1] + (t[1] - t[0]) if t1 is None else t1
    tt, yy, _ = whole_periods(t, y, t0, t1, f)
    return 2.0 * np.mean(yy * np.exp(-2j * np.pi * k * f * tt))


def phasor(t, y, ref, t0, t1, f=F_DRIVE):
    """Whole-period I/Q phasor of y referred to the drive: amplitude (peak) and phase relative to ref."""
    a = harmonic(t, y, 1, f, t0, t1)
    r = harmonic(t, ref, 1, f, t0, t1)
    if abs(r) == 0:
        raise ValueError("reference (drive) has no fundamental in the window")
    return a * np.conj(r) / abs(r)


def touch_response(p_touch, p_plain):
    """Touch response: magnitude of the phasor difference (never a difference of magnitudes)."""
    return float(abs(complex(p_touch) - complex(p_plain)))


def thd_db(t, y, f=F_DRIVE, t0=None, t1=None, harmonics=range(2, 10)):
    """Total harmonic distortion in dBc over the given harmonics, on whole periods."""
    t, y = _check(t, y)
    fs = 1.0 / (t[1] - t[0])
    if max(harmonics) * f >= fs / 2:
        raise ValueError(f"sample rate {fs:g} Hz too low for harmonic {max(harmonics)} of {f:g} Hz")
    h1 = abs(harmonic(t, y, 1, f, t0, t1))
    if h1 == 0:
        raise ValueError("no fundamental")
    hs = np.array([abs(harmonic(t, y, k, f, t0, t1)) for k in harmonics])
    return float(20 * np.log10(np.sqrt(np.sum(hs ** 2)) / h1))


def peak(y):
    """Largest absolute value of a differential waveform."""
    y = np.asarray(y, dtype=float)
    if y.size == 0 or not np.all(np.isfinite(y)):
        raise ValueError("empty or non-finite waveform")
    return float(np.max(np.abs(y)))


def worst(values, sense):
    """The worst of several figures: sense 'max' for a figure with an upper limit, 'min' for a lower one."""
    v = [float(x) for x in values]
    if not v or not all(np.isfinite(v)):
        raise ValueError("no finite values to pick the worst from")
    if sense == "max":
        return max(v)
    if sense == "min":
        return min(v)
    raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
