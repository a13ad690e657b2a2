"""Ring check: the stand-in for LVS on a lone guard-ring cell, whose GDS the sign-off LVS refuses
because it holds no device.

    python3 -m arkrf.checks.ring GDS CELL --kind p|n

It reads the GDS that Magic writes for the cell (sky130 layer numbers), flattens the cell's
hierarchy and traces only the ring's own conductors:

  tap 65/44, licon 66/44, li 67/20, mcon 67/44, met1 68/20, and the met1 label text 68/5.

It checks that
  1. tap, li and met1, each merged, are one polygon with one hole (a closed ring), and li and
     met1 each cover the tap ring's centre line;
  2. every licon lies inside both tap and li, every mcon inside both li and met1, and each of
     the ring's four sides (the ring split by its bounding box and its hole's box) holds at
     least one licon and one mcon;
  3. a text "B" on 68/5 lies on met1;
  4. for an n ring, nwell 64/20 covers all the tap; for a p ring, no nwell touches the tap.
nwell is read for rule 4 only, never as a conductor.

What it does not trace: the substrate and the wells.  Magic's extraction joins every p+ tap
through the substrate, so a p+ ring cut through tap, li and met1 still extracts as one net B;
this check sees the cut because it asks for a closed ring in each layer.  It does not judge
spacing, width, enclosure or density rules (Magic's full-style DRC and the sign-off DRC do),
nor the implants (psdm 94/20, nsdm 93/44), nor anything above met1.

Anything that keeps the answer from being known is a problem, never a pass: a missing or
unreadable file, a missing cell, an empty layer.  Exit status: 0 pass, 1 problems, 2 bad
arguments.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
NWELL = (64, 20)

PORT = "B"
# Name a handful of bad cuts, not all of them: one broken side can hold dozens.
SHOW = 3


def _name(layer: tuple[int, int]) -> str:
    names = {TAP: "tap", LICON: "licon", LI: "li", MCON: "mcon", MET1: "met1",
             MET1_LABEL: "met1 label", NWELL: "nwell"}
    return f"{names[layer]} ({layer[0]}/{layer[1]})"


class _Flat:
    """The cell's shapes, flattened, by GDS layer; coordinates in database units."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        self.layout = layout
        self.top = top

    def region(self, layer: tuple[int, int]) -> db.Region:
        li = self.layout.find_layer(*layer)
        if li is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(li))

    def texts(self, layer: tuple[int, int]) -> db.Texts:
        li = self.layout.find_layer(*layer)
        if li is None:
            return db.Texts()
        return db.Texts(self.top.begin_shapes_rec(li))

    def um(self, v: float) -> str:
        return f"{v * self.layout.dbu:.3f}"

    def at(self, box: db.Box) -> str:
        c = box.center()
        return f"({self.um(c.x)}, {self.um(c.y)}) um"


def _load(gds: Path, cell: str) -> tuple[_Flat | None, list[str]]:
    if not gds.is_file():
        return None, [f"GDS file {gds} not found"]
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        return None, [f"KLayout cannot read {gds} as a layout: {e}"]
    top = layout.cell(cell)
    if top is None:
        found = sorted(c.name for c in layout.each_cell())
        return None, [f"cell {cell} not in {gds}; it holds {', '.join(found) or 'no cell'}"]
    return _Flat(layout, top), []


def _ring(flat: _Flat, layer: tuple[int, int]) -> tuple[db.Polygon | None, list[str]]:
    """The layer's ring polygon when the merged layer is one polygon with one hole."""
    merged = flat.region(layer).merged()
    if merged.is_empty():
        return None, [f"{_name(layer)}: layer is empty; looked for a closed ring"]
    n = merged.count()
    if n != 1:
        return None, [f"{_name(layer)}: {n} separate pieces; a closed ring is one"]
    poly = next(iter(merged.each()))
    if poly.holes() != 1:
        return None, [f"{_name(layer)}: one piece enclosing {poly.holes()} holes; a closed ring "
                      "encloses exactly one (0 means the ring is cut open)"]
    return poly, []


def _hole_box(poly: db.Polygon) -> db.Box:
    return db.Polygon(list(poly.each_point_hole(0))).bbox()


def _sides(ring: db.Polygon) -> dict[str, db.Box]:
    """The ring's four sides, cut along its hole's box; bottom and top span the corners."""
    o, h = ring.bbox(), _hole_box(ring)
    return {
        "bottom": db.Box(o.left, o.bottom, o.right, h.bottom),
        "top": db.Box(o.left, h.top, o.right, o.top),
        "left": db.Box(o.left, h.bottom, h.left, h.top),
        "right": db.Box(h.right, h.bottom, o.right, h.top),
    }


def _centre_line(ring: db.Polygon) -> db.Edges:
    o, h = ring.bbox(), _hole_box(ring)
    # halfway between the outer edge and the hole's edge on each side; floor is within 1 dbu
    box = db.Box((o.left + h.left) // 2, (o.bottom + h.bottom) // 2,
                 (o.right + h.right) // 2, (o.top + h.top) // 2)
    return db.Edges(db.Polygon(box))


def _cuts_inside(flat: _Flat, cut: tuple[int, int], outers: list[tuple[int, int]]) -> list[str]:
    cuts = flat.region(cut)
    if cuts.is_empty():
        return [f"{_name(cut)}: layer is empty; looked for contact cuts on the ring"]
    problems = []
    for outer in outers:
        region = flat.region(outer).merged()
        bad = [p.bbox() for p in cuts.each() if not (db.Region(p) - region).is_empty()]
        if bad:
            where = ", ".join(flat.at(b) for b in bad[:SHOW])
            more = f" and {len(bad) - SHOW} more" if len(bad) > SHOW else ""
            problems.append(f"{_name(cut)}: {len(bad)} of {cuts.count()} cuts lie partly "
                            f"outside {_name(outer)}, at {where}{more}")
    return problems


def _cuts_per_side(flat: _Flat, ring: db.Polygon) -> list[str]:
    problems = []
    for cut in (LICON, MCON):
        centres = [p.bbox().center() for p in flat.region(cut).each()]
        for side, box in _sides(ring).items():
            if not any(box.contains(c) for c in centres):
                problems.append(f"{_name(cut)}: no cut on the {side} side of the ring "
                                f"(looked in x {flat.um(box.left)}..{flat.um(box.right)}, "
                                f"y {flat.um(box.bottom)}..{flat.um(box.top)} um); "
                                "each side needs at least one")
    return problems


def _label(flat: _Flat) -> list[str]:
    texts = flat.texts(MET1_LABEL)
    ports = db.Texts([t for t in texts.each() if t.string == PORT])
    if ports.is_empty():
        found = sorted({t.string for t in texts.each()})
        return [f"{_name(MET1_LABEL)}: no text {PORT!r}; found "
                f"{', '.join(repr(s) for s in found) or 'no text'}"]
    if ports.interacting(flat.region(MET1).merged()).is_empty():
        where = ", ".join(f"({flat.um(t.x)}, {flat.um(t.y)}) um" for t in ports.each())
        return [f"{_name(MET1_LABEL)}: text {PORT!r} at {where} does not lie on {_name(MET1)}"]
    return []


def _well(flat: _Flat, kind: str) -> list[str]:
    tap = flat.region(TAP).merged()
    nwell = flat.region(NWELL).merged()
    if kind == "n":
        if nwell.is_empty():
            return [f"{_name(NWELL)}: layer is empty; an n+ ring must sit in an nwell"]
        outside = tap - nwell
        if not outside.is_empty():
            return [f"{_name(NWELL)}: does not cover the tap; {outside.count()} pieces of "
                    f"{_name(TAP)} lie outside it, first at {flat.at(outside.bbox())}"]
    else:
        touching = nwell.interacting(tap)
        if not touching.is_empty():
            return [f"{_name(NWELL)}: touches the p+ tap ({touching.count()} pieces, first "
                    f"at {flat.at(next(iter(touching.each())).bbox())}); a p+ ring sits in the "
                    "substrate"]
    return []


def check(gds: str | Path, cell: str, kind: str) -> list[str]:
    """Problems of guard-ring `cell` in `gds`, in plain English; an empty list is a pass."""
    if kind not in ("p", "n"):
        raise ValueError(f"kind = {kind!r}; expected 'p' or 'n'")
    flat, problems = _load(Path(gds), cell)
    if flat is None:
        return problems

    rings = {}
    for layer in (TAP, LI, MET1):
        rings[layer], found = _ring(flat, layer)
        problems += found
    tap = rings[TAP]
    if tap is not None:
        centre = _centre_line(tap)
        for layer in (LI, MET1):
            region = flat.region(layer).merged()
            if region.is_empty():
                continue  # already said: the layer is empty
            gap = centre.outside_part(region)
            if not gap.is_empty():
                problems.append(f"{_name(layer)}: leaves {flat.um(gap.length())} um of the tap "
                                f"ring's centre line uncovered, first at "
                                f"{flat.at(next(iter(gap.each())).bbox())}")

    problems += _cuts_inside(flat, LICON, [TAP, LI])
    problems += _cuts_inside(flat, MCON, [LI, MET1])
    # the sides are those of the tap ring; with no closed tap ring that is already a problem
    if tap is not None:
        problems += _cuts_per_side(flat, tap)

    problems += _label(flat)
    problems += _well(flat, kind)
    return problems


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m arkrf.checks.ring",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("gds", help="GDS file Magic wrote")
    ap.add_argument("cell", help="the guard-ring cell in it")
    ap.add_argument("--kind", required=True, choices=["p", "n"],
                    help="p: p+ ring in substrate; n: n+ ring in an nwell")
    a = ap.parse_args(argv)  # exits 2 on bad arguments
    problems = check(a.gds, a.cell, a.kind)
    if not problems:
        print(f"ring check: {a.cell} pass")
        return 0
    for p in problems:
        print(p)
    return 1


if __name__ == "__main__":
    sys.exit(main())
