"""arkrf.lna.settling_nodes: the deck's edits, the changes drawn from the block's instances,
the node fits' choice of one or two exponentials, the slow part's pick in either order, and
the hand values against arithmetic done here."""
import math

import numpy as np
import pytest

from arkrf.lna import settling_nodes as sn
from arkrf.lna import transient
from arkrf.lna.block import Inst
from arkrf.lna.devices import Fet, Mim, Res
from arkrf.measure import steps as st
from arkrf.measure.read import MeasureError

DECK = """* a bench
.subckt lna IN OUT VDD VSS
XCC4 g4 y sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58 MF=1 m=1
XMBT tail pref VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.12 as=2.12 pd=16.53
+ ps=16.53 sa=0 sb=0 sd=0 mult=1 m=1
.ends
"""


def test_edited_sets_each_parameter_once_on_the_instance_line():
    d = sn.edited(DECK, [("CC4", (("W", "27.28"), ("L", "27.28"))),
                         ("MBT", (("mult", "2"), ("m", "2")))])
    assert "XCC4 g4 y sky130_fd_pr__cap_mim_m3_1 W=27.28 L=27.28 MF=1 m=1" in d
    mbt = next(ln for ln in d.splitlines() if ln.startswith("XMBT"))
    assert "mult=2 m=2" in mbt and "W=8" in mbt and "ps=16.53" in mbt


@pytest.mark.parametrize("edits, words", [
    ([("CC9", (("W", "1"),))], "XCC9: found 0 times"),
    ([("CC4", (("nf", "2"),))], "parameter nf is on its line 0 times"),
])
def test_edited_refuses_what_is_not_there_once(edits, words):
    with pytest.raises(MeasureError, match=words):
        sn.edited(DECK, edits)


def _insts(drop=()):
    out = [Inst("CC4", Mim(38.58, 38.58), ("g4", "y")), Inst("RF", Res(0.35, 19.135), ("lp", "g4", "VSS")),
           Inst("CC2", Mim(70.56, 70.56), ("g2", "IN")), Inst("RB2", Res(0.35, 9.085), ("vb2", "g2", "VSS")),
           Inst("CB1", Mim(50, 50), ("vb1", "VSS")), Inst("CB2", Mim(31.6, 31.6), ("vb2", "VSS")),
           Inst("CBC", Mim(50, 50), ("vc", "VSS")), Inst("CVR", Mim(31.6, 31.6), ("vref", "VSS")),
           Inst("MBT", Fet("pfet_01v8", 8, 1, 1), ("tail", "pref", "VDD", "VDD")),
           Inst("MLA", Fet("pfet_01v8", 8, 1, 2), ("oa", "sen", "tail", "VDD")),
           Inst("MLB", Fet("pfet_01v8", 8, 1, 2), ("lp", "vref", "tail", "VDD")),
           Inst("MNA", Fet("nfet_01v8", 2, 1, 1), ("oa", "oa", "VSS", "VSS")),
           Inst("MNB", Fet("nfet_01v8", 2, 1, 1), ("lp", "oa", "VSS", "VSS"))]
    return [i for i in out if i.name not in drop]


def test_changes_halve_areas_and_lengths_and_double_the_amplifier():
    chs = {c.key: c for c in sn.changes(_insts())}
    cc4 = dict(chs["cc4"].devs)["CC4"]
    assert cc4.w * cc4.l == pytest.approx(38.58 ** 2 / 2, rel=1e-4)
    assert dict(chs["rf"].devs)["RF"].l == pytest.approx(19.135 / 2)
    amp = dict(chs["amp"].devs)
    assert (amp["MBT"].m, amp["MLA"].m, amp["MNB"].m) == (2, 4, 2)
    assert dict(chs["tail"].devs)["MBT"].m == 2 and len(chs["tail"].devs) == 1


def test_changes_name_a_missing_instance():
    with pytest.raises(MeasureError, match="no CVR"):
        sn.changes(_insts(drop=("CVR",)))


def _means(parts, final=0.8):
    """Per-period means: STEP_AT periods at `final` + the parts' sum, then the parts decay."""
    k = np.arange(1700, dtype=float)
    tail = final + sum(b * np.exp(-k / tau) for tau, b in parts)
    return np.r_[np.full(transient.STEP_AT, final + 0.01), tail]


def test_fit_node_leaves_a_quiet_node_unfitted():
    f = sn.fit_node(_means(((50.0, 0.0004 / math.exp(-sn.FIT_FROM / 50)),)))
    assert f.fit is None and f.dev_v < sn.FLOOR_V


def test_fit_node_takes_two_exponentials_only_where_one_leaves_too_much():
    one = sn.fit_node(_means(((93.0, 0.07),)))
    assert len(one.fit.parts) == 1 and one.fit.parts[0][0] * 1e9 == pytest.approx(93, rel=1e-3)
    two = sn.fit_node(_means(((93.0, 0.07), (30.0, 0.02))))
    assert [t * 1e9 for t, _ in two.fit.parts] == pytest.approx([93, 30], rel=1e-2)
    assert not two.note


def test_slow_part_picks_the_nearest_part_in_either_order():
    for parts in (((93e-9, 0.07), (4e-9, -0.01)), ((4e-9, -0.01), (93e-9, 0.07))):
        f = sn.NodeFit(0.0, 0.1, st.Exponentials(0.8, parts, 0.0))
        assert sn.slow_part(f, 95e-9) == (93e-9, 0.07)
        assert sn.slow_part(f, 120e-9) is None          # 29 % off: not the loop's
    assert sn.slow_part(sn.NodeFit(0.0, 1e-4, None), 95e-9) is None


def _values():
    r = {"R1": 250.0, "RB2": 10e3, "RF": 20e3, "RSN": 50e3, "RSN2": 25e3, "RVR1": 90e3,
         "RVR2": 15e3, "RBCV": 8.6e3, "RVC": 4e3, "RB1V": 21e3, "RSH": 200.0}
    c = {"CC2": 10e-12, "CC4": 3e-12, "CB1": 5e-12, "CB2": 2e-12, "CBC": 5e-12, "CVR": 2e-12}
    o = {f"{d}_{p}": 0.0 for d in sn.OP_FETS for p in sn.OP_PARAMS}
    o |= {"m1_gm": 0.02, "m1_capbd": 20e-15, "m1_cgdo": 20e-15, "m2_cgg": 1e-12,
          "m2r_gm": 2e-3, "m3c_gm": 1e-3, "m1r_gm": 4e-3, "m4_cgg": 0.15e-12, "m4_gm": 0.03,
          "m4_gds": 1e-3, "mlb_gm": 150e-6, "mlb_gds": 1e-6, "mnb_gds": 1e-6,
          "mlb_capbd": 10e-15, "mlb_cgdo": 5e-15, "mnb_capbd": 5e-15, "mnb_cgdo": 5e-15,
          "mla_cgg": 80e-15, "m2_capbd": 200e-15, "m2_cgdo": 100e-15, "m3_cgg": 1e-12,
          "m3_gm": 0.2}
    return sn.Values(r, c, o)


def test_own_time_constants_by_hand():
    h = sn.own_hand(_values())
    assert h["g2"] == pytest.approx(10e3 * 11e-12)                  # RB2 (CC2 + Cgg2)
    assert h["g4"] == pytest.approx(20e3 * 3.15e-12)                # RF (CC4 + Cgg4)
    assert h["vref"] == pytest.approx(2e-12 * 90e3 * 15e3 / 105e3)  # CVR (RVR1 || RVR2)
    assert h["in"] == pytest.approx(22e-9 / 25.0)                   # L_sh / (50 || 50)
    r_out = 1 / (1e-3 + 1 / 200 + 1 / 75e3)
    assert h["out"] == pytest.approx(33e-12 * (50 + r_out))


def test_the_loop_by_hand():
    # k = 25/75, r_lp = 500 kohm, C = 3.15 pF: tau = C (1 + 20/500) / (150 uS k G)
    lh = sn.loop_hand(_values(), 0.66)
    assert lh.k == pytest.approx(1 / 3) and lh.r_lp == pytest.approx(500e3)
    assert lh.tau_s == pytest.approx(3.15e-12 * 1.04 / (150e-6 / 3 * 0.66))
    r_out = 1 / (1e-3 + 1 / 200 + 1 / 75e3)
    assert lh.g_small == pytest.approx(0.03 * r_out)


def test_op_figures_refuse_a_missing_or_negative_figure():
    names = [f"{d.lower()}_{p}" for d in sn.OP_FETS for p in sn.OP_PARAMS]
    good = "\n".join(f"{n} = 1e-3" for n in names)
    assert sn.op_figures(good, "run")["m4_gm"] == 1e-3
    with pytest.raises(MeasureError, match="m4_gm"):
        sn.op_figures(good.replace("m4_gm = 1e-3\n", ""), "run")
    with pytest.raises(MeasureError, match="not positive"):
        sn.op_figures(good.replace("m4_gm = 1e-3", "m4_gm = -1e-3"), "run")


def test_fit_node_keeps_one_exponential_where_two_are_not_told_apart(monkeypatch):
    # two near-equal parts of opposite sizes fit any small slow record; one is kept, and why
    real = st.exponentials

    def fake(y, grid_hz, n):
        if n == 2:
            return st.Exponentials(0.8, ((36.8e-9, 0.088), (36.1e-9, -0.087)), 1e-5)
        return real(y, grid_hz, n)
    monkeypatch.setattr(sn.st, "exponentials", fake)
    f = sn.fit_node(_means(((93.0, 0.07), (30.0, 0.02))))
    assert len(f.fit.parts) == 1 and "not told apart" in f.note


def test_lp_s_own_time_constant_takes_clp_where_the_block_has_it():
    v = _values()
    lp0 = sn.own_hand(v)["lp"]
    assert lp0 == pytest.approx(20e3 * (15e-15 + 10e-15))       # RF (Cd(MLB) + Cd(MNB))
    with_clp = sn.Values(v.r, v.c | {"CLP": 0.1e-12}, v.op)
    assert sn.own_hand(with_clp)["lp"] == pytest.approx(lp0 + 20e3 * 0.1e-12)
