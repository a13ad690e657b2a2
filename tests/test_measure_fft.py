"""arkrf.measure.fft: tones read exactly from whole-period records; anything else fails."""
import numpy as np
import pytest

from arkrf.measure.fft import step, tones
from arkrf.measure.read import MeasureError

DT = 1e-11
N = 1000  # 10 ns: whole periods of 100 MHz and its multiples


def test_tones_amplitude_and_phase():
    t = np.arange(N) * DT
    x = 0.3 + 0.5 * np.cos(2 * np.pi * 1e9 * t) + 0.02 * np.sin(2 * np.pi * 3e9 * t)
    a = tones(x, DT, [1e9, 3e9, 2e9])
    assert np.allclose(a, [0.5, -0.02j, 0], atol=1e-12)


@pytest.mark.parametrize("f, match", [
    (1.05e9, "off the FFT grid"),            # 10.5 periods
    (1.00015e9, "off the FFT grid"),         # 10.0015 periods: just past the 0.001 allowed
    (5e7, "too short for one period"),       # half a period
    (5e10, "at or above Nyquist"),
])
def test_off_grid_short_or_above_nyquist_fails(f, match):
    with pytest.raises(MeasureError, match=match):
        tones(np.zeros(N), DT, [f])


def test_within_the_rounding_of_the_time_scale_passes():
    assert abs(tones(np.zeros(N), DT, [1.00009e9])[0]) == 0   # 10.0009 periods


def test_nan_and_tiny_records_fail():
    x = np.zeros(N)
    x[7] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        tones(x, DT, [1e9])
    with pytest.raises(MeasureError, match="too short"):
        tones(np.zeros(2), DT, [1e9])


def test_step_of_a_uniform_record():
    assert step(np.arange(N) * DT) == pytest.approx(DT)
    t = np.arange(N) * DT
    t[500] += 0.1 * DT                       # ngspice's own time steps, not linearized
    with pytest.raises(MeasureError, match="not uniformly sampled"):
        step(t)
    with pytest.raises(MeasureError, match="too short"):
        step([0.0, 1e-11])


@pytest.mark.parametrize("off, ok", [(0.0009, True), (0.0011, False)])
def test_step_just_past_its_tolerance(off, ok):
    t = np.arange(N) * DT
    t[500:] += off * DT                      # one step longer by off x DT
    if ok:
        step(t)
    else:
        with pytest.raises(MeasureError, match="not uniformly sampled"):
            step(t)
