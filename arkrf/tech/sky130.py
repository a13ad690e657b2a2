"""SKY130 rule values used by the arkrf generators, in one table.

Every value is in nanometres (integers, on the 5 nm manufacturing grid) and carries the rule
name of the kit's periphery rules (SkyWater SKY130 design rules, section "Periphery rules") or,
for the current limits, the kit's technology LEF (sky130_fd_sc_hd, DCCURRENTDENSITY AVERAGE at
Tj = 90 C).  The generators take every number from here, so a rule is changed in one place.

Magic's sky130A technology draws a via1 tile 0.26 um wide (the 0.15 um cut with its 0.055 um
met1 and met2 enclosure built in); the table keeps both the cut and the tile.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

GRID_NM = 5  # manufacturing grid (x.1b: all coordinates on 0.005 um)


@dataclass(frozen=True)
class Rule:
    value: int  # nm, or uA for current rules
    name: str   # the kit's rule name
    what: str


_RULES = [
    # diffusion and tap
    Rule(150, "difftap.1", "diffusion or tap width"),
    Rule(270, "difftap.3", "diffusion to diffusion spacing"),
    Rule(180, "difftap.8", "nwell enclosure of p+ diffusion"),
    Rule(340, "difftap.9", "n+ diffusion to nwell spacing"),
    Rule(180, "difftap.10", "nwell enclosure of n+ tap"),
    Rule(130, "difftap.11", "p+ tap to nwell spacing"),
    Rule(840, "nwell.1", "nwell width"),
    Rule(1270, "nwell.2a", "nwell spacing"),
    # poly
    Rule(150, "poly.1a", "poly width (the least gate length of nfet_01v8 and pfet_01v8)"),
    Rule(210, "poly.2", "poly spacing"),
    Rule(75, "poly.4", "poly (not a gate) to diffusion spacing"),
    Rule(250, "poly.7", "diffusion extension beyond a gate"),
    Rule(130, "poly.8", "poly extension beyond diffusion (gate end cap)"),
    # licon
    Rule(170, "licon.1", "licon size"),
    Rule(170, "licon.2", "licon spacing"),
    Rule(40, "licon.5a", "diffusion enclosure of licon"),
    Rule(60, "licon.5c", "diffusion enclosure of licon, in one direction"),
    Rule(120, "licon.7", "tap enclosure of licon, in one direction"),
    Rule(50, "licon.8", "poly enclosure of licon"),
    Rule(80, "licon.8a", "poly enclosure of licon, in one direction"),
    Rule(55, "licon.11", "diffusion licon to gate spacing"),
    Rule(190, "licon.14", "poly licon to diffusion spacing"),
    # local interconnect
    Rule(170, "li.1", "li width"),
    Rule(170, "li.3", "li spacing"),
    Rule(80, "li.5", "li enclosure of licon, in one direction"),
    # mcon and met1
    Rule(170, "ct.1", "mcon size"),
    Rule(190, "ct.2", "mcon spacing"),
    Rule(140, "m1.1", "met1 width"),
    Rule(140, "m1.2", "met1 spacing"),
    Rule(280, "m1.3b", "met1 spacing to met1 wider than 3 um"),
    Rule(30, "m1.4", "met1 enclosure of mcon"),
    Rule(60, "m1.5", "met1 enclosure of mcon, in one direction"),
    # via1 and met2 (Magic's via1 tile is the cut plus via.4a on each side)
    Rule(150, "via.1a", "via1 size"),
    Rule(170, "via.2", "via1 spacing"),
    Rule(55, "via.4a", "met1 enclosure of via1"),
    Rule(85, "via.5a", "met1 enclosure of via1, in one direction"),
    Rule(140, "m2.1", "met2 width"),
    Rule(140, "m2.2", "met2 spacing"),
    Rule(280, "m2.3b", "met2 spacing to met2 wider than 3 um"),
    Rule(55, "m2.4", "met2 enclosure of via1"),
    Rule(85, "m2.5", "met2 enclosure of via1, in one direction"),
    # latch-up: the farthest any diffusion may lie from a tap of its well's kind
    Rule(15000, "LU.2", "n+ diffusion to p+ tap distance"),
    Rule(15000, "LU.3", "p+ diffusion to n+ tap distance"),
    # average DC current per cut and per um of width, kit technology LEF, Tj = 90 C (uA)
    Rule(360, "em.mcon", "mcon average current per cut"),
    Rule(290, "em.via", "via1 average current per cut"),
    Rule(2800, "em.met1", "met1 average current per um of width"),
    Rule(2800, "em.met2", "met2 average current per um of width"),
]

RULES: dict[str, Rule] = {r.name: r for r in _RULES}


def rule(name: str) -> int:
    """The value of the kit rule `name` in nm (current rules in uA)."""
    return RULES[name].value


# Magic's full rule style checks LU.2 and LU.3 by growing the tap *contacts* (licon on tap, not
# the tap itself) in square steps, 17 x 0.84 um + 0.635 um = 14.915 um in all (sky130A.tech,
# templayers ptap_reach and ntap_reach), and flags diffusion left outside.  signoff judges with
# that style, so the library holds every diffusion within this reach of a tap contact.
MAGIC_LU_REACH_NM = 17 * 840 + 635  # 14915

# Magic's via1 tile: the cut plus the via.4a enclosure on each side.
VIA1_TILE = rule("via.1a") + 2 * rule("via.4a")  # 260 nm
# Magic keeps m2.4 inside the via1 tile too; only the extra of m2.5 and via.5a is drawn.
VIA1_EXTRA = rule("via.5a") - rule("via.4a")  # 30 nm, one direction

# Devices and the model range of the kit's ngspice models (sky130.lib.spice, binned models).
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "diff": "ndiff", "diffc": "ndiffc",
                  "well": None, "tap": "p"},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "diff": "pdiff", "diffc": "pdiffc",
                  "well": "nwell", "tap": "n"},
}
W_MIN_NM = 420      # the least width of the binned nfet_01v8 and pfet_01v8 models
W_MAX_NM = 100_000  # the width per finger this library allows (model bins reach 100 um)
L_MAX_NM = 20_000   # the longest binned length (lmax 20.2 um), rounded down


def on_grid(nm: int) -> bool:
    return nm % GRID_NM == 0


def snap_up(nm: float) -> int:
    """Round a length in nm up to the 5 nm grid."""
    return int(math.ceil(nm / GRID_NM - 1e-9)) * GRID_NM


# Sheet resistance of gate poly (silicided, not a resistor), milliohm per square: Magic's
# sky130A technology, extract section, `resist (allpolynonres)/active 48200`.  The kit's MOS
# models carry no gate resistance (rgatemod = 0), so the sizing adds it from this.
POLY_SHEET_MOHM = 48200
