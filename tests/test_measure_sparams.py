"""arkrf.measure.sparams against hand calculations: a 6 dB T attenuator and a unilateral
two-port whose mu is 1/|S22|, both simulated in ngspice (tests/cases/measure); least and
greatest in both orders; a band the sweep does not cover fails."""
import math

import numpy as np
import pytest

from arkrf.measure import read_wrdata
from arkrf.measure import sparams as sp
from arkrf.measure.read import MeasureError, Table
from spice import run_case

RS = 50.0


def db20(x):
    return 20 * math.log10(abs(x))


@pytest.fixture(scope="module")
def attenuator(tmp_path_factory):
    d = run_case("attenuator", tmp_path_factory.mktemp("att"), temp=27)
    return sp.two_port(read_wrdata(d / "fwd.txt"), read_wrdata(d / "rev.txt"), "v(p1)", "v(p2)")


def test_attenuator_against_hand(attenuator):
    # T pad: series arms a, shunt b, between 50 ohm ports (the deck's E96 values)
    a, b = 16.5, 66.5
    zin = a + b * (a + RS) / (b + a + RS)
    s11 = (zin - RS) / (zin + RS)                      # -52.0 dB
    # port 2's voltage into 50 ohm from Vs = 1 behind 50 ohm, doubled
    v_mid = zin / (zin + RS) * (b * (a + RS) / (b + a + RS)) / zin
    s21 = 2 * v_mid * RS / (a + RS)                    # -6.0 dB
    for name, s, hand in (("s11", attenuator.s11, s11), ("s22", attenuator.s22, s11),
                          ("s21", attenuator.s21, s21), ("s12", attenuator.s12, s21)):
        print(f"attenuator_{name}_1g_db = {sp.db(sp.at(attenuator.f, s, 1e9)):.4f} "
              f"(hand {db20(hand):.4f})")
        assert np.all(np.abs(sp.db(s) - db20(hand)) < 0.05)
    assert abs(db20(s21) + 6.0) < 0.01 and abs(db20(s11) + 52.0) < 0.1


@pytest.fixture(scope="module", params=[150.0, 25.0, -150.0])
def unilateral(request, tmp_path_factory):
    rout = request.param
    d = run_case("unilateral", tmp_path_factory.mktemp("uni"), rout=rout)
    return rout, sp.two_port(read_wrdata(d / "fwd.txt"), read_wrdata(d / "rev.txt"),
                             "v(p1)", "v(p2)")


def test_unilateral_mu_against_hand(unilateral):
    rout, s = unilateral
    s11 = (100 - RS) / (100 + RS)                      # 1/3
    s22 = (rout - RS) / (rout + RS)                    # 1/2, -1/3, 2
    s21 = -2 * 0.1 * (100 / 150) * (rout * RS / (rout + RS))  # vs/2 -> gm -> rout || 50, x2
    assert np.allclose(s.s11, s11) and np.allclose(s.s22, s22)
    assert np.allclose(s.s21, s21) and np.allclose(s.s12, 0, atol=1e-12)
    # S12 = 0: mu = 1/|S22|, and 1/|S11| = 3 seen from the other port, so where |S22| is not
    # 1/3 a swap of the ports (or of fwd and rev) cannot pass
    m, f = sp.least(s.f, sp.mu(s), 1e7, 1e10)
    print(f"unilateral_rout_{rout:g}_mu_min = {m:.6f} (hand {1 / abs(s22):.6f})")
    assert m == pytest.approx(1 / abs(s22), rel=1e-6)
    if rout != 25.0:
        assert m != pytest.approx(1 / abs(s11), rel=0.01)
    assert (m >= 1) == (rout > 0)                      # the negative output resistance is unstable


def _ac(f, **v):
    return Table("<test>", "frequency", np.asarray(f, float), {k: np.asarray(x) for k, x in v.items()})


def test_s_from_port_voltages_by_hand():
    # matched input: V(port) = Vs/2 gives S11 = 0; V(other) = Vs gives S21 = 2 (6.02 dB)
    fwd = _ac([1e9, 2e9], **{"v(a)": [0.5 + 0j, 0.25 + 0j], "v(b)": [1.0 + 0j, 0.5j]})
    rev = _ac([1e9, 2e9], **{"v(a)": [0.1 + 0j, 0.1 + 0j], "v(b)": [0.75 + 0j, 0.5 + 0j]})
    s = sp.two_port(fwd, rev, "v(a)", "v(b)")
    assert np.allclose(s.s11, [0, -0.5]) and np.allclose(s.s21, [2, 1j])
    assert np.allclose(s.s22, [0.5, 0]) and np.allclose(s.s12, [0.2, 0.2])


def test_two_port_refuses_bad_runs():
    good = _ac([1e9, 2e9], **{"v(a)": [0.5 + 0j] * 2, "v(b)": [0.5 + 0j] * 2})
    other = _ac([1e9, 3e9], **{"v(a)": [0.5 + 0j] * 2, "v(b)": [0.5 + 0j] * 2})
    real = _ac([1e9, 2e9], **{"v(a)": [0.5] * 2, "v(b)": [0.5] * 2})
    tran = Table("<t>", "time", np.array([0, 1e-9]), good.vectors)
    with pytest.raises(MeasureError, match="one frequency grid"):
        sp.two_port(good, other, "v(a)", "v(b)")
    with pytest.raises(MeasureError, match="is real"):
        sp.two_port(good, real, "v(a)", "v(b)")
    with pytest.raises(MeasureError, match="AC runs"):
        sp.two_port(tran, good, "v(a)", "v(b)")
    with pytest.raises(MeasureError, match="no vector"):
        sp.two_port(good, good, "v(a)", "v(out)")


F = np.array([1e8, 5e8, 1e9, 1.5e9, 2e9])


@pytest.mark.parametrize("y, lo_at, hi_at", [
    ([0, 3.0, 1.0, 2.0, 0], 1e9, 5e8),   # least in the middle, greatest at the low edge
    ([0, 1.0, 3.0, 2.0, 0], 5e8, 1e9),   # the same values, the other order
])
def test_least_and_greatest_both_orders(y, lo_at, hi_at):
    lo, f_lo = sp.least(F, np.array(y), 5e8, 1.5e9)
    hi, f_hi = sp.greatest(F, np.array(y), 5e8, 1.5e9)
    assert (lo, f_lo, hi, f_hi) == (1.0, lo_at, 3.0, hi_at)


def test_points_outside_the_band_are_not_counted():
    y = np.array([-9.0, 0, 1, 0, 9.0])
    assert sp.least(F, y, 5e8, 1.5e9)[0] == 0 and sp.greatest(F, y, 5e8, 1.5e9)[0] == 1


def test_band_edges_off_the_sweep_are_interpolated_in_log_f():
    f = np.array([1e8, 1e9, 1e10])
    y = np.array([10.0, 0.0, 10.0])
    # 316 MHz is half way in log f from 100 MHz to 1 GHz
    lo, at = sp.least(f, -y, 10 ** 8.5, 10 ** 9.2)
    assert (lo, at) == (pytest.approx(-5.0), pytest.approx(10 ** 8.5))


def test_band_not_covered_fails():
    with pytest.raises(MeasureError, match="does not cover"):
        sp.least(F, np.zeros(5), 5e8, 2.5e9)
    with pytest.raises(MeasureError, match="does not cover"):
        sp.greatest(F, np.zeros(5), 5e7, 1e9)
    with pytest.raises(MeasureError, match="empty"):
        sp.least(F, np.zeros(5), 1e9, 1e9)
    with pytest.raises(MeasureError, match="real figure"):
        sp.least(F, np.zeros(5) + 1j, 5e8, 1e9)
    with pytest.raises(MeasureError, match="no sweep point inside"):
        sp.least(F, np.zeros(5), 1.1e9, 1.4e9)


def test_spot_frequency_must_be_on_the_sweep():
    assert sp.at(F, np.arange(5), 1e9) == 2
    with pytest.raises(MeasureError, match="not a point of the sweep"):
        sp.at(F, np.arange(5), 1.01e9)


def test_band_edge_just_past_the_sweep_fails():
    assert sp.least(F, np.arange(5.0), 5e8, 2e9) == (1.0, 5e8)       # the sweep ends at 2 GHz
    with pytest.raises(MeasureError, match="does not cover"):
        sp.least(F, np.arange(5.0), 5e8, 2e9 * (1 + 1e-8))
    with pytest.raises(MeasureError, match="does not cover"):
        sp.least(F, np.arange(5.0), 1e8 * (1 - 1e-8), 1e9)
