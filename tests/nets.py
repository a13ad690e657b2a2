"""A small net tracer over a Cell's rectangles, for tests: conductors joined by the contacts
that Magic draws between them.  Diffusion is left out (the channel splits it), so the nets are
the wiring's: what LVS would see before the devices."""
from __future__ import annotations

from arkrf.layout import Cell, Rect

# contact layer -> the two conductors it joins
CONTACTS = {"polycont": ("poly", "locali"), "viali": ("locali", "metal1"),
            "via1": ("metal1", "metal2"),
            "psubdiffcont": ("locali",), "nsubdiffcont": ("locali",),
            "ndiffc": ("locali",), "pdiffc": ("locali",)}
CONDUCTORS = ("poly", "locali", "metal1", "metal2")


def nets(cell: Cell) -> tuple[list[Rect], list[int]]:
    rects = [r for r in cell.all_rects() if r.layer in CONDUCTORS or r.layer in CONTACTS]
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def joins(a: Rect, b: Rect) -> bool:
        if not a.overlaps(b):
            return False
        if a.layer == b.layer:
            return True
        for c, d in ((a, b), (b, a)):
            if c.layer in CONTACTS and d.layer in CONTACTS[c.layer]:
                # a contact joins what it lies on, not what only touches its edge
                return (min(c.x1, d.x1) > max(c.x0, d.x0) and min(c.y1, d.y1) > max(c.y0, d.y0))
        return False

    for i in range(len(rects)):
        for j in range(i + 1, len(rects)):
            if joins(rects[i], rects[j]):
                parent[find(i)] = find(j)
    return rects, [find(i) for i in range(len(rects))]


def net_of_label(cell: Cell, name: str) -> int:
    rects, root = nets(cell)
    labels = [lb for c in [cell, *cell.subcells] for lb in c.labels if lb.name == name]
    assert labels, f"no label {name}"
    lb = labels[0]
    for r, k in zip(rects, root):
        if r.layer == lb.layer and r.x0 <= lb.x <= r.x1 and r.y0 <= lb.y <= r.y1:
            return k
    raise AssertionError(f"label {name} lies on no {lb.layer}")
