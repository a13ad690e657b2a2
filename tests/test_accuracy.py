"""The accuracy study's own code (arkrf/lna/accuracy.py, accuracy_doc.py): its settings and
deck variants, and each choice it makes on synthetic runs: the loosest tolerance whose moves
hold the bound (a move just either side of it), the steepest link between drop and figure
(in either order), the limit it gives (just either side of a tenth of a mV), and missing or
garbled inputs, which fail."""
import math

import numpy as np
import pytest

from arkrf.lna import accuracy as acc
from arkrf.lna import accuracy_doc as ad
from arkrf.lna import transient
from arkrf.measure import MeasureError

DECK = """* a bench
.options reltol=0.0001
.control
tran 3.125e-11 4e-06 0 3.125e-11
tran 1e-9 1e-05 0 1e-08 uic
.endc
"""


def test_settings_by_name():
    assert acc.setting("1e-4/2") == acc.Setting(1e-4, 2.0)
    assert acc.setting("1e-3@5") == acc.Setting(1e-3, 1.0, 5.0)
    assert acc.Setting(1e-4, 3).name == "0.0001/3" and acc.setting("0.0001/3").div == 3
    for bad in ("1e-4", "1e-4/0", "2/1", "x@5", "1e-4/2/3"):
        with pytest.raises(ValueError, match="setting"):
            acc.setting(bad)


def test_a_variant_changes_the_tolerance_and_every_largest_step():
    v = acc.variant(DECK, acc.setting("1e-5/2"))
    assert ".options reltol=1e-05\n" in v
    assert "tran 3.125e-11 4e-06 0 1.5625e-11\n" in v
    assert "tran 1e-9 1e-05 0 5e-09 uic\n" in v
    v = acc.variant(DECK, acc.setting("1e-3@5"))
    assert v.count(" 0 5e-12") == 2 and "uic" in v


def test_a_deck_the_variant_cannot_read_fails():
    with pytest.raises(MeasureError, match="reltol"):
        acc.variant(DECK.replace(".options reltol=0.0001\n", ""), acc.setting("1e-5/1"))
    with pytest.raises(MeasureError, match="reltol"):
        acc.variant(DECK + ".options reltol=1e-3\n", acc.setting("1e-5/1"))
    with pytest.raises(MeasureError, match="tran"):
        acc.variant(".options reltol=1e-4\n.control\nop\n.endc\n", acc.setting("1e-5/1"))


def test_the_benches_decks_carry_the_chosen_tolerance():
    for b in ("p1db", "twotone", "settle", "startup"):
        text = (acc.ROOT / "build" / "xschem" / f"{b}.spice").read_text()
        assert text.count(f".options reltol={transient.RELTOL:g}\n") == 1, b
        assert acc.variant(text, acc.setting("1e-5/1")).count(".options reltol=1e-05") == 1


def test_a_long_record_s_axis_is_rebuilt_only_when_uniform_to_its_digits():
    # wrdata's 9 significant digits: 1e-13 s a digit past 10 us, 0.3 % of a 31.25 ps step
    exact = np.arange(400_000) * 3.125e-11
    t = np.array([float(f"{x:.8e}") for x in exact])
    with pytest.raises(MeasureError, match="not uniformly sampled"):
        acc.st.step(t)
    assert np.max(np.abs(acc.uniform_axis(t) - exact)) < 1e-13
    bad = t.copy()
    bad[300_000] += 1e-12
    with pytest.raises(MeasureError, match="not uniformly sampled"):
        acc.uniform_axis(bad)


# ---- the choices, on synthetic runs -------------------------------------------------------

def runs(bench, point, figs: dict[str, float], kind="conv", drops=None):
    """Runs of one bench and point: setting name -> figure (None: the run failed)."""
    name = acc.BENCHES[bench][0]
    out = {}
    for s, v in figs.items():
        r = {"job": {"kind": kind, "bench": bench, "point": point, "setting": s}}
        if v is None:
            r["error"] = "ngspice failed"
        else:
            r["figs"] = {name: v, "drop_worst_mv": (drops or {}).get(s, 0.0)}
        out[f"{kind}:{bench}:{point}:{s}"] = r
    return out


def p1db_points(moves_by_point):
    """Every p1db point with its figure at each setting: 1e-3 moves widely, 1e-4's runs move
    by the given (tighter, half, third) from -10.5 dBm."""
    out = {}
    for p in acc.BENCHES["p1db"][3]:
        tighter, half, third = moves_by_point.get(p, (0.01, 0.01, 0.01))
        figs = {"0.001/1": -10.0, "0.001/2": -10.4, "0.001/3": -10.3,
                "0.0001/1": -10.5, "0.0001/2": -10.5 + half, "0.0001/3": -10.5 - third,
                "1e-05/1": -10.5 + tighter, "1e-05/2": -10.5, "1e-05/3": -10.5}
        out.update(runs("p1db", p, figs))
    return out


@pytest.mark.parametrize("third, chosen", [(0.049, 1e-4), (0.051, None)])
def test_the_loosest_tolerance_just_either_side_of_the_bound(third, chosen):
    r = p1db_points({"tt_85": (0.01, 0.02, third)})
    assert ad.loosest(r, "p1db") == chosen


def test_a_failed_run_holds_nothing():
    r = p1db_points({})
    r["conv:p1db:ss_rh_m40:1e-05/1"]["error"] = "ngspice failed"
    del r["conv:p1db:ss_rh_m40:1e-05/1"]["figs"]
    assert ad.moves(r, "p1db", "ss_rh_m40", 1e-4)["tighter"] is None
    assert ad.loosest(r, "p1db") is None


def test_the_settle_bench_s_bound_is_relative():
    figs = {"0.0001/1": 100.0, "0.0001/2": 101.9, "0.0001/3": 98.1, "1e-05/1": 100.5}
    r = {}
    for p in acc.BENCHES["settle"][3]:
        r.update(runs("settle", p, figs))
    m = ad.moves(r, "settle", "tt_27", 1e-4)
    assert m["half"] == pytest.approx(0.019) and ad.holds("settle", m)
    r["conv:settle:tt_27:0.0001/2"]["figs"]["settle_tau_ns"] = 102.1
    assert not ad.holds("settle", ad.moves(r, "settle", "tt_27", 1e-4))


def link_runs(order):
    conv = runs("p1db", "tt_27", {ad.CONVERGED: -10.6})
    loose = [("0.001/1", -10.55, 2.0), ("0.001@5", -10.2, 10.0), ("0.0001@5", -10.5, 1.0)]
    for s, v, d in (loose if order == 0 else loose[::-1]):
        conv.update(runs("p1db", "tt_27", {s: v}, kind="link" if "@" in s else "conv",
                         drops={s: d}))
    return conv


@pytest.mark.parametrize("order", [0, 1])
def test_the_steepest_link_in_either_order(order):
    lk = ad.link(link_runs(order), "p1db")
    # 0.05/2 = 0.025, 0.4/10 = 0.04, 0.1/1 = 0.1 dB per mV
    top = ad.steepest(lk)
    assert top[0] == "0.0001@5" and top[3] == pytest.approx(0.1)
    assert ad.limit_mv(0.05, top[3]) == 0.5


def test_a_drop_under_the_link_s_floor_is_no_link():
    r = link_runs(0)
    r.update(runs("p1db", "tt_27", {"0.001/3": -10.0}, drops={"0.001/3": acc.LINK_MIN_MV * 0.99}))
    assert "0.001/3" not in [x[0] for x in ad.link(r, "p1db")]
    with pytest.raises(MeasureError, match="no link measured"):
        ad.steepest([])
    with pytest.raises(MeasureError, match="converged run"):
        ad.link(runs("p1db", "tt_27", {"0.001/1": -10.5}), "p1db")


@pytest.mark.parametrize("slope, limit", [(0.05 / 0.99, 0.9), (0.05 / 1.01, 1.0)])
def test_the_limit_just_either_side_of_a_tenth_of_a_mv(slope, limit):
    assert ad.limit_mv(0.05, slope) == limit
    assert limit * slope <= 0.05


def test_a_limit_of_no_slope_fails():
    for bad in (0.0, -0.1, math.nan):
        with pytest.raises(MeasureError, match="slope"):
            ad.limit_mv(0.05, bad)


@pytest.mark.parametrize("values", [(0.3, -0.8, None), (-0.8, 0.3, None)])
def test_the_largest_in_either_order(values):
    assert ad.largest(values) == 0.8
    with pytest.raises(MeasureError):
        ad.largest([None])


def test_the_bench_s_levels_read_from_the_reference():
    pin = [-40.0, -14.0, -13.5, -13.0, -12.5, -12.0, -11.5, -11.0, -10.5, -10.0, -9.5, -9.0,
           -8.5, -8.0, -7.5, -7.0]
    comp = [0.0] + [-0.05 * (p + 14) ** 2 / 2 - 0.2 for p in pin[1:]]
    quad, line = ad.subset_read(pin, comp, [-40, -13, -10, -7])
    # comp = -0.025 (P + 14)^2 - 0.2 is a quadratic: read exactly, -1 at P = -14 + sqrt(32)
    assert quad == pytest.approx(-14 + math.sqrt(32), abs=1e-9)
    assert line < quad
    with pytest.raises(MeasureError, match="no level at -6.5"):
        ad.subset_read(pin, comp, [-40, -13, -10, -6.5])


def test_a_schedule_s_tran_line_is_rewritten_whole_and_only_once():
    one = DECK.replace("tran 1e-9 1e-05 0 1e-08 uic\n", "")
    assert "tran 1.5625e-11 4e-06 0 1.5625e-11\n" in acc.with_tran(one, 1.5625e-11)
    assert "tran 1e-11 2e-06 0 1e-11\n" in acc.with_tran(one, 1e-11, 2e-6)
    with pytest.raises(MeasureError, match="2 tran lines"):
        acc.with_tran(DECK, 1e-11)
    with pytest.raises(MeasureError, match="stimulus"):
        acc.schedule_deck(one, transient.P1DB, transient.P1DB)
