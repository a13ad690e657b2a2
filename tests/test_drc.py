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
