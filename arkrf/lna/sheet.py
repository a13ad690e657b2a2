"""Where the LNA's cell sheet (xschem/lna.sch) puts each instance of the block, and the wires
and labels that join them: the drawing as data, read by arkrf.lna.schematic.cell().

The sheet is drawn as the noise-cancelling LNA is usually drawn: the signal path left to right
in wires across the top (IN and X, M1 with R1 above it, CC2 into M2 under its cascode M3, CC4
into M4 over OUT, OUT's port on the right), between its own VDD and VSS rails; the bias below
on the left (start-up, reference, mirrors into replicas) and the DC loop below on the right,
each between its own rails.  Labels stand where a net leaves its area (vb1, vb2, vc, pref, lp,
OUT), at the loop pair's gates (sen, vref: see MLA below), and on the rails; every other net
is a wire, named once by a tag on it (TAGS), since xschem names a net only from a label or
port.  Bulks and resistor bodies, all on a rail, take a rail label at the pin
(arkrf.lna.schematic adds those).

Coordinates are xschem's (y grows downward, 10 a grid step).  A point of a wire is a pin,
"M1.S", or (x, y); (None, y) or (x, None) keeps the coordinate of the point before, so a drop
to a rail reads ["M2.S", (None, VSS1)].  Every segment is horizontal or vertical.

To add or remove an instance: its row in PLACES, and the wires, labels and tags of its nets.
arkrf.lna.schematic.cell() names an instance of the block with no place, a place the block
lacks and a wire to a pin that is gone; the writer (arkrf.xschem) names a pin no wire or label
meets, two nets that touch, a net no label names and a wire end that meets nothing.
"""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Place:
    """An instance's origin, quarter turns (0..3) and mirror (0, 1), as xschem's C record."""
    x: int
    y: int
    rot: int = 0
    flip: int = 0


# the rails of each area
VDD1, VSS1 = 0, 760          # signal path
VDD2, VSS2 = 900, 1500       # bias and DC loop
LEFT, RIGHT = 100, 1720      # the signal path's rails and ports
BIAS = 100                   # the bias area's rails start here
LOOP = 2300                  # the DC loop's

# The kit's MOS symbols: D and S 20 right of the origin (30 above and below; a pfet's S on
# top), G 20 left, B on the D-S line at the origin's height; flip=1 mirrors them and their
# texts.  res_high_po: P 30 above, M 30 below, B 20 left.  cap_mim_m3_1: c0 30 above, c1 30
# below, texts on both sides; rot=1 puts c1 on the left and c0 on the right.
PLACES = {
    # signal path: IN and X along y 540, M1 common gate with R1 above it to VDD, Y along
    # y 250 to CC4; CC2 to g2, whose wire to M2 leaves room for the disabled copy's DM2/DRB2
    "M1": Place(300, 420),
    "R1": Place(320, 140),
    "CC2": Place(600, 540, 1),
    "RB2": Place(880, 480),             # over g2's wire, vb2 on a label at its top
    "M2": Place(1000, 540),
    "M3": Place(1000, 420),
    "CC4": Place(1120, 250, 1),
    "RF": Place(1200, 90),              # the DC loop's feed into g4, beside M4's gate
    "M4": Place(1320, 160),
    "RSH": Place(1520, 150),            # the shunt at OUT, a pull-up from VDD
    # bias: start-up; beta-multiplier reference, its nref column at x 500 and pref column at
    # x 700; mirrors MB1, MB2, MBC off the pref bus at y 1080, each over its replica
    "MS1": Place(140, 1000),
    "MS2": Place(180, 1200, 0, 1),
    "MS3": Place(300, 1080),
    "MP2": Place(520, 1000, 0, 1),
    "MN1": Place(520, 1200, 0, 1),
    "MP1": Place(680, 1000),
    "MN2": Place(680, 1200),
    "RREF": Place(700, 1320),
    "MB1": Place(900, 1000),
    "RB1V": Place(1040, 1000),          # VB1's resistor feed beside MB1
    "M1R": Place(900, 1250),
    "CB1": Place(1140, 1250),
    "RB2V": Place(1520, 1000),          # VB2's feeds: a resistor from VDD ...
    "MB2P": Place(1640, 1000),          # ... and a finger of M4 as a diode over RB2P
    "RB2P": Place(1660, 1100),
    "M3R": Place(1540, 1250, 0, 1),     # gate to the right, toward vc
    "M2R": Place(1500, 1370),
    "CB2": Place(1300, 1330),
    "RBCV": Place(1920, 1000),          # VC's resistor feed from VDD
    "M3C": Place(1900, 1250),
    "RVC": Place(1920, 1370),
    "CBC": Place(2140, 1250),
    # DC loop: the sense divider on OUT, the target, the amplifier (tail, pair, mirror load)
    "RSN": Place(2350, 1000),
    "RSN2": Place(2350, 1100),
    "RVR1": Place(2550, 1000),
    "RVR2": Place(2550, 1100),
    "CVR": Place(2770, 1100),
    "MBT": Place(3030, 1000),
    # the pair unturned, each gate on a stub and a label: the planted fault
    # (tests/cases/faults/make_loop_sign_reversed.sh) swaps those two labels
    "MLA": Place(2930, 1150),
    "MLB": Place(3170, 1150),
    "MNA": Place(2970, 1300, 0, 1),
    "MNB": Place(3170, 1300),
    "CLP": Place(3270, 1300),           # lp's capacitor to VSS, under lp's label
}

# net -> its wires, each a list of points
WIRES = {
    # each rail from its label to its last drop: a wire end on nothing is refused
    "VDD": [[(LEFT, VDD1), (1520, VDD1)], ["R1.P", (None, VDD1)], ["M4.S", (None, VDD1)],
            ["RSH.P", (None, VDD1)],
            [(BIAS, VDD2), (1920, VDD2)], [(LOOP, VDD2), (3050, VDD2)],
            ["MS1.S", (None, VDD2)], ["MS3.D", (None, VDD2)], ["MP2.S", (None, VDD2)],
            ["MP1.S", (None, VDD2)], ["MB1.S", (None, VDD2)], ["RB1V.P", (None, VDD2)],
            ["RB2V.P", (None, VDD2)], ["MB2P.S", (None, VDD2)],
            ["RBCV.P", (None, VDD2)], ["RVR1.P", (None, VDD2)], ["MBT.S", (None, VDD2)]],
    "VSS": [[(LEFT, VSS1), (1020, VSS1)], ["M2.S", (None, VSS1)],
            [(BIAS, VSS2), (2140, VSS2)], [(LOOP, VSS2), (3270, VSS2)],
            ["MS1.G", (BIAS, 1000)],          # MS1 always on: its gate on VSS's label
            ["MS2.S", (None, VSS2)], ["MN1.S", (None, VSS2)], ["RREF.M", (None, VSS2)],
            ["M1R.S", (None, VSS2)], ["CB1.c1", (None, VSS2)], ["M2R.S", (None, VSS2)],
            ["CB2.c1", (None, VSS2)], ["RVC.M", (None, VSS2)], ["CBC.c1", (None, VSS2)],
            ["RSN2.M", (None, VSS2)], ["RVR2.M", (None, VSS2)], ["CVR.c1", (None, VSS2)],
            ["MNA.S", (None, VSS2)], ["MNB.S", (None, VSS2)], ["CLP.c1", (None, VSS2)]],
    # signal path
    "IN": [[(LEFT, 540), "CC2.c1"], ["M1.S", (None, 540)]],
    "y": [["R1.M", "M1.D"], [(320, 250), "CC4.c1"]],
    "vb1": [["M1.G", (240, 420)],
            ["MB1.D", "M1R.D"], [(920, 1180), (860, 1180), (860, 1250), "M1R.G"],
            [(920, 1150), (1140, 1150), "CB1.c0"], ["RB1V.M", (None, 1150)]],
    "g2": [["CC2.c0", "M2.G"], ["RB2.M", (None, 540)]],
    "cas": [["M3.S", "M2.D"]],
    "vc": [["M3.G", (940, 420)],
           ["RBCV.M", "M3C.D"], ["M3R.G", "M3C.G"], [(1920, 1180), (1860, 1180), (1860, 1250)],
           [(1920, 1150), (2140, 1150), "CBC.c0"]],
    "OUT": [["M3.D", (None, 300), (RIGHT, 300)], ["M4.D", (None, 300)],
            ["RSN.P", (None, 940)], ["RSH.M", (None, 300)]],
    "g4": [["CC4.c0", (1200, 250), (1200, 160), "M4.G"], ["RF.M", (None, 160)]],
    # bias
    "st": [["MS1.D", "MS2.D"], [(160, 1080), "MS3.G"]],
    "nref": [["MP2.D", "MN1.D"], ["MN1.G", "MN2.G"], [(500, 1140), (580, 1140), (580, 1200)],
             [(500, 1120), (240, 1120), (240, 1200), "MS2.G"], ["MS3.S", (None, 1120)]],
    "pref": [["MP2.G", "MP1.G"], ["MP1.D", "MN2.D"], [(700, 1060), (620, 1060), (620, 1000)],
             [(700, 1080), (1860, 1080)], ["MB1.G", (860, 1000), (860, 1080)],
             ["MBT.G", (2970, 1000)]],
    "rref": [["MN2.S", "RREF.P"]],
    "vb2": [["RB2V.M", "M3R.D"], ["RB2P.M", (None, 1150), (1520, 1150)],
            [(1520, 1150), (1400, 1150), (1400, 1370), "M2R.G"],
            [(1400, 1300), "CB2.c0"]],
    "c2r": [["M3R.S", "M2R.D"]],
    "pd2": [["MB2P.D", "RB2P.P"], ["MB2P.G", (None, 1050), (1660, 1050)]],
    "cvc": [["M3C.S", "RVC.P"]],
    # DC loop
    "sen": [["RSN.M", "RSN2.P"], ["MLA.G", (2870, 1150)]],
    "vref": [["RVR1.M", "RVR2.P"], [(2550, 1050), (2770, 1050), "CVR.c0"],
             ["MLB.G", (3110, 1150)]],
    "tail": [["MLA.S", (None, 1080), (3190, 1080), "MLB.S"], ["MBT.D", (None, 1080)]],
    "oa": [["MLA.D", "MNA.D"], ["MNA.G", "MNB.G"], [(2950, 1220), (3010, 1220), (3010, 1300)]],
    "lp": [["MLB.D", "MNB.D"], [(3190, 1220), (3270, 1220), "CLP.c0"]],
}

# The labels that join a net across areas, or across the loop (sen, vref), and the rails'
# own: (net, point, the way its text reads from the point: left, right, up or down)
LABELS = [
    ("vb1", (240, 420), "left"), ("vb2", "RB2.P", "up"), ("vc", (940, 420), "left"),
    ("lp", "RF.P", "left"), ("OUT", (2350, 940), "up"),
    ("vb1", (1140, 1150), "up"), ("vb2", (1400, 1150), "up"), ("vc", (2140, 1150), "up"),
    ("pref", (1860, 1080), "down"), ("pref", (2970, 1000), "left"),
    ("sen", (2350, 1050), "left"), ("sen", (2870, 1150), "left"),
    ("vref", (2550, 1050), "left"), ("vref", (3110, 1150), "left"),
    ("lp", (3270, 1220), "right"), ("VSS", (BIAS, 1000), "left"),
    ("VDD", (BIAS, VDD2), "left"), ("VSS", (BIAS, VSS2), "left"),
    ("VDD", (LOOP, VDD2), "left"), ("VSS", (LOOP, VSS2), "left"),
]

# a tag naming a net drawn in wires only: (net, point on one of its wires, along "h" or "v")
TAGS = [
    ("y", (600, 250), "h"), ("g2", (960, 540), "h"), ("cas", (1020, 480), "v"),
    ("g4", (1260, 160), "h"),
    ("st", (160, 1060), "v"), ("nref", (420, 1120), "h"), ("rref", (700, 1260), "v"),
    ("c2r", (1520, 1310), "v"), ("pd2", (1660, 1060), "v"), ("cvc", (1920, 1310), "v"),
    ("tail", (3110, 1080), "h"), ("oa", (3090, 1300), "h"),
]

# the cell's ports: net -> (pin point, rot, flip), at the end of its wire or rail
PORTS = {"IN": ((LEFT, 540), 0, 0), "OUT": ((RIGHT, 300), 0, 0),
         "VDD": ((LEFT, VDD1), 0, 1), "VSS": ((LEFT, VSS1), 0, 1)}

# each area's title, over its VDD rail
TEXTS = [
    ("signal path", (LEFT, VDD1 - 90)),
    ("bias: start-up MS1-MS3, reference MP1/MP2/MN1/MN2/RREF, MB1 and RB1V into M1R, RB2V "
     "and MB2P/RB2P into M3R/M2R, RBCV into M3C", (BIAS, VDD2 - 80)),
    ("DC loop: OUT (RSN/RSN2) against vref (RVR1/RVR2), pair MLA/MLB to lp", (LOOP, VDD2 - 80)),
]


@dataclass(frozen=True)
class Drawing:
    """One sheet's table: places, wires, labels, tags, ports and area titles."""
    places: dict
    wires: dict
    labels: list
    tags: list
    ports: dict = field(default_factory=dict)
    texts: list = field(default_factory=list)


CELL = Drawing(PLACES, WIRES, LABELS, TAGS, PORTS, TEXTS)

# The noise bench's disabled copy (arkrf.lna.block.cgonly): CC2's far end on g2d, which
# feeds DRB2 (a copy of RB2, drawn as RB2 is) and DM2 (a dummy of M2 beside it, drain dd2 on a
# label for the bench); RB2 alone holds M2's gate g2.
CGONLY = Drawing(
    {**PLACES, "DRB2": Place(700, 480), "DM2": Place(760, 640)},
    {**WIRES,
     "g2": [["RB2.M", (None, 540), "M2.G"]],
     "g2d": [["CC2.c0", (700, 540), (700, 640), "DM2.G"], ["DRB2.M", (None, 540)]],
     "dd2": [["DM2.D", (None, 590)]],
     "VSS": WIRES["VSS"] + [["DM2.S", (None, VSS1)]]},
    LABELS + [("vb2", "DRB2.P", "up"), ("dd2", (780, 590), "up")],
    TAGS + [("g2d", (660, 540), "h")],
    PORTS, TEXTS)

SIDES = {"left": (0, 0), "right": (0, 1), "up": (1, 0), "down": (3, 0)}   # lab_pin rot, flip
TAG_ROT = {"h": 0, "v": 1}


def places(drawing: Drawing, names: list[str]) -> dict[str, Place]:
    """Each instance's place; an instance of the block with no row, or a row for an instance
    the block lacks (a stale place), is an error naming it."""
    missing = [n for n in names if n not in drawing.places]
    if missing:
        raise ValueError(f"instance {', '.join(missing)} of the block has no place on the sheet: "
                         f"add a row to arkrf/lna/sheet.py PLACES (and its wires)")
    stale = [n for n in drawing.places if n not in names]
    if stale:
        raise ValueError(f"arkrf/lna/sheet.py places {', '.join(stale)}, which the block lacks: "
                         f"remove the row (and its wires)")
    return {n: drawing.places[n] for n in names}


def point(s, spec, before=None) -> tuple[float, float]:
    """A point of the table on the sheet `s` (xschem.Schematic with the instances placed)."""
    if isinstance(spec, str):
        name, _, pin = spec.partition(".")
        return s.pin(name, pin)
    x, y = spec
    if x is None or y is None:
        if before is None:
            raise ValueError(f"point {spec!r}: None keeps a coordinate of the point before, and "
                             f"there is none")
        x = before[0] if x is None else x
        y = before[1] if y is None else y
    return (x, y)


def path(s, net: str, specs) -> list[tuple[float, float]]:
    """A wire of the table as sheet points; a slanted segment is an error (a pin that moved)."""
    pts = []
    for spec in specs:
        try:
            pts.append(point(s, spec, pts[-1] if pts else None))
        except ValueError as e:
            raise ValueError(f"a wire of net {net}: {e}") from None
    for a, b in zip(pts, pts[1:]):
        if a[0] != b[0] and a[1] != b[1]:
            raise ValueError(f"a wire of net {net}: {a} to {b} is neither horizontal nor "
                             f"vertical (points {specs!r})")
    return pts

