"""Magic's DRC in the full style (as signoff judges) on a fixed list of parameter sets: zero
errors each.  Between them the sets take every value the issue names: 1, 2, 7 and 200
fingers; w 0.42, 1, 3.5 and 10 um; l 0.15, 0.5 and 1 um; 0, 1 and 2 dummies; straps top,
bottom and both; nfet and pfet; ring and strip taps.  And a pfet with no tap must fail (DR-4).
"""
from concurrent.futures import ThreadPoolExecutor

import pytest

from arkrf import magic
from arkrf.primitives.mosfet import Mosfet

CASES = [
    Mosfet("d01", "nfet_01v8", w=0.42, l=0.15, fingers=1, straps="both"),
    Mosfet("d02", "pfet_01v8", w=1.0, l=0.15, fingers=1, straps="top"),
    Mosfet("d03", "nfet_01v8", w=1.0, l=0.5, fingers=2, dummies=1, straps="bottom"),
    Mosfet("d04", "pfet_01v8", w=3.5, l=1.0, fingers=2, dummies=2, straps="both"),
    Mosfet("d05", "nfet_01v8", w=10.0, l=0.15, fingers=7, dummies=1, straps="top",
           current_ma=0.5),
    Mosfet("d06", "pfet_01v8", w=0.42, l=0.5, fingers=7, dummies=2, straps="bottom"),
    Mosfet("d07", "nfet_01v8", w=3.5, l=0.15, fingers=200, rows=8, straps="both"),
    Mosfet("d08", "pfet_01v8", w=1.0, l=0.15, fingers=200, rows=10, dummies=2),
    Mosfet("d09", "nfet_01v8", w=10.0, l=1.0, fingers=2, straps="top", tap="strip",
           current_ma=0.5),
    Mosfet("d10", "pfet_01v8", w=1.0, l=0.15, fingers=7, tap="strip", dummies=1),
    Mosfet("d11", "nfet_01v8", w=1.0, l=0.5, fingers=1, dummies=1, straps="top"),
    Mosfet("d12", "nfet_01v8", w=0.42, l=0.15, fingers=4, rows=2, dummies=1),
]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    base = tmp_path_factory.mktemp("drc")
    with ThreadPoolExecutor(max_workers=4) as ex:
        return dict(zip([c.name for c in CASES],
                        ex.map(lambda m: magic.run(m.cell(), base / m.name), CASES)))


@pytest.mark.parametrize("m", CASES, ids=lambda m: m.name)
def test_full_drc_clean(results, m):
    r = results[m.name]
    assert r.drc_count == 0, r.drc_errors


def test_pfet_without_tap_fails_full_drc(tmp_path):
    r = magic.run(Mosfet("pnone", "pfet_01v8", fingers=1, tap="none").cell(), tmp_path / "r")
    rules = " ".join(w for w, _ in r.drc_errors)
    assert r.drc_count > 0 and "nwell.4" in rules and "LU.3" in rules


def test_nfet_without_tap_fails_full_drc(tmp_path):
    r = magic.run(Mosfet("nnone", "nfet_01v8", fingers=2, tap="none").cell(), tmp_path / "r")
    assert any("LU.2" in w for w, _ in r.drc_errors)


class Unchecked(Mosfet):
    """A Mosfet that skips its own validation: only to draw a case past a limit for Magic."""

    def __post_init__(self):
        pass


def test_latchup_reach_agrees_with_magic(tmp_path):
    # the widest finger the dataclass admits over a strip is LU.2-clean in Magic's full rules,
    # and 0.1 um wider is flagged: the library's reach is Magic's, within 0.1 um
    from test_mosfet import widest_strip_finger_nm
    lo = widest_strip_finger_nm()
    ok = magic.run(Mosfet("lu_ok", w=lo / 1000, fingers=2, tap="strip").cell(), tmp_path / "ok")
    assert ok.drc_count == 0, ok.drc_errors
    past = Unchecked("lu_past", w=(lo + 100) / 1000, fingers=2, tap="strip")
    bad = magic.run(past.cell(), tmp_path / "past")
    assert any("LU.2" in w for w, _ in bad.drc_errors), bad.drc_errors


@pytest.mark.parametrize("name", ["nfet_7f", "pfet_20f", "nfet_1f_w0p42"])
def test_cut_counts_are_the_current_check_s(tmp_path, name):
    # the current check counts via1 and mcon cuts a column by formula; count what Magic wrote
    import klayout.db as db

    from arkrf.instances import BY_NAME
    m = BY_NAME[name]
    gds = magic.run(m.cell(), tmp_path / name).gds
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()

    def region(layer, dt):
        return db.Region(top.begin_shapes_rec(ly.find_layer(layer, dt)))

    diff = region(65, 20).merged()
    cols = (m.fingers_per_row + 1) * m.rows
    assert region(67, 44).inside(diff).count() == cols * m.mcon_per_column()
    # every via1 of a transistor sits on a contact column (straps and spines take none)
    assert region(68, 44).count() == cols * m.via1_per_column()
