"""The LNA block of architecture section 3 with its on-chip bias: every instance, its nets and
its size, from the sizing (arkrf.lna.sizing) and the bias choices below.

    python3 -m arkrf.lna.block             # print the block's subcircuit (SPICE)

One list of instances is the block's single description: it writes the xschem schematic
(arkrf.lna.schematic) and a plain subcircuit for the tests, which hold the two equal.

Nets (the labelled inner nets are the ones the benches probe):
  IN, OUT, VDD, VSS   ports
  y                   M1's drain, R1's low end (node Y)
  g2, cas             M2's gate and the M2-M3 node
  g4, lp              M4's gate, and the DC loop's output that feeds it through Rf
  sen, vref           the loop's sensed copy of OUT and its target
  vb1, vb2, vc        M1's gate, M2's gate bias (through Rb2), M3's gate
  pd2                 the diode of VB2's second feed (a finger of M4)
  pref, nref          the beta-multiplier reference's pfet and nfet gate nets
  st                  the reference's start-up detector
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

from arkrf.lna import reference
from arkrf.lna.devices import Fet, Mim, Res
from arkrf.lna.sizing import Design

PORTS = ("IN", "OUT", "VDD", "VSS")
PROBED = ("y", "g2", "cas", "g4", "lp", "sen", "vref", "vb1", "vb2", "vc", "pref", "nref")

# The reference's unit devices: arkrf.lna.reference's beta multiplier, whose rise over the 15
# points the sizing's predictions use
P_UNIT = Fet("pfet_01v8", *reference.BETA_P, 1)
N_UNIT = Fet("nfet_01v8", *reference.BETA_N, 1)
REF_K = reference.BETA_K
REF_R = Res(reference.BETA_R_W, reference.BETA_L_UM)


@dataclass(frozen=True)
class BiasChoices:
    """The bias block's sizes.  Mirror currents are whole multiples of the reference's pfet
    unit (about 27.5 uA at tt 27 C); each replica is whole fingers of its branch device (the
    same finger width and length, so the same model bin and the same temperature drift), at
    its branch's current density.

    VB2 (the branch: M2, M3, M4) and VB1 may also be fed by resistors from VDD into their
    replicas.  The beta reference's current rises 1.7 times from -40 to 85 C and is highest
    at ss for a given resistor, while the gain at a fixed branch current falls hot, at ff (the
    short devices' output conductance) and at low resistors (R1, the shunt).  The two feeds
    below move the other way over temperature and process:
      vb2_res         (VDD - Vgs2)/R: Vgs2's fall hot offsets R's rise, flat within 2 %
      vb2_p_fingers   a diode of M4's finger, then vb2_pres into vb2:
                      (VDD - Vsg4 - Vgs2)/R, about 0.2 V across R at tt 27 C: it rises
                      3 times from -40 to 85 C and 1.9 times from ss to ff, where M4's
                      threshold is low and its output conductance high
    VC's diode (one finger of M3) is fed by a resistor from VDD too, vc_res: (VDD - VC)/R,
    flat over temperature, so the cascode node (I RVC) holds its level where beta units
    would lift it hot.
    No feed has a second operating point, so none needs a start-up.  All follow VDD:
    the branch moves about 3 % per 1 % of VDD (the beta's units, 1 % per 1 %); the
    specification's points are all at 1.8 V."""
    m1r_fingers: int = 5         # M1's replica: 5 of M1's 25 fingers ...
    m1_units: int = 9            # ... fed 9 units and vb1_res: M1 at 1.77 mA at tt 27 C (the
                                 # block's op; the sizing's match wants 1.73 mA)
    vb1_res: Res | None = Res(0.35, 23.0)    # about 41 uA, flat over temperature: less of
                                             # M1's current rises with the beta's when hot
    m2r_fingers: int = 2         # M2's replica: 2 of 200 fingers, with one of M3's over it
    m2_units: int = 0            # no beta units: the branch is 100 x (vb2_res's + vb2_pres's)
                                 # = 11.0 mA at tt 27 C (the block's op), the sizing's branch
    vb2_res: Res | None = Res(0.35, 12.45)   # about 13 k: 66 uA at tt 27 C
    vb2_p_fingers: int = 1                   # M4's finger as the diode ...
    vb2_pres: Res | None = Res(0.35, 3.7)    # ... about 4.4 k: 42 uA at tt 27 C
    vc_units: int = 0            # VC's diode, one of M3's fingers at M3's density, fed by
    vc_res: Res | None = Res(0.35, 7.5)      # a resistor from VDD (about 8.6 k): flat over
                                             # temperature, where 4 beta units rose 1.7 times
                                             # from -40 to 85 C and lifted the cascode node
                                             # (0.18 V at ff_rh/-40 C, 0.40 V at tt 85 C)
    # the DC loop's amplifier, doubled from the first block's (settling attempts 1 and 2,
    # studies/settling): its tail two units, the pair and the mirror two of their fingers
    # each, so every device keeps its current density, gm doubles, lp's resistance halves and
    # the loop's DC gain holds, while the loop's unity gain, set by gm_MLB into M4's gate
    # capacitance (CC4), doubles.  Under a strong tone the block's slow settling is that
    # loop's (the settling study, docs/studies/settling.md).  The pull-up at OUT (the
    # sizing's pull_up) lowers OUT's DC resistance and the loop's gain with it
    ota_tail: Fet = Fet("pfet_01v8", 8.0, 1.0, 2)
    rvc: Res = Res(1.41, 17.5)    # under VC's diode: the cascode node's level, 0.30 V
    ota_pair: Fet = Fet("pfet_01v8", 8.0, 1.0, 4)
    ota_load: Fet = Fet("nfet_01v8", 2.0, 1.0, 2)
    sense_low: Res = Res(0.35, 24.4)     # with r_sense: sen = OUT x low / (r_sense + low)
    vref_top: Res = Res(0.35, 89.2)
    vref_low: Res = Res(0.35, 15.3)      # OUT held at 0.81 V (the sizing's vout)
    decap_vb1: Mim = Mim(50.0, 50.0)
    decap_vc: Mim = Mim(50.0, 50.0)
    decap_vb2: Mim = Mim(31.6, 31.6)
    decap_vref: Mim = Mim(31.6, 31.6)
    # lp to VSS (settling attempt 2, studies/settling): about 0.1 pF, the loop amplifier's and
    # RF's noise currents shunted at RF before RF carries them into M4's gate (the doubled
    # amplifier's noise took NF over the band 0.04 dB up at ff_rl/85 C); against CC4 + Cgg4
    # (3.15 pF) through RF it adds a pole near 80 MHz, 8 times the loop's unity gain
    decap_lp: Mim | None = Mim(7.07, 7.07)
    start_pull: Fet = Fet("pfet_01v8", 0.42, 8.0, 1)
    start_sense: Fet = Fet("nfet_01v8", 1.0, 1.0, 1)
    start_kick: Fet = Fet("nfet_01v8", 1.0, 0.5, 1)
    # The shunt at OUT in place of the sizing's (None: the sizing's, here its 200 ohm
    # pull-up)
    r_shunt: Res | None = None

    def __post_init__(self):
        for k in ("m1_units", "m2_units", "vb2_p_fingers", "vc_units"):
            if getattr(self, k) < 0:
                raise ValueError(f"{k} = {getattr(self, k)}: a count, at least 0")
        if self.ota_tail.nmos or self.ota_tail.l != P_UNIT.l:
            raise ValueError(f"ota_tail = {self.ota_tail}: a pfet of the unit's length "
                             f"({P_UNIT.l} um), mirrored from pref")
        if self.m1_units == 0:
            raise ValueError("m1_units = 0: VB1 keeps beta units, its only feed that tracks "
                             "gm1 against the beta's resistor")
        if (self.vb2_p_fingers > 0) != (self.vb2_pres is not None):
            raise ValueError(f"vb2_p_fingers = {self.vb2_p_fingers}, vb2_pres = "
                             f"{self.vb2_pres}: the pfet diode's feed needs both or neither")
        if self.m2_units == 0 and self.vb2_res is None and self.vb2_pres is None:
            raise ValueError("m2_units = 0 with neither vb2_res nor vb2_pres: VB2 has no feed")


@dataclass(frozen=True)
class Inst:
    """One instance: kind is the device class (nfet, pfet, res, mim), pins in the kit
    symbol's order (MOS D G S B; res P M B; MIM c0 c1, the top plate first)."""
    name: str
    dev: Fet | Res | Mim
    pins: tuple[str, ...]
    why: str = ""

    @property
    def kind(self) -> str:
        if isinstance(self.dev, Fet):
            return "nfet" if self.dev.nmos else "pfet"
        return "res" if isinstance(self.dev, Res) else "mim"


def _fingers(f: Fet, n: int) -> Fet:
    return Fet(f.model, f.w, f.l, n)


def instances(d: Design, b: BiasChoices = BiasChoices()) -> list[Inst]:
    ch = d.ch
    pu = lambda n: _fingers(P_UNIT, n)     # noqa: E731
    nu = lambda n: _fingers(N_UNIT, n)     # noqa: E731
    m1r = _fingers(d.m1, b.m1r_fingers)
    m2r = _fingers(ch.m2, b.m2r_fingers)
    m3r = _fingers(ch.m3, 1)
    m3c = _fingers(ch.m3, 1)
    core = [
        Inst("M1", d.m1, ("y", "vb1", "IN", "VSS"), "common gate: the match"),
        Inst("R1", d.r1, ("VDD", "y", "VSS"), "M1's load: A1 = gm1 R1"),
        Inst("CC2", d.cc2, ("g2", "IN"), "X to M2's gate"),
        Inst("RB2", d.rb2, ("vb2", "g2", "VSS"), "M2's gate bias"),
        Inst("M2", ch.m2, ("cas", "g2", "VSS", "VSS"), "common source: the main device"),
        Inst("M3", ch.m3, ("OUT", "vc", "cas", "VSS"), "M2's cascode"),
        Inst("CC4", d.cc4, ("g4", "y"), "Y to M4's gate"),
        Inst("RF", d.rf, ("lp", "g4", "VSS"), "the DC loop's feedback resistor"),
        Inst("M4", d.m4, ("OUT", "g4", "VDD", "VDD"), "the second stage"),
    ]
    rsh = b.r_shunt or d.r_shunt
    if rsh and d.ch.pull_up:
        core += [Inst("RSH", rsh, ("VDD", "OUT", "VSS"),
                      "shunt at OUT from VDD: carries part of M4's DC current")]
    elif rsh:
        core += [Inst("CSH", d.c_shunt, ("OUT", "sh"), "AC shunt at OUT"),
                 Inst("RSH", rsh, ("sh", "VSS", "VSS"), "AC shunt at OUT")]
    ref = [
        Inst("MP1", pu(REF_K), ("pref", "pref", "VDD", "VDD"), "reference: pfet mirror"),
        Inst("MP2", pu(REF_K), ("nref", "pref", "VDD", "VDD"), "reference: pfet mirror"),
        Inst("MN1", nu(2), ("nref", "nref", "VSS", "VSS"), "reference: 1 unit (2 fingers)"),
        Inst("MN2", nu(2 * REF_K), ("pref", "nref", "rref", "VSS"), "reference: K units"),
        Inst("RREF", REF_R, ("rref", "VSS", "VSS"), "reference: sets gm about 1/R"),
        Inst("MS1", b.start_pull, ("st", "VSS", "VDD", "VDD"), "start-up: weak pull-up"),
        Inst("MS2", b.start_sense, ("st", "nref", "VSS", "VSS"), "start-up: off once live"),
        Inst("MS3", b.start_kick, ("VDD", "st", "nref", "VSS"), "start-up: lifts nref when dead"),
    ]
    bias = [
        Inst("MB1", pu(b.m1_units), ("vb1", "pref", "VDD", "VDD"), "VB1's current"),
        *([Inst("RB1V", b.vb1_res, ("VDD", "vb1", "VSS"), "VB1's current: (VDD - Vgs1)/R")]
          if b.vb1_res else []),
        Inst("M1R", m1r, ("vb1", "vb1", "VSS", "VSS"), "M1's replica"),
        Inst("CB1", b.decap_vb1, ("vb1", "VSS"), "M1's gate at AC ground"),
        *([Inst("MB2", pu(b.m2_units), ("vb2", "pref", "VDD", "VDD"), "VB2's current")]
          if b.m2_units else []),
        *([Inst("RB2V", b.vb2_res, ("VDD", "vb2", "VSS"), "VB2's current: (VDD - Vgs2)/R")]
          if b.vb2_res else []),
        *([Inst("MB2P", _fingers(d.m4, b.vb2_p_fingers), ("pd2", "pd2", "VDD", "VDD"),
                "VB2's feed: M4's finger as a diode"),
           Inst("RB2P", b.vb2_pres, ("pd2", "vb2", "VSS"),
                "VB2's current: (VDD - Vsg4 - Vgs2)/R")]
          if b.vb2_pres else []),
        Inst("M3R", m3r, ("vb2", "vc", "c2r", "VSS"), "M3's replica: M2R at M2's Vds"),
        Inst("M2R", m2r, ("c2r", "vb2", "VSS", "VSS"), "M2's replica"),
        Inst("CB2", b.decap_vb2, ("vb2", "VSS"), "Rb2's far end quiet"),
        *([Inst("MBC", pu(b.vc_units), ("vc", "pref", "VDD", "VDD"), "VC's current")]
          if b.vc_units else []),
        *([Inst("RBCV", b.vc_res, ("VDD", "vc", "VSS"), "VC's current: (VDD - VC)/R")]
          if b.vc_res else []),
        Inst("M3C", m3c, ("vc", "vc", "cvc", "VSS"), "VC: M3's Vgs above the cascode node"),
        Inst("RVC", b.rvc, ("cvc", "VSS", "VSS"), "the cascode node's level"),
        Inst("CBC", b.decap_vc, ("vc", "VSS"), "M3's gate at AC ground"),
    ]
    loop = [
        Inst("RSN", d.r_sense, ("OUT", "sen", "VSS"), "the loop senses OUT"),
        Inst("RSN2", b.sense_low, ("sen", "VSS", "VSS"), "sen below OUT: the pair's range"),
        Inst("RVR1", b.vref_top, ("VDD", "vref", "VSS"), "the loop's target"),
        Inst("RVR2", b.vref_low, ("vref", "VSS", "VSS"), "the loop's target"),
        Inst("CVR", b.decap_vref, ("vref", "VSS"), "the target quiet"),
        Inst("MBT", b.ota_tail, ("tail", "pref", "VDD", "VDD"), "the amplifier's tail"),
        Inst("MLA", b.ota_pair, ("oa", "sen", "tail", "VDD"), "the loop's pair: OUT's side"),
        Inst("MLB", b.ota_pair, ("lp", "vref", "tail", "VDD"), "the loop's pair: out to Rf"),
        Inst("MNA", b.ota_load, ("oa", "oa", "VSS", "VSS"), "the pair's mirror load"),
        Inst("MNB", b.ota_load, ("lp", "oa", "VSS", "VSS"), "the mirror's output: lp"),
        *([Inst("CLP", b.decap_lp, ("lp", "VSS"), "lp quiet at RF: the loop's noise shunted")]
          if b.decap_lp else []),
    ]
    return core + ref + bias + loop


def gate_feeds(insts: list[Inst]) -> dict[str, tuple[str, str]]:
    """Each resistor that alone feeds a gate: its name (lower case) -> (the gate's net, the
    resistor's other end).  Such a net's only DC paths are that resistor and MOS gates (its
    other elements capacitors), and it is no port: with the kit's models' zero gate current no
    mean current flows through the resistor, so the mean voltage across it in a settled window
    is zero (architecture 2.4, the transient benches' gate-feed check)."""
    dc: dict[str, list[tuple[str, str]]] = {}      # net -> (instance, far end or '') of DC pins
    gates: set[str] = set()
    for i in insts:
        if i.kind in ("nfet", "pfet"):
            d, g, src, b = i.pins
            gates.add(g)
            for n in (d, src, b):
                dc.setdefault(n, []).append((i.name, ""))
        elif i.kind == "res":
            a, b = i.pins[:2]
            dc.setdefault(a, []).append((i.name, b))
            dc.setdefault(b, []).append((i.name, a))
    out = {}
    for net in sorted(gates - set(PORTS)):
        paths = dc.get(net, [])
        if len(paths) == 1 and paths[0][1]:
            out[paths[0][0].lower()] = (net, paths[0][1])
    return out


# The disabled noise run's copy (architecture 2.4, DR-21): CC2's far end moves from g2 to g2d,
# where a dummy of M2 (DM2, drain on dd2) and a copy of RB2 from vb2 (DRB2) load it as M2 and
# RB2 load g2.  The bench holds g2 at AC ground and dd2 at cas's operating-point level; the
# dummy's channel noise reaches no node of the block but dd2, which the bench holds.
CGONLY = "lna_cgonly"
CGONLY_NETS = ("g2d", "dd2")


def cgonly(insts: list[Inst]) -> list[Inst]:
    """The block's instances for the disabled noise run: the common-source path's input
    removed without changing what X sees.  Only for the noise bench's disabled copy, never the
    block."""
    by = {i.name: i for i in insts}
    for need in ("CC2", "M2", "RB2"):
        if need not in by:
            raise ValueError(f"the block has no {need}: the disabled copy cannot be made")
    cc2, m2, rb2 = by["CC2"], by["M2"], by["RB2"]
    if cc2.pins != ("g2", "IN") or m2.pins[1] != "g2" or "g2" not in rb2.pins[:2]:
        raise ValueError(f"CC2 {cc2.pins}, M2 {m2.pins}, RB2 {rb2.pins}: the disabled copy "
                         "expects CC2 from IN to g2, M2's gate and RB2's end on g2")
    g2d, dd2 = CGONLY_NETS
    out = [Inst(i.name, i.dev, (g2d, "IN"), "X to the dummy of M2 (disabled run)")
           if i.name == "CC2" else i for i in insts]
    rb2_pins = tuple(g2d if n == "g2" else n for n in rb2.pins)
    out += [Inst("DM2", m2.dev, (dd2, g2d, m2.pins[2], m2.pins[3]), "dummy of M2 (disabled run)"),
            Inst("DRB2", rb2.dev, rb2_pins, "the dummy's gate bias, a copy of RB2")]
    return out


def subckt(insts: list[Inst], name: str = "lna") -> str:
    """The block as a plain subcircuit: each instance as the kit's xschem symbols write it
    (W per finger, m fingers), for the tests and studies beside the xschem netlist."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    lines += [i.dev.instance("X" + i.name, *i.pins) for i in insts]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    from arkrf.lna import sizing
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    d, _ = sizing.size()
    print(subckt(instances(d)), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
