"""A cell as Magic will draw it: rectangles of Magic layers, labels and subcell instances.

Coordinates are integers in nm.  The generators build a Cell, tests read its geometry, and
`tcl()` turns it into the Magic paint and box commands that draw it.  Paint order follows the
layer order below, so a contact is painted over its diffusion and a metal over its contact.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from arkrf.tech.sky130 import GRID_NM

# Magic layer names of the sky130A technology, in paint order.
LAYER_ORDER = [
    "nwell",
    "ndiff", "pdiff", "psubdiff", "nsubdiff",
    "poly",
    "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont",
    "locali",
    "viali",
    "metal1",
    "via1",
    "metal2",
]


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.layer not in LAYER_ORDER:
            raise ValueError(f"layer {self.layer!r} is not one the library paints")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    def overlaps(self, other: "Rect") -> bool:
        """True when the two share area or an edge (Magic joins touching paint)."""
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)


@dataclass(frozen=True)
class Label:
    name: str
    layer: str
    x: int
    y: int
    port: int  # port index, 1-based, in the order of spice()


@dataclass
class Cell:
    name: str
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    subcells: list["Cell"] = field(default_factory=list)

    def add(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Rect:
        r = Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.rects.append(r)
        return r

    def label(self, name: str, layer: str, x: int, y: int, port: int) -> None:
        self.labels.append(Label(name, layer, x, y, port))

    def all_rects(self) -> list[Rect]:
        """This cell's paint and its subcells', flattened (subcells sit at the origin)."""
        out = list(self.rects)
        for s in self.subcells:
            out.extend(s.all_rects())
        return out

    def bbox(self) -> tuple[int, int, int, int]:
        rs = self.all_rects()
        if not rs:
            raise ValueError(f"cell {self.name} is empty")
        return (min(r.x0 for r in rs), min(r.y0 for r in rs),
                max(r.x1 for r in rs), max(r.y1 for r in rs))

    def off_grid(self) -> list[str]:
        """Every coordinate that is not on the 5 nm grid, as text."""
        bad = []
        for r in self.all_rects():
            for v in (r.x0, r.y0, r.x1, r.y1):
                if v % GRID_NM:
                    bad.append(f"{r}")
                    break
        for c in [self, *self.subcells]:
            for lb in c.labels:
                if lb.x % GRID_NM or lb.y % GRID_NM:
                    bad.append(f"{lb}")
        return bad

    def tcl(self) -> str:
        """Magic Tcl that draws the subcells first, then this cell, and saves each."""
        lines: list[str] = []
        for s in self.subcells:
            lines.append(s.tcl())
        lines.append(f"cellname create {self.name}")
        lines.append(f"load {self.name}")
        lines.append("box values 0 0 0 0")
        for s in self.subcells:
            x0, y0, _, _ = s.bbox()
            # getcell puts the subcell's lower-left corner at the box; placing it at its own
            # lower-left keeps the subcell's coordinates those of the parent
            lines.append(f"box {_um(x0)} {_um(y0)} {_um(x0)} {_um(y0)}")
            lines.append(f"getcell {s.name}")
        order = {n: i for i, n in enumerate(LAYER_ORDER)}
        for r in sorted(self.rects, key=lambda r: order[r.layer]):
            lines.append(f"box {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)}")
            lines.append(f"paint {r.layer}")
        for lb in self.labels:
            lines.append(f"box {_um(lb.x)} {_um(lb.y)} {_um(lb.x)} {_um(lb.y)}")
            lines.append(f"label {lb.name} c {lb.layer}")
            lines.append(f"port make {lb.port}")
        lines.append(f"save {self.name}")
        return "\n".join(lines)


def _um(nm: int) -> str:
    return f"{nm / 1000:.3f}um"

