"""Sizing of the noise-cancelling LNA of architecture section 3, from device data.

    python3 -m arkrf.lna.sizing            # size at tt 27 C, predict the 15 points, print
    python3 -m arkrf.lna.sizing --doc      # also write docs/studies/cancellation.md

The core: M1 common gate (source IN = X, gate VB1, load R1 to VDD, drain Y); M2 common
source, gate g2 AC-coupled from X through Cc2 and biased through Rb2, with its cascode M3
(gate VC) to OUT; M4 a pfet from VDD to OUT, gate g4 AC-coupled from Y through Cc4 and biased
by the DC loop through Rf.  The bench around it is architecture section 2.4's: 50 ohm source,
33 pF, the 22 nH shunt (Q 40 at 1 GHz, self-resonant at 3 GHz), 33 pF into 50 ohm.

What is chosen and what is solved:
  chosen  M2 (700 um, the paper's), the branch current, the cascode node's level Vc, M3,
          M1's finger width and current density, A1 (so R1 = A1 Rs), M4's fingers, the
          coupling capacitors, Rb2, Rf, the reference of each branch;
  solved  M1's current and fingers so that its input conductance with R1's loading,
          (gm1 + gmb1 + gds1) / (1 + gds1 R1), is 1/Rs; R1's length; OUT's level, the middle
          of what M3 and M4 leave; M4's finger width so that M1's noise at OUT is least at
          1 GHz (the exact condition), beside the hand condition gm4 R1 = gm2 Rs.
Every device number comes from ngspice at the operating points (arkrf.lna.devices: each
transistor's terminal admittances, which hold the kit's diffusion resistance, and its drain
noise); the exact model is a nodal network at each frequency (arkrf.lna.network), which holds
body effect, output conductance, every capacitance, the coupling dividers and the input
match.  Gate resistance,
which the kit's models leave out (rgatemod = 0), is added from the primitive's geometry.
"""
from __future__ import annotations

import argparse
import math
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from arkrf.lna import corners, reference
from arkrf.lna.corners import Point
from arkrf.lna.devices import Bias as FetBias, Data, Fet, Mim, Op, Requests, Res, measure, \
    measure_points
from arkrf.lna.network import Network
from arkrf.measure.noise import K_B, T0
from arkrf.primitives.mosfet import STRAP_PC
from arkrf.tech.sky130 import GRID_NM, POLY_SHEET_MOHM, rule

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "sizing"
DOC = ROOT / "docs" / "studies" / "cancellation.md"
BAND = (0.5e9, 1.7e9)
F0 = 1e9
P_IN_DBM = -10.0          # the swing lines are at the p1db row's input level
VDD = 1.8                 # every corner of the locked table (architecture 2.3)


@dataclass(frozen=True)
class Bench:
    """Architecture section 2.4: off-chip parts, never in the block."""
    rs: float = 50.0
    c_in: float = 33e-12
    l_sh: float = 22e-9
    q_sh: float = 40.0        # at 1 GHz
    srf: float = 3e9
    c_out: float = 33e-12
    r_load: float = 50.0

    @property
    def r_sh(self) -> float:
        return 2 * math.pi * F0 * self.l_sh / self.q_sh

    @property
    def c_sh(self) -> float:
        return 1 / ((2 * math.pi * self.srf) ** 2 * self.l_sh)


@dataclass(frozen=True)
class Choices:
    """The designer's choices; everything else is solved from device data."""
    m2: Fet = Fet("nfet_01v8", 3.5, 0.15, 200)       # the paper's 700 um over 200 fingers
    i2: float = 11.0e-3          # A, the branch: M2, M3 and M4 carry it (current reuse)
    vc: float = 0.30             # V, the cascode node
    m3: Fet = Fet("nfet_01v8", 3.5, 0.15, 150)
    m1_w: float = 3.5            # um per finger
    m1_ua_per_um: float = 20.0   # M1's current density
    a1: float = 5.0              # common-gate gain; R1 = A1 Rs at the match (DR-16)
    r1_w: float = 2.85           # res_high_po width of R1, bars in parallel: r1_bars
    r1_bars: int = 2
    m4_fingers: int = 16
    m4_l: float = 0.15
    m4_grid_ua_per_um: float = 110.0   # the densest width of M4's grid (below): at 140 the
                                       # pull-up's OUT (0.93 V) leaves too little |Vds|
    cc2: float = 10e-12          # F, X to g2 (MIM)
    cc4: float = 3e-12           # F, Y to g4 (MIM)
    rb2: float = 10e3            # ohm, M2's gate bias resistor (res_high_po 0.35 um)
    rf: float = 20e3             # ohm, the DC loop's feedback resistor into g4
    r_sense: float = 50e3        # ohm, the DC loop's sense resistor at OUT
    r_shunt: float = 200.0       # ohm, an AC shunt at OUT through c_shunt (0: none); it trims
    c_shunt: float = 10e-12      # the gain without touching gm2, at little noise (3.1)
    pull_up: bool = True         # r_shunt from VDD to OUT instead (no c_shunt): the same AC
                                 # load, and its DC current, (VDD - OUT)/r_shunt, is taken off
                                 # M4's, which then runs at less overdrive (architecture 3.3a)
    ref_m1: str = "beta"         # the reference of each branch (arkrf.lna.reference)
    ref_m2: str = "vr"           # (the block feeds the branch by resistors from VDD:
                                 # arkrf.lna.block.BiasChoices; vr is the nearest model)
    ref_bias: str = "beta"
    bias_ma: float = 1.0         # references, replicas, VC and the DC loop at tt 27 C
    straps: int = 2              # gate straps at both ends of each finger
    vout: float = 0.81           # V, OUT's level (0: the middle of the sizing's window).  The
                                 # p1db bench's probe of attempt 3 at its P1dB level: M4
                                 # leaves saturation at OUT's crest 0.09 V before M3 at its
                                 # trough (tt 27 C), since M4's Vdsat grows with its gate's
                                 # swing, which the window's static Vdsat4 leaves out

    def __post_init__(self):
        for k in ("ref_m1", "ref_m2", "ref_bias"):
            if getattr(self, k) not in reference.KINDS:
                raise ValueError(f"{k} = {getattr(self, k)!r}: not one of "
                                 f"{', '.join(reference.KINDS)}")
        if not 1.0 < self.a1 < 20.0:
            raise ValueError(f"a1 = {self.a1}: a common-gate gain outside 1 to 20")
        if not 0.1 < self.vc < 1.0:
            raise ValueError(f"vc = {self.vc} V: the cascode node outside 0.1 to 1.0 V")
        if self.m2.model != "nfet_01v8" or self.m3.model != "nfet_01v8":
            raise ValueError("m2 and m3 are nfet_01v8 in the block of architecture section 3")


@dataclass(frozen=True)
class Design:
    """The sized core at tt 27 C."""
    ch: Choices
    m1: Fet
    i1: float
    m4: Fet
    r1: Res
    rb2: Res
    rf: Res
    r_sense: Res
    cc2: Mim
    cc4: Mim
    r_shunt: Res | None
    c_shunt: Mim | None
    vout: float
    vy: float
    vgs: dict = field(default_factory=dict)     # gate voltages at tt 27 C: m1, m2, m3, m4

    @property
    def m2(self) -> Fet:
        return self.ch.m2

    @property
    def m3(self) -> Fet:
        return self.ch.m3


def gate_resistance(fet: Fet, straps: int = 2) -> float:
    """Gate resistance of the primitive (ohm).  Each finger: its poly over the diffusion, w/l
    squares, distributed (R/12 strapped at both ends, R/3 at one), in series with the neck of
    gate poly from the diffusion's edge to the strap's poly, (STRAP_PC - licon.8)/l squares
    at each strapped end (the two ends in parallel when both are); fingers in parallel.  The
    strap's own poly and contact are left out: wide, and shared by all fingers."""
    sheet = POLY_SHEET_MOHM / 1000
    r_finger = sheet * fet.w / fet.l
    r_neck = sheet * (STRAP_PC - rule("licon.8")) / 1000 / fet.l
    if straps == 2:
        per = r_finger / 12 + r_neck / 2
    elif straps == 1:
        per = r_finger / 3 + r_neck
    else:
        raise ValueError(f"straps = {straps!r}: 1 (one end) or 2 (both ends)")
    return per / fet.m


def hand_gm4(gm2: float, r1: float, rs: float = 50.0) -> float:
    """The hand condition gm4 R1 = gm2 Rs (architecture section 3)."""
    if not (gm2 > 0 and r1 > 0 and rs > 0):
        raise ValueError(f"gm2 = {gm2}, r1 = {r1}, rs = {rs}: each must be positive")
    return gm2 * rs / r1


def input_conductance(op: Op, r1: float) -> float:
    """M1's input conductance at its source, R1 loading its drain (S)."""
    return (op.gm + op.gmb + op.gds) / (1 + op.gds * r1)


# ---- the network ------------------------------------------------------------------------

@dataclass(frozen=True)
class Parts:
    """Everything the network needs at one point: device data and passive values."""
    point: Point
    m1: Op
    m2: Op
    m3: Op
    m4: Op
    r1: float
    r1_c: float
    rb2: float
    rf: float
    r_sense: float
    cc2: float
    cc4: float
    r_shunt: float          # 0: none
    c_shunt: float
    rg: dict
    bench: Bench = Bench()
    pull_up: bool = False   # r_shunt from OUT to VDD (AC ground), no c_shunt


def _fet(net: Network, name: str, op: Op, d: str, g: str, s: str, b: str, rg: float,
         temp: float) -> None:
    """A transistor by its terminal admittance matrix (device data), its gate resistance in
    series (the models carry none), its drain noise between drain and source."""
    gi = f"{name}_g"
    net.r(g, gi, max(rg, 1e-6), temp, f"{name}.rg")
    net.block([d, gi, s, b], op.g, op.c)
    net.i_noise(f"{name}.id", d, s, op.sid)


def network(pt: Parts, g2_ground: bool = False, cgonly: bool = False) -> Network:
    """The core in its bench; AC ground is node 0 (VDD, VB1, VC and the loop's output are
    quiet).  g2_ground holds M2's gate at AC ground (the plan's first disabled run); cgonly is
    architecture 2.4's disabled run as the noise bench makes it (arkrf.lna.block.cgonly): Cc2
    drives a dummy of M2 (its drain at AC ground) with a copy of Rb2, and g2 is held."""
    b, t = pt.bench, pt.point.temp
    n = Network()
    n.r("src", "0", b.rs)                       # the source, noiseless (architecture 2.4)
    n.c("src", "x", b.c_in)
    n.l("x", "xl", b.l_sh)
    n.r("xl", "0", b.r_sh, t, "bench.l_loss")
    n.c("x", "0", b.c_sh)
    _fet(n, "m1", pt.m1, "y", "0", "x", "0", pt.rg["m1"], t)
    n.r("y", "0", pt.r1, t, "r1")
    n.c("y", "0", pt.r1_c / 2)                  # R1's far end is on VDD: AC ground
    if cgonly:
        n.c("x", "g2d", pt.cc2)
        n.r("g2d", "0", pt.rb2, t, "rb2_dummy")
        _fet(n, "m2_dummy", pt.m2, "0", "g2d", "0", "0", pt.rg["m2"], t)
    else:
        n.c("x", "g2", pt.cc2)
    n.r("g2", "0", pt.rb2, t, "rb2")
    if g2_ground or cgonly:
        n.r("g2", "0", 1e-6)
    _fet(n, "m2", pt.m2, "c", "g2", "0", "0", pt.rg["m2"], t)
    _fet(n, "m3", pt.m3, "out", "0", "c", "0", pt.rg["m3"], t)
    n.c("y", "g4", pt.cc4)
    n.r("g4", "0", pt.rf, t, "rf")
    _fet(n, "m4", pt.m4, "out", "g4", "0", "0", pt.rg["m4"], t)
    n.r("out", "0", pt.r_sense, t, "r_sense")
    if pt.r_shunt and pt.pull_up:
        n.r("out", "0", pt.r_shunt, t, "r_shunt")
    elif pt.r_shunt:
        n.c("out", "sh", pt.c_shunt)
        n.r("sh", "0", pt.r_shunt, t, "r_shunt")
    n.c("out", "ld", b.c_out)
    n.r("ld", "0", b.r_load)                    # the load, noiseless
    return n


@dataclass(frozen=True)
class Figures:
    point: Point
    gain_1g_db: float
    gain_min_db: float
    s11_max_db: float
    s11_1g_db: float
    nf_1g_db: float
    shares: dict            # F - 1 of each source at 1 GHz
    m1_cancel_db: float     # M1's noise at OUT, enabled over g2 at AC ground (dB)
    idd_ma: float
    i1_ma: float
    i2_ma: float
    bias_ma: float
    v_x: float              # peak swings at an input of -10 dBm (V)
    v_y: float
    v_g4: float
    v_out: float
    i2_peak_ma: float
    out_window: tuple       # OUT's least and greatest level that keeps M3 and M4 saturated
    gm4r1_over_gm2rs: float
    parts: Parts | None = None   # the device data and passives these figures came from

    def f_minus_1(self) -> float:
        return sum(self.shares.values())


def _freqs() -> np.ndarray:
    return np.geomspace(BAND[0], BAND[1], 25)


def transfer(net: Network, f: float, rs: float) -> dict:
    """Node voltages per volt of the source's open-circuit voltage."""
    return net.solve(f, {"src": 1.0 / rs})


def figures(pt: Parts, i1: float, i2: float, bias: float, vc: float) -> Figures:
    b = pt.bench
    net = network(pt)
    v0 = transfer(net, F0, b.rs)
    h = abs(v0["ld"])                               # V(load) per volt of Vs
    band = [transfer(net, f, b.rs) for f in _freqs()]
    gains = [20 * math.log10(2 * abs(v["ld"])) for v in band]
    s11 = [20 * math.log10(abs(2 * v["src"] - 1)) for v in band]
    noise = net.noise_at(F0, "ld")
    ref = 4 * K_B * T0 * b.rs * h ** 2
    shares = {k: v / ref for k, v in noise.items()}
    f = 1 + sum(shares.values())
    off = network(pt, g2_ground=True).noise_at(F0, "ld")["m1.id"]
    cancel = 10 * math.log10(noise["m1.id"] / off) if noise["m1.id"] > 0 else -math.inf
    vs = 2 * math.sqrt(2 * b.rs * 10 ** (P_IN_DBM / 10) * 1e-3)  # open-circuit peak
    win = (vc + pt.m3.vdsat, pt.point.vdd - pt.m4.vdsat)
    return Figures(
        point=pt.point, gain_1g_db=20 * math.log10(2 * h), gain_min_db=min(gains),
        s11_max_db=max(s11), s11_1g_db=20 * math.log10(abs(2 * v0["src"] - 1)),
        nf_1g_db=10 * math.log10(f), shares=shares, m1_cancel_db=cancel,
        idd_ma=(i1 + i2 + bias) * 1e3, i1_ma=i1 * 1e3, i2_ma=i2 * 1e3, bias_ma=bias * 1e3,
        v_x=vs * abs(v0["x"]), v_y=vs * abs(v0["y"]), v_g4=vs * abs(v0["g4"]),
        v_out=vs * abs(v0["out"]), i2_peak_ma=vs * abs(v0["m2_g"]) * pt.m2.gm * 1e3,
        out_window=win,
        gm4r1_over_gm2rs=pt.m4.gm * pt.r1 / (pt.m2.gm * b.rs), parts=pt)


# ---- sizing at tt 27 C ------------------------------------------------------------------

@dataclass(frozen=True)
class CancelFigures:
    """The noise bench's cancellation figures at 1 GHz, from the network (a second
    computation beside the benches'; arkrf.measure.noise defines each)."""
    nf_db: float
    nf_nocancel_db: float
    nf_cgonly_db: float
    cancel_k: float
    cancel_db: float


def cancellation(pt: Parts) -> CancelFigures:
    b = pt.bench
    runs = []
    for cg in (False, True):
        net = network(pt, cgonly=cg)
        h2 = abs(transfer(net, F0, b.rs)["ld"]) ** 2
        runs.append((net.noise_at(F0, "ld"), h2))
    (en, h_en), (dis, h_dis) = runs
    ref = 4 * K_B * T0 * b.rs
    f_en = 1 + sum(en.values()) / h_en / ref
    f_nc = 1 + (sum(en.values()) - en["m1.id"] + dis["m1.id"]) / h_en / ref
    f_cg = 1 + sum(dis.values()) / h_dis / ref
    return CancelFigures(10 * math.log10(f_en), 10 * math.log10(f_nc), 10 * math.log10(f_cg),
                         T0 * (f_nc - f_en), 10 * math.log10(en["m1.id"] / dis["m1.id"]))


def _snap(um: float) -> float:
    g = GRID_NM / 1000
    return round(round(um / g) * g, 3)


def _res_length(target: float, w: float, bars: int, pt: Point, rundir: Path) -> Res:
    """The length of `bars` parallel res_high_po bars of width w that gives `target` ohm at
    pt: R is linear in l (head plus body), so two lengths fix it."""
    l1, l2 = 5.0, 20.0
    d = measure(Requests(res=[Res(w, l1, bars), Res(w, l2, bars)]), pt, rundir)
    r1, r2 = d.res[0].r, d.res[1].r
    l = l1 + (target - r1) * (l2 - l1) / (r2 - r1)
    if not l > 0.5:
        raise ValueError(f"R = {target:.4g} ohm from {bars} bars of res_high_po w = {w} um "
                         f"needs l = {l:.3g} um: below 0.5 um (use fewer bars or a narrower one)")
    return Res(w, _snap(l), bars)


def _mim_side(target: float, pt: Point, rundir: Path) -> Mim:
    """A square cap_mim_m3_1 of `target` farad: sqrt(C) is linear in the side."""
    s1, s2 = 10.0, 40.0
    d = measure(Requests(mims=[Mim(s1, s1), Mim(s2, s2)]), pt, rundir)
    q1, q2 = math.sqrt(d.mims[0].c), math.sqrt(d.mims[1].c)
    s = s1 + (math.sqrt(target) - q1) * (s2 - s1) / (q2 - q1)
    return Mim(_snap(s), _snap(s))


def _parts(d: Design, data: Data, pt: Point, bench: Bench = Bench()) -> Parts:
    m1, m2, m3, m4 = data.fets[:4]
    r1, rb2, rf, rsen = data.res[:4]
    cc2, cc4 = data.mims[:2]
    rsh = data.res[4].r if d.r_shunt else 0.0
    csh = data.mims[2].c if d.c_shunt else 0.0
    rg = {k: gate_resistance(f, d.ch.straps) for k, f in
          (("m1", d.m1), ("m2", d.m2), ("m3", d.m3), ("m4", d.m4))}
    return Parts(pt, m1, m2, m3, m4, r1.r, r1.c, rb2.r, rf.r, rsen.r, cc2.c, cc4.c, rsh, csh,
                 rg, bench, d.ch.pull_up)


def m4_current(i2: float, vout: float, r_pull: float | None, vdd: float = VDD) -> float:
    """M4's drain current: the branch's, less what a pull-up from VDD to OUT carries."""
    i4 = i2 - ((vdd - vout) / r_pull if r_pull else 0.0)
    if not i4 > 0:
        raise ValueError(f"r_shunt = {r_pull:.4g} ohm from VDD carries {(vdd - vout) / r_pull:.4g}"
                         f" A at OUT = {vout} V: more than the branch's {i2:.4g} A, so M4 "
                         "would carry none")
    return i4


def requests(d: Design, i1: float, i2: float, vy: float, m4: Fet | None = None,
             r_pull: float | None = None) -> Requests:
    """The core's devices at their currents; r_pull, the pull-up's value at the point (ohm),
    is what a pull_up design's M4 current is worked from."""
    ch = d.ch
    if ch.pull_up and not r_pull:
        raise ValueError("pull_up: the pull-up's value at the point (r_pull) is needed for "
                         "M4's current")
    i4 = m4_current(i2, d.vout, r_pull if ch.pull_up else None)
    return Requests(
        fets=[(d.m1, FetBias(i1, vy)), (d.m2, FetBias(i2, ch.vc)),
              (d.m3, FetBias(i2, d.vout - ch.vc, ch.vc)),
              (m4 or d.m4, FetBias(i4, VDD - d.vout))],
        res=[d.r1, d.rb2, d.rf, d.r_sense] + ([d.r_shunt] if d.r_shunt else []),
        mims=[d.cc2, d.cc4] + ([d.c_shunt] if d.c_shunt else []))


def size(ch: Choices = Choices(), build: Path = BUILD) -> tuple[Design, Parts]:
    """Size the core at tt 27 C.  Returns the design and its parts there."""
    pt = corners.typical()
    build = Path(build)
    rs = Bench().rs
    r1_target = ch.a1 * rs
    r1 = _res_length(r1_target, ch.r1_w, ch.r1_bars, pt, build / "r1")
    rb2 = _res_length(ch.rb2, 0.35, 1, pt, build / "rb2")
    rf = _res_length(ch.rf, 0.35, 1, pt, build / "rf")
    rsen = _res_length(ch.r_sense, 0.35, 1, pt, build / "rsense")
    cc2 = _mim_side(ch.cc2, pt, build / "cc2")
    cc4 = _mim_side(ch.cc4, pt, build / "cc4")
    rsh = _res_length(ch.r_shunt, 2.85, 2, pt, build / "rshunt") if ch.r_shunt else None
    csh = (_mim_side(ch.c_shunt, pt, build / "cshunt") if ch.r_shunt and not ch.pull_up
           else None)
    r1_val = r1_target
    # M1: at its density, the current whose input conductance is 1/Rs; fingers whole
    i1 = 1.0 / rs / 8.0
    m1 = None
    for it in range(4):
        w_um = i1 / (ch.m1_ua_per_um * 1e-6)
        m1 = Fet("nfet_01v8", ch.m1_w, 0.15, max(1, round(w_um / ch.m1_w)))
        vy = pt.vdd - i1 * r1_val
        op = measure(Requests(fets=[(m1, FetBias(i1, vy))]), pt, build / f"m1_{it}").fets[0]
        i1 *= (1 / rs) / input_conductance(op, r1_val)
    # with the fingers fixed, the current alone (gm nearly in proportion at this density)
    for it in range(3):
        vy = pt.vdd - i1 * r1_val
        op = measure(Requests(fets=[(m1, FetBias(i1, vy))]), pt, build / f"m1_f{it}").fets[0]
        i1 *= (1 / rs) / input_conductance(op, r1_val)
    vy = pt.vdd - i1 * r1_val
    # M4: a grid of finger widths at its current, from m4_grid_ua_per_um (140 uA/um is about
    # all a pfet carries with its gate near VSS) to 4.5 times wider; OUT first at mid-rail
    vout = 0.9
    r_pull = (measure(Requests(res=[rsh]), pt, build / "rpull").res[0].r if ch.pull_up
              else None)
    w_lo = m4_current(ch.i2, vout, r_pull) / (ch.m4_grid_ua_per_um * 1e-6) / ch.m4_fingers
    ws = np.geomspace(w_lo, 4.5 * w_lo, 9)
    d = Design(ch, m1, i1, Fet("pfet_01v8", _snap(ws[4]), ch.m4_l, ch.m4_fingers), r1, rb2,
               rf, rsen, cc2, cc4, rsh, csh, vout, vy)
    for rnd in range(2):
        grid = [Fet("pfet_01v8", _snap(w), ch.m4_l, ch.m4_fingers) for w in ws]
        req = Requests(fets=[(f, FetBias(m4_current(ch.i2, vout, r_pull), pt.vdd - vout))
                             for f in grid])
        ops4 = measure(req, pt, build / f"m4grid_{rnd}").fets
        base = measure(requests(d, i1, ch.i2, vy, r_pull=r_pull), pt, build / f"core_{rnd}")
        parts = _parts(d, base, pt)
        w4 = _cancel_width(parts, grid, ops4)
        m4 = Fet("pfet_01v8", _snap(w4), ch.m4_l, ch.m4_fingers)
        d = replace(d, m4=m4)
        data = measure(requests(d, i1, ch.i2, vy, r_pull=r_pull), pt,
                       build / f"final_{rnd}")
        m3op, m4op = data.fets[2], data.fets[3]
        # OUT in the middle of what M3 (over the cascode node) and M4 leave, or the loop's
        # target where the designer has chosen it (ch.vout)
        vout = ch.vout or round(((ch.vc + m3op.vdsat) + (pt.vdd - m4op.vdsat)) / 2, 3)
        d = replace(d, vout=vout)
    data = measure(requests(d, i1, ch.i2, vy, r_pull=r_pull), pt, build / "final")
    parts = _parts(d, data, pt)
    vgs = {"m1": data.fets[0].vgs, "m2": data.fets[1].vgs, "m3": data.fets[2].vgs,
           "m4": data.fets[3].vgs}
    return replace(d, vgs=vgs), parts


def _interp_op(grid: list[Fet], ops: list[Op], w: float) -> Op:
    """M4's data at finger width w, between the grid's widths (linear in log w; the noise
    in log of itself)."""
    x = np.log([f.w for f in grid])
    lw = math.log(w)

    def lin(vals):
        return float(np.interp(lw, x, vals))
    o = ops[0]
    mat = {}
    for k in ("g", "c"):
        mat[k] = tuple(tuple(lin([getattr(op, k)[i][j] for op in ops]) for j in range(4))
                       for i in range(4))
    sid = float(np.exp(lin(np.log([op.sid for op in ops]))))
    return Op(Fet(o.fet.model, w, o.fet.l, o.fet.m), o.bias, o.point,
              lin([op.vgs for op in ops]), lin([op.vth for op in ops]),
              lin([op.vdsat for op in ops]), lin([op.gm_int for op in ops]), sid,
              mat["g"], mat["c"])


def _cancel_width(parts: Parts, grid: list[Fet], ops: list[Op]) -> float:
    """M4's finger width at which M1's noise reaches OUT least at 1 GHz (golden section in
    log w over the grid)."""
    def residual(w):
        pt = replace(parts, m4=_interp_op(grid, ops, w),
                     rg={**parts.rg, "m4": gate_resistance(Fet(grid[0].model, w, grid[0].l,
                                                               grid[0].m))})
        return network(pt).noise_at(F0, "ld")["m1.id"]
    g = (math.sqrt(5) - 1) / 2
    a, b = math.log(grid[0].w), math.log(grid[-1].w)
    c, d = b - g * (b - a), a + g * (b - a)
    rc, rd = residual(math.exp(c)), residual(math.exp(d))
    for _ in range(40):
        if rc < rd:
            b, d, rd = d, c, rc
            c = b - g * (b - a)
            rc = residual(math.exp(c))
        else:
            a, c, rc = c, d, rd
            d = a + g * (b - a)
            rd = residual(math.exp(d))
    w = math.exp((a + b) / 2)
    if not (grid[0].w * 1.01 < w < grid[-1].w * 0.99):
        raise ValueError(f"M4: the least residual lies at the grid's edge (w = {w:.3g} um per "
                         f"finger, grid {grid[0].w} to {grid[-1].w} um): change m4_fingers")
    return w


# ---- the 15 points -----------------------------------------------------------------------

def rises(build: Path = BUILD, jobs: int = 1) -> dict[Point, reference.Currents]:
    pts = corners.points()
    if jobs > 1:
        from concurrent.futures import ProcessPoolExecutor
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            res = list(pool.map(reference.simulate, pts, [build / "ref" / p.key for p in pts]))
    else:
        res = [reference.simulate(p, build / "ref" / p.key) for p in pts]
    return dict(zip(pts, res))


def predict(d: Design, refs: dict, build: Path = BUILD, jobs: int = 1) -> dict[Point, Figures]:
    """First-order IDD, gain and NF at every point: each branch's current times its
    reference's rise over tt 27 C; OUT and the cascode node held where the DC loop and VC
    hold them; devices, resistors and capacitors at the point's models and temperature."""
    typ = refs[corners.typical()]
    ch = d.ch
    plan = {}
    for p, cur in refs.items():
        k1 = cur.of(ch.ref_m1) / typ.of(ch.ref_m1)
        k2 = cur.of(ch.ref_m2) / typ.of(ch.ref_m2)
        kb = cur.of(ch.ref_bias) / typ.of(ch.ref_bias)
        plan[p] = At(d.i1 * k1, ch.i2 * k2, ch.bias_ma * 1e-3 * kb, d.vout, ch.vc)
    return predict_at(d, plan, build, jobs)


@dataclass(frozen=True)
class At:
    """The core's currents (A) and levels (V) at one point: M1's, the branch's (M2's), the
    bias's; OUT and the cascode node."""
    i1: float
    i2: float
    ib: float
    vout: float
    vc: float


def predict_at(d: Design, plan: dict[Point, At], build: Path = BUILD,
               jobs: int = 1) -> dict[Point, Figures]:
    """The figures at each point from the currents and levels given there (predict's from
    the references' rises; or a drawn block's own operating point, for a bias the
    references do not model)."""
    ch = d.ch
    # R1 at each point first, for Y's level (M1's Vds)
    rdata = measure_points({p: Requests(res=[d.r1] + ([d.r_shunt] if ch.pull_up else []))
                            for p in plan}, build / "r1pts", jobs)
    reqs, dd = {}, {}
    for p, a in plan.items():
        dd[p] = replace(d, vout=a.vout, ch=replace(ch, vc=a.vc))
        vy = p.vdd - a.i1 * rdata[p].res[0].r
        reqs[p] = requests(dd[p], a.i1, a.i2, vy,
                           r_pull=rdata[p].res[1].r if ch.pull_up else None)
    data = measure_points(reqs, build / "points", jobs)
    return {p: figures(_parts(dd[p], data[p], p), a.i1, a.i2, a.ib, a.vc)
            for p, a in plan.items()}


def budget_back(figs: dict[Point, Figures], limit_ma: float = 25.0) -> dict:
    """The current budget worked back from the idd row at the most-current point: the
    typical currents scaled by that point's rise of each branch."""
    worst = max(figs.values(), key=lambda f: f.idd_ma)
    typ = figs[corners.typical()]
    scale = limit_ma / worst.idd_ma
    return {"point": worst.point, "idd_ma": worst.idd_ma, "scale": scale,
            "typ_allowed_ma": typ.idd_ma * scale,
            "rise": {"m1": worst.i1_ma / typ.i1_ma, "branch": worst.i2_ma / typ.i2_ma,
                     "bias": worst.bias_ma / typ.bias_ma}}


# ---- printing ----------------------------------------------------------------------------

SHARE_LINES = (  # architecture 3.4's noise budget lines, and the sources each holds
    ("m2", ("m2.id",)),
    ("r1", ("r1",)),
    ("m4", ("m4.id",)),
    ("m1_residual", ("m1.id",)),
    ("out_loop_bias", ("r_sense", "r_shunt", "m3.id", "rf", "rb2")),
    ("gate_r_losses", ("m1.rg", "m2.rg", "m3.rg", "m4.rg", "bench.l_loss")),
)


def lines(f: Figures) -> dict[str, float]:
    out = {}
    for name, keys in SHARE_LINES:
        out[name] = sum(f.shares.get(k, 0.0) for k in keys)
    left = set(f.shares) - {k for _, ks in SHARE_LINES for k in ks}
    if left:
        raise ValueError(f"noise sources with no budget line: {sorted(left)}")
    return out


def hand_lines(pt: Parts, a1: float) -> dict[str, float]:
    """The hand relations of architecture 3.1/3.4, from the same device data: M2's gate
    divider k2 = Cc2/(Cc2 + Cgs + Cgb + 2 Cgd) (the cascode holds M2's Miller gain near 1),
    signal current gm2 k2 per volt of the source's open-circuit voltage."""
    rs, b = pt.bench.rs, pt.bench
    k2 = pt.cc2 / (pt.cc2 + pt.m2.cgs + pt.m2.cgb + 2 * pt.m2.cgd)
    gsig = pt.m2.gm * k2
    w0 = 2 * math.pi * F0
    r_par = (w0 * b.l_sh) ** 2 / b.r_sh          # the inductor's loss as a shunt at X
    return {"m2": pt.m2.gamma * pt.m2.gm / (gsig ** 2 * rs), "r1": 1 / a1,
            "m4": pt.m4.gamma * pt.m4.gm / (gsig ** 2 * rs),
            "out_loop_bias": (1 / pt.r_sense + (1 / pt.r_shunt if pt.r_shunt else 0))
            / (gsig ** 2 * rs),
            "gate_r_losses": (pt.rg["m2"] * pt.m2.gm ** 2 + pt.rg["m4"] * pt.m4.gm ** 2)
            / (gsig ** 2 * rs) + rs / r_par}


def gap_factors(pt: Parts) -> dict[str, float]:
    """Why the exact gm4 differs from gm2 Rs / R1, at 1 GHz: M2's and M4's gate dividers, the
    share of M2's drain current that the cascode passes to a shorted OUT, and the ratio of
    M1's noise voltages at Y and X against R1/Rs.  Their product is the exact gm4 over the
    hand one, to the extent that the two paths add at OUT alone."""
    net = network(pt)
    v = transfer(net, F0, pt.bench.rs)
    k2 = abs(v["m2_g"] / v["x"])
    k4 = abs(v["m4_g"] / v["y"])
    vn = net.solve(F0, {"y": -1.0, "x": 1.0})          # M1's noise current, drain to source
    ratio = abs(vn["y"] / vn["x"]) / (pt.r1 / pt.bench.rs)
    short = network(pt)
    short.r("out", "0", 1e-6)
    vc = short.solve(F0, {"c": -1.0})                  # M2's drain current out of node c
    casc = abs(vc["out"] / 1e-6)
    return {"k2": k2, "k4": k4, "cascode": casc, "noise_ratio": ratio,
            "product": k2 * casc / (k4 * ratio)}


def report(d: Design, parts: Parts, figs: dict[Point, Figures], log=print) -> None:
    ch = d.ch
    typ = figs[corners.typical()]
    gm4_hand = hand_gm4(parts.m2.gm, parts.r1, parts.bench.rs)
    log(f"m1_fingers = {d.m1.m}")
    log(f"m1_i_ma = {d.i1 * 1e3:.4g}")
    log(f"m1_gin_ms = {input_conductance(parts.m1, parts.r1) * 1e3:.4g}")
    log(f"r1_ohm = {parts.r1:.4g}")
    log(f"r1_l_um = {d.r1.l:g}")
    log(f"a1 = {input_conductance(parts.m1, parts.r1) * parts.r1:.4g}")
    log(f"m2_gm_ms = {parts.m2.gm * 1e3:.4g}")
    log(f"m2_gamma = {parts.m2.gamma:.4g}")
    log(f"m4_w_um = {d.m4.w:g}")
    log(f"m4_fingers = {d.m4.m}")
    log(f"m4_gm_ms = {parts.m4.gm * 1e3:.4g}")
    log(f"m4_gm_hand_ms = {gm4_hand * 1e3:.4g}")
    log(f"m4_gm_exact_over_hand = {parts.m4.gm / gm4_hand:.4g}")
    log(f"m4_vsg_v = {parts.m4.vgs:.4g}")
    log(f"vout_v = {d.vout:g}")
    log(f"vy_v = {d.vy:.4g}")
    for name, v in lines(typ).items():
        log(f"fm1_{name} = {v:.4g}")
    for name, v in hand_lines(parts, ch.a1).items():
        log(f"fm1_hand_{name} = {v:.4g}")
    log(f"m1_cancel_db = {typ.m1_cancel_db:.4g}")
    log(f"swing_x_v = {typ.v_x:.4g}")
    log(f"swing_y_v = {typ.v_y:.4g}")
    log(f"swing_g4_v = {typ.v_g4:.4g}")
    log(f"swing_out_v = {typ.v_out:.4g}")
    log(f"out_window_lo_v = {typ.out_window[0]:.4g}")
    log(f"out_window_hi_v = {typ.out_window[1]:.4g}")
    log(f"i2_peak_ma = {typ.i2_peak_ma:.4g}")
    for p, f in figs.items():
        log(f"{p.key}: idd_ma = {f.idd_ma:.4g} gain_1g_db = {f.gain_1g_db:.4g} "
            f"gain_min_db = {f.gain_min_db:.4g} s11_max_db = {f.s11_max_db:.4g} "
            f"nf_1g_db = {f.nf_1g_db:.4g}")
    bb = budget_back(figs)
    log(f"idd_max_ma = {bb['idd_ma']:.4g} ({bb['point'].key})")
    log(f"idd_typ_allowed_ma = {bb['typ_allowed_ma']:.4g}")


# ---- the study document -------------------------------------------------------------------

BUDGET = {"m2": 0.30, "r1": 0.22, "m4": 0.08, "m1_residual": 0.03, "out_loop_bias": 0.04,
          "gate_r_losses": 0.03}                 # architecture 3.4
NOISE_POINTS = ("tt_27", "ss_rl_85", "ff_rl_85", "ss_rh_85")
SWEEP_FINGERS = (100, 150, 200, 250, 300)        # M2 of 350 to 1050 um, 3.5 um fingers


def sweep(ch: Choices, build: Path = BUILD) -> list[tuple]:
    """Input match against noise by M2's width at the same branch current, M1, R1 and the
    rest held, M4 re-sized each time to the exact condition."""
    out = []
    for n in SWEEP_FINGERS:
        c = replace(ch, m2=replace(ch.m2, m=n))
        try:
            d, parts = size(c, build / f"sweep_{n}")
        except ValueError as e:
            # a width whose condition no M4 can meet is a row of the table, with its reason
            out.append((c, None, str(e)))
            continue
        out.append((d, parts, figures(parts, d.i1, c.i2, c.bias_ma * 1e-3, c.vc)))
    return out


def _commit(paths: tuple[str, ...] = ("arkrf", "signoff/lna.limits.toml"),
            what: str = "under arkrf/ or to the limits") -> str:
    """The commit a study's figures come from, and whether `paths` (what the figures follow
    from: by default the code and the locked table, not signoff/pending) hold changes."""
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                             capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", *paths], cwd=ROOT, check=True,
                               capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise RuntimeError(f"cannot name the commit the figures come from: {e}") from None
    if not rev:
        raise RuntimeError("git rev-parse gave no commit")
    return rev + (f" with uncommitted changes {what}" if dirty else "")


def doc(d: Design, parts: Parts, figs: dict, refs: dict, sw: list, commit: str) -> str:
    ch = d.ch
    pts = {p.key: f.parts for p, f in figs.items()}
    by = {p.key: f for p, f in figs.items()}
    typ = by["tt_27"]
    gm4_hand = hand_gm4(parts.m2.gm, parts.r1, parts.bench.rs)
    hand = hand_lines(parts, ch.a1)
    gf = gap_factors(parts)
    bb = budget_back(figs)
    t = refs[corners.typical()]
    run = f"`python3 -m arkrf.lna.sizing --doc` at commit {commit}"
    w = []
    w += ["# Cancellation sizing of the LNA, and its budgets", "",
          f"Generated by `python3 -m arkrf.lna.sizing --doc` (arkrf/lna/sizing.py); do not edit. "
          f"Every figure below is from that run, {run}, on the kit's ngspice models: device "
          "data from operating points, then the core's nodal network in its bench "
          "(architecture sections 2.4 and 3). At the 15 points the currents and levels are the "
          "drawn block's own (one operating point of arkrf.lna.block at each); no bench "
          "figure is here: the benches' are in docs/studies/bias.md, noise.md and p1db.md.", "",
          "## The block and what was chosen", "",
          "M1 common gate (source X = IN, load R1); M2 common source from X through Cc2 with "
          "its cascode M3; M4, a pfet from VDD, gate from Y through Cc4, whose drain current "
          "meets the cascode's at OUT; the DC loop sets M4's gate through Rf and senses OUT "
          "through r_sense; " + ("a pull-up from VDD to OUT (r_shunt) trims the gain without "
          "touching gm2 and carries part of the branch's current, so M4 carries the rest"
          if ch.pull_up else "an AC shunt (r_shunt through c_shunt) at OUT trims the gain "
          "without touching gm2") + ".", "",
          "| choice | value |", "|---|---|",
          f"| M2 | {ch.m2.m} x {ch.m2.w} um, l = {ch.m2.l} um ({ch.m2.width:g} um) |",
          f"| M3 | {ch.m3.m} x {ch.m3.w} um, l = {ch.m3.l} um |",
          f"| branch current (M2, M3, M4) | {ch.i2 * 1e3:g} mA |",
          f"| cascode node | {ch.vc} V |",
          f"| M1 density, finger | {ch.m1_ua_per_um:g} uA/um, {ch.m1_w} um |",
          f"| A1 (R1 = A1 Rs) | {ch.a1:g} |",
          (f"| Cc2, Cc4 | {ch.cc2 * 1e12:g}, {ch.cc4 * 1e12:g} pF (cap_mim_m3_1) |"
           if ch.pull_up else
           f"| Cc2, Cc4, c_shunt | {ch.cc2 * 1e12:g}, {ch.cc4 * 1e12:g}, "
           f"{ch.c_shunt * 1e12:g} pF (cap_mim_m3_1) |"),
          f"| Rb2, Rf, r_sense, r_shunt | {ch.rb2 / 1e3:g} k, {ch.rf / 1e3:g} k, "
          f"{ch.r_sense / 1e3:g} k, {ch.r_shunt:g} ohm (res_high_po"
          + (", from VDD to OUT" if ch.pull_up else "") + ") |",
          f"| references | M1: {ch.ref_m1}, branch: {ch.ref_m2}, bias ({ch.bias_ma:g} mA at tt "
          f"27 C): {ch.ref_bias} (arkrf/lna/reference.py) |", "",
          "## What was solved, at tt 27 C", "",
          "| quantity | value | how |", "|---|---|---|",
          f"| M1 | {d.m1.m} x {d.m1.w} um at {d.i1 * 1e3:.3f} mA | (gm1 + gmb1 + gds1)/(1 + gds1 "
          f"R1) = {input_conductance(parts.m1, parts.r1) * 1e3:.2f} mS against 1/Rs = 20 mS |",
          f"| R1 | {parts.r1:.1f} ohm: {d.r1.n} bars of res_high_po {d.r1.w} x {d.r1.l} um | "
          f"A1 Rs, length from the model (R linear in l) |",
          f"| Y's level | {d.vy:.3f} V | VDD - I1 R1 |",
          f"| M4 | {d.m4.m} x {d.m4.w} um, l = {d.m4.l} um, Vsg {parts.m4.vgs:.3f} V at "
          f"{parts.m4.bias.id * 1e3:.2f} mA | M1's noise at the load least at 1 GHz (the exact "
          "condition)" + (", at the branch's current less the pull-up's" if ch.pull_up else "")
          + " |",
          (f"| OUT's level | {d.vout} V | chosen (the loop's target); the window Vc + Vdsat3 = "
           f"{typ.out_window[0]:.3f} V to VDD - Vdsat4 = {typ.out_window[1]:.3f} V |"
           if ch.vout else
           f"| OUT's level | {d.vout} V | middle of Vc + Vdsat3 = {typ.out_window[0]:.3f} V "
           f"and VDD - Vdsat4 = {typ.out_window[1]:.3f} V |"),
          f"| Cc2, Cc4 | {d.cc2.w} um square, {d.cc4.w} um square | {parts.cc2 * 1e12:.2f}, "
          f"{parts.cc4 * 1e12:.2f} pF from the model |", "",
          "Device data at tt 27 C (arkrf/lna/devices.py: each device at its operating point, "
          "its terminal admittances at 1 MHz and 1 GHz, which hold the kit's source and drain "
          "diffusion resistance; BSIM4's own gm, at the internal nodes, beside them; gamma = "
          "S_id/(4 k T gm) from `.noise` at 1 GHz with every noise source of the model):", "",
          "| device | Id (mA) | gm (mS) | BSIM4 gm (mS) | gmb (mS) | gds (mS) | Cgs (fF) | "
          "Cgd (fF) | Vdsat (V) | gamma |", "|---|---|---|---|---|---|---|---|---|---|"]
    for name, op in (("M1", parts.m1), ("M2", parts.m2), ("M3", parts.m3), ("M4", parts.m4)):
        w.append(f"| {name} | {op.bias.id * 1e3:.3f} | {op.gm * 1e3:.2f} | "
                 f"{op.gm_int * 1e3:.2f} | {op.gmb * 1e3:.2f} | {op.gds * 1e3:.3f} | "
                 f"{op.cgs * 1e15:.0f} | {op.cgd * 1e15:.1f} | {op.vdsat:.3f} | "
                 f"{op.gamma:.2f} |")
    w += ["", "## The cancellation condition", "",
          f"Hand: gm4 R1 = gm2 Rs gives gm4 = {parts.m2.gm * 1e3:.1f} mS x 50 / "
          f"{parts.r1:.1f} ohm = {gm4_hand * 1e3:.2f} mS. Exact, from the network with body "
          f"effect, output conductance, the diffusion resistance, every capacitance, the "
          f"coupling dividers and the input match: gm4 = {parts.m4.gm * 1e3:.2f} mS, {parts.m4.gm / gm4_hand:.3f} of the hand "
          f"value. At 1 GHz the network gives the parts of that gap: M2's gate sees "
          f"{gf['k2']:.3f} of X and M4's gate {gf['k4']:.3f} of Y (the coupling dividers), the "
          f"cascode passes {gf['cascode']:.3f} of M2's drain current to a shorted OUT (gds2 "
          f"and the cascode node's capacitance take the rest), and M1's noise voltages at Y "
          f"and X stand in {gf['noise_ratio']:.3f} times R1/Rs; k2 x cascode / (k4 x ratio) = "
          f"{gf['product']:.3f}.", "",
          f"At that gm4, M1's noise at the load is {typ.m1_cancel_db:.1f} dB against its level "
          "with M2's gate at AC ground; tests/test_sizing.py asks at least 20 dB below in the "
          "network and in a second simulation of the sized core in ngspice"
          + ("." if typ.m1_cancel_db <= -20 else
             ", which this sizing misses (a listed miss in signoff/pending).") , "",
          "## Noise budget: F - 1 at 1 GHz by source", "",
          "Each line from the network (every noise source of the models at the point's "
          "temperature, each transistor's S_id with all its model's parts at 1 GHz, flicker "
          "too; source and load noiseless, F referred to 290 K as architecture 2.4 "
          "writes it), beside architecture 3.4's line. The hand column is the relation of 3.1 "
          "at tt 27 C with the same device data and M2's divider.", "",
          "| line | budget | hand, tt 27 | " + " | ".join(NOISE_POINTS) + " |",
          "|---|---|---|" + "---|" * len(NOISE_POINTS)]
    lp = {k: lines(by[k]) for k in NOISE_POINTS}
    for name in lp["tt_27"]:
        bud = BUDGET.get(name)
        hv = hand.get(name)
        w.append(f"| {name} | {'<= %.2f' % bud if bud else '-'} | "
                 f"{'%.3f' % hv if hv is not None else '-'} | " +
                 " | ".join(f"{lp[k][name]:.3f}" for k in NOISE_POINTS) + " |")
    w.append("| total F - 1 | <= 0.70 at tt 27 | | " +
             " | ".join(f"{by[k].f_minus_1():.3f}" for k in NOISE_POINTS) + " |")
    w.append("| NF (dB) | <= 3.0 at the hot points | | " +
             " | ".join(f"{by[k].nf_1g_db:.2f}" for k in NOISE_POINTS) + " |")
    w += ["", "gamma = S_id/(4 k T gm) of each device at those points, as the models give it "
          "(the lines above scale with it):", "",
          "| device | " + " | ".join(NOISE_POINTS) + " |", "|---|" + "---|" * len(NOISE_POINTS)]
    for name in ("m1", "m2", "m3", "m4"):
        w.append(f"| {name.upper()} | " + " | ".join(
            f"{getattr(pts[k], name).gamma:.2f}" for k in NOISE_POINTS) + " |")
    for name in ("m1", "m2", "m3", "m4"):
        t0 = getattr(pts["tt_27"], name)
        for k in NOISE_POINTS[1:]:
            op = getattr(pts[k], name)
            if op.gamma > 1.5 * t0.gamma:
                dgm = abs(op.gm / t0.gm - 1) * 100
                w += ["", f"{name.upper()}'s gamma at {k} is {op.gamma / t0.gamma:.1f} times its "
                      f"value at tt 27 C at a gm within {dgm:.0f} % of it: the models' drain "
                      "noise S_id itself rises there, and the line with it."]
    w += ["", "Lines that the budget holds and this sizing does not are figures to close, not "
          "changed limits: see 'Open' below.", "",
          "## Swings at an input of -10 dBm (the p1db row's level), peak", "",
          "| point | X (V) | Y (V) | M4's gate (V) | OUT (V) | M2's drain current (mA) | "
          "branch current (mA) | peak over bias | OUT's window (V) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for k in ("tt_27", "ss_rl_85", "ff_rl_85", "ss_rh_85", "ff_rh_m40"):
        f = by[k]
        w.append(f"| {k} | {f.v_x:.3f} | {f.v_y:.3f} | {f.v_g4:.3f} | {f.v_out:.3f} | "
                 f"{f.i2_peak_ma:.2f} | {f.i2_ma:.2f} | {f.i2_peak_ma / f.i2_ma:.2f} | "
                 f"{f.out_window[0]:.2f} to {f.out_window[1]:.2f} |")
    over = {p.key: f.i2_peak_ma / f.i2_ma for p, f in figs.items()}
    w += ["", f"M2's drain current is the linear model's peak, gm2 times its gate's swing: over "
          f"the 15 points it is {min(over.values()):.2f} to {max(over.values()):.2f} times the "
          "branch's bias (worst at " + max(over, key=over.get) + "). Above 1 the class-A "
          "branch, which M4 shares, would cut off on the negative swing before -10 dBm."]
    w += ["", f"OUT's window is Vc + Vdsat3 to VDD - Vdsat4 (BSIM's Vdsat at the operating "
          f"point); OUT sits at {d.vout} V, so it has "
          f"{min(d.vout - typ.out_window[0], typ.out_window[1] - d.vout):.3f} V each way at tt "
          f"27 C against a {typ.v_out:.3f} V peak at -10 dBm. A device leaves saturation "
          "gradually, so this is where compression starts, not a P1dB; the p1db bench "
          "decides the row.", "",
          "## Branch currents and the 15 points", "",
          "Each branch's current, OUT's level and the cascode node's are the drawn block's own "
          "at each point, from one operating point of it (arkrf.lna.p1db_study.block_plan: "
          "its bias as drawn, the beta reference's units and the resistor feeds; DR-14, "
          "DR-15); beside them the two references simulated alone (arkrf/lna/reference.py): "
          "beta, a constant-gm beta multiplier on res_high_po; vr, a res_high_po resistor from "
          "VDD into a diode-connected nfet. IDD is M1, the branch and the rest of the block.",
          "",
          "| point | beta (uA) | vr (uA) | M1 (mA) | branch (mA) | bias (mA) | IDD (mA) | "
          "gain 1 GHz (dB) | gain band min (dB) | S11 max (dB) | NF 1 GHz (dB) |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for p, f in figs.items():
        r = refs[p]
        w.append(f"| {p.key} | {r.beta_ua:.1f} | {r.vr_ua:.1f} | {f.i1_ma:.2f} | "
                 f"{f.i2_ma:.2f} | {f.bias_ma:.2f} | {f.idd_ma:.2f} | {f.gain_1g_db:.2f} | "
                 f"{f.gain_min_db:.2f} | {f.s11_max_db:.2f} | {f.nf_1g_db:.2f} |")
    gains1 = [f.gain_1g_db for f in figs.values()]
    gmins = [f.gain_min_db for f in figs.values()]
    nfs = {p.key: f.nf_1g_db for p, f in figs.items()}
    worst_nf = max(nfs, key=nfs.get)
    w += ["", f"Spread: highest 1 GHz gain {max(gains1):.2f} dB less lowest band minimum "
          f"{min(gmins):.2f} dB = {max(gains1) - min(gmins):.2f} dB, against the plan's 1.3 dB "
          f"(architecture 3.4). Worst NF {nfs[worst_nf]:.2f} dB at {worst_nf}.", "",
          "## The current budget, worked back from 25 mA", "",
          f"The most-current point is {bb['point'].key} at {bb['idd_ma']:.2f} mA: M1 rises "
          f"{bb['rise']['m1']:.2f} times, the branch {bb['rise']['branch']:.2f}, the bias "
          f"{bb['rise']['bias']:.2f} over tt 27 C (reference {ch.ref_m2}: {t.of(ch.ref_m2):.1f} uA "
          f"typical). With those rises, 25 mA there allows {bb['typ_allowed_ma']:.2f} mA at tt "
          f"27 C, against the {typ.idd_ma:.2f} mA this sizing takes.", "",
          "## Input match against noise, by M2's width", "",
          f"M2 from {SWEEP_FINGERS[0]} to {SWEEP_FINGERS[-1]} fingers of {ch.m2.w} um at the "
          f"same branch current ({ch.i2 * 1e3:g} mA), M1, R1 and the rest as chosen, M4 "
          "re-sized each time to the exact condition; tt 27 C. (The paper, section 5: input "
          "match may be traded for noise temperature by varying the size of M2.)", "",
          "| M2 (um) | gm2 (mS) | Cgg2 (fF) | M4 (um) | S11 max (dB) | NF 1 GHz (dB) | "
          "T_e 1 GHz (K) | gain 1 GHz (dB) | gain band min (dB) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for dd, pp, f in sw:
        if pp is None:
            w.append(f"| {dd.m2.width:g} | not sized: {f} | | | | | | | |")
            continue
        w.append(f"| {dd.m2.width:g} | {pp.m2.gm * 1e3:.1f} | "
                 f"{pp.m2.cgg * 1e15:.0f} | {dd.m4.width:.1f} | {f.s11_max_db:.2f} | "
                 f"{f.nf_1g_db:.2f} | {T0 * f.f_minus_1():.0f} | {f.gain_1g_db:.2f} | "
                 f"{f.gain_min_db:.2f} |")
    w += ["", "## Open", "",
          "What this sizing does not meet yet is listed in signoff/pending and in the review "
          "table; the LNA's schematic, its bias (with start-up) and its benches come next "
          "(architecture section 8)."]
    return "\n".join(w) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Size the LNA core from device data")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--doc", action="store_true", help="write docs/studies/cancellation.md")
    a = ap.parse_args(argv)
    d, parts = size()
    refs = rises(BUILD, a.jobs)
    from arkrf.lna import block, p1db_study
    figs = predict_at(d, p1db_study.block_plan(d, block.BiasChoices(), a.jobs,
                                               BUILD / "block_op"), BUILD, a.jobs)
    report(d, parts, figs)
    if a.doc:
        commit = _commit()
        sw = sweep(d.ch)
        DOC.parent.mkdir(parents=True, exist_ok=True)
        DOC.write_text(doc(d, parts, figs, refs, sw, commit))
        print(f"wrote {DOC.relative_to(ROOT)}")
    return 0


@dataclass(frozen=True)
class M2Bias:
    ua_per_um: float    # drain current density
    vds: float          # V, the cascode node
    width_um: float


def m2_bias(ch: Choices = Choices()) -> M2Bias:
    """M2's chosen operating point at tt, 27 C, for the T_min study: the branch current over
    M2's width, at the cascode node's level."""
    return M2Bias(ua_per_um=ch.i2 / (ch.m2.width * 1e-6), vds=ch.vc, width_um=ch.m2.width)


if __name__ == "__main__":
    sys.exit(main())
