"""Multi-finger RF transistor (nfet_01v8, pfet_01v8) with gate straps, dummies and its own tap.

Drawn with Magic paint and box commands only; no kit device generator or kit cell is used.

Each row is one diffusion strip of fingers.  Source and drain are every other contact column:
licon, li, mcon and met1 along the whole finger, then via1 up to a met2 column.  Source columns
run down to a met2 source bus below the row, drain columns up to a met2 drain bus above it, so
the two combs never cross and the drain stays clear of the source.  The gate strap is poly with
a continuous poly contact, li and an mcon strip under a met1 strap, at the top, bottom or both
ends of the fingers; the drain and source met2 columns cross it on met2.  Rows are joined by a
met1 gate spine and a met2 source spine on the left and a met2 drain spine on the right, sized
with the buses for the device's DC current.

Dummy fingers (0 to 2 a side) continue the row's diffusion at the same pitch.  Their contact
columns join the net of the device's edge column, so a dummy's drain and source are one net and
it conducts nothing; their gates join in a poly pad above the row and run in li to the tap (B).

Ports, on metal in the top cell: D (met2), G (met1), S (met2), B (met1 of the tap).
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property

import numpy as np

from arkrf.layout import Cell
from arkrf.primitives.guard_ring import GuardRing, to_nm
from arkrf.tech.sky130 import (DEVICES, GRID_NM, L_MAX_NM, MAGIC_LU_REACH_NM, VIA1_EXTRA,
                               VIA1_TILE, W_MAX_NM, W_MIN_NM, rule, snap_up)

STRAPS = ("top", "bottom", "both")
TAPS = ("ring", "strip", "none")
MAX_FINGERS = 1000          # a bound on drawing time, not a kit rule
DEFAULT_UA_PER_UM = 20.0    # the paper's bias density for M2 (section 5)

# Fixed offsets of one row, derived from the rule table (nm).
CONT = rule("licon.1")                      # 170: licon, li column and mcon width
GATE_TO_CONT = rule("licon.11") + CONT // 2  # 140: column centre to gate edge
DIFF_END = CONT // 2 + rule("licon.5a")     # 125: column centre to diffusion end
CONT_INSET = rule("licon.5c")               # 60: contact strip inset from the diffusion ends
M1_COL = VIA1_TILE                          # 260: met1 and met2 column width (holds via1)
STRAP_PC = rule("licon.14") + rule("li.5")  # 270: diffusion edge to the strap's poly contact
# li.5 above licon.14: the strap's li overhangs its contact by li.5 and must stay li.3 clear of
# the contact columns' li, which overhang the diffusion by li.5 - licon.5c
BUS_MIN = 500                               # least width of a met2 bus or spine (nm)
SPINE_GAP = 300                             # met2 gaps beside a spine wider than 3 um (m2.3b)
ROW_GAP = 400                               # met2 drain bus of one row to the next row's source bus
STRAP_MIN = CONT + 2 * rule("licon.8a")     # 330: the shortest strap poly that holds a contact


def _um(nm: int) -> float:
    return nm / 1000


@dataclass(frozen=True)
class Mosfet:
    name: str
    device: str = "nfet_01v8"
    w: float = 1.0             # um, width of one finger
    l: float = 0.15            # um, gate length
    fingers: int = 2
    rows: int = 1              # fingers are split evenly over the rows
    straps: str = "both"       # gate straps: top, bottom or both
    dummies: int = 0           # dummy fingers on each side, 0 to 2
    tap: str = "ring"          # ring (guard ring subcell), strip (below) or none
    current_ma: float | None = None  # DC drain current the metal is sized for
    clearance: float = 0.5     # um between the device's metal and the tap
    ring_width: float = 0.34   # um
    ring_pitch: float = 0.5    # um

    # ---- validation -------------------------------------------------------------------
    def __post_init__(self):
        if self.device not in DEVICES:
            raise ValueError(f"device = {self.device!r} is not a device this library draws in "
                             f"the sky130 kit ({', '.join(DEVICES)})")
        w = to_nm("w", self.w)
        if w < W_MIN_NM:
            raise ValueError(f"w = {self.w} um is below {W_MIN_NM / 1000} um, the least width of "
                             f"the kit's binned {self.device} models (model range)")
        if w > W_MAX_NM:
            raise ValueError(f"w = {self.w} um is above {W_MAX_NM / 1000} um per finger "
                             "(model range)")
        l = to_nm("l", self.l)
        if l < rule("poly.1a"):
            raise ValueError(f"l = {self.l} um is below {rule('poly.1a') / 1000} um (rule poly.1a)")
        if l > L_MAX_NM:
            raise ValueError(f"l = {self.l} um is above {L_MAX_NM / 1000} um (model range)")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"fingers = {self.fingers!r} must be a whole number of at least 1")
        if self.fingers > MAX_FINGERS:
            raise ValueError(f"fingers = {self.fingers} is above {MAX_FINGERS} (library bound)")
        if not isinstance(self.rows, int) or self.rows < 1:
            raise ValueError(f"rows = {self.rows!r} must be a whole number of at least 1")
        if self.fingers % self.rows:
            raise ValueError(f"rows = {self.rows} does not divide fingers = {self.fingers}: "
                             "every row holds the same number of fingers")
        if self.straps not in STRAPS:
            raise ValueError(f"straps = {self.straps!r} is not one of {', '.join(STRAPS)}")
        if not isinstance(self.dummies, int) or not 0 <= self.dummies <= 2:
            raise ValueError(f"dummies = {self.dummies!r} must be 0, 1 or 2 a side")
        if self.tap not in TAPS:
            raise ValueError(f"tap = {self.tap!r} is not one of {', '.join(TAPS)}")
        to_nm("clearance", self.clearance)
        if self.clearance * 1000 < SPINE_GAP:
            raise ValueError(f"clearance = {self.clearance} um is below {SPINE_GAP / 1000} um "
                             "(rules m1.3b and difftap.3 between the device and its tap)")
        if self.current_ma is not None and not self.current_ma > 0:
            raise ValueError(f"current_ma = {self.current_ma!r} must be a positive current")
        span = self._active_span()
        if self.dummies and span < STRAP_MIN:
            raise ValueError(
                f"dummies = {self.dummies} with fingers per row = {self.fingers_per_row} and "
                f"l = {self.l} um: the gate strap ({span / 1000} um) cannot hold a poly contact "
                f"(licon.1 + 2 x licon.8a = {STRAP_MIN / 1000} um) and stay poly.2 clear of "
                "the dummies' gate pad")
        self._check_current()
        if self.tap != "none":
            self.ring()  # validates the ring's own parameters
            d = self.tap_distance_nm()
            lu = "LU.2" if DEVICES[self.device]["tap"] == "p" else "LU.3"
            if d > MAGIC_LU_REACH_NM:
                raise ValueError(
                    f"tap = {self.tap!r}: diffusion lies {d / 1000:.3f} um from the nearest tap "
                    f"contact, beyond the {MAGIC_LU_REACH_NM / 1000} um that Magic's full rules "
                    f"reach for rule {lu} ({rule(lu) / 1000} um); use more rows or a ring")

    def _check_current(self) -> None:
        i_col = self.column_current_ua()
        n_via = self.via1_per_column()
        n_mcon = self.mcon_per_column()
        for n, lim, r in ((n_via, rule("em.via"), "em.via"), (n_mcon, rule("em.mcon"), "em.mcon")):
            if i_col > n * lim:
                raise ValueError(
                    f"current_ma = {self.design_current_ma():.6g} mA puts {i_col:.1f} uA through "
                    f"a contact column of {n} cuts, above {n * lim} uA (rule {r})")
        if i_col > M1_COL / 1000 * rule("em.met2"):
            raise ValueError(f"current_ma = {self.design_current_ma():.6g} mA puts {i_col:.1f} uA "
                             "through a met2 column, above its limit (rule em.met2)")

    # ---- derived sizes -----------------------------------------------------------------
    @property
    def fingers_per_row(self) -> int:
        return self.fingers // self.rows

    @property
    def w_nm(self) -> int:
        return round(self.w * 1000)

    @property
    def l_nm(self) -> int:
        return round(self.l * 1000)

    @property
    def pitch_nm(self) -> int:
        """Finger pitch: gate length, licon.11 on both sides and one contact."""
        return self.l_nm + 2 * rule("licon.11") + CONT

    @property
    def ports(self) -> list[str]:
        return ["D", "G", "S", "B"]

    def total_width_um(self) -> float:
        return self.w * self.fingers

    def design_current_ma(self) -> float:
        if self.current_ma is not None:
            return self.current_ma
        return DEFAULT_UA_PER_UM * self.total_width_um() / 1000

    def column_current_ua(self) -> float:
        """DC current of the busiest contact column: two fingers' worth."""
        per_finger = self.design_current_ma() * 1000 / self.fingers
        return per_finger * (2 if self.fingers_per_row > 1 else 1)

    def via1_per_column(self) -> int:
        h = self.w_nm - 2 * VIA1_EXTRA  # the via1 strip's tile height
        cut, space, edge = rule("via.1a"), rule("via.2"), rule("via.4a")
        return max(0, (h - 2 * edge + space) // (cut + space))

    def mcon_per_column(self) -> int:
        h = self.w_nm - 2 * CONT_INSET
        return max(0, (h + rule("ct.2")) // (rule("ct.1") + rule("ct.2")))

    def _active_span(self) -> int:
        n = self.fingers_per_row
        return (n - 1) * self.pitch_nm + self.l_nm

    def bus_width_nm(self, current_ua: float) -> int:
        return max(BUS_MIN, snap_up(current_ua / rule("em.met2") * 1000))

    # ---- geometry ----------------------------------------------------------------------
    def _row(self, c: Cell, y0: int) -> dict:
        """Draw one row with its diffusion's lower edge at y0; return its nets' shapes."""
        dev = DEVICES[self.device]
        w, l, p = self.w_nm, self.l_nm, self.pitch_nm
        nd, nf = self.dummies, self.fingers_per_row
        nt = nf + 2 * nd
        cx = [j * p for j in range(nt + 1)]

        def net(j: int) -> str:
            j = min(max(j, nd), nd + nf)  # dummy columns take the edge column's net
            return "S" if (j - nd) % 2 == 0 else "D"

        top, bot = self.straps in ("top", "both"), self.straps in ("bottom", "both")
        Yt = y0 + w + STRAP_PC                     # top strap's poly contact, lower edge
        Yb = y0 - STRAP_PC - CONT                  # bottom strap's poly contact, lower edge
        # a strap or dummy pad ends with its li (li.5 past the contact); else the gate end cap
        top_edge = Yt + CONT + rule("li.5") if (top or nd) else y0 + w + rule("poly.8")
        bot_edge = Yb - rule("li.5") if bot else y0 - rule("poly.8")
        i_row = self.design_current_ma() * 1000 / self.rows
        bw = self.bus_width_nm(i_row)
        # with no strap between them, a bus keeps m2.3b clear of the other net's columns
        s_bus = (bot_edge - bw, bot_edge) if bot else (y0 - SPINE_GAP - bw, y0 - SPINE_GAP)
        d_bus = (top_edge, top_edge + bw) if (top or nd) else \
            (y0 + w + SPINE_GAP, y0 + w + SPINE_GAP + bw)

        # diffusion, gates
        c.add(dev["diff"], cx[0] - DIFF_END, y0, cx[-1] + DIFF_END, y0 + w)
        xa0 = cx[nd] + GATE_TO_CONT
        xa1 = cx[nd + nf - 1] + GATE_TO_CONT + l
        e = 0 if nd else max(0, snap_up((STRAP_MIN - (xa1 - xa0)) / 2))
        for k in range(nt):
            gx = cx[k] + GATE_TO_CONT
            dummy = k < nd or k >= nd + nf
            ya = (Yb - rule("licon.8")) if (bot and not dummy) else y0 - rule("poly.8")
            if dummy:
                yb = Yt + CONT + rule("licon.8a")  # into the dummies' gate pad
            else:
                yb = (Yt + CONT + rule("licon.8")) if top else y0 + w + rule("poly.8")
            c.add("poly", gx, ya, gx + l, yb)

        # contact columns
        sd = {"S": [], "D": []}
        for j, x in enumerate(cx):
            n = net(j)
            c.add(dev["diffc"], x - CONT // 2, y0 + CONT_INSET, x + CONT // 2, y0 + w - CONT_INSET)
            c.add("locali", x - CONT // 2, y0 + CONT_INSET - rule("li.5"),
                  x + CONT // 2, y0 + w - CONT_INSET + rule("li.5"))
            c.add("viali", x - CONT // 2, y0 + CONT_INSET, x + CONT // 2, y0 + w - CONT_INSET)
            c.add("metal1", x - M1_COL // 2, y0, x + M1_COL // 2, y0 + w)
            c.add("via1", x - M1_COL // 2, y0 + VIA1_EXTRA, x + M1_COL // 2, y0 + w - VIA1_EXTRA)
            if n == "S":
                c.add("metal2", x - M1_COL // 2, s_bus[0], x + M1_COL // 2, y0 + w)
            else:
                c.add("metal2", x - M1_COL // 2, y0, x + M1_COL // 2, d_bus[1])
            sd[n].append(x)

        # gate straps: poly, continuous poly contact, li, mcon strip, met1
        straps = []
        for on, Y in ((top, Yt), (bot, Yb)):
            if not on:
                continue
            px0, px1 = xa0 - e, xa1 + e
            c.add("poly", px0, Y - rule("licon.8"), px1, Y + CONT + rule("licon.8"))
            k0, k1 = px0 + rule("licon.8a"), px1 - rule("licon.8a")
            c.add("polycont", k0, Y, k1, Y + CONT)
            c.add("locali", k0, Y - rule("li.5"), k1, Y + CONT + rule("li.5"))
            c.add("viali", k0, Y, k1, Y + CONT)
            straps.append((k0 - rule("m1.5"), Y - rule("m1.4"), k1 + rule("m1.5"),
                           Y + CONT + rule("m1.4")))
        for s in straps:
            c.add("metal1", *s)

        # dummy gates: one poly pad a side above the row, li out to the tap
        pads = []
        if nd:
            for ks in (range(0, nd), range(nd + nf, nt)):
                g0 = cx[ks[0]] + GATE_TO_CONT + l // 2
                g1 = cx[ks[-1]] + GATE_TO_CONT + l // 2
                c.add("poly", g0 - CONT // 2 - rule("licon.8"), Yt - rule("licon.8a"),
                      g1 + CONT // 2 + rule("licon.8"), Yt + CONT + rule("licon.8a"))
                c.add("polycont", g0 - CONT // 2, Yt, g1 + CONT // 2, Yt + CONT)
                pads.append((g0 - CONT // 2, Yt - rule("li.5"), g1 + CONT // 2,
                             Yt + CONT + rule("li.5")))
        return {"s_bus": s_bus, "d_bus": d_bus, "straps": straps, "pads": pads,
                "S": sd["S"], "D": sd["D"], "x0": cx[0] - DIFF_END, "x1": cx[-1] + DIFF_END,
                "ybot": min(s_bus[0], bot_edge), "ytop": max(d_bus[1], top_edge)}

    def _body(self) -> tuple[Cell, dict]:
        """The device without its tap, as a fresh Cell the caller may add to, and its geometry.

        Validation, the ring, the latch-up distance and the drawing all start from it, so it
        is built once and copied."""
        c, geo = self._body_built
        return Cell(c.name, list(c.rects), list(c.labels), list(c.subcells)), geo

    @cached_property
    def _body_built(self) -> tuple[Cell, dict]:
        return self._build_body()

    def _build_body(self) -> tuple[Cell, dict]:
        """Rows, buses and spines, drawn once."""
        c = Cell(self.name)
        rows, y = [], 0
        for _ in range(self.rows):
            # place the row so that its lowest shape sits at y
            probe = Cell("probe")
            r = self._row(probe, 0)
            off = y - r["ybot"]
            r = self._row(c, off)
            rows.append(r)
            y = r["ytop"] + ROW_GAP
        i_all = self.design_current_ma() * 1000
        sw = self.bus_width_nm(i_all)
        gw = BUS_MIN
        x0 = min(r["x0"] for r in rows)
        x1 = max(r["x1"] for r in rows)
        # pads and straps may reach past the diffusion
        for r in rows:
            for s in r["straps"] + r["pads"]:
                x0, x1 = min(x0, s[0]), max(x1, s[2])
        s_sp = (x0 - SPINE_GAP - sw, x0 - SPINE_GAP)
        g_sp = (s_sp[0] - SPINE_GAP - gw, s_sp[0] - SPINE_GAP)
        d_sp = (x1 + SPINE_GAP, x1 + SPINE_GAP + sw)
        yb, yt = rows[0]["ybot"], rows[-1]["ytop"]
        c.add("metal2", s_sp[0], rows[0]["s_bus"][0], s_sp[1], rows[-1]["s_bus"][1])
        c.add("metal2", d_sp[0], rows[0]["d_bus"][0], d_sp[1], rows[-1]["d_bus"][1])
        gy = [s[1] for r in rows for s in r["straps"]] + [s[3] for r in rows for s in r["straps"]]
        c.add("metal1", g_sp[0], min(gy), g_sp[1], max(gy))
        for r in rows:
            c.add("metal2", s_sp[0], r["s_bus"][0], max(r["S"]) + M1_COL // 2, r["s_bus"][1])
            c.add("metal2", min(r["D"]) - M1_COL // 2, r["d_bus"][0], d_sp[1], r["d_bus"][1])
            for s in r["straps"]:
                c.add("metal1", g_sp[0], s[1], s[0], s[3])
        geo = {"rows": rows, "x0": g_sp[0], "x1": d_sp[1], "y0": yb, "y1": yt,
               "g": g_sp, "s": s_sp, "d": d_sp}
        # ports
        c.label("D", "metal2", (d_sp[0] + d_sp[1]) // 2 // GRID_NM * GRID_NM,
                (rows[0]["d_bus"][0] + rows[0]["d_bus"][1]) // 2 // GRID_NM * GRID_NM, 1)
        c.label("G", "metal1", (g_sp[0] + g_sp[1]) // 2 // GRID_NM * GRID_NM,
                (min(gy) + max(gy)) // 2 // GRID_NM * GRID_NM, 2)
        c.label("S", "metal2", (s_sp[0] + s_sp[1]) // 2 // GRID_NM * GRID_NM,
                (rows[0]["s_bus"][0] + rows[0]["s_bus"][1]) // 2 // GRID_NM * GRID_NM, 3)
        return c, geo

    def _inner_nm(self, geo: dict) -> tuple[int, int, int, int]:
        cl = round(self.clearance * 1000)
        return geo["x0"] - cl, geo["y0"] - cl, geo["x1"] + cl, geo["y1"] + cl

    def ring(self) -> GuardRing:
        _, geo = self._body()
        x0, y0, x1, y1 = self._inner_nm(geo)
        return GuardRing(f"{self.name}_ring", DEVICES[self.device]["tap"],
                         (_um(x0), _um(y0), _um(x1), _um(y1)), self.ring_width, self.ring_pitch)

    def diffusion_rects(self) -> list[tuple[int, int, int, int]]:
        c, _ = self._body()
        d = DEVICES[self.device]["diff"]
        return [(r.x0, r.y0, r.x1, r.y1) for r in c.rects if r.layer == d]

    def tap_contacts(self) -> list[tuple[int, int]]:
        """Centres of the tap's contacts (licon on tap), each rule("licon.1") square."""
        if self.tap == "ring":
            return self.ring().contact_centres()
        if self.tap == "strip":
            _, geo = self._body()
            return self._strip_contacts(self._inner_nm(geo))
        return []

    def _strip_contacts(self, inner: tuple[int, int, int, int]) -> list[tuple[int, int]]:
        ix0, iy0, ix1, _ = inner
        rw = round(self.ring_width * 1000)
        sx0, sx1, yc = ix0 - rw, ix1 + rw, (iy0 - rw // 2) // GRID_NM * GRID_NM
        k = rule("licon.1") // 2
        # licon.7: the strip overlaps its end contacts by 0.12 um along its length
        xs = range(sx0 + k + rule("licon.7"), sx1 - k - rule("licon.7") + 1,
                   round(self.ring_pitch * 1000))
        return [(x, yc) for x in xs]

    SAMPLE_NM = 100  # the diffusion is sampled on this grid for the latch-up distance

    def tap_distance_nm(self) -> int:
        """The farthest any diffusion lies from the nearest tap contact, measured as Magic's
        LU.2 and LU.3 grow it (square steps: the larger of the x and y gaps).

        The diffusion is sampled every SAMPLE_NM; a point between samples lies at most half a
        step (in that measure) from one, so half a step is added: the figure is never low.
        """
        pts = self.tap_contacts()
        if not pts:
            return 0
        k = rule("licon.1") // 2
        cx = np.array([p[0] for p in pts], dtype=float)
        cy = np.array([p[1] for p in pts], dtype=float)
        worst = 0.0
        step = self.SAMPLE_NM
        for (a0, b0, a1, b1) in self.diffusion_rects():
            xs = np.unique(np.append(np.arange(a0, a1, step), a1)).astype(float)
            ys = np.unique(np.append(np.arange(b0, b1, step), b1)).astype(float)
            # the contacts' x and y gaps apart, then the square distance per point and contact
            gx = np.maximum(np.abs(xs[:, None] - cx[None, :]) - k, 0)  # (nx, nc)
            gy = np.maximum(np.abs(ys[:, None] - cy[None, :]) - k, 0)  # (ny, nc)
            for row in gy:  # one y at a time keeps the arrays small
                d = np.maximum(gx, row[None, :]).min(axis=1)
                worst = max(worst, float(d.max()))
        return int(np.ceil(worst)) + step // 2

    def cell(self) -> Cell:
        c, geo = self._body()
        dev = DEVICES[self.device]
        ix0, iy0, ix1, iy1 = self._inner_nm(geo)
        rw = round(self.ring_width * 1000)
        if self.tap == "ring":
            ring = self.ring()
            c.subcells.append(ring.cell())
            bx, by = (ix0 + ix1) // 2 // GRID_NM * GRID_NM, iy0 - rw // 2
            # B on met1 in the top cell, over the ring's own met1
            c.add("metal1", bx - rw, by - rw // 2, bx + rw, by + rw // 2)
            c.label("B", "metal1", bx, by, 4)
            rail_x = (ix0 - rw // 2, ix1 + rw // 2)  # dummy li runs end in the ring's li
        else:
            rail_x = (ix0 - rw, ix1 + rw)
            if self.tap == "strip":
                tap, tapc = ("psubdiff", "psubdiffcont") if dev["tap"] == "p" else \
                    ("nsubdiff", "nsubdiffcont")
                sy0, sy1 = iy0 - rw, iy0
                sx0, sx1 = ix0 - rw, ix1 + rw
                for layer in (tap, "locali", "metal1"):
                    c.add(layer, sx0, sy0, sx1, sy1)
                k = rule("licon.1") // 2
                for (x, y) in self._strip_contacts((ix0, iy0, ix1, iy1)):
                    c.add(tapc, x - k, y - k, x + k, y + k)
                    c.add("viali", x - k, y - k, x + k, y + k)
                c.label("B", "metal1", (sx0 + sx1) // 2 // GRID_NM * GRID_NM,
                        (sy0 + sy1) // 2 // GRID_NM * GRID_NM, 4)
                if dev["well"]:
                    e = rule("difftap.10")
                    c.add("nwell", sx0 - e, sy0 - e, sx1 + e, iy1 + e)
                if self.dummies:
                    for xr in (sx0, sx1 - rw):
                        c.add("locali", xr, sy0, xr + rw, iy1)
            else:  # none: the enclosing cell draws the tap
                if dev["well"]:
                    e = rule("difftap.8")
                    c.add("nwell", ix0 - e, iy0 - e, ix1 + e, iy1 + e)
                if self.dummies:
                    for xr in (ix0 - rw, ix1):
                        c.add("locali", xr, iy0, xr + rw, iy1 + rw)
                    c.add("locali", ix0 - rw, iy1, ix1 + rw, iy1 + rw)
                    k = rule("ct.1") // 2
                    xm, ym = ix0 - rw // 2, iy1 + rw // 2
                    c.add("viali", xm - k, ym - k, xm + k, ym + k)
                    m = k + rule("m1.5")  # a square pad also meets met1.6 (0.083 um2)
                    c.add("metal1", xm - m, ym - m, xm + m, ym + m)
                    c.label("B", "metal1", xm, ym, 4)
        # dummy gate li runs out to the tap, or to the li rails
        for r in geo["rows"]:
            for i, pad in enumerate(r["pads"]):
                if i == 0:
                    c.add("locali", rail_x[0], pad[1], pad[2], pad[3])
                else:
                    c.add("locali", pad[0], pad[1], rail_x[1], pad[3])
        return c

    def tcl(self) -> str:
        return self.cell().tcl()

    def spice(self) -> str:
        """The schematic subcircuit, written from the parameters alone (never the geometry).

        A dummy's drain and source are the net of the edge column beside it and its gate is B:
        the first column of a row is a source, and the last is a source for an even number of
        fingers a row and a drain for an odd one.
        """
        model = DEVICES[self.device]["model"]
        size = f"w={self.w:g} l={self.l:g}"
        lines = [f"* {self.name}: {self.device}, {self.fingers} fingers x w = {self.w} um, "
                 f"l = {self.l} um, {self.dummies} dummies a side (arkrf.primitives.mosfet)",
                 f".subckt {self.name} D G S B",
                 f"XM1 D G S B {model} {size} m={self.fingers}"]
        if self.dummies:
            n = self.dummies * self.rows
            right = "S" if self.fingers_per_row % 2 == 0 else "D"
            if right == "S":
                lines.append(f"XDUM1 S B S B {model} {size} m={2 * n}")
            else:
                lines.append(f"XDUM1 S B S B {model} {size} m={n}")
                lines.append(f"XDUM2 D B D B {model} {size} m={n}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
