"""Guard ring: a closed ring of p+ tap in the substrate or n+ tap in an nwell, contacted to li
and met1 on a pitch, its port B labelled on met1.

The inner box is the clear area the ring encloses (the device goes there); the ring lies
outside it.  An n+ ring brings its nwell, which covers the ring and the inner box, so a pfet
placed inside sits in that well.
"""
from __future__ import annotations

from dataclasses import dataclass

from arkrf.layout import Cell
from arkrf.tech.sky130 import GRID_NM, rule

KINDS = {"p": ("psubdiff", "psubdiffcont"), "n": ("nsubdiff", "nsubdiffcont")}

# The narrowest ring: a licon with licon.5c on both sides, and met1 around an mcon (m1.4).
MIN_WIDTH_NM = max(rule("licon.1") + 2 * rule("licon.5c"), rule("ct.1") + 2 * rule("m1.4"))
# Contacts on the pitch: licon and mcon are stacked, so the larger of their pitches holds.
MIN_PITCH_NM = max(rule("licon.1") + rule("licon.2"), rule("ct.1") + rule("ct.2"))


def to_nm(name: str, value: float) -> int:
    """um to nm, refusing a value off the 5 nm grid (rule x.1b)."""
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID_NM:
        raise ValueError(f"{name} = {value} um is off the 5 nm manufacturing grid (rule x.1b)")
    return nm


@dataclass(frozen=True)
class GuardRing:
    name: str
    kind: str = "p"                                     # p: p+ tap in substrate; n: n+ tap in nwell
    inner: tuple[float, float, float, float] = (0.0, 0.0, 2.0, 2.0)  # x0, y0, x1, y1 in um
    width: float = 0.34                                 # ring width in um
    pitch: float = 0.5                                  # contact pitch in um

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"kind = {self.kind!r} is not a tap kind of the kit (p or n)")
        if len(self.inner) != 4:
            raise ValueError(f"inner = {self.inner!r} is not a box (x0, y0, x1, y1)")
        x0, y0, x1, y1 = (to_nm("inner", v) for v in self.inner)
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"inner = {self.inner!r} is an empty box")
        w = to_nm("width", self.width)
        if w < MIN_WIDTH_NM:
            raise ValueError(f"width = {self.width} um is below {MIN_WIDTH_NM / 1000} um "
                             "(rules licon.1 + 2 x licon.5c and ct.1 + 2 x m1.4)")
        if w % (2 * GRID_NM):
            raise ValueError(f"width = {self.width} um must be a multiple of 0.01 um so that "
                             "the contacts sit on the ring's centre line on the 5 nm grid (x.1b)")
        p = to_nm("pitch", self.pitch)
        if p < MIN_PITCH_NM:
            raise ValueError(f"pitch = {self.pitch} um is below {MIN_PITCH_NM / 1000} um "
                             "(rules ct.1 + ct.2)")

    @property
    def ports(self) -> list[str]:
        return ["B"]

    def box_nm(self) -> tuple[int, int, int, int]:
        return tuple(round(v * 1000) for v in self.inner)  # type: ignore[return-value]

    def outer_nm(self) -> tuple[int, int, int, int]:
        x0, y0, x1, y1 = self.box_nm()
        w = round(self.width * 1000)
        return x0 - w, y0 - w, x1 + w, y1 + w

    def sides(self) -> list[tuple[int, int, int, int]]:
        """The ring's four rectangles: bottom and top span the corners."""
        x0, y0, x1, y1 = self.box_nm()
        X0, Y0, X1, Y1 = self.outer_nm()
        return [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]

    def contact_centres(self) -> list[tuple[int, int]]:
        """Centres of the stacked licon and mcon, on the ring's centre line at the pitch."""
        x0, y0, x1, y1 = self.box_nm()
        h = round(self.width * 1000) // 2
        p = round(self.pitch * 1000)
        xa, xb = x0 - h, x1 + h  # centre line
        ya, yb = y0 - h, y1 + h
        # no contact in a corner square, where the tap could not overlap it by licon.7 both ways
        pts = []
        for y in (ya, yb):
            x = xa + p
            while x <= xb - p:
                pts.append((x, y))
                x += p
        y = ya + p
        while y <= yb - p:
            pts.append((xa, y))
            pts.append((xb, y))
            y += p
        return pts

    def cell(self) -> Cell:
        tap, tapc = KINDS[self.kind]
        c = Cell(self.name)
        if self.kind == "n":
            X0, Y0, X1, Y1 = self.outer_nm()
            e = rule("difftap.10")
            c.add("nwell", X0 - e, Y0 - e, X1 + e, Y1 + e)
        for s in self.sides():
            c.add(tap, *s)
            c.add("locali", *s)
            c.add("metal1", *s)
        k = rule("licon.1") // 2
        for (x, y) in self.contact_centres():
            c.add(tapc, x - k, y - k, x + k, y + k)
            c.add("viali", x - k, y - k, x + k, y + k)
        x0, y0, x1, _ = self.box_nm()
        h = round(self.width * 1000) // 2
        c.label("B", "metal1", (x0 + x1) // 2 // GRID_NM * GRID_NM, y0 - h, 1)
        return c

    def tcl(self) -> str:
        return self.cell().tcl()

    def spice(self) -> str:
        return (f"* {self.name}: {self.kind}+ guard ring (arkrf.primitives.guard_ring); "
                "no device, only its tap net B\n"
                f".subckt {self.name} B\n.ends {self.name}\n")
