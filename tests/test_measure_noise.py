"""arkrf.measure.noise against hand calculations: a resistive attenuator's NF at -40, 27 and
85 C with the source counted at 290 K (DR-3), and the cancellation figures of an ideal
noise-cancelling LNA whose noise sources are known (DR-5); garbled noise runs fail."""
import math

import numpy as np
import pytest

from arkrf.measure import noise as nz
from arkrf.measure import read_wrdata
from arkrf.measure.read import MeasureError, Table
from arkrf.measure.sparams import at
from spice import run_case

K = 1.380649e-23
T0 = 290.0


def attenuator_f(t_kelvin: float) -> float:
    """F = 1 + (L - 1) T / 290 of the deck's T pad from a 50 ohm source, L = 1 / available
    gain (the pad at the run's temperature, the source counted at 290 K)."""
    a, b, rs = 16.5, 66.5, 50.0
    vth = b / (b + a + rs)                        # open-circuit output over Vs
    zth = a + b * (a + rs) / (b + a + rs)         # output resistance
    ga = vth ** 2 * rs / zth                      # (vth^2 / 4 zth) / (Vs^2 / 4 rs)
    return 1 + (1 / ga - 1) * t_kelvin / T0


@pytest.mark.parametrize("temp_c", [-40, 27, 85])
def test_attenuator_nf_at_each_temperature(temp_c, tmp_path):
    d = run_case("attenuator", tmp_path, temp=temp_c)
    run = nz.noise_run(read_wrdata(d / "noise.txt"))
    assert sorted(run.parts) == ["onoise_r1a", "onoise_r1b", "onoise_r2"]
    t = temp_c + 273.15
    hand = 10 * math.log10(attenuator_f(t))
    nf = float(nz.nf_db(at(run.f, run.inoise, 1e9)))
    print(f"attenuator_nf_1g_{temp_c}c_db = {nf:.4f} (hand {hand:.4f})")
    assert abs(nf - hand) < 0.05, (nf, hand)
    # the case has teeth: counting the source at the run's temperature (DR-3) or the pad at
    # 290 K would miss by more than the tolerance at -40 and 85 C
    if temp_c != 27:
        wrong = 10 * math.log10(attenuator_f(t) + (t - T0) / T0)
        assert abs(wrong - hand) > 0.1
        assert abs(10 * math.log10(attenuator_f(T0)) - hand) > 0.1


# ---- the cancellation case (tests/cases/measure/cancel.sp): hand values from node equations

RS, GM1, R1, GM4, RL, GAMMA = 50.0, 0.020, 200.0, 0.015, 50.0, 2.0
TC = 300.15  # the deck runs at 27 C


def hand(gm2: float) -> dict:
    """Output noise of each source over 4kT, the gains, and the figures, by node equations.
    M1's noise current i (X to Y) gives vX = -i Rs/(1 + gm1 Rs) and vY = R1 (i + gm1 vX);
    OUT takes gm2 vX + gm4 vY out of RL.  The signal: vX = Vs/(1 + gm1 Rs), vY = gm1 R1 vX."""
    vx_i = -RS / (1 + GM1 * RS)
    vy_i = R1 * (1 + GM1 * vx_i)
    m1_en = (RL * (gm2 * vx_i + GM4 * vy_i)) ** 2 * GAMMA * GM1
    m1_dis = (RL * GM4 * vy_i) ** 2 * GAMMA * GM1
    r1 = (RL * GM4 * R1) ** 2 / R1
    m2 = RL ** 2 * GAMMA * 0.060       # M2's noise source stays at 60 mS in every run
    vx = 1 / (1 + GM1 * RS)
    h_en = RL * (gm2 + GM4 * GM1 * R1) * vx
    h_dis = RL * GM4 * GM1 * R1 * vx

    def f(out, h):  # output noise / 4kT -> noise factor, the noise sources at TC
        return 1 + out * K * TC / h ** 2 / (K * T0 * RS)
    return {"nf": 10 * math.log10(f(m1_en + r1 + m2, h_en)),
            "nocancel": 10 * math.log10(f(m1_dis + r1 + m2, h_en)),
            "cgonly": 10 * math.log10(f(m1_dis + r1 + m2, h_dis)),
            "cancel_k": T0 * (f(m1_dis, h_en) - f(m1_en, h_en)),
            "residual": m1_en / m1_dis}


@pytest.fixture(scope="module")
def cancel_runs(tmp_path_factory):
    out = {}
    for gm2 in (0.060, 0.030):
        runs = []
        for disable in ("", "cdis g2 0 1"):
            d = run_case("cancel", tmp_path_factory.mktemp("cancel"), gm2=gm2, cc="1f", cgate=0, cc_to="g2",
                         disable=disable)
            runs.append(nz.noise_run(read_wrdata(d / "noise.txt")))
        out[gm2] = nz.cancellation(*runs, ["onoise_rm1"])
    return out


@pytest.mark.parametrize("gm2", [0.060, 0.030])
def test_cancellation_figures_against_hand(cancel_runs, gm2):
    c, h = cancel_runs[gm2], hand(gm2)
    for name, v, hv in (("nf_1g_db", c.nf_db, h["nf"]),
                        ("nf_1g_nocancel_db", c.nf_nocancel_db, h["nocancel"]),
                        ("nf_1g_cgonly_db", c.nf_cgonly_db, h["cgonly"]),
                        ("cancel_k", c.cancel_k, h["cancel_k"]),
                        ("cancel_residual", c.residual, h["residual"])):
        print(f"cancel_gm2_{gm2 * 1e3:g}ms_{name} = {v:.4f} (hand {hv:.4f})")
    assert abs(c.nf_db - h["nf"]) < 0.01
    assert abs(c.nf_nocancel_db - h["nocancel"]) < 0.01
    assert abs(c.nf_cgonly_db - h["cgonly"]) < 0.01
    assert c.cancel_k == pytest.approx(h["cancel_k"], rel=1e-3)
    assert c.residual == pytest.approx(h["residual"], abs=1e-6)


def test_hand_case_at_balance_reads_as_the_plan_s_lines():
    # gm4 R1 = gm2 Rs: M1 cancels (residual 0); R1 adds 1/A1 = 0.25 and M2 gamma/(gm2 Rs) =
    # 0.667 to F - 1 at 290 K; without cancellation M1 adds gamma/(4 gm1 Rs) = 0.5
    h = hand(0.060)
    assert h["residual"] == 0
    assert 10 ** (h["nf"] / 10) - 1 == pytest.approx((0.25 + 2 / 3) * TC / T0, rel=1e-9)
    assert h["cancel_k"] == pytest.approx(0.5 * TC, rel=1e-9)


def test_residual_rises_when_the_feed_forward_gain_is_halved(cancel_runs):
    assert cancel_runs[0.060].residual < 1e-6
    assert cancel_runs[0.030].residual == pytest.approx(0.25, rel=1e-3)


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending open:measure_cancel_k_dr5):"
                   " with cancel_k = 290 K x (F_nocancel - F) as the plan defines it, halving the"
                   " feed-forward gain lowers the signal gain that M1's noise is referred to, so cancel_k"
                   " rises (150 K to 200 K here) where DR-5 expects it to fall")
def test_cancel_k_falls_when_the_feed_forward_gain_is_halved(cancel_runs):
    print(f"cancel_k = {cancel_runs[0.060].cancel_k:.1f} K at balance, "
          f"{cancel_runs[0.030].cancel_k:.1f} K with the feed-forward gain halved")
    assert cancel_runs[0.030].cancel_k < cancel_runs[0.060].cancel_k


def _cancel_run(tmp_path, name, cc_to="g2", **fill):
    return nz.noise_run(read_wrdata(run_case("cancel", tmp_path / name, cc_to=cc_to, **fill)
                                    / "noise.txt"))


def _against_the_cut(tmp_path, disable: str, cc_to: str = "g2"):
    """The cancellation figures of a disabled run at the LNA's size (Cc = 5 pF into 0.86 pF,
    M2's Cgg), and of the second simulation it is held to: the common-source path disabled at
    its transconductance, X intact.  (disabled run, transconductance cut)"""
    fill = dict(cc="5p", cgate="0.86p")
    en = _cancel_run(tmp_path, "en", gm2=0.06, disable="", **fill)
    dis = _cancel_run(tmp_path, "dis", cc_to=cc_to, gm2=0.06, disable=disable, **fill)
    cut = _cancel_run(tmp_path, "cut", gm2=0, disable="", **fill)
    return nz.cancellation(en, dis, ["onoise_rm1"]), nz.cancellation(en, cut, ["onoise_rm1"])


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending open:noise_disable_loads_x):"
                   " holding g2 at AC ground puts the whole coupling capacitor on X, so the"
                   " disabled run reads M1's common-gate transfer with X loaded otherwise than in"
                   " the amplifier: 5.35 dB and 367 K against 4.40 dB and 171 K here")
def test_disabled_run_keeps_x_as_the_amplifier_loads_it(tmp_path):
    # g2 alone held at AC ground, against the transconductance cut
    plan, ref = _against_the_cut(tmp_path, "cdis g2 0 1")
    print(f"loaded_x_nf_1g_nocancel_db = {plan.nf_nocancel_db:.4f} (gm2 cut {ref.nf_nocancel_db:.4f})")
    print(f"loaded_x_cancel_k = {plan.cancel_k:.1f} (gm2 cut {ref.cancel_k:.1f})")
    assert abs(plan.nf_nocancel_db - ref.nf_nocancel_db) < 0.1
    assert plan.cancel_k == pytest.approx(ref.cancel_k, rel=0.05)


def test_the_dummy_m2_disabled_run_keeps_x_as_the_amplifier_loads_it(tmp_path):
    # architecture 2.4 as revised (DR-21): the coupling capacitor's far end on a dummy gate of
    # M2's capacitance (its transconductance drives a held node, so nothing here), M2's own
    # gate held at AC ground.  X then sees Cc in series with Cg as in the amplifier, and the
    # figures are the transconductance cut's: 4.40 dB and 171 K in this model
    plan, ref = _against_the_cut(tmp_path, "cdis g2 0 1\ncgd g2d 0 0.86p\nrgd g2d 0 1e12 noisy=0",
                                 cc_to="g2d")
    print(f"dummy_nf_1g_nocancel_db = {plan.nf_nocancel_db:.4f} (gm2 cut {ref.nf_nocancel_db:.4f})")
    print(f"dummy_cancel_k = {plan.cancel_k:.1f} (gm2 cut {ref.cancel_k:.1f})")
    assert abs(plan.nf_nocancel_db - ref.nf_nocancel_db) < 0.01
    assert plan.cancel_k == pytest.approx(ref.cancel_k, rel=1e-3)
    assert ref.nf_nocancel_db == pytest.approx(4.40, abs=0.01)


@pytest.mark.parametrize("gm2", [0.030, 0.120])
def test_cancel_db_rises_when_either_path_is_off_balance(cancel_runs, tmp_path, gm2):
    # DR-21: cancel_db, M1's output noise enabled over disabled, rises whichever path's
    # transconductance moves off gm4 R1 = gm2 Rs; at gm2 = 30 mS and 120 mS the residual is
    # (1 - gm2/60 mS)^2 of the common-gate copy by the node equations: -6.02 dB both
    en = _cancel_run(tmp_path, f"en{gm2}", gm2=gm2, cc="1f", cgate=0, disable="")
    dis = _cancel_run(tmp_path, f"dis{gm2}", gm2=gm2, cc="1f", cgate=0, disable="cdis g2 0 1")
    c = nz.cancellation(en, dis, ["onoise_rm1"])
    hand = 20 * math.log10(abs(1 - gm2 / 0.060))
    print(f"cancel_db_gm2_{gm2 * 1e3:g}ms = {c.cancel_db:.3f} (hand {hand:.3f})")
    assert c.cancel_db == pytest.approx(hand, abs=0.01)
    assert cancel_runs[0.060].cancel_db < -60


def test_a_negative_bench_capacitor_at_x_restores_its_loading(tmp_path):
    # the remedy seen in this model: in the disabled run, -(Cc - Cc Cg/(Cc + Cg)) at X takes
    # off what holding g2 added, and the figures agree with the transconductance cut
    cc, cg = 5e-12, 0.86e-12
    neg = -(cc - cc * cg / (cc + cg))
    plan, ref = _against_the_cut(tmp_path, f"cdis g2 0 1\ncneg x 0 {neg:.9e}")
    assert abs(plan.nf_nocancel_db - ref.nf_nocancel_db) < 0.01
    assert plan.cancel_k == pytest.approx(ref.cancel_k, rel=1e-3)


# ---- garbled or incomplete noise runs fail -----------------------------------------------

def _noise(**v):
    base = {"onoise_spectrum": [2e-18, 2e-18], "inoise_spectrum": [1e-18, 1e-18],
            "onoise_r1": [1.5e-18, 1.5e-18], "onoise_r1_thermal": [1.5e-18, 1.5e-18],
            "onoise_r1_1overf": [0, 0], "onoise_r2": [0.5e-18, 0.5e-18]}
    base.update(v)
    return Table("<t>", "frequency", np.array([1e9, 2e9]),
                 {k: np.asarray(x, float) for k, x in base.items() if x is not None})


def test_parts_are_devices_not_their_sub_sources():
    assert sorted(nz.noise_run(_noise()).parts) == ["onoise_r1", "onoise_r2"]


@pytest.mark.parametrize("change, match", [
    # without set sqrnoise the parts are V/sqrt(Hz) and do not add up to the total
    ({"onoise_spectrum": [math.sqrt(2.5e-36)] * 2, "onoise_r1": [1.5e-18 ** 0.5] * 2,
      "onoise_r2": [0.5e-18 ** 0.5] * 2}, "adds up to"),
    ({"onoise_r2": None}, "adds up to"),
    ({"inoise_spectrum": None}, "no vector 'inoise_spectrum'"),
    ({"onoise_spectrum": None}, "no vector 'onoise_spectrum'"),
    ({"inoise_spectrum": [0, 1e-18]}, "zero noise spectrum"),
    ({"onoise_r2": [-0.5e-18, 0.5e-18]}, "not a power density"),
    ({"onoise_r1": None, "onoise_r1_thermal": None, "onoise_r1_1overf": None,
      "onoise_r2": None}, "no per-device noise"),
])
def test_garbled_noise_runs_fail(change, match):
    with pytest.raises(MeasureError, match=match):
        nz.noise_run(_noise(**change))


def test_cancellation_needs_its_device_and_its_frequency():
    run = nz.noise_run(_noise())
    with pytest.raises(MeasureError, match="no noise part onoise_rm1"):
        nz.cancellation(run, run, ["onoise_rm1"])
    with pytest.raises(MeasureError, match="non-empty list"):
        nz.cancellation(run, run, "onoise_r1")
    with pytest.raises(MeasureError, match="not a point of the sweep"):
        nz.cancellation(run, run, ["onoise_r1"], f0=1.5e9)
    silent = nz.noise_run(_noise(onoise_r1=[0, 0], onoise_r1_thermal=[0, 0],
                                 onoise_r2=[2e-18, 2e-18]))
    with pytest.raises(MeasureError, match="nothing to cancel"):
        nz.cancellation(run, silent, ["onoise_r1"])


def test_nf_formula_by_hand():
    # 4 k 290 K 50 ohm of added input noise doubles F: 3.01 dB, whatever the deck's temperature
    assert float(nz.nf_db(4 * K * T0 * 50)) == pytest.approx(10 * math.log10(2), abs=1e-12)
    assert float(nz.factor(4 * K * T0 * 50 * 3, rs=50)) == pytest.approx(4.0)


@pytest.mark.parametrize("r2, ok", [(0.5e-18 + 0.0199e-18, True), (0.5e-18 + 0.0201e-18, False),
                                    (0.5e-18 - 0.0199e-18, True), (0.5e-18 - 0.0201e-18, False)])
def test_parts_sum_just_past_one_percent(r2, ok):
    # total 2e-18: a part 0.0201e-18 off puts the sum 1.005 % from it
    if ok:
        nz.noise_run(_noise(onoise_r2=[r2, r2]))
    else:
        with pytest.raises(MeasureError, match="adds up to"):
            nz.noise_run(_noise(onoise_r2=[r2, r2]))
