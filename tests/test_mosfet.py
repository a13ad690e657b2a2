"""The transistor and guard-ring dataclasses: each validated limit, just past it and at it; the
geometry (grid, nets, closed ring); the schematic written from the parameters."""
import pytest

from arkrf.instances import BY_NAME
from arkrf.primitives.guard_ring import GuardRing
from arkrf.primitives.mosfet import Mosfet
from arkrf.tech.sky130 import MAGIC_LU_REACH_NM
from nets import net_of_label, nets


def raises(match_all, **kw):
    """Mosfet(**kw) raises ValueError whose text holds every string of match_all."""
    with pytest.raises(ValueError) as e:
        Mosfet("t", **kw)
    for s in match_all:
        assert s in str(e.value), f"{s!r} not in {e.value}"
    return str(e.value)


# ---- limits: just past each one fails, naming the parameter, the value and the rule -------

def test_device_unknown():
    raises(["device", "nokit", "sky130"], device="nokit")


def test_width_least():
    raises(["w = 0.415", "0.42", "model range"], w=0.415)
    Mosfet("t", w=0.42, fingers=1)
    raises(["w = 0.41 ", "model range"], w=0.41)


def test_width_greatest():
    # at 20 uA/um a 100 um finger would put 2 mA through one met2 column (em.met2): the
    # width limit is tried at a current the column carries
    raises(["w = 100.005", "model range"], w=100.005, fingers=1, current_ma=0.5)
    Mosfet("t", w=100.0, fingers=1, current_ma=0.5)
    raises(["em.met2"], w=100.0, fingers=1)


def test_width_off_grid():
    raises(["w = 0.4213", "x.1b"], w=0.4213)


def test_length_least():
    raises(["l = 0.145", "poly.1a"], l=0.145)
    raises(["l = 0.149", "x.1b"], l=0.149)  # off the grid before it is short
    Mosfet("t", l=0.15)


def test_length_greatest():
    raises(["l = 20.005", "model range"], l=20.005, fingers=1)
    Mosfet("t", l=20.0, fingers=1)


def test_fingers():
    raises(["fingers = 0"], fingers=0)
    Mosfet("t", fingers=1)
    raises(["fingers = 1001"], fingers=1001, tap="none")
    raises(["fingers = 2.0"], fingers=2.0)


def test_rows_split_evenly():
    raises(["rows = 2", "fingers = 7"], fingers=7, rows=2)
    raises(["rows = 0"], rows=0)
    Mosfet("t", fingers=8, rows=2)


def test_straps_dummies_tap_names():
    raises(["straps = 'left'"], straps="left")
    raises(["dummies = 3"], dummies=3)
    raises(["dummies = -1"], dummies=-1)
    Mosfet("t", fingers=2, dummies=2)
    raises(["tap = 'moat'"], tap="moat")


def test_clearance():
    raises(["clearance = 0.295", "m1.3b"], clearance=0.295)
    Mosfet("t", clearance=0.3)


def test_dummies_need_room_for_the_strap_contact():
    # one finger: the strap is the gate alone; it must hold licon.1 + 2 x licon.8a = 0.33 um
    raises(["dummies = 1", "licon.8a", "poly.2"], fingers=1, l=0.325, dummies=1)
    Mosfet("t", fingers=1, l=0.33, dummies=1)


def test_current_through_a_contact_column():
    # w = 0.42 holds one via1 and one mcon a column; two fingers share the middle column, so
    # the whole current passes one via1 cut: 290 uA (em.via) is the limit
    m = Mosfet("t", w=0.42, fingers=2, current_ma=0.29)
    assert m.via1_per_column() == 1 and m.mcon_per_column() == 1
    raises(["current_ma = 0.2901", "em.via"], w=0.42, fingers=2, current_ma=0.2901)
    raises(["current_ma = -1"], current_ma=-1.0)


def widest_strip_finger_nm() -> int:
    """The widest finger (5 nm steps) of a 2-finger nfet over a tap strip that LU.2 admits."""
    lo, hi = 420, 30000
    while hi - lo > 5:
        mid = (lo + hi) // 2 // 5 * 5
        try:
            Mosfet("t", w=mid / 1000, fingers=2, tap="strip")
            lo = mid
        except ValueError:
            hi = mid
    return lo


def test_tap_distance_strip_just_past_the_reach():
    # a strip below one row: the distance grows with the finger width; the widest finger that
    # holds LU.2 is within one sample step of the reach, and 5 nm more fails
    lo = widest_strip_finger_nm()
    ok = Mosfet("t", w=lo / 1000, fingers=2, tap="strip")
    assert MAGIC_LU_REACH_NM - Mosfet.SAMPLE_NM < ok.tap_distance_nm() <= MAGIC_LU_REACH_NM
    msg = raises(["LU.2", "14.915 um", "15.0 um"], w=(lo + 5) / 1000, fingers=2, tap="strip")
    assert "tap = 'strip'" in msg


def test_tap_distance_by_hand():
    # one finger over a strip: the diffusion's top edge is farthest; the contacts' top edge
    # lies licon.1/2 below the strip's centre line, which is ring_width/2 below the inner box
    m = Mosfet("t", w=2.0, fingers=1, tap="strip")
    _, geo = m._body()
    iy0 = m._inner_nm(geo)[1]
    contact_top = iy0 - 340 // 2 + 170 // 2
    diff_top = max(r[3] for r in m.diffusion_rects())
    assert m.tap_distance_nm() == diff_top - contact_top + Mosfet.SAMPLE_NM // 2


def test_tap_distance_ring_and_pfet_rule():
    # the 700 um device in 2 rows is ~43 um wide and ~13 um tall: its middle is ~6 um from the
    # ring, so it holds; in 1 row the middle is still close to the top and bottom sides.
    # What fails is a wide and tall block: 400 fingers of 10 um in 4 rows.
    Mosfet("t", w=3.5, fingers=200, rows=2)
    raises(["LU.2"], w=10.0, fingers=400, rows=4)
    raises(["LU.3"], device="pfet_01v8", w=10.0, fingers=400, rows=4)
    assert BY_NAME["nfet_m2_700u"].tap_distance_nm() <= MAGIC_LU_REACH_NM


def test_tap_distance_greatest_of_unequal_rows_either_order():
    # the worst diffusion is the one nearest the ring's middle, whichever comes first
    m = BY_NAME["nfet_m2_700u"]
    rects = m.diffusion_rects()
    d_fwd = m.tap_distance_nm()
    orig = Mosfet.diffusion_rects
    try:
        Mosfet.diffusion_rects = lambda self: list(reversed(orig(self)))
        assert m.tap_distance_nm() == d_fwd
    finally:
        Mosfet.diffusion_rects = orig
    assert len(rects) == 8


def test_ring_limits():
    GuardRing("r", "p", (0, 0, 2, 2), width=0.29)
    with pytest.raises(ValueError, match=r"width = 0.28 um .*licon.5c"):
        GuardRing("r", "p", (0, 0, 2, 2), width=0.28)
    with pytest.raises(ValueError, match=r"width = 0.295 um .*x.1b"):
        GuardRing("r", "p", (0, 0, 2, 2), width=0.295)
    GuardRing("r", "p", (0, 0, 2, 2), pitch=0.36)
    with pytest.raises(ValueError, match=r"pitch = 0.355 um .*ct.2"):
        GuardRing("r", "p", (0, 0, 2, 2), pitch=0.355)
    with pytest.raises(ValueError, match=r"kind = 'x'"):
        GuardRing("r", "x", (0, 0, 2, 2))
    with pytest.raises(ValueError, match=r"inner .* empty"):
        GuardRing("r", "p", (1, 1, 1, 2))
    with pytest.raises(ValueError, match=r"inner = 0.0021 um .*x.1b"):
        GuardRing("r", "p", (0.0021, 0, 2, 2))


def test_invalid_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError):
        Mosfet("t", w=0.41)
    assert list(tmp_path.iterdir()) == []


# ---- geometry ------------------------------------------------------------------------

GEOMETRY = [
    Mosfet("g1", fingers=1, w=0.42),
    Mosfet("g2", device="pfet_01v8", fingers=2, w=1.0, l=0.5, dummies=1, straps="bottom"),
    Mosfet("g3", fingers=7, w=1.0, dummies=2, straps="top"),
    Mosfet("g4", fingers=8, w=0.42, rows=2, dummies=1, tap="strip"),
]


@pytest.mark.parametrize("m", GEOMETRY + [BY_NAME["nfet_m2_700u"]], ids=lambda m: m.name)
def test_on_grid(m):
    assert m.cell().off_grid() == []


@pytest.mark.parametrize("m", GEOMETRY, ids=lambda m: m.name)
def test_nets(m):
    """Every active gate is on G; D, G, S and B are four nets; every contact column is on D
    or S by its place in the row."""
    c = m.cell()
    rects, root = nets(c)
    d, g, s, b = (net_of_label(c, n) for n in "DGSB")
    assert len({d, g, s, b}) == 4
    diff = [r for r in c.rects if r.layer in ("ndiff", "pdiff")]
    on_g = 0
    for r, k in zip(rects, root):
        crosses = r.layer == "poly" and any(
            r.y0 < dr.y0 and r.y1 > dr.y1 and dr.x0 < r.x0 < dr.x1 for dr in diff)
        if crosses:
            # a finger: active ones on G, dummies on B
            assert k in (g, b)
            on_g += k == g
    assert on_g == m.fingers


def test_gate_poly_of_the_700um_device_on_one_net():
    m = BY_NAME["nfet_m2_700u"]
    c = m.cell()
    rects, root = nets(c)
    g = net_of_label(c, "G")
    fingers = [k for r, k in zip(rects, root) if r.layer == "poly" and r.height > 3500]
    assert len(fingers) == 200 and set(fingers) == {g}


def test_ring_closed():
    r = GuardRing("r", "p", (0, 0, 3, 2))
    sides = r.sides()
    x0, y0, x1, y1 = r.box_nm()
    # bottom and top span the corners; left and right join them: four joins make a loop
    b, t, lft, rgt = sides
    for side in (lft, rgt):
        assert side[1] == b[3] and side[3] == t[1]
    assert lft[2] == x0 and rgt[0] == x1 and b[0] == lft[0] and b[2] == rgt[2]
    # nothing of the ring lies in the inner box
    for (a0, c0, a1, c1) in sides:
        assert a1 <= x0 or a0 >= x1 or c1 <= y0 or c0 >= y1


def test_ring_contacts_spaced():
    r = GuardRing("r", "p", (0, 0, 3, 2), pitch=0.36)
    pts = r.contact_centres()
    for i, (xa, ya) in enumerate(pts):
        for (xb, yb) in pts[i + 1:]:
            assert max(abs(xa - xb), abs(ya - yb)) >= 360


# ---- schematic ---------------------------------------------------------------------

def test_spice_written_from_parameters():
    expected = """\
* nfet_7f_dummy1: nfet_01v8, 7 fingers x w = 1.0 um, l = 0.15 um, 1 dummies a side (arkrf.primitives.mosfet)
.subckt nfet_7f_dummy1 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=7
XDUM1 S B S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XDUM2 D B D B sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
.ends nfet_7f_dummy1
"""
    assert BY_NAME["nfet_7f_dummy1"].spice() == expected


def test_spice_does_not_read_geometry(monkeypatch):
    m = BY_NAME["pfet_20f"]
    before = m.spice()
    monkeypatch.setattr(Mosfet, "cell", lambda self: (_ for _ in ()).throw(AssertionError))
    assert m.spice() == before
    assert "XM1 D G S B sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=20" in before
