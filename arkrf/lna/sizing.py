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


# ---- the study's budget and its sweep ----------------------------------------------------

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
        from arkrf.lna import cancellation_doc     # the writer imports this module: not above
        commit = _commit()
        sw = sweep(d.ch)
        DOC.parent.mkdir(parents=True, exist_ok=True)
        DOC.write_text(cancellation_doc.render(d, parts, figs, refs, sw, gap_factors(parts),
                                               commit))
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
