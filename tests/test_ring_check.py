"""The ring check (arkrf.checks.ring) on guard rings that Magic draws, good and broken.

The tests marked `magic` draw their case in Magic (about a second each); none is skipped when
Magic or the kit is missing: magic.run raises and the test fails.
"""
from __future__ import annotations

import random
from dataclasses import replace

import klayout.db as db
import pytest

from arkrf import magic
from arkrf.checks import ring
from arkrf.layout import Cell, Rect
from arkrf.primitives.guard_ring import GuardRing

uses_magic = pytest.mark.magic

INNER = (0.0, 0.0, 2.0, 2.0)


def ring_of(kind: str) -> GuardRing:
    return GuardRing(f"ring_{kind}", kind, INNER)


def draw(cell: Cell, tmp_path) -> str:
    return str(magic.run(cell, tmp_path / cell.name).gds)


def minus(r: Rect, box: tuple[int, int, int, int]) -> list[Rect]:
    """`r` with `box` cut out of it, as up to four rectangles."""
    x0, y0, x1, y1 = box
    if x1 <= r.x0 or r.x1 <= x0 or y1 <= r.y0 or r.y1 <= y0:
        return [r]
    ya, yb = max(r.y0, y0), min(r.y1, y1)
    pieces = [(r.x0, r.y0, r.x1, y0), (r.x0, y1, r.x1, r.y1),
              (r.x0, ya, x0, yb), (x1, ya, r.x1, yb)]
    return [Rect(r.layer, *p) for p in pieces if p[2] > p[0] and p[3] > p[1]]


def cut(g: GuardRing, layers: set[str]) -> Cell:
    """The ring with a gap across its right side in `layers`, between two contacts."""
    c = g.cell()
    x0, y0, x1, y1 = g.box_nm()
    X1 = g.outer_nm()[2]
    ys = sorted(y for x, y in g.contact_centres() if x > x1)
    mid = (ys[0] + ys[1]) // 2
    gap = (x1 - 100, mid - 100, X1 + 100, mid + 100)
    # the gap must miss every contact, or the case would also be one of cuts outside the ring
    assert all(minus(r, gap) == [r] for r in c.rects if r.layer in ("psubdiffcont", "viali"))
    rects = [p for r in c.rects for p in (minus(r, gap) if r.layer in layers else [r])]
    return replace(c, name=f"{c.name}_cut", rects=rects)


@uses_magic
def test_good_p_ring_passes(tmp_path, capsys):
    g = ring_of("p")
    res = magic.run(g.cell(), tmp_path / g.name)
    assert res.drc_count == 0, res.drc_errors
    assert ring.check(res.gds, g.name, "p") == []
    assert ring.main([str(res.gds), g.name, "--kind", "p"]) == 0
    assert capsys.readouterr().out == f"ring check: {g.name} pass\n"
    # the p ring has no nwell, so it is not an n ring
    assert ring.check(res.gds, g.name, "n") == [
        "nwell (64/20): layer is empty; an n+ ring must sit in an nwell"]


@uses_magic
def test_good_n_ring_passes(tmp_path):
    g = ring_of("n")
    res = magic.run(g.cell(), tmp_path / g.name)
    assert res.drc_count == 0, res.drc_errors
    assert ring.check(res.gds, g.name, "n") == []
    problems = ring.check(res.gds, g.name, "p")
    assert len(problems) == 1 and problems[0].startswith("nwell (64/20): touches the p+ tap")


@uses_magic
def test_p_ring_cut_in_every_layer_fails(tmp_path, capsys):
    # Magic would still extract this as one net B, through the substrate under every p+ tap
    c = cut(ring_of("p"), {"psubdiff", "locali", "metal1"})
    gds = draw(c, tmp_path)
    problems = ring.check(gds, c.name, "p")
    for name in ("tap (65/44)", "li (67/20)", "met1 (68/20)"):
        # one piece still, so a check of connectivity alone would pass it: the hole is gone
        assert f"{name}: one piece enclosing 0 holes; a closed ring encloses exactly one " \
               "(0 means the ring is cut open)" in problems
    assert ring.main([gds, c.name, "--kind", "p"]) == 1
    assert capsys.readouterr().out.splitlines() == problems


@uses_magic
def test_ring_cut_only_in_met1_fails(tmp_path):
    c = cut(ring_of("p"), {"metal1"})
    problems = ring.check(draw(c, tmp_path), c.name, "p")
    assert problems, "a ring cut in met1 passed"
    assert all(p.startswith("met1 (68/20): ") for p in problems), problems
    assert any("encloses exactly one" in p for p in problems)
    assert any("of the tap ring's centre line uncovered" in p for p in problems)


@uses_magic
def test_ring_without_mcons_on_one_side_fails(tmp_path):
    g = ring_of("p")
    c = g.cell()
    x1 = g.box_nm()[2]
    c = replace(c, name="ring_p_nomcon",
                rects=[r for r in c.rects if not (r.layer == "viali" and r.x0 > x1)])
    problems = ring.check(draw(c, tmp_path), c.name, "p")
    assert len(problems) == 1, problems
    assert problems[0].startswith("mcon (67/44): no cut on the right side of the ring")


@uses_magic
def test_ring_without_label_fails(tmp_path):
    c = replace(ring_of("p").cell(), name="ring_p_nolabel", labels=[])
    problems = ring.check(draw(c, tmp_path), c.name, "p")
    assert problems == ["met1 label (68/5): no text 'B'; found no text"]


@uses_magic
def test_n_ring_without_nwell_fails(tmp_path):
    c = ring_of("n").cell()
    c = replace(c, name="ring_n_nowell", rects=[r for r in c.rects if r.layer != "nwell"])
    problems = ring.check(draw(c, tmp_path), c.name, "n")
    assert problems == ["nwell (64/20): layer is empty; an n+ ring must sit in an nwell"]


@uses_magic
def test_wrong_cell_name_fails(tmp_path, capsys):
    g = ring_of("p")
    gds = draw(g.cell(), tmp_path)
    assert ring.check(gds, "ring_q", "p") == [f"cell ring_q not in {gds}; it holds ring_p"]
    assert ring.main([gds, "ring_q", "--kind", "p"]) == 1
    assert "cell ring_q not in" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    gds = tmp_path / "nothing.gds"
    assert ring.check(gds, "ring_p", "p") == [f"GDS file {gds} not found"]
    assert ring.main([str(gds), "ring_p", "--kind", "p"]) == 1
    assert "not found" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(0).randbytes(4096))
    problems = ring.check(gds, "ring_p", "p")
    assert len(problems) == 1 and problems[0].startswith(f"KLayout cannot read {gds}")


def test_empty_cell_fails_on_every_layer(tmp_path):
    layout = db.Layout()
    layout.create_cell("ring_p")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    problems = ring.check(gds, "ring_p", "n")
    for name in ("tap (65/44)", "li (67/20)", "met1 (68/20)", "licon (66/44)", "mcon (67/44)",
                 "nwell (64/20)"):
        assert any(p.startswith(f"{name}: layer is empty") for p in problems), (name, problems)
    assert "met1 label (68/5): no text 'B'; found no text" in problems


def test_bad_arguments_exit_2(tmp_path):
    for argv in ([], ["a.gds", "ring_p"], ["a.gds", "ring_p", "--kind", "x"]):
        with pytest.raises(SystemExit) as e:
            ring.main(argv)
        assert e.value.code == 2, argv
    with pytest.raises(ValueError):
        ring.check(tmp_path / "a.gds", "ring_p", "x")
