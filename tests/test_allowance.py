"""The extraction allowance (arkrf.lna.allowance, architecture 3.4, DR-22).

The hand values are read off $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech's extract section:
met4 nominal `defaultareacap allm4 metal4 8.42`, `defaultperimeter allm4 metal4 36.68`; met3
nominal 12.37 and 40.99, high-capacitance variant (hrhc) 16.3 and 47.38.
"""
import pytest

from arkrf.lna import allowance as al
from arkrf.lna import corners
from arkrf.lna.block import Inst
from arkrf.lna.devices import Mim
from arkrf.measure import MeasureError


@pytest.fixture(scope="module")
def caps():
    return al.metal_caps()


def test_a_route_s_capacitance_is_area_times_area_value_plus_perimeter_times_fringe(caps):
    r = al.Route("g2", "met4", 1.0, 5.0, "test")
    hand = (8.42 * 1.0 * 5.0 + 36.68 * 2 * (1.0 + 5.0)) * 1e-18     # 482.3 aF
    got = al.route_c(r, caps["typical"])
    print(f"route_g2_met4_af = {got * 1e18:.2f} (hand {hand * 1e18:.2f})")
    assert al.route_c(r, caps["typical"]) == pytest.approx(hand, rel=1e-6)


def test_a_bottom_plate_is_met3_capm3_larger_on_every_side(caps):
    side = 38.58 + 2 * 0.14
    hand_nom = (12.37 * side ** 2 + 40.99 * 4 * side) * 1e-18     # 25.05 fF
    hand_high = (16.3 * side ** 2 + 47.38 * 4 * side) * 1e-18     # 31.98 fF
    assert al.plate_c(Mim(38.58, 38.58), caps["typical"]) == pytest.approx(hand_nom, rel=1e-6)
    assert al.plate_c(Mim(38.58, 38.58), caps["high"]) == pytest.approx(hand_high, rel=1e-6)


def test_only_bottom_plates_on_signal_nets_count():
    insts = [Inst("CC2", Mim(70.56, 70.56), ("g2", "IN")),
             Inst("CB1", Mim(50.0, 50.0), ("vb1", "VSS")),
             Inst("CSH", Mim(70.56, 70.56), ("OUT", "sh"))]
    assert [(i.name, n) for i, n in al.mim_plates(insts)] == [("CC2", "IN"), ("CSH", "sh")]


DECK = """* a bench
x1 a b lna
.subckt lna IN OUT VDD VSS
r1 IN OUT 50
.ends lna
.end
"""


def test_the_capacitors_go_just_before_ends_lna():
    out = al.insert(DECK, ["callow_a IN VSS 1e-15"]).splitlines()
    i = out.index(".ends lna")
    assert out[i - 1] == "callow_a IN VSS 1e-15" and out[i - 2] == "r1 IN OUT 50"


def test_xschem_s_bare_ends_closes_the_lna_subcircuit():
    out = al.insert(DECK.replace(".ends lna", ".ends"), ["callow_a IN VSS 1e-15"]).splitlines()
    assert out[out.index(".ends") - 1] == "callow_a IN VSS 1e-15"


def test_a_deck_without_ends_lna_fails_naming_it():
    with pytest.raises(MeasureError, match=r"sp\.spice: no `\.ends lna`"):
        al.insert(DECK.replace(".ends lna\n", ""), ["c"], "sp.spice")


def test_a_deck_with_two_ends_lna_fails_naming_it():
    with pytest.raises(MeasureError, match=r"sp\.spice: `\.ends lna` found 2 times"):
        al.insert(DECK.replace(".end\n", ".ends lna\n.end\n"), ["c"], "sp.spice")


def test_a_deck_without_the_lna_subcircuit_fails_naming_it():
    with pytest.raises(MeasureError, match=r"sp\.spice: `\.subckt lna` found 0 times"):
        al.insert(DECK.replace(".subckt lna", ".subckt other"), ["c"], "sp.spice")


def _row(p, l1, l7):
    return al.PointLoss(p, al.Gain(16.0, 15.5, 15.5), al.Gain(16.0 - l1, 15.5 - l7, 15.5 - l7))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_is_the_largest_loss_in_either_order(order):
    pts = corners.points()[:2]
    rows = [_row(pts[0], 0.30, 0.40), _row(pts[1], 0.20, 0.60)]
    rows = [rows[i] for i in order]
    assert al.worst(rows, "l_1g_db").point == pts[0]
    assert al.worst(rows, "l_1g7_db").point == pts[1]
    assert al.worst(rows, "l_1g7_db").l_1g7_db == pytest.approx(0.60)
    with pytest.raises(MeasureError):
        al.worst([], "l_1g_db")


def test_a_missing_extraction_fails_naming_the_file(tmp_path):
    f = tmp_path / "netlists" / "nfet_m2_700u.spice"
    with pytest.raises(MeasureError, match=str(f)):
        al.check_extracted(f)


def test_a_missing_signoff_report_fails_naming_the_file(tmp_path):
    with pytest.raises(MeasureError, match=str(tmp_path / "report.json")):
        al.signoff_run(tmp_path / "report.json", tmp_path / "extract.tcl")


def test_a_garbled_capacitor_in_the_extraction_fails_naming_the_file(tmp_path):
    f = tmp_path / "x.spice"
    f.write_text(".subckt nfet_m2_700u D G S B\nCw1 B G 4.3x-14\n.ends nfet_m2_700u\n")
    with pytest.raises(MeasureError, match=rf"{f}: capacitor Cw1 = '4.3x-14'"):
        al.wiring_at(f.read_text(), "G", str(f))


def test_a_garbled_value_in_the_tech_table_fails_naming_the_file_and_line(tmp_path):
    text = al.tech_file().read_text()
    good = " defaultareacap     allm3 metal3 12.37"
    assert text.count(good) == 1
    line = text[:text.index(good)].count("\n") + 1
    f = tmp_path / "sky130A.tech"
    f.write_text(text.replace(good, " defaultareacap     allm3 metal3 12.3x7"))
    with pytest.raises(MeasureError, match=rf"{f}:{line}: defaultareacap of allm3 is '12.3x7'"):
        al.metal_caps(f)


def test_a_tech_table_without_a_layer_s_value_fails_naming_the_file(tmp_path):
    text = al.tech_file().read_text()
    f = tmp_path / "sky130A.tech"
    f.write_text(text.replace(" defaultperimeter   allm4 metal4 36.68", ""))
    with pytest.raises(MeasureError, match=rf"{f}: no `defaultperimeter allm4 metal4` under "
                                           r"variant \(\)"):
        al.metal_caps(f)


def test_a_missing_tech_file_fails_naming_it(tmp_path):
    with pytest.raises(MeasureError, match=str(tmp_path / "none.tech")):
        al.metal_caps(tmp_path / "none.tech")


def test_at_tt_27_c_the_wiring_takes_more_at_the_band_s_top(sized, tmp_path):
    """One run pair at tt 27 C on the built netlist and the last primitives sign-off (about
    20 s with the sizing)."""
    d, _ = sized
    e = al.estimate(d, jobs=2, points=[corners.typical()], build=tmp_path, by_net=False)
    (r,) = e.points
    print(f"l_1g_db = {r.l_1g_db:.3f}, l_1g7_db = {r.l_1g7_db:.3f} (tt/27)")
    assert 0 <= r.l_1g_db <= r.l_1g7_db
    assert e.m2.d_cgg == pytest.approx(e.m2.file_g, rel=0.02)


def test_a_route_narrower_than_its_current_needs_fails_naming_the_rule(caps):
    r = al.Route("cas", "met2", 1.0, 8.0, "test", dc_ma=11.0)
    with pytest.raises(ValueError, match=r"route cas on met2: width 1.0 um carries 11.0 mA, "
                                         r"above 2.8 mA/um \(rule em.met2\)"):
        al.route_c(r, caps["typical"])
