"""Device data for the sizing, from ngspice at the operating points of the kit's models.

Every number the sizing uses for a transistor, a res_high_po resistor or a MIM capacitor comes
from here: one ngspice run a point (arkrf.lna.corners), all requests of that point in one deck.

A transistor is held at its drain current and |Vds| by a servo: a current source feeds the
drain and a controlled source moves the gate until the drain sits at its target (loop gain
1e4, so |Vds| is within 0.1 mV).  Three copies of the device are then held at the servo's
terminal voltages, each with one terminal (gate, drain, body) driven in AC, and the currents
of all four terminals give the device's terminal admittance matrix: its real part at 1 MHz
(G: gm, gds, gmb) and its imaginary part at 1 GHz over omega (C, not reciprocal: cdg is not
cgd).  Terminal values hold the kit's source and drain diffusion resistance, which BSIM4's
reported gm, gmb and gds (internal nodes) leave out; the reported gm is kept beside them.  A
fourth copy, its drain at AC ground through a 1 ohm sense, gives the drain current noise at
1 GHz from `.noise` (every noise source of the model, flicker and resistances too, as the
LNA's noise bench will see it).

The reciprocal capacitances printed for a reader are taken from the matrix: cgd = -C[g][d],
cgb = -C[g][b], cgs = C[g][g] - cgd - cgb, cdb = -C[d][b], csb = -C[s][b].  A charge
derivative may be slightly negative (the kit's pfet gives a few fF of negative gate-to-drain
capacitance at some points).  gamma = S_id / (4 k T gm), with the terminal gm.
"""
from __future__ import annotations

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from arkrf.lna.corners import Point, header
from arkrf.measure import MeasureError, read_figures
from arkrf.measure.noise import K_B
from arkrf.primitives.mosfet import DIFF_END, GATE_TO_CONT
from arkrf.spice import SpiceError, ngspice

MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)   # the kit's res_high_po models (um)
SERVO_GAIN = 1e4
F_NOISE = 1e9


@dataclass(frozen=True)
class Fet:
    """A transistor as the primitive draws it: `m` fingers of w x l (um)."""
    model: str
    w: float
    l: float
    m: int

    def __post_init__(self):
        if self.model not in MODELS:
            raise ValueError(f"model = {self.model!r}: not one of {', '.join(MODELS)}")
        if not (self.w >= 0.42 and self.l >= 0.15 and isinstance(self.m, int) and self.m >= 1):
            raise ValueError(f"{self.model} w = {self.w}, l = {self.l}, m = {self.m}: outside "
                             "the binned models (w >= 0.42 um, l >= 0.15 um, m >= 1)")

    @property
    def width(self) -> float:
        return self.w * self.m

    @property
    def nmos(self) -> bool:
        return self.model.startswith("n")

    def junctions(self) -> tuple[float, float, float, float]:
        """ad, as, pd, ps of one finger (um2, um) from the primitive's geometry: one row of
        fingers, contact columns shared by the fingers either side (2 x 0.14 um of diffusion)
        and the two end columns 0.265 um long, sources first.  The perimeters include each
        finger's gate edge, which the kit's models (permod = 1) take off again."""
        inner = 2 * GATE_TO_CONT / 1000
        end = (GATE_TO_CONT + DIFF_END) / 1000
        cols = self.m + 1
        src = [i for i in range(cols) if i % 2 == 0]
        drn = [i for i in range(cols) if i % 2 == 1]

        def area_perim(idx):
            a = p = 0.0
            for i in idx:
                outer = i in (0, cols - 1)
                length = end if outer else inner
                a += self.w * length
                # both long sides, the end column's outer edge, and the gate edges it faces
                p += 2 * length + (self.w if outer else 0.0)
                p += self.w * ((i > 0) + (i < cols - 1))
            return a / self.m, p / self.m
        ad, pd = area_perim(drn)
        as_, ps = area_perim(src)
        return ad, as_, pd, ps

    def instance(self, name: str, d: str, g: str, s: str, b: str) -> str:
        ad, as_, pd, ps = self.junctions()
        return (f"{name} {d} {g} {s} {b} {MODELS[self.model]} w={self.w:g} l={self.l:g} "
                f"m={self.m} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")


@dataclass(frozen=True)
class Bias:
    """Magnitudes: drain current (A), |Vds|, |Vsb| (V)."""
    id: float
    vds: float
    vsb: float = 0.0

    def __post_init__(self):
        if not self.id > 0:
            raise ValueError(f"id = {self.id!r} A: a drain current must be positive")
        if not 0 < self.vds <= 1.8:
            raise ValueError(f"vds = {self.vds!r} V: outside 0 to 1.8 V (VDD)")
        if not 0 <= self.vsb <= 1.8:
            raise ValueError(f"vsb = {self.vsb!r} V: outside 0 to 1.8 V")


OP_FIELDS = ("vgs", "vth", "vdsat", "gm_int", "sid")
TERMINALS = ("d", "g", "s", "b")
DRIVES = ("g", "d", "b")        # the source is the reference: its column follows from the rest
F_LOW = 1e6


@dataclass(frozen=True)
class Op:
    """Small-signal data of one transistor at one bias and point (SI units).  g and c are the
    terminal admittance matrix, rows and columns in TERMINALS order (d, g, s, b): the current
    into each terminal per volt on each, Y = g + j omega c; magnitudes elsewhere."""
    fet: Fet
    bias: Bias
    point: Point
    vgs: float
    vth: float
    vdsat: float
    gm_int: float   # BSIM4's reported gm, at the internal nodes
    sid: float      # drain current noise at 1 GHz, A^2/Hz, at the terminals
    g: tuple        # 4 x 4, S
    c: tuple        # 4 x 4, F

    def _y(self, m, a: str, b: str) -> float:
        return m[TERMINALS.index(a)][TERMINALS.index(b)]

    @property
    def gm(self) -> float:
        return self._y(self.g, "d", "g")

    @property
    def gmb(self) -> float:
        return self._y(self.g, "d", "b")

    @property
    def gds(self) -> float:
        return self._y(self.g, "d", "d")

    @property
    def cgd(self) -> float:
        return -self._y(self.c, "g", "d")

    @property
    def cgb(self) -> float:
        return -self._y(self.c, "g", "b")

    @property
    def cgg(self) -> float:
        return self._y(self.c, "g", "g")

    @property
    def cgs(self) -> float:
        return self.cgg - self.cgd - self.cgb

    @property
    def cdb(self) -> float:
        return -self._y(self.c, "d", "b")

    @property
    def csb(self) -> float:
        return -self._y(self.c, "s", "b")

    @property
    def gamma(self) -> float:
        return self.sid / (4 * K_B * (self.point.temp + 273.15) * self.gm)


@dataclass(frozen=True)
class Res:
    """res_high_po of one of the kit's widths, length l (um), `n` bars in parallel."""
    w: float
    l: float
    n: int = 1

    def __post_init__(self):
        if self.w not in RES_WIDTHS:
            raise ValueError(f"res_high_po w = {self.w} um: the kit models only "
                             f"{', '.join(map(str, RES_WIDTHS))} um")
        if not self.l > 0 or not isinstance(self.n, int) or self.n < 1:
            raise ValueError(f"res_high_po l = {self.l} um, n = {self.n}: need l > 0, n >= 1")

    def instance(self, name: str, a: str, b: str, sub: str) -> str:
        # mult scales only the mismatch in the kit's model, so parallel bars are m=
        return (f"{name} {a} {b} {sub} sky130_fd_pr__res_high_po w={self.w:g} l={self.l:g} "
                f"m={self.n}")


@dataclass(frozen=True)
class ResOp:
    res: Res
    point: Point
    r: float        # ohm, DC
    c: float        # F, both ends to the substrate, in all


@dataclass(frozen=True)
class Mim:
    """cap_mim_m3_1, w x l (um), `n` units in parallel."""
    w: float
    l: float
    n: int = 1

    def instance(self, name: str, a: str, b: str) -> str:
        return f"{name} {a} {b} sky130_fd_pr__cap_mim_m3_1 w={self.w:g} l={self.l:g} m={self.n}"


@dataclass(frozen=True)
class MimOp:
    mim: Mim
    point: Point
    c: float


@dataclass
class Requests:
    fets: list[tuple[Fet, Bias]] = field(default_factory=list)
    res: list[Res] = field(default_factory=list)
    mims: list[Mim] = field(default_factory=list)


@dataclass
class Data:
    point: Point
    fets: list[Op]
    res: list[ResOp]
    mims: list[MimOp]


def _servo(k: int, mid: float, vd: float) -> str:
    """The gate moves within mid +- 0.9 V (the rails) until the drain sits at vd: a bounded
    servo, so the operating point's first guesses stay within the models' range."""
    return f"b{k} g{k} 0 v={mid:.6g} + 0.9*tanh({SERVO_GAIN / 0.9:g}*(v(d{k})-{vd:.6g}))"


def deck(req: Requests, p: Point) -> str:
    """One deck: each request its own little circuits; figures printed as `name = value`."""
    lines = [f"* device data at {p.name} (arkrf.lna.devices)", header(p).rstrip()]
    ctl = ["set num_threads=1", "set sqrnoise", "op"]
    ac = []
    for k, (fet, b) in enumerate(req.fets):
        # servo copy: source and body at the rails, the drain fed its current
        if fet.nmos:
            vb, vs = 0.0, b.vsb
            vd = vs + b.vds
            lines += [f"vs{k} s{k} 0 {vs:.6g}", f"i{k} 0 d{k} {b.id:.6g}", _servo(k, 0.9, vd)]
        else:
            vb, vs = p.vdd, p.vdd - b.vsb
            vd = vs - b.vds
            lines += [f"vs{k} s{k} 0 {vs:.6g}", f"i{k} d{k} 0 {b.id:.6g}",
                      _servo(k, vs - 0.9, vd)]
        lines.append(f"vb{k} bb{k} 0 {vb:.6g}")
        lines.append(fet.instance(f"xm{k}", f"d{k}", f"g{k}", f"s{k}", f"bb{k}"))
        # AC copies: every terminal on its own source at the servo's voltages, one driven
        level = {"d": vd, "s": vs, "b": vb}
        for drv in DRIVES:
            for t in TERMINALS:
                dc = level.get(t, 0.0)
                lines.append(f"vy{t}{drv}{k} y{t}{drv}{k} 0 {dc:.6g}" +
                             (" ac 1" if t == drv else ""))
            lines.append(fet.instance(f"xa{drv}{k}", f"yd{drv}{k}", f"yg{drv}{k}",
                                      f"ys{drv}{k}", f"yb{drv}{k}"))
        # noise copy: gate from the servo, drain at AC ground through a 1 ohm sense
        lines += [f"vgn{k} gn{k} 0 0 ac 1", f"vdn{k} dn{k} 0 {vd:.6g}",
                  f"vsn{k} sn{k} 0 {vs:.6g}", f"vbn{k} bn{k} 0 {vb:.6g}",
                  fet.instance(f"xn{k}", f"dx{k}", f"gn{k}", f"sn{k}", f"bn{k}"),
                  f"vsen{k} dx{k} dn{k} 0", f"hsen{k} sen{k} 0 vsen{k} 1"]
        dev = f"@m.xm{k}.m{MODELS[fet.model]}"
        ctl += [f"let f{k}_vgs = abs(v(g{k}) - v(s{k}))",
                f"let f{k}_vds = abs(v(d{k}) - v(s{k}))",
                f"let f{k}_vth = abs({dev}[vth])", f"let f{k}_vdsat = abs({dev}[vdsat])",
                f"let f{k}_gm_int = {dev}[gm]", f"let f{k}_id = abs(i(vs{k}))"]
        for n in ("vgs", "vds", "vth", "vdsat", "gm_int", "id"):
            ctl.append(f'echo "f{k}_{n} = $&f{k}_{n}"')
        # the copies' gates at the servo's voltage
        ctl += [f"let vg_{k} = v(g{k})", f"alter vgn{k} dc = $&vg_{k}"]
        ctl += [f"alter vyg{drv}{k} dc = $&vg_{k}" for drv in DRIVES]
        # terminal admittances: the current into terminal t per volt on terminal drv (a
        # source's current runs from its + node through it, so into the device is minus it)
        w = 2 * math.pi * F_NOISE
        for drv in DRIVES:
            for t in TERMINALS:
                n = f"f{k}_{t}{drv}"
                ac += [f"let y = -i(vy{t}{drv}{k})", f"let {n}_g = real(y[0])",
                       f"let {n}_c = imag(y[3])/{w:.9g}",
                       f'echo "{n}_g = $&{n}_g"', f'echo "{n}_c = $&{n}_c"']
    for k, r in enumerate(req.res):
        # DC resistance with 1 V across; capacitance to the substrate with both ends driven
        lines += [f"vr{k} ra{k} 0 1", r.instance(f"xr{k}", f"ra{k}", "0", "0"),
                  f"vrc{k} rc{k} 0 0 ac 1", f"vrs{k} rs{k} 0 0",
                  r.instance(f"xrc{k}", f"rc{k}", f"rc{k}", f"rs{k}")]
        ctl += [f"let r{k}_r = 1/abs(i(vr{k}))", f'echo "r{k}_r = $&r{k}_r"']
    for k, c in enumerate(req.mims):
        lines += [f"vc{k} ca{k} 0 0 ac 1", c.instance(f"xc{k}", f"ca{k}", "0")]
    # one AC run: the transistors' admittances at 1 MHz and 1 GHz, the passives' capacitance
    # at 1 GHz
    # points at 1, 10, 100 MHz and 1 GHz: index 0 is F_LOW, index 3 is F_NOISE
    ctl += [f"ac dec 1 {F_LOW:g} {F_NOISE:g}", "let f_hi = real(frequency[3])",
            'echo "ac_f_hi = $&f_hi"']
    ctl += ac
    w = 2 * math.pi * F_NOISE
    for k in range(len(req.res)):
        ctl += [f"let y = i(vrs{k})", f"let r{k}_c = abs(imag(y[3]))/{w:.9g}",
                f'echo "r{k}_c = $&r{k}_c"']
    for k in range(len(req.mims)):
        ctl += [f"let y = i(vc{k})", f"let c{k}_c = abs(imag(y[3]))/{w:.9g}",
                f'echo "c{k}_c = $&c{k}_c"']
    for k in range(len(req.fets)):
        # S_id in A^2/Hz through the 1 ohm sense; the noise plot made is current after `noise`
        ctl += [f"noise v(sen{k}) vgn{k} lin 1 {F_NOISE:g} {F_NOISE:g}",
                f"let f{k}_sid = onoise_spectrum", f'echo "f{k}_sid = $&f{k}_sid"']
    lines += [".control", *ctl, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text: str, req: Requests, p: Point, source: str = "<ngspice>") -> Data:
    names = []
    ys = [f"{t}{drv}_{x}" for drv in DRIVES for t in TERMINALS for x in ("g", "c")]
    for k in range(len(req.fets)):
        names += [f"f{k}_{n}" for n in ("vgs", "vds", "vth", "vdsat", "gm_int", "id", "sid")]
        names += [f"f{k}_{y}" for y in ys]
    names += [f"r{k}_{n}" for k in range(len(req.res)) for n in ("r", "c")]
    names += [f"c{k}_c" for k in range(len(req.mims))]
    names.append("ac_f_hi")
    fig = read_figures(text, names)
    if abs(fig["ac_f_hi"] / F_NOISE - 1) > 1e-9:
        raise MeasureError(f"{source}: the AC run's last point is {fig['ac_f_hi']:g} Hz, not "
                           f"{F_NOISE:g} Hz: the capacitances would be read elsewhere")
    ops = []
    for k, (fet, b) in enumerate(req.fets):
        # the servo must have held the bias it was asked for
        if abs(fig[f"f{k}_id"] / b.id - 1) > 1e-3 or abs(fig[f"f{k}_vds"] - b.vds) > 2e-3:
            raise MeasureError(f"{source}: request {k} ({fet.model}, {fet.width:g} um) sits at "
                               f"{fig[f'f{k}_id']:.4g} A, |Vds| {fig[f'f{k}_vds']:.4g} V, not "
                               f"{b.id:.4g} A, {b.vds:.4g} V: the servo did not hold it")
        g = [[0.0] * 4 for _ in TERMINALS]
        c = [[0.0] * 4 for _ in TERMINALS]
        si = TERMINALS.index("s")
        for drv in DRIVES:
            j = TERMINALS.index(drv)
            for t in TERMINALS:
                i = TERMINALS.index(t)
                g[i][j] = fig[f"f{k}_{t}{drv}_g"]
                c[i][j] = fig[f"f{k}_{t}{drv}_c"]
        for i in range(4):
            # moving every terminal together moves no current: the source's column
            g[i][si] = -sum(g[i][j] for j in range(4) if j != si)
            c[i][si] = -sum(c[i][j] for j in range(4) if j != si)
        op = Op(fet, b, p, fig[f"f{k}_vgs"], fig[f"f{k}_vth"], fig[f"f{k}_vdsat"],
                fig[f"f{k}_gm_int"], fig[f"f{k}_sid"], tuple(map(tuple, g)),
                tuple(map(tuple, c)))
        for n in ("gm", "gds", "cgg", "sid"):
            if not getattr(op, n) > 0:
                raise MeasureError(f"{source}: request {k}: {n} = {getattr(op, n)!r}, not "
                                   "positive")
        # the currents of the four terminals must add to nothing, to the printed precision
        # (six digits): a column read twice or with its sign lost does not
        for j in range(4):
            tot = sum(g[i][j] for i in range(4))
            if abs(tot) > 1e-4 * max(abs(g[i][j]) for i in range(4)) + 1e-9:
                raise MeasureError(f"{source}: request {k}: the terminal currents for a drive "
                                   f"on {TERMINALS[j]} add to {tot:.3g} S, not zero")
        ops.append(op)
    res = [ResOp(r, p, fig[f"r{k}_r"], fig[f"r{k}_c"]) for k, r in enumerate(req.res)]
    mims = [MimOp(c, p, fig[f"c{k}_c"]) for k, c in enumerate(req.mims)]
    return Data(p, ops, res, mims)


def measure(req: Requests, p: Point, rundir: Path) -> Data:
    text = deck(req, p)
    try:
        out = ngspice(text, rundir)
    except SpiceError as e:
        raise MeasureError(str(e)) from None
    (Path(rundir) / "ngspice.out").write_text(out)
    return parse(out, req, p, str(Path(rundir) / "ngspice.out"))


def _measure(args):
    return measure(*args)


def measure_points(reqs: dict[Point, Requests], build: Path, jobs: int = 1) -> dict[Point, Data]:
    """One run a point, `jobs` points at a time, each in build/<point key>."""
    items = [(r, p, Path(build) / p.key) for p, r in reqs.items()]
    if jobs <= 1 or len(items) == 1:
        return {p: measure(r, p, d) for r, p, d in items}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return {p: data for (r, p, d), data in zip(items, pool.map(_measure, items))}
