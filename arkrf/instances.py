"""The fixed list of primitive instances that signoff/primitives.toml signs off.

Each has a readable name; `make layout` draws every one and writes its schematic from its
parameters.  The list is fixed so that every run judges the same cells.
"""
from __future__ import annotations

from arkrf.primitives.guard_ring import GuardRing
from arkrf.primitives.mosfet import Mosfet

INSTANCES = [
    # The LNA's amplifying transistor M2: the paper's 700 um over 200 fingers (section 5),
    # folded into 8 rows: its middle lies 11.8 um from the ring's contacts, inside LU.2's reach.
    Mosfet("nfet_m2_700u", "nfet_01v8", w=3.5, l=0.15, fingers=200, rows=8, straps="both"),
    # The smallest nfet the models allow: one finger of 0.42 um.
    Mosfet("nfet_1f_w0p42", "nfet_01v8", w=0.42, l=0.15, fingers=1),
    # An odd finger count: source on one end, drain on the other.
    Mosfet("nfet_7f", "nfet_01v8", w=1.0, l=0.15, fingers=7),
    # A lone pfet: one finger in the nwell of its own n+ ring (DR-4).
    Mosfet("pfet_1f", "pfet_01v8", w=1.0, l=0.15, fingers=1),
    # A pfet of 20 fingers in two rows.
    Mosfet("pfet_20f", "pfet_01v8", w=2.0, l=0.15, fingers=20, rows=2),
    # Dummies: two a side, gates on the ring's net.
    Mosfet("nfet_8f_dummy2", "nfet_01v8", w=1.0, l=0.15, fingers=8, dummies=2),
    # An odd finger count with a dummy a side: the right dummy sits on the drain.
    Mosfet("nfet_7f_dummy1", "nfet_01v8", w=1.0, l=0.15, fingers=7, dummies=1),
    # A tap strip in place of a ring, with a dummy a side, in a pfet's nwell.
    Mosfet("pfet_6f_strip", "pfet_01v8", w=1.0, l=0.15, fingers=6, dummies=1, tap="strip"),
    # Gate straps at the top only, at a longer gate.
    Mosfet("nfet_4f_top", "nfet_01v8", w=2.0, l=0.5, fingers=4, straps="top"),
    # Guard rings alone, one of each kind.
    GuardRing("ring_p", "p", (0.0, 0.0, 4.0, 3.0)),
    GuardRing("ring_n", "n", (0.0, 0.0, 4.0, 3.0)),
]

BY_NAME = {i.name: i for i in INSTANCES}
