"""arkrf.measure.steps: P1dB and IIP3 of y = a1 x - a3 x^3 in ngspice against the hand values,
and synthetic records for each failure: DC drift, IM3 slope, a first level too high, no
compression, a record shorter than its schedule, an input at the wrong level."""
import math

import numpy as np
import pytest

from arkrf.measure import read_wrdata
from arkrf.measure import steps as st
from arkrf.measure.read import MeasureError
from spice import CASES, run_case

A1, A3 = 10.0, 145.0


def test_dbm_by_hand():
    # 1 V peak across 50 ohm is 10 mW, +10 dBm; a 1 V open-circuit source makes 0.5 V peak
    # available to a matched input: 2.5 mW, +3.98 dBm
    assert st.dbm(1.0) == pytest.approx(10.0)
    assert st.dbm(1.0 * st._scale("open")) == pytest.approx(10 * math.log10(2.5))
    assert st.amplitude(st.dbm(0.3)) == pytest.approx(0.3)


# ---- the cubic hand case, simulated ------------------------------------------------------

HAND_P1DB = st.dbm(math.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)) * A1 / A3))   # -10.00 dBm
HAND_IIP3 = st.dbm(math.sqrt(4 * A1 / (3 * A3)))                        # -0.36 dBm

P1DB_STEPS = st.Steps(tones=(1e9,), levels_dbm=(-31, -19, -15, -13, -12, -11, -10, -9),
                      grid_hz=1e8, settle=1, window=1, windows=2, points=64)
TWOTONE_STEPS = st.Steps(tones=(0.98e9, 1.02e9), levels_dbm=(-30, -25), grid_hz=2e7,
                         settle=1, window=1, windows=2, points=64)


def cubic(steps, tmp_path):
    d = run_case("cubic", tmp_path, stimulus=steps.ngspice("x", source="port"))
    t = read_wrdata(d / "tran.txt")
    return t.x, t["v(x)"], t["v(y)"]


def test_hand_values():
    assert HAND_P1DB == pytest.approx(-10.0, abs=0.01)
    # the rounded 0.145 a1/a3 is the same point within 0.01 dB
    assert st.dbm(math.sqrt(0.145 * A1 / A3)) == pytest.approx(HAND_P1DB, abs=0.01)
    assert HAND_IIP3 == pytest.approx(-0.36, abs=0.01)


def test_cubic_p1db(tmp_path):
    r = st.p1db(*cubic(P1DB_STEPS, tmp_path), P1DB_STEPS, source="port")
    print(f"cubic_ip1db_dbm = {r.ip1db_dbm:.4f} (hand {HAND_P1DB:.4f})")
    assert abs(r.ip1db_dbm - HAND_P1DB) < 0.2
    assert r.gain_db == pytest.approx(20 * math.log10(A1), abs=0.02)
    assert np.all(np.diff(r.compression_db) < 0)


def test_cubic_iip3(tmp_path):
    r = st.iip3(*cubic(TWOTONE_STEPS, tmp_path), TWOTONE_STEPS, source="port",
                ip1db_dbm=HAND_P1DB)
    print(f"cubic_iip3_dbm = {r.iip3_dbm:.4f} (hand {HAND_IIP3:.4f}); at the lower level "
          f"{r.iip3_lower_dbm:.4f}; IM3 slopes {r.slopes[0]:.4f}, {r.slopes[1]:.4f} dB/dB")
    assert abs(r.iip3_dbm - HAND_IIP3) < 0.2
    assert abs(r.iip3_lower_dbm - HAND_IIP3) < 0.2
    assert all(abs(s - 3) < 0.05 for s in r.slopes)


def test_the_same_record_read_as_an_open_source_fails(tmp_path):
    # x is the port voltage; read as a source's open-circuit voltage it sits 6 dB low
    with pytest.raises(MeasureError, match="schedule's"):
        st.p1db(*cubic(P1DB_STEPS, tmp_path), P1DB_STEPS, source="open")


def test_the_deck_takes_the_stimulus_from_the_schedule():
    assert "{stimulus}" in (CASES / "cubic.sp").read_text()


# ---- synthetic records -------------------------------------------------------------------

def record(steps, gain, dc=lambda i, j: 0.0, im3=lambda i: (0.0, 0.0), source="open"):
    """A record of `steps` as the schedule writes it: vin the source's stepped tones; vout
    gain(i) x the matched input, plus im3(i) = (amplitude at 2f1-f2, at 2f2-f1) and a DC level
    dc(i, j) in window j of level i (the settling part takes window 0's)."""
    dt = steps.dt
    n = round(steps.tstop / dt) + 1
    t = np.arange(n) * dt
    vin, vout = np.zeros(n), np.zeros(n)
    per = round(1 / (steps.grid_hz * dt))
    for i in range(len(steps.levels_dbm)):
        a = steps.amplitude_v(i, source)
        lo, hi = i * steps.level_periods * per, (i + 1) * steps.level_periods * per
        seg = slice(lo, hi)
        wave = sum(np.sin(2 * np.pi * f * t[seg]) for f in steps.tones)
        vin[seg] = a * wave
        vout[seg] = gain(i) * a * st._scale(source) * wave
        if len(steps.tones) == 2:
            f1, f2 = steps.tones
            b, c = im3(i)
            vout[seg] += b * np.sin(2 * np.pi * (2 * f1 - f2) * t[seg])
            vout[seg] += c * np.sin(2 * np.pi * (2 * f2 - f1) * t[seg])
        for j in range(-1, steps.windows):
            w0 = lo + (steps.settle + max(j, 0) * steps.window) * per if j >= 0 else lo
            w1 = lo + (steps.settle + (j + 1) * steps.window) * per if j >= 0 else w0 + steps.settle * per
            vout[w0:w1] += dc(i, max(j, 0))
    return t, vin, vout


STEPS = st.Steps(tones=(1e9,), levels_dbm=(-32, -12, -10, -8), grid_hz=1e8, settle=2, window=1,
                 windows=3, points=16)
# gain of each level in dB below the first; the quadratic through the top three reads
# P1dB at -10 + sqrt(17) - 3 = -8.877 dBm (test_synthetic_p1db_by_hand)
COMP = [0.0, -0.5, -0.75, -1.25]
P_COMP = -10 + math.sqrt(17) - 3


def gain_of(comp):
    return lambda i: 10 ** ((20 + comp[i]) / 20)


@pytest.mark.parametrize("drift_mv, ok", [(9.9, True), (10.1, False)])
def test_dc_drift_between_the_last_two_windows(drift_mv, ok):
    # OUT's mean walks at level 2 only; window 0 is further off still, unread by the check
    dc = lambda i, j: (0.05 if j == 0 else 0.4 + (drift_mv * 1e-3 if j == 2 else 0)) if i == 2 else 0.9
    rec = record(STEPS, gain_of(COMP), dc=dc)
    if ok:
        r = st.p1db(*rec, STEPS)
        assert r.levels[2].means == pytest.approx([0.05, 0.4, 0.4 + drift_mv * 1e-3], abs=1e-9)
    else:
        with pytest.raises(MeasureError, match=r"level 2 .* moved 10\.10 mV"):
            st.p1db(*rec, STEPS)


def test_p1db_failures():
    with pytest.raises(MeasureError, match="no level compressed 1 dB"):
        st.p1db(*record(STEPS, gain_of([0, -0.2, -0.5, -0.9])), STEPS)
    high = st.Steps(tones=(1e9,), levels_dbm=(-20, -12, -10, -8), grid_hz=1e8, settle=2,
                    window=1, windows=2, points=16)
    with pytest.raises(MeasureError, match="less than 20 dB"):
        st.p1db(*record(high, gain_of(COMP)), high)
    t, vin, vout = record(STEPS, gain_of(COMP))
    cut = len(t) - 20
    with pytest.raises(MeasureError, match="shorter than its schedule"):
        st.p1db(t[:cut], vin[:cut], vout[:cut], STEPS)
    with pytest.raises(MeasureError, match="schedule's"):
        st.p1db(t, vin * 1.02, vout, STEPS)            # 0.17 dB off the schedule's level
    with pytest.raises(MeasureError, match="not uniformly sampled"):
        st.p1db(np.r_[t[:100], t[100:] + 1e-13], vin, vout, STEPS)
    with pytest.raises(MeasureError, match="one tone"):
        st.p1db(t, vin, vout, TWOTONE_STEPS)


def test_schedule_refuses_counts_it_cannot_read():
    with pytest.raises(MeasureError, match="whole multiple of the grid"):
        st.Steps(tones=(1.05e9,), levels_dbm=(-30,), grid_hz=1e8)
    with pytest.raises(MeasureError, match="two a level"):
        st.Steps(tones=(1e9,), levels_dbm=(-30,), grid_hz=1e8, windows=1)


TT = st.Steps(tones=(0.98e9, 1.02e9), levels_dbm=(-30, -25), grid_hz=2e7, settle=1, window=1,
              windows=2, points=16)


def twotone(slope_low=3.0, slope_high=3.0, ratio_low=0.01, ratio_high=0.01):
    """IM3 at -30 dBm of ratio x the output tone; at -25 dBm risen by slope x 5 dB."""
    g = 10.0
    a = [TT.amplitude_v(i) * 0.5 * g for i in range(2)]
    b = [a[0] * ratio_low, a[0] * ratio_low * 10 ** (slope_low * 5 / 20)]
    c = [a[0] * ratio_high, a[0] * ratio_high * 10 ** (slope_high * 5 / 20)]
    return record(TT, lambda i: g, im3=lambda i: (b[i], c[i]))


def test_synthetic_iip3_by_hand():
    # IM3 40 dB under the tones at -30 dBm: IIP3 = -30 + 40/2 = -10 dBm
    r = st.iip3(*twotone(), TT)
    assert r.iip3_dbm == pytest.approx(-10.0, abs=1e-6)
    assert r.iip3_lower_dbm == pytest.approx(-10.0, abs=1e-6)


@pytest.mark.parametrize("low, high", [(0.02, 0.01), (0.01, 0.02)])
def test_iip3_takes_the_worse_side_in_either_order(low, high):
    # IM3 at -34 dBc on one side gives -13 dBm, at -40 dBc on the other -10 dBm
    r = st.iip3(*twotone(ratio_low=low, ratio_high=high), TT)
    assert r.iip3_dbm == pytest.approx(-30 + 20 * math.log10(1 / 0.02) / 2, abs=1e-6)


@pytest.mark.parametrize("slope, ok", [(3.49, True), (3.51, False), (2.51, True), (2.49, False)])
@pytest.mark.parametrize("side", ["low", "high"])
def test_im3_slope_just_past_half_a_db(slope, ok, side):
    kw = {f"slope_{side}": slope}
    if ok:
        r = st.iip3(*twotone(**kw), TT)
        assert r.slopes[0 if side == "low" else 1] == pytest.approx(slope, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="not third-order"):
            st.iip3(*twotone(**kw), TT)


def test_iip3_failures():
    rec = twotone()
    with pytest.raises(MeasureError, match="less than 10 dB below P1dB"):
        st.iip3(*rec, TT, ip1db_dbm=-15.5)
    st.iip3(*rec, TT, ip1db_dbm=-15.0)
    with pytest.raises(MeasureError, match="two tones"):
        st.iip3(*rec, P1DB_STEPS)
    silent = record(TT, lambda i: 10.0)
    with pytest.raises(MeasureError, match="reads zero|not third-order"):
        st.iip3(*silent, TT)


@pytest.mark.parametrize("drift_mv, ok", [(9.9, True), (10.1, False)])
def test_the_twotone_drift_check_reads_vdc(drift_mv, ok):
    # the LNA's twotone bench reads the load behind its DC block and holds OUT's mean (vdc):
    # OUT walks between the upper level's two windows only
    t, vin, vout = twotone()
    dc_only = record(TT, lambda i: 0.0,
                     dc=lambda i, j: 0.8 + (drift_mv * 1e-3 if (i, j) == (1, 1) else 0))[2]
    if ok:
        r = st.iip3(t, vin, vout, TT, vdc=dc_only)
        assert r.iip3_dbm == pytest.approx(-10.0, abs=1e-6)
        assert r.levels[1].means[-1] - r.levels[1].means[-2] == pytest.approx(drift_mv * 1e-3)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            st.iip3(t, vin, vout, TT, vdc=dc_only)


@pytest.mark.parametrize("db_off, ok", [(0.049, True), (0.051, False)])
def test_input_level_just_past_its_tolerance(db_off, ok):
    t, vin, vout = record(STEPS, gain_of(COMP))
    vin = vin * 10 ** (db_off / 20)
    if ok:
        st.p1db(t, vin, vout, STEPS)
    else:
        with pytest.raises(MeasureError, match="schedule's"):
            st.p1db(t, vin, vout, STEPS)


@pytest.mark.parametrize("first, ok", [(P_COMP - 20.01, True), (P_COMP - 19.99, False)])
def test_first_level_just_past_20_db_below_p1db(first, ok):
    # P1dB stays at -8.877 dBm (COMP), so the first level may sit 20 dB under it at the highest
    s = st.Steps(tones=(1e9,), levels_dbm=(first, -12, -10, -8), grid_hz=1e8, settle=2,
                 window=1, windows=2, points=16)
    rec = record(s, gain_of(COMP))
    if ok:
        assert st.p1db(*rec, s).ip1db_dbm == pytest.approx(P_COMP)
    else:
        with pytest.raises(MeasureError, match="less than 20 dB"):
            st.p1db(*rec, s)


# ---- settling(): a tau between the first search's points -----------------------------------

def test_settling_finds_tau_between_the_first_search_s_points():
    # OUT's mean after a step at period 100: 0.737 V + 60 mV exp(-k / 111.73 ns) a period, under
    # a 1 GHz tone.  The first search's points lie 0.48 % apart, and alone it answered
    # 111.96 ns (0.2 % off, as much as the counts' rounding); the second search, between the
    # best point's neighbours, finds it within 0.01 %
    per, tau_ns = 64, 111.73
    k = np.arange(1020, dtype=float)
    means = np.where(k < 100, 0.865, 0.737 + 0.06 * np.exp(-(k - 100) / tau_ns))
    t = np.arange(k.size * per) / (1e9 * per)
    v = np.repeat(means, per) + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    r = st.settling(t, v, 1e9, 100, 20)
    print(f"settling_tau_ns = {r.tau_s * 1e9:.4f} (hand {tau_ns})")
    assert r.tau_s * 1e9 == pytest.approx(tau_ns, rel=1e-4)


# ---- the drift check on a separate DC record, and each level's mean of another record ------

@pytest.mark.parametrize("drift_mv, ok", [(9.9, True), (10.1, False)])
def test_the_drift_check_reads_vdc_where_vout_is_behind_a_dc_block(drift_mv, ok):
    # vout has no DC (the load behind its block); vdc is OUT, which walks at level 2 only
    t, vin, vout = record(STEPS, gain_of(COMP))
    dc_only = record(STEPS, lambda i: 0.0,
                     dc=lambda i, j: 0.4 + (drift_mv * 1e-3 if (i, j) == (2, 2) else 0))[2]
    if ok:
        r = st.p1db(t, vin, vout, STEPS, vdc=dc_only)
        assert r.levels[2].means[-1] - r.levels[2].means[-2] == pytest.approx(drift_mv * 1e-3)
        assert r.ip1db_dbm == pytest.approx(P_COMP, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            st.p1db(t, vin, vout, STEPS, vdc=dc_only)
    # without vdc the same record's vout holds still: the check reads what it is given
    st.p1db(t, vin, vout, STEPS)
    # a NaN in OUT's record is no drift of zero
    nan = dc_only.copy()
    nan[STEPS.window_slices(t[0], STEPS.dt, t.size)[1][0].start + 1] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        st.p1db(t, vin, vout, STEPS, vdc=nan)


def test_each_level_reports_the_mean_of_another_record():
    t, vin, vout = record(STEPS, gain_of(COMP))
    idd = np.repeat([0.010, 0.011, 0.012, 0.013], len(t) // 4 + 1)[:len(t)]
    r = st.p1db(t, vin, vout, STEPS, mean_of={"idd": idd})
    # each level's last window lies inside its quarter of the record
    assert [lv.dc["idd"] for lv in r.levels] == pytest.approx([0.010, 0.011, 0.012, 0.013])
    bad = idd.copy()
    bad[STEPS.window_slices(t[0], STEPS.dt, t.size)[-1][-1].start + 1] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        st.p1db(t, vin, vout, STEPS, mean_of={"idd": bad})
    with pytest.raises(MeasureError, match="differ in length"):
        st.p1db(t, vin, vout, STEPS, mean_of={"idd": idd[:-1]})


# ---- the P1dB read: a quadratic through three levels ---------------------------------------

def quad_hand(p, c, target=-1.0):
    """The hand read: Lagrange's quadratic through three (level, compression) points, solved
    for `target` between the first two points past and before it, by bisection."""
    def q(x):
        (x0, x1, x2), (y0, y1, y2) = p, c
        return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
                + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
                + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1))) - target
    i = next(k for k in range(3) if c[k] <= target)
    lo, hi = p[i - 1], p[i]
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if q(mid) > 0 else (lo, mid)
    return lo


@pytest.mark.parametrize("comp, fit", [
    ([0, -0.5, -1.5, -1.2], (1, 2, 3)),     # the deepest level is the first past 1 dB
    ([0, -0.5, -1.2, -1.5], (1, 2, 3)),     # the deepest comes after the first past
    ([0, 0.3, -0.6, -1.5], (1, 2, 3)),      # expansion first: still against level 0
])
def test_p1db_takes_the_first_level_past_1_db(comp, fit):
    r = st.p1db(*record(STEPS, gain_of(comp)), STEPS)
    assert r.fit == fit
    assert r.ip1db_dbm == pytest.approx(quad_hand(STEPS.levels_dbm[1:], comp[1:]), abs=1e-6)


def test_synthetic_p1db_by_hand():
    # COMP through -12, -10, -8 dBm: -0.5, -0.75, -1.25 dB; with u = P + 10 the quadratic is
    # -0.03125 u^2 - 0.1875 u - 0.75, which is -1 at u^2 + 6 u - 8 = 0: u = sqrt(17) - 3
    r = st.p1db(*record(STEPS, gain_of(COMP)), STEPS)
    assert r.ip1db_dbm == pytest.approx(-10 + math.sqrt(17) - 3, abs=1e-6)
    assert r.gain_db == pytest.approx(20.0, abs=1e-9)


def test_the_crossing_in_the_top_interval_fits_the_three_top_levels():
    s = st.Steps(tones=(1e9,), levels_dbm=(-40, -14, -12, -10, -8), grid_hz=1e8, settle=2,
                 window=1, windows=2, points=16)
    comp = [0, -0.2, -0.4, -0.7, -1.3]
    r = st.p1db(*record(s, gain_of(comp)), s)
    assert r.fit == (2, 3, 4)
    assert r.ip1db_dbm == pytest.approx(quad_hand((-12, -10, -8), comp[2:]), abs=1e-6)
    # a crossing in the middle fits the level after it
    comp = [0, -0.6, -1.2, -1.8, -2.5]
    r = st.p1db(*record(s, gain_of(comp)), s)
    assert r.fit == (1, 2, 3)


def test_levels_that_do_not_bracket_p1db_fail():
    with pytest.raises(MeasureError, match="do not bracket P1dB"):
        st.p1db(*record(STEPS, gain_of([0, -1.2, -1.5, -2.0])), STEPS)
    with pytest.raises(MeasureError, match="no level compressed 1 dB"):
        st.p1db(*record(STEPS, gain_of([0, -0.3, -0.6, -0.99])), STEPS)
    three = st.Steps(tones=(1e9,), levels_dbm=(-32, -10, -8), grid_hz=1e8, settle=2,
                     window=1, windows=2, points=16)
    with pytest.raises(MeasureError, match="at least four levels"):
        st.p1db(*record(three, gain_of([0, -0.5, -1.5])), three)


# The bench's coarse levels on the cubic, whose compression is known in closed form:
# the fundamental of a1 x - a3 x^3 at amplitude A is (a1 - 3/4 a3 A^2) A exactly
COARSE = st.Steps(tones=(1e9,), levels_dbm=(-31, -12, -9, -6), grid_hz=1e8, settle=1,
                  window=1, windows=2, points=64)


def cubic_comp(p_dbm, against=COARSE.levels_dbm[0]):
    """The cubic's compression at p_dbm against its gain at the first level, as the bench
    reads it (-0.0075 dB at -31 dBm itself)."""
    def g(p):
        a = st.amplitude(p)
        return 20 * math.log10(1 - 0.75 * A3 * a * a / A1)
    return g(p_dbm) - g(against)


def cubic_p1db() -> float:
    """Where the cubic's compression against the first level reaches -1 dB (bisection):
    -9.969 dBm, 0.03 dB above HAND_P1DB, which is against the zero-amplitude gain."""
    lo, hi = -12.0, -9.0
    for _ in range(100):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if cubic_comp(mid) > -1 else (lo, mid)
    return lo


def test_cubic_p1db_through_coarse_levels(tmp_path):
    r = st.p1db(*cubic(COARSE, tmp_path), COARSE, source="port")
    true = cubic_p1db()
    hand_read = quad_hand(COARSE.levels_dbm[1:], [cubic_comp(p) for p in COARSE.levels_dbm[1:]])
    line = -12 + (-1 - cubic_comp(-12)) * 3 / (cubic_comp(-9) - cubic_comp(-12))
    print(f"cubic_coarse_ip1db_dbm = {r.ip1db_dbm:.4f} (hand: the quadratic through the same "
          f"levels {hand_read:.4f}; the true point against the first level {true:.4f}, "
          f"against zero amplitude {HAND_P1DB:.4f}; a straight line {line:.4f})")
    # the simulated read is the hand quadratic's; the cubic bends harder than the LNA (2.8 dB
    # down at -6 dBm), so at 3 dB steps the quadratic is 0.12 dB off its point, and a
    # straight line 0.26 dB
    assert r.ip1db_dbm == pytest.approx(hand_read, abs=0.01)
    assert abs(hand_read - true) < 0.5 * abs(line - true)
    assert HAND_P1DB == pytest.approx(true, abs=0.04)


def test_cubic_with_levels_that_do_not_bracket_fails(tmp_path):
    high = st.Steps(tones=(1e9,), levels_dbm=(-31, -9, -6, -3), grid_hz=1e8, settle=1,
                    window=1, windows=2, points=64)
    with pytest.raises(MeasureError, match="do not bracket P1dB"):
        st.p1db(*cubic(high, tmp_path), high, source="port")


# ---- the gate feeds' drop ------------------------------------------------------------------

def feed_record(drop_v):
    """STEPS' record with one gate feed whose mean drop is drop_v(level, window)."""
    t, vin, vout = record(STEPS, gain_of(COMP))
    far = np.full(t.size, 0.6)
    gate = far + record(STEPS, lambda i: 0.0, dc=drop_v)[2]
    return t, vin, vout, gate, far


@pytest.mark.parametrize("mv, ok", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_a_drop_just_either_side_of_the_limit(mv, ok):
    t, vin, vout, g, far = feed_record(lambda i, j: mv * 1e-3 if (i, j) == (2, 1) else 0.0)
    r = st.p1db(t, vin, vout, STEPS, feeds={"rf": (g, far)})
    if ok:
        w = st.gate_feed_check(r.levels, 2e-3)
        assert (w.feed, w.level, w.window) == ("rf", 2, 1)
        assert w.v == pytest.approx(mv * 1e-3, abs=1e-12)
    else:
        with pytest.raises(MeasureError, match=r"gate feed rf: mean drop .* window 1 of level 2"):
            st.gate_feed_check(r.levels, 2e-3)


@pytest.mark.parametrize("first, second", [(0.5, -1.5), (-1.5, 0.5)])
def test_the_worst_drop_of_two_feeds_in_either_order(first, second):
    t, vin, vout, ga, fa = feed_record(lambda i, j: first * 1e-3 if i == 1 else 0.0)
    _, _, _, gb, fb = feed_record(lambda i, j: second * 1e-3 if i == 3 else 0.0)
    r = st.p1db(t, vin, vout, STEPS, feeds={"rf": (ga, fa), "rb2": (gb, fb)})
    w = st.worst_drop(r.levels)
    big = ("rf", first, 1) if abs(first) > abs(second) else ("rb2", second, 3)
    assert (w.feed, w.level) == (big[0], big[2])
    assert w.v == pytest.approx(big[1] * 1e-3, abs=1e-12)
    assert st.worst_drop(r.levels, "rf").v == pytest.approx(first * 1e-3, abs=1e-12)


def test_a_garbled_or_missing_feed_fails():
    t, vin, vout, g, far = feed_record(lambda i, j: 0.0)
    bad = g.copy()
    bad[STEPS.window_slices(t[0], STEPS.dt, t.size)[1][0].start + 3] = np.nan
    with pytest.raises(MeasureError, match="gate feed rf.*NaN"):
        st.p1db(t, vin, vout, STEPS, feeds={"rf": (bad, far)})
    with pytest.raises(MeasureError, match="differ in length"):
        st.p1db(t, vin, vout, STEPS, feeds={"rf": (g[:-1], far[:-1])})
    r = st.p1db(t, vin, vout, STEPS)
    with pytest.raises(MeasureError, match="no gate feed was read"):
        st.gate_feed_check(r.levels, 2e-3)
    with pytest.raises(MeasureError, match="limit"):
        st.gate_feed_check(st.p1db(t, vin, vout, STEPS, feeds={"rf": (g, far)}).levels, 0.0)


def test_the_drop_by_hand_in_ngspice(tmp_path):
    # 1 uA into 1 kohm: +1.000 mV in every window, the tone beside it carrying no mean
    d = run_case("gatefeed", tmp_path, r=1000, i="1u", stimulus=P1DB_STEPS.ngspice("x", "port"))
    t = read_wrdata(d / "tran.txt")
    r = st.p1db(t.x, t["v(x)"], t["v(y)"], P1DB_STEPS, source="port",
                feeds={"rf": (t["v(g)"], t["v(a)"])})
    ds = st.drops(r.levels)
    print(f"gatefeed_hand_mv = {st.worst_drop(r.levels).v * 1e3:.5f} (hand 1.00000); least "
          f"{min(d.v for d in ds) * 1e3:.5f}")
    assert len(ds) == 2 * len(P1DB_STEPS.levels_dbm)
    assert all(d.v == pytest.approx(1e-3, rel=0.01) for d in ds)


# ---- one or two exponentials (the settling study by node) ---------------------------------

def _exps(parts, final=0.8, n=1700):
    k = np.arange(n, dtype=float)
    return final + sum(b * np.exp(-k / tau) for tau, b in parts)     # a period is 1 ns


def test_two_exponentials_are_found_in_either_size_order():
    # OUT at tt 27 C looks like this: a 93 ns part and a 4 ns one of the other sign; and the
    # same with the fast part the larger: each fit gives both time constants within 0.1 %
    for parts in (((93.0, 0.07), (4.0, -0.012)), ((93.0, 0.01), (4.0, -0.05))):
        f = st.exponentials(_exps(parts), 1e9, 2)
        print(f"exponentials = {f}")
        assert [t * 1e9 for t, _ in f.parts] == pytest.approx([93.0, 4.0], rel=1e-3)
        assert [b for _, b in f.parts] == pytest.approx([p[1] for p in parts], rel=1e-3)
        assert f.final_v == pytest.approx(0.8, abs=1e-6)


def test_one_exponential_leaves_the_second_part_in_its_error():
    one = st.exponentials(_exps(((93.0, 0.07),)), 1e9, 1)
    assert one.parts[0][0] * 1e9 == pytest.approx(93.0, rel=1e-4)
    assert one.rms_v < 1e-6
    two = st.exponentials(_exps(((93.0, 0.07), (30.0, 0.03))), 1e9, 1)
    assert two.rms_v > 1e-4         # the fit cannot hide a part of 30 mV


@pytest.mark.parametrize("means, n, words", [
    (np.full(7, 0.8), 1, "too short"),
    (np.r_[np.full(20, 0.8), np.nan], 1, "NaN"),
    (np.full(50, 0.8), 3, "one or two"),
])
def test_exponentials_refuse_a_bad_record(means, n, words):
    with pytest.raises(MeasureError, match=words):
        st.exponentials(means, 1e9, n)


def test_a_part_faster_than_a_period_is_not_told():
    # a 0.2 ns part seen at 1 ns periods sits on the search's lower edge: refused, not given
    with pytest.raises(MeasureError, match="edge"):
        st.exponentials(_exps(((93.0, 0.07), (0.2, 0.5))), 1e9, 2)
