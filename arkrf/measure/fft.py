"""Coherent FFT of a uniformly sampled record.

A tone is read from the one DFT bin it falls in, which is exact only when the record holds a
whole number of the tone's periods; anything else leaks into other bins and reads low.  So a
tone off the grid, a record shorter than one period, a tone at or above Nyquist and a record
not uniformly sampled (ngspice's own time steps: use `linearize`) are errors, never a guess.
"""
from __future__ import annotations

import numpy as np

from arkrf.measure.read import MeasureError

# How far f x T may sit from a whole number of periods: far below the half period of a tone
# that would leak, far above wrdata's 9-digit rounding of the time scale.
CYCLES_TOL = 1e-3
# How far a time step may differ from the record's mean step (wrdata rounds to 9 digits).
STEP_RTOL = 1e-3


def step(t) -> float:
    """The sample step of a uniformly sampled time record."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 3:
        raise MeasureError(f"a record of {t.size} samples is too short")
    d = np.diff(t)
    dt = (t[-1] - t[0]) / (t.size - 1)
    if dt <= 0 or np.any(np.abs(d - dt) > STEP_RTOL * dt):
        raise MeasureError("the record is not uniformly sampled (linearize before wrdata)")
    return float(dt)


def bin_of(f: float, n: int, dt: float) -> int:
    """The DFT bin of tone f in a record of n samples at step dt; raise unless coherent."""
    cycles = f * n * dt
    k = int(round(cycles))
    if cycles < 1 - CYCLES_TOL:
        raise MeasureError(f"the record ({n * dt:g} s) is too short for one period of {f:g} Hz")
    if abs(cycles - k) > CYCLES_TOL:
        raise MeasureError(f"{f:g} Hz is off the FFT grid: the record holds {cycles:.4f} of its "
                           "periods, not a whole number")
    if 2 * k >= n:
        raise MeasureError(f"{f:g} Hz is at or above Nyquist for a step of {dt:g} s")
    return k


def tones(x, dt: float, freqs) -> np.ndarray:
    """Complex peak amplitudes of the tones `freqs` in the record x (one window): a cosine of
    amplitude A and phase p reads A exp(j p)."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 3:
        raise MeasureError(f"a window of {x.size} samples is too short")
    if not np.all(np.isfinite(x)):
        raise MeasureError("the record holds NaN or infinity")
    spec = np.fft.rfft(x)
    ks = [bin_of(f, x.size, dt) for f in freqs]
    return np.array([2 * spec[k] / x.size for k in ks])
