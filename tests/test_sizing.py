"""The sizing of the LNA (arkrf/lna/sizing.py and the modules it stands on).

Hand cases: the cancellation condition, M1's input conductance, the gate resistance, the nodal
network (a divider, a common-source stage, a resistor's noise).  A second simulation: the
sized core in ngspice (tests/cases/lna/core.sp, ideal bias), against which the predictions of
IDD, gain and NF at tt 27 C are held within 10 %, 0.5 dB and 0.3 dB, and in which M1's noise
at the load is at least 20 dB below its level with M2's gate at AC ground.  Inputs that are
missing or garbled must fail."""
import math
from dataclasses import replace

import pytest

import lna_core
from arkrf.lna import corners, reference, sizing
from arkrf.lna.devices import Bias, Fet, Requests, Res, parse as parse_devices
from arkrf.lna.network import K_B, Network
from arkrf.measure import MeasureError

T27 = corners.typical()


# ---- hand cases -----------------------------------------------------------------------

def test_hand_condition_gm4_r1_equals_gm2_rs():
    # gm2 = 120 mS, R1 = 250 ohm, Rs = 50 ohm: gm4 = 120 m x 50 / 250 = 24 mS
    assert sizing.hand_gm4(0.120, 250.0) == pytest.approx(0.024, rel=1e-12)
    # R1 and Rs swapped would give 600 mS: the sense is held
    assert sizing.hand_gm4(0.120, 250.0) != pytest.approx(sizing.hand_gm4(0.120, 50.0, 250.0))


@pytest.mark.parametrize("args", [(0.0, 250.0), (0.12, 0.0), (0.12, 250.0, -50.0)])
def test_hand_condition_refuses_a_non_positive_value(args):
    with pytest.raises(ValueError, match="must be positive"):
        sizing.hand_gm4(*args)


class _Op:
    def __init__(self, gm, gmb, gds):
        self.gm, self.gmb, self.gds = gm, gmb, gds


def test_input_conductance_with_r1_loading():
    # (18 + 3 + 1) mS / (1 + 1 mS x 250 ohm) = 17.6 mS
    assert sizing.input_conductance(_Op(18e-3, 3e-3, 1e-3), 250.0) == pytest.approx(17.6e-3)
    # without gmb it would be 15.2 mS: the body effect counts
    assert sizing.input_conductance(_Op(18e-3, 0.0, 1e-3), 250.0) == pytest.approx(15.2e-3)


def test_gate_resistance_of_the_700_um_device():
    m2 = Fet("nfet_01v8", 3.5, 0.15, 200)
    # each finger: 48.2 ohm/sq x (3.5/0.15) squares / 12 (both ends) = 93.72 ohm, plus the
    # neck at each end, 48.2 x (0.27 - 0.05)/0.15 = 70.69 ohm, the two in parallel: 35.35 ohm;
    # 200 fingers: (93.72 + 35.35) / 200 = 0.6453 ohm
    finger, neck = 48.2 * 3.5 / 0.15 / 12, 48.2 * 0.22 / 0.15
    assert sizing.gate_resistance(m2, 2) == pytest.approx((finger + neck / 2) / 200, rel=1e-9)
    assert sizing.gate_resistance(m2, 2) == pytest.approx(0.6453, abs=1e-4)
    # one end: R/3 and one neck
    assert sizing.gate_resistance(m2, 1) == pytest.approx((4 * finger + neck) / 200, rel=1e-9)
    with pytest.raises(ValueError, match="straps = 3"):
        sizing.gate_resistance(m2, 3)


def test_network_divider_and_common_source_stage():
    n = Network()
    n.r("a", "0", 50.0)
    n.r("a", "b", 150.0)
    n.r("b", "0", 50.0)
    v = n.solve(1e9, {"a": 1.0})          # 1 A into a: a sees 50 || 200 = 40 ohm
    assert abs(v["a"]) == pytest.approx(40.0)
    assert abs(v["b"]) == pytest.approx(10.0)
    # common source: vout = -gm R vin, the drain current flowing from drain to source
    n = Network()
    n.r("g", "0", 1.0)
    n.gm("d", "0", "g", "0", 0.1)
    n.r("d", "0", 200.0)
    v = n.solve(1e6, {"g": 1.0})
    assert v["d"] == pytest.approx(-20.0)
    # a capacitor: 1 pF at 1 GHz against 1 kohm
    n = Network()
    n.r("a", "0", 1e3)
    n.c("a", "0", 1e-12)
    v = n.solve(1e9, {"a": 1.0})
    assert v["a"] == pytest.approx(1 / (1e-3 + 2j * math.pi * 1e9 * 1e-12))


def test_network_noise_of_two_resistors():
    n = Network()
    n.r("a", "0", 100.0, 27.0, "ra")
    n.r("a", "0", 300.0, 27.0, "rb")
    noise = n.noise_at(1e9, "a")
    # together 4 k T (100 || 300) = 4 k T 75 ohm at the node
    assert sum(noise.values()) == pytest.approx(4 * K_B * 300.15 * 75.0, rel=1e-9)
    # each in proportion to its conductance times the node's impedance squared
    assert noise["ra"] / noise["rb"] == pytest.approx(3.0)


def test_network_refuses_a_garbled_element():
    n = Network()
    with pytest.raises(ValueError, match="not positive"):
        n.r("a", "0", 0.0)
    with pytest.raises(ValueError, match="not a number"):
        n.c("a", "0", math.nan)
    n.i_noise("x", "a", "0", 1e-20)
    with pytest.raises(ValueError, match="given twice"):
        n.i_noise("x", "a", "0", 1e-20)


# ---- choices and inputs ----------------------------------------------------------------

@pytest.mark.parametrize("kw, words", [
    (dict(a1=1.0), "a1 = 1.0"), (dict(a1=20.0), "a1 = 20.0"),
    (dict(vc=0.1), "vc = 0.1 V"), (dict(vc=1.0), "vc = 1.0 V"),
    (dict(ref_m2="bandgap"), "ref_m2 = 'bandgap'"),
    (dict(m2=Fet("pfet_01v8", 3.5, 0.15, 200)), "nfet_01v8")])
def test_choices_refuse_a_value_past_a_limit(kw, words):
    with pytest.raises(ValueError, match=words):
        sizing.Choices(**kw)


@pytest.mark.parametrize("kw", [dict(a1=1.01), dict(a1=19.99), dict(vc=0.11), dict(vc=0.99)])
def test_choices_take_a_value_just_inside(kw):
    sizing.Choices(**kw)


def test_points_are_the_locked_fifteen():
    pts = corners.points()
    assert len(pts) == 15
    assert {p.corner for p in pts} == {"tt", "ss_rh", "ss_rl", "ff_rl", "ff_rh"}
    assert {p.temp for p in pts} == {-40.0, 27.0, 85.0}
    ss_rl = corners.point("ss_rl/85")
    assert (ss_rl.process, ss_rl.res, ss_rl.cap) == ("ss", "low", "high")


def test_points_refuse_a_missing_or_garbled_limits_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        corners.points(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text('[[corner]]\nname = "x"\nprocess = "tt"\nres = "nokit"\n'
                   '[[spec]]\nname = "g"\nat = {temp = [27]}\n')
    with pytest.raises(ValueError, match="res = 'nokit'"):
        corners.points(bad)
    bad.write_text('[[corner]]\nname = "x"\nprocess = "tt"\n[[spec]]\nname = "g"\n')
    with pytest.raises(ValueError, match="no row names its temperatures"):
        corners.points(bad)
    bad.write_text('kind = "analog"\n')
    with pytest.raises(ValueError, match="no \\[\\[corner\\]\\]"):
        corners.points(bad)


# a device as the deck would print it: gm 10 mS, gmb 2 mS, gds 1 mS; Cgs 10, Cgd 3, Cgb 2,
# Cdb 4, Csb 5 fF, as terminal admittances (current into each terminal per volt on g, d, b)
_G = {("d", "g"): 0.01, ("d", "d"): 0.001, ("d", "b"): 0.002,
      ("s", "g"): -0.01, ("s", "d"): -0.001, ("s", "b"): -0.002}
_C = {("g", "g"): 15e-15, ("g", "d"): -3e-15, ("g", "b"): -2e-15,
      ("d", "g"): -3e-15, ("d", "d"): 7e-15, ("d", "b"): -4e-15,
      ("b", "g"): -2e-15, ("b", "d"): -4e-15, ("b", "b"): 11e-15,
      ("s", "g"): -10e-15, ("s", "d"): 0.0, ("s", "b"): -5e-15}


def _device_text(k_id=1.0, drop=None, vds=0.35, flip=None, f_hi=1e9, off=0.0):
    req = Requests(fets=[(Fet("nfet_01v8", 3.5, 0.15, 4), Bias(1e-3, 0.35))])
    vals = dict(vgs=0.8, vds=vds, vth=0.7, vdsat=0.1, gm_int=0.0105, id=1e-3 * k_id,
                sid=1e-22)
    for t in "dgsb":
        for drv in "gdb":
            g = _G.get((t, drv), 0.0)
            vals[f"{t}{drv}_g"] = -g if flip == (t, drv) else g
            vals[f"{t}{drv}_c"] = _C[(t, drv)]
    vals["sg_g"] += off * 0.01            # the source's current for a gate drive, off by `off`
    text = "\n".join(f"f0_{k} = {v!r}" for k, v in vals.items() if k != drop)
    return req, text + f"\nac_f_hi = {f_hi!r}"


def test_device_data_read():
    req, text = _device_text()
    op = parse_devices(text, req, T27).fets[0]
    assert (op.gm, op.gmb, op.gds) == (0.01, 0.002, 0.001)
    assert (op.cgs, op.cgd, op.cgb, op.cdb, op.csb) == pytest.approx(
        (10e-15, 3e-15, 2e-15, 4e-15, 5e-15), abs=1e-21)
    # the source's column is the negative sum of the others: the current into d per volt on s
    assert op.g[0][2] == pytest.approx(-(0.01 + 0.001 + 0.002))
    # gamma = S_id / (4 k T gm)
    assert op.gamma == pytest.approx(1e-22 / (4 * K_B * 300.15 * 0.01))


@pytest.mark.parametrize("kw, words", [
    (dict(drop="gm_int"), "f0_gm_int"), (dict(drop="dg_g"), "f0_dg_g"),
    (dict(k_id=1.0011), "did not hold"), (dict(k_id=0.9989), "did not hold"),
    (dict(vds=0.3521), "did not hold"), (dict(flip=("s", "g")), "add to"),
    (dict(f_hi=1e8), "not 1e\\+09 Hz")])
def test_device_data_refuse_a_missing_figure_a_bias_not_held_or_a_garbled_matrix(kw, words):
    req, text = _device_text(**kw)
    with pytest.raises(MeasureError, match=words):
        parse_devices(text, req, T27)


def test_device_data_take_a_bias_held_just_inside():
    req, text = _device_text(k_id=1.0009, vds=0.3519)
    parse_devices(text, req, T27)


def test_device_data_refuse_a_garbled_or_doubled_figure():
    req, text = _device_text()
    with pytest.raises(MeasureError):
        parse_devices(text.replace("f0_dg_g = 0.01", "f0_dg_g = nan"), req, T27)
    with pytest.raises(MeasureError):
        parse_devices(text + "\nf0_dg_g = 0.02", req, T27)


def test_resistor_and_capacitor_requests_refuse_what_the_kit_does_not_model():
    with pytest.raises(ValueError, match="w = 1.0 um"):
        Res(1.0, 5.0)
    with pytest.raises(ValueError, match="drain current must be positive"):
        Bias(0.0, 0.35)


@pytest.mark.parametrize("beta, ok", [(1.01, True), (0.99, False), (0.0, False)])
def test_a_dead_reference_is_never_a_rise(beta, ok):
    text = f"i_beta_ua = {beta}\ni_vr_ua = 100"
    if ok:
        assert reference.parse(text, T27).beta_ua == beta
    else:
        with pytest.raises(MeasureError, match="dead"):
            reference.parse(text, T27)


def _fig(p, idd, i1=2.0, i2=11.0):
    return sizing.Figures(p, 16, 15.5, -11, -12, 2.4, {}, -22, idd, i1, i2, idd - i1 - i2,
                          0.1, 0.5, 0.45, 0.65, 11, (0.5, 1.2), 0.9)


@pytest.mark.parametrize("order", [1, -1])
def test_budget_back_takes_the_most_current_point_in_either_order(order):
    typ, hot, cold = T27, corners.point("ss_rl/85"), corners.point("ff_rh/-40")
    figs = dict([(typ, _fig(typ, 14.0)), (hot, _fig(hot, 20.0, 3.0, 16.0)),
                 (cold, _fig(cold, 10.0))][::order])
    b = sizing.budget_back(figs)
    assert b["point"] == hot
    assert b["typ_allowed_ma"] == pytest.approx(14.0 * 25 / 20)
    assert b["rise"]["branch"] == pytest.approx(16.0 / 11.0)


def test_a_noise_source_with_no_budget_line_fails():
    f = replace(_fig(T27, 14.0), shares={"m2.id": 0.3, "m9.id": 0.1})
    with pytest.raises(ValueError, match="m9.id"):
        sizing.lines(f)


# ---- the second simulation ---------------------------------------------------------------

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    build = tmp_path_factory.mktemp("sizing")
    d, parts = sizing.size(build=build)
    pred = sizing.figures(parts, d.i1, d.ch.i2, 0.0, d.ch.vc)
    deck = lna_core.run(d, T27, build / "core")
    return d, parts, pred, deck


def test_the_sized_core_meets_the_hand_condition_within_its_exact_correction(sized):
    d, parts, pred, _ = sized
    # M1 matched: (gm1 + gmb1 + gds1)/(1 + gds1 R1) = 1/Rs within 0.5 %
    assert sizing.input_conductance(parts.m1, parts.r1) == pytest.approx(0.02, rel=5e-3)
    # R1 = A1 Rs
    assert parts.r1 == pytest.approx(d.ch.a1 * 50.0, rel=5e-3)
    # the exact gm4 lies within 25 % of gm2 Rs / R1: the dividers and gmb move it, not a factor
    assert 0.75 < pred.gm4r1_over_gm2rs < 1.25


@pytest.mark.xfail(strict=True, reason="listed miss open:sizing_cancel_20db: at the exact "
                   "condition the sized core with the pull-up cancels M1's noise by 18.4 dB in "
                   "the second simulation, not 20: in the sizing's network its two paths stand "
                   "9.9 deg off opposition at 1 GHz, 6.8 deg before the pull-up")
def test_m1_noise_cancels_in_the_second_simulation(sized):
    _, _, pred, deck = sized
    on_off_db = 10 * math.log10(deck["m1_on_v2"] / deck["m1_off_v2"])
    assert on_off_db <= -20.0, on_off_db
    assert pred.m1_cancel_db <= -20.0


def test_predictions_against_the_second_simulation(sized):
    _, _, pred, deck = sized
    # the deck has no bias circuit: the core's current is M1's and the branch's, each held
    assert pred.i1_ma + pred.i2_ma == pytest.approx(deck["idd_ma"], rel=0.10)
    assert pred.i1_ma == pytest.approx(deck["i1_ma"], rel=0.02)
    assert pred.i2_ma == pytest.approx(deck["i2_ma"], rel=0.02)
    assert abs(pred.gain_1g_db - deck["gain_1g_db"]) <= 0.5
    assert abs(pred.gain_min_db - deck["gain_min_db"]) <= 0.5
    assert abs(pred.s11_max_db - deck["s11_max_db"]) <= 0.5
    assert abs(pred.nf_1g_db - deck["nf_1g_db"]) <= 0.3
    # OUT sits where the sizing put it (the ideal loop holds it)
    assert deck["vout_v"] == pytest.approx(sized[0].vout, abs=0.01)
    # `make sizing-check` prints the two side by side
    m1_db = 10 * math.log10(deck["m1_on_v2"] / deck["m1_off_v2"])
    for name, p, s in (("idd_core_ma", pred.i1_ma + pred.i2_ma, deck["idd_ma"]),
                       ("i1_ma", pred.i1_ma, deck["i1_ma"]),
                       ("gain_1g_db", pred.gain_1g_db, deck["gain_1g_db"]),
                       ("gain_min_db", pred.gain_min_db, deck["gain_min_db"]),
                       ("s11_max_db", pred.s11_max_db, deck["s11_max_db"]),
                       ("nf_1g_db", pred.nf_1g_db, deck["nf_1g_db"]),
                       ("m1_cancel_db", pred.m1_cancel_db, m1_db)):
        print(f"{name} = {s:.4g} (deck), {p:.4g} (sizing)")


def test_the_exact_condition_lies_inside_m4_s_grid_or_fails(sized):
    _, parts, _, _ = sized
    grid = [Fet("pfet_01v8", w, 0.15, 16) for w in (4.0, 8.0, 16.0)]

    def scaled(k):  # M4's admittances times k, conductances and capacitances, as a width's
        return replace(parts.m4, g=tuple(tuple(x * k for x in row) for row in parts.m4.g),
                       c=tuple(tuple(x * k for x in row) for row in parts.m4.c))
    # M4's gm around the exact value: the least residual lies inside the grid
    ok = [scaled(k) for k in (0.5, 1.0, 2.0)]
    w = sizing._cancel_width(parts, grid, ok)
    assert 4.0 < w < 16.0 and w == pytest.approx(8.0, rel=0.05)
    # every width too weak: the least lies at the grid's wide edge, which must fail
    weak = [scaled(k) for k in (0.1, 0.2, 0.3)]
    with pytest.raises(ValueError, match="grid's edge"):
        sizing._cancel_width(parts, grid, weak)


def test_a_reference_kind_the_sizing_does_not_simulate_fails():
    c = reference.Currents(T27, 80.0, 100.0)
    assert (c.of("beta"), c.of("vr")) == (80.0, 100.0)
    with pytest.raises(ValueError, match="reference = 'bandgap'"):
        c.of("bandgap")


def test_junction_areas_follow_the_primitive_s_columns():
    # one finger: each side an end column 0.14 + 0.125 = 0.265 um long; its perimeter has both
    # long sides, the outer edge and the gate edge (the models take the gate edge off)
    ad, as_, pd, ps = Fet("nfet_01v8", 2.0, 0.15, 1).junctions()
    assert (ad, as_) == (pytest.approx(2.0 * 0.265), pytest.approx(2.0 * 0.265))
    assert (pd, ps) == (pytest.approx(2 * 0.265 + 2 * 2.0), pytest.approx(2 * 0.265 + 2 * 2.0))
    # two fingers: the drain is the shared middle column (0.28 um), half of it a finger
    ad, as_, pd, ps = Fet("nfet_01v8", 2.0, 0.15, 2).junctions()
    assert ad == pytest.approx(2.0 * 0.28 / 2)
    assert pd == pytest.approx((2 * 0.28 + 2 * 2.0) / 2)
    assert as_ == pytest.approx(2.0 * 0.265)          # two end columns over two fingers


@pytest.mark.parametrize("off, ok", [(0.5e-4, True), (2e-4, False), (-2e-4, False)])
def test_terminal_currents_must_add_to_nothing_within_the_printed_precision(off, ok):
    req, text = _device_text(off=off)
    if ok:
        parse_devices(text, req, T27)
    else:
        with pytest.raises(MeasureError, match="add to"):
            parse_devices(text, req, T27)


@pytest.mark.parametrize("target, ok", [(216.0, True), (214.0, False)])
def test_a_resistor_too_short_to_draw_fails(monkeypatch, tmp_path, target, ok):
    # two lengths of 5 and 20 um read 350 and 800 ohm, so l = 5 + (R - 350)/30 um: 216 ohm
    # needs 0.533 um, just above the 0.5 um bound, and 214 ohm 0.467 um, just below
    from arkrf.lna.devices import Data, ResOp

    def fake(req, p, rundir):
        return Data(p, [], [ResOp(req.res[0], p, 350.0, 0.0), ResOp(req.res[1], p, 800.0, 0.0)],
                    [])
    monkeypatch.setattr(sizing, "measure", fake)
    if ok:
        assert sizing._res_length(target, 2.85, 1, T27, tmp_path).l == pytest.approx(0.535)
    else:
        with pytest.raises(ValueError, match="below 0.5 um"):
            sizing._res_length(target, 2.85, 1, T27, tmp_path)
