"""The p1db closure study's own measurement and judgement code (arkrf/lna/p1db_study.py).

- The hard clip: the clipped sine's fundamental by hand, CLIP_1DB's 1 dB, the hand OP1dB with
  the nearer edge in both orders and each input just inside and outside its limit; the hand
  IP1dB against a numerically clipped sine (a second computation).
- The readers (cancel.txt, values.csv): every point read, a missing, doubled or garbled figure
  and a missing file raise.
- The judgement: extreme's least and greatest in both orders, each row just past its limit,
  the window just past both edges, choose in either order of the designs.
- The probe: the level's amplitude, the margins of a synthetic record against hand values, and
  at tt 27 C the probe run's margins against an operating point of the same deck.
"""
import math
import re

import numpy as np
import pytest

from arkrf.lna import benchrun, corners
from arkrf.lna import p1db_study as ps
from arkrf.measure import MeasureError
from arkrf.measure.read import parse_wrdata
from arkrf.spice import ngspice

KEYS = [p.key for p in corners.points()]


def dbm(peak: float, r: float = 50.0) -> float:
    return 10 * math.log10(peak * peak / (2 * r) / 1e-3)


# ---- the hard clip ----------------------------------------------------------------------------

def test_clip_gain_against_the_hand_value():
    # x = 2: u = 1/2, (2/pi)(asin(0.5) + 0.5 sqrt(0.75)) = 0.6090
    assert ps._clip_gain(2.0) == pytest.approx(0.6090, abs=1e-4)
    assert ps._clip_gain(1.0) == 1.0 and ps._clip_gain(0.5) == 1.0


def test_clip_1db_takes_one_db():
    assert ps.clip_1db() == ps.CLIP_1DB
    assert ps._clip_gain(ps.CLIP_1DB) == pytest.approx(10 ** (-1 / 20), abs=1e-6)
    assert ps.CLIP_1DB == pytest.approx(1.2595, abs=1e-4)


def test_op1db_hand_against_the_hand_value():
    # h = 0.8 - 0.4 = 0.4 V: at the 1 dB point the fundamental's peak is 1.2595 x 0.4 V less
    # 1 dB, into 50 ohm
    assert ps.op1db_hand(0.4, 1.4, 0.8) == pytest.approx(dbm(1.2595 * 0.4) - 1.0, abs=1e-3)


@pytest.mark.parametrize("vout", [0.6, 1.2])
def test_op1db_hand_takes_the_nearer_edge(vout):
    # 0.2 V from lo at 0.6 V, 0.2 V from hi at 1.2 V; the far edge is 0.8 V away either way
    assert ps.op1db_hand(0.4, 1.4, vout) == pytest.approx(dbm(ps.CLIP_1DB * 0.2) - 1.0,
                                                          abs=1e-9)


def test_op1db_hand_just_inside_each_edge_works():
    assert ps.op1db_hand(0.4, 1.4, 0.4 + 1e-6) == pytest.approx(dbm(ps.CLIP_1DB * 1e-6) - 1.0)
    assert ps.op1db_hand(0.4, 1.4, 1.4 - 1e-6) == pytest.approx(dbm(ps.CLIP_1DB * 1e-6) - 1.0)


@pytest.mark.parametrize("vout", [0.4 - 1e-6, 0.4, 1.4, 1.4 + 1e-6])
def test_op1db_hand_on_or_outside_an_edge_raises(vout):
    with pytest.raises(ValueError, match="outside the window"):
        ps.op1db_hand(0.4, 1.4, vout)


@pytest.mark.parametrize("arg", ["lo", "hi", "vout", "r_load"])
def test_op1db_hand_nan_raises(arg):
    a = {"lo": 0.4, "hi": 1.4, "vout": 0.8, "r_load": 50.0}
    a[arg] = math.nan
    with pytest.raises(ValueError, match=f"{arg} = nan"):
        ps.op1db_hand(**a)


@pytest.mark.parametrize("r", [0.0, -50.0])
def test_op1db_hand_without_a_positive_load_raises(r):
    with pytest.raises(ValueError, match="r_load"):
        ps.op1db_hand(0.4, 1.4, 0.8, r_load=r)


def _clip_1db_numeric() -> float:
    """The linear peak (in units of the clip level) at which a sampled sine, clipped by
    np.clip, loses 1 dB of its fundamental."""
    s = np.sin(2 * np.pi * np.arange(4096) / 4096)
    gain = lambda x: 2 * np.mean(np.clip(x * s, -1, 1) * s) / x      # noqa: E731
    a, b = 1.0, 3.0
    for _ in range(60):
        m = (a + b) / 2
        a, b = (m, b) if gain(m) > 10 ** (-1 / 20) else (a, m)
    return (a + b) / 2


def test_hand_ip1db_is_where_a_hard_clipped_stage_loses_1db():
    # a stage of 16 dB clipping 0.4 V each way about OUT: at its input 1 dB point the
    # unclipped output peak is x h, so IP1dB = P(x h) - G
    x = _clip_1db_numeric()
    assert x == pytest.approx(ps.CLIP_1DB, abs=1e-4)
    p = corners.typical()
    e = ps.Expect(p, 16.0, 15.5, 2.4, 0.7, 0.4, 1.4, 0.8, ps.op1db_hand(0.4, 1.4, 0.8))
    assert e.ip1db_dbm == pytest.approx(dbm(x * 0.4) - 16.0, abs=0.05)


# ---- the readers ------------------------------------------------------------------------------

def cancel_text(keys=KEYS, db="-15.06") -> str:
    lines = ["cancel check (arkrf.lna.cancel)"]
    lines += [f"{k}: cancel_db = {db} dB, cancel_k = 92.6 K, nf_1g_db = 2.369, "
              "nf_1g_nocancel_db = 3.107, nf_1g_cgonly_db = 7.165: met" for k in keys]
    return "\n".join(lines + ["CANCEL PASS (15 of 15 points at or below -12 dB)"]) + "\n"


def test_read_cancel_reads_every_point(tmp_path):
    f = tmp_path / "cancel.txt"
    f.write_text(cancel_text().replace("ss_rl_85: cancel_db = -15.06",
                                       "ss_rl_85: cancel_db = -9.85"))
    c = ps.read_cancel(f)
    assert sorted(c) == sorted(KEYS) and len(c) == 15
    assert c["tt_m40"] == -15.06 and c["ss_rl_85"] == -9.85


def test_read_cancel_missing_point_raises_naming_it(tmp_path):
    f = tmp_path / "cancel.txt"
    f.write_text(cancel_text([k for k in KEYS if k != "ss_rl_85"]))
    with pytest.raises(ValueError, match="no cancel_db at ss_rl_85$"):
        ps.read_cancel(f)


def test_read_cancel_doubled_point_raises(tmp_path):
    f = tmp_path / "cancel.txt"
    f.write_text(cancel_text(KEYS + ["tt_27"]))
    with pytest.raises(ValueError, match="tt_27 printed twice"):
        ps.read_cancel(f)


@pytest.mark.parametrize("db", ["-15.0x6", "nan", "inf"])
def test_read_cancel_garbled_number_raises(tmp_path, db):
    f = tmp_path / "cancel.txt"
    f.write_text(cancel_text(db=db))
    with pytest.raises(ValueError):
        ps.read_cancel(f)


def test_read_cancel_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="make cancel"):
        ps.read_cancel(tmp_path / "cancel.txt")


VALUES = ("row,where,value,unit,netlist\n"
          "gain,tt temp=27,16.02,dB,schematic\n"
          "gain_mc,tt temp=27 sample=1,15.9,dB,schematic\n"
          "gain_mc,tt temp=27 sample=2,16.1,dB,schematic\n")


def test_read_values_reads_each_row_in_order(tmp_path):
    f = tmp_path / "values.csv"
    f.write_text(VALUES)
    assert ps.read_values(f) == {"gain": [16.02], "gain_mc": [15.9, 16.1]}


def test_read_values_garbled_value_raises_naming_file_and_line(tmp_path):
    f = tmp_path / "values.csv"
    f.write_text(VALUES.replace("15.9", "15.9dB"))
    with pytest.raises(ValueError, match=re.escape(f"{f}:3: no number")):
        ps.read_values(f)


@pytest.mark.parametrize("v", ["nan", "inf"])
def test_read_values_non_finite_value_raises(tmp_path, v):
    f = tmp_path / "values.csv"
    f.write_text(VALUES.replace("15.9", v))
    with pytest.raises(ValueError):
        ps.read_values(f)


def test_read_values_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="values.csv"):
        ps.read_values(tmp_path / "values.csv")


# ---- the judgement ----------------------------------------------------------------------------

def test_extreme_least_and_greatest_in_both_orders():
    for pts in ({"a": {"g": 14.0}, "b": {"g": 16.0}}, {"b": {"g": 16.0}, "a": {"g": 14.0}}):
        assert ps.extreme(pts, "g", min) == ("a", 14.0)
        assert ps.extreme(pts, "g", max) == ("b", 16.0)
    with pytest.raises(ValueError):
        ps.extreme({}, "g", min)


def figures(**over) -> dict:
    """Every ROWS figure met with room, band minimum and 1 GHz gain inside the window."""
    f = {"gain_min_db": 16.0, "gain_1g_db": 16.5, "nf_1g_db": 3.0, "s11_max_db": -12.0,
         "ip1db_dbm": -9.0, "idd_ma": 20.0, "loop_pm_deg": 60.0, "loop_dc_gain_db": 30.0,
         "cancel_db": -15.0, "op1db_dbm": 6.5}
    f.update(over)
    return f


@pytest.mark.parametrize("row, fig, value, missed", [
    ("gain", "gain_min_db", 14.999, True), ("gain", "gain_min_db", 15.0, False),
    ("nf", "nf_1g_db", 3.501, True), ("nf", "nf_1g_db", 3.5, False),
    ("s11", "s11_max_db", -9.999, True), ("s11", "s11_max_db", -10.0, False),
    ("p1db", "ip1db_dbm", -10.001, True), ("p1db", "ip1db_dbm", -10.0, False),
    ("idd", "idd_ma", 25.001, True), ("idd", "idd_ma", 25.0, False),
    ("loop_pm", "loop_pm_deg", 44.999, True), ("loop_pm", "loop_pm_deg", 45.0, False),
    ("loop_gain", "loop_dc_gain_db", 19.999, True), ("loop_gain", "loop_dc_gain_db", 20.0, False),
    ("cancel", "cancel_db", -11.99, True), ("cancel", "cancel_db", -12.0, False)])
def test_misses_just_past_each_limit(row, fig, value, missed):
    pts = {"tt_27": figures(), "ss_rl_85": figures(**{fig: value})}
    assert ps.misses(pts, row) == (["ss_rl_85"] if missed else [])


@pytest.mark.parametrize("over, out", [
    # L(1.7 GHz) 0.8 dB: band minimum >= 15.8 dB
    ({"gain_min_db": 15.799}, True), ({"gain_min_db": 15.8}, False),
    # L(1 GHz) 0.3 dB: gain at 1 GHz <= OP1dB 6.0 + 10 + 0.3 = 16.3 dB
    ({"op1db_dbm": 6.0, "gain_1g_db": 16.301}, True),
    ({"op1db_dbm": 6.0, "gain_1g_db": 16.3}, False)])
def test_window_just_past_each_edge(over, out):
    pts = {"tt_27": figures(), "ff_rh_m40": figures(**over)}
    assert ps.window(pts, l_1g=0.3, l_1g7=0.8) == (["ff_rh_m40"] if out else [])


def design(least_ip1db: float, nf_hot: float = 2.9, cancel_misses: int = 0, **over) -> dict:
    """Every point met but p1db; the least IP1dB at ss_rl_85, 1 dB above it elsewhere."""
    pts = {k: figures(ip1db_dbm=least_ip1db + 1.0) for k in KEYS}
    pts["ss_rl_85"] = figures(ip1db_dbm=least_ip1db)
    for k in KEYS[:cancel_misses]:
        pts[k]["cancel_db"] = -11.0
    for k, v in over.items():
        pts["ff_rh_m40"][k] = v
    return {"points": pts, "allowance": {"nf_hot": {k: [2.8, nf_hot] for k in ps.HOT}}}


@pytest.mark.parametrize("order", [0, 1])
def test_choose_takes_the_greatest_least_ip1db_of_the_eligible(order):
    ds = [("a", design(-11.0)), ("b", design(-9.5)), ("c", design(-8.0, gain_min_db=14.9))]
    if order:
        ds.reverse()
    best, why = ps.choose(dict(ds), "a")
    assert best == "b"
    assert why.startswith("b: least IP1dB -9.50 dBm")
    assert "a (least IP1dB -11.00 dBm, cancel met at 15 of 15)" in why
    assert "c (misses gain)" in why


@pytest.mark.parametrize("order", [0, 1])
def test_choose_at_equal_ip1db_takes_fewer_cancel_misses(order):
    ds = [("a", design(-9.5, cancel_misses=2)), ("b", design(-9.5, cancel_misses=1))]
    if order:
        ds.reverse()
    best, why = ps.choose(dict(ds), "a")
    assert best == "b" and "cancel met at 14 of 15" in why and "at 13 of 15" in why


@pytest.mark.parametrize("hot", [2.91, 3.2])
def test_choose_keeps_out_a_design_that_spends_the_nf_margin_and_names_it(hot):
    # "a", the reference, reads 2.90 dB at its hot points: 0.01 dB above it is kept out
    best, why = ps.choose({"a": design(-11.0), "d": design(-8.0, nf_hot=hot)}, "a")
    assert best == "a"
    assert f"d (NF with the allowance {hot:.2f} dB at ss_rl_85, above a's 2.90 dB)" in why


def test_choose_takes_a_design_whose_hot_nf_is_the_reference_s():
    best, _ = ps.choose({"a": design(-11.0), "d": design(-8.0, nf_hot=2.9)}, "a")
    assert best == "d"


def test_choose_needs_its_reference():
    with pytest.raises(ValueError, match="ref = 'x'"):
        ps.choose({"a": design(-11.0)}, "x")


def test_choose_with_none_eligible_raises():
    with pytest.raises(ValueError, match=r"c \(misses gain, nf\)"):
        ps.choose({"c": design(-8.0, gain_min_db=14.9, nf_1g_db=3.6)}, "c")


def test_choose_does_not_take_a_design_with_a_garbled_hot_nf():
    ds = {"a": design(-11.0), "b": design(-9.5, nf_hot=math.nan)}
    try:
        best, _ = ps.choose(ds, "a")
    except ValueError:
        return
    assert best != "b"


# ---- the probe -------------------------------------------------------------------------------

PROBE_IN = """* a small deck
vstim_level stim_level 0 pwl(0 0.1 1n 0.2)
bstim s1 0 v = v(stim_level)*(sin(2*pi*1e9*time))
.control
tran 1p 1n
.endc
.end
"""


def test_probe_deck_holds_the_level():
    # -10 dBm available from 50 ohm: open-circuit peak sqrt(8 x 50 x 1e-4 W) = 0.2 V
    d = ps.probe_deck(PROBE_IN, -10.0)
    assert re.findall(r"(?m)^vstim_level .*$", d) == ["vstim_level stim_level 0 dc 0.2"]
    assert d.count(".control") == 1 and "tran 1p 1n" not in d
    assert "wrdata probe.txt v(out) v(xdut.cas) v(vdd) " in d


@pytest.mark.parametrize("text, what", [
    (PROBE_IN.replace("vstim_level", "* vstim_level"), "0 vstim_level lines"),
    (PROBE_IN.replace("bstim", "vstim_level stim_level 0 dc 0.1\nbstim"), "2 vstim_level"),
    (re.sub(r"(?s)\.control.*\.endc\n", "", PROBE_IN), "0 control blocks")])
def test_probe_deck_without_one_level_or_control_block_raises(text, what):
    with pytest.raises(ValueError, match=what):
        ps.probe_deck(text, -10.0)


VDSAT = {d: f"@m.xdut.x{d.lower()}.{m}[vdsat]" for d, m, _, _ in ps.STACK}


def record(periods: int = 25, per: int = 64, drop: str = "") -> str:
    """1 GHz: OUT 0.9 + 0.3 sin (0.45 in the first 5 periods, outside the read), cas 0.35 +
    0.02 sin, VDD 1.8, Vdsat 0.10, 0.12 and -0.50 (the pfet's sign)."""
    t = np.arange(periods * per + 1) / (per * 1e9)
    s = np.sin(2 * np.pi * 1e9 * t)
    out = 0.9 + np.where(t < 5e-9, 0.45, 0.3) * s
    cols = {"v(out)": out, "v(xdut.cas)": 0.35 + 0.02 * s, "v(vdd)": 1.8 + 0 * t,
            VDSAT["M2"]: 0.10 + 0 * t, VDSAT["M3"]: 0.12 + 0 * t, VDSAT["M4"]: -0.50 + 0 * t}
    cols.pop(drop, None)
    rows = [" ".join(["time", *cols])]
    rows += [" ".join(f"{v:.12e}" for v in r) for r in zip(t, *cols.values())]
    return "\n".join(rows) + "\n"


def test_margins_against_the_hand_values():
    m = ps.margins(parse_wrdata(record(), "synthetic"))
    # M2: 0.35 - 0.02 - 0.10; M3: (0.9 - 0.35 - 0.12) - (0.3 - 0.02); M4: 1.8 - 1.2 - 0.50
    assert m["M2"] == pytest.approx(0.23, abs=1e-9)
    assert m["M3"] == pytest.approx(0.15, abs=1e-9)
    assert m["M4"] == pytest.approx(0.10, abs=1e-9)
    assert (m["out_min"], m["out_max"]) == (pytest.approx(0.6), pytest.approx(1.2))
    assert ps.first_out(m) == "M4"


def test_margins_with_too_few_samples_raises():
    # 8 a period: 161 samples in the last 20 periods, fewer than 10 a period
    with pytest.raises(ValueError, match="too few"):
        ps.margins(parse_wrdata(record(per=8), "synthetic"))


def test_margins_with_a_vector_missing_raises():
    with pytest.raises(MeasureError, match=re.escape(VDSAT["M4"])):
        ps.margins(parse_wrdata(record(drop=VDSAT["M4"]), "synthetic"))


@pytest.mark.parametrize("m, first", [
    ({"M2": 0.3, "M3": 0.1, "M4": 0.2}, "M3"), ({"M4": 0.2, "M3": 0.1, "M2": 0.3}, "M3"),
    ({"M2": 0.1, "M3": 0.3, "M4": 0.2}, "M2"), ({"M2": 0.2, "M3": 0.3, "M4": 0.1}, "M4")])
def test_first_out_takes_the_least_margin(m, first):
    assert ps.first_out(m) == first


def test_first_out_missing_device_raises():
    with pytest.raises(ValueError, match="no margin of M4"):
        ps.first_out({"M2": 0.1, "M3": 0.2})


def test_compression_at_a_tiny_level_against_an_operating_point(tmp_path):
    # the run folder as signoff lays it out, its deck the p1db bench's at tt 27 C
    p = corners.typical()
    deck = benchrun.deck("p1db", p)
    src = tmp_path / "run" / "spec" / "p1db" / "tt_temp_27"
    src.mkdir(parents=True)
    (src / "run.sp").write_text(deck)
    (src / "cells.spice").write_text("")
    # at -60 dBm OUT swings about 2 mV peak (16.7 dB of gain), inside the 5 mV
    m = ps.compression(tmp_path / "run", "tt_27", (-60.0,), tmp_path / "compress")[-60.0]
    names = ["v(out)", "v(xdut.cas)", "v(vdd)", *VDSAT.values()]
    ctrl = ".control\nop\n" + "".join(f"print {n}\n" for n in names) + ".endc"
    log = ngspice(re.sub(r"(?s)\.control.*?\.endc", lambda _: ctrl, deck), tmp_path / "op",
                  benchrun.KIT_INIT)
    v = {}
    for n in names:
        got = re.findall(rf"(?m)^{re.escape(n)} = (\S+)$", log)
        assert len(got) == 1, f"{n}: printed {len(got)} times"
        v[n] = float(got[0])
    out, cas, vdd = v["v(out)"], v["v(xdut.cas)"], v["v(vdd)"]
    print(f"margins = {m}; op: out = {out:.4f} V, cas = {cas:.4f} V")
    assert m["out_min"] < out < m["out_max"] and m["out_max"] - m["out_min"] < 0.01
    assert m["M2"] == pytest.approx(cas - abs(v[VDSAT["M2"]]), abs=5e-3)
    assert m["M3"] == pytest.approx(out - cas - abs(v[VDSAT["M3"]]), abs=5e-3)
    assert m["M4"] == pytest.approx(vdd - out - abs(v[VDSAT["M4"]]), abs=5e-3)
