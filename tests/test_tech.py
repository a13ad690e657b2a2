"""The rule table: one value a rule, on the 5 nm grid, each named by the kit's rule name."""
from arkrf.tech import sky130


def test_lengths_on_grid():
    for r in sky130.RULES.values():
        if not r.name.startswith("em."):
            assert r.value % sky130.GRID_NM == 0, r


def test_rule_lookup_and_unknown():
    assert sky130.rule("poly.1a") == 150
    assert sky130.rule("licon.14") == 190
    assert sky130.VIA1_TILE == 260
    try:
        sky130.rule("poly.99")
    except KeyError:
        pass
    else:
        raise AssertionError("an unknown rule name must not give a value")


def test_snap_up():
    assert sky130.snap_up(0) == 0
    assert sky130.snap_up(1) == 5
    assert sky130.snap_up(5) == 5
    assert sky130.snap_up(5.001) == 10
