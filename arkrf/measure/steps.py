"""Stepped-level transient records: P1dB from one tone, IIP3 from two.

One transient steps the input level; each level is held for `settle` periods of the grid
frequency, then read in `windows` windows of `window` grid periods each, `gap` unread periods
apart.  Every tone is a whole multiple of the grid frequency, so every window holds whole
periods of every tone and its FFT is coherent.  The counts are counts (periods and points),
never seconds (architecture 2.4, 7).

A large tone shifts OUT's DC level until the block's bias settles (design review DR-18), so
each level's last two windows must agree in their mean within DRIFT_V, or the record fails: a
window read too early shows a state a steady tone never holds.  Two adjacent short windows of
a slow settle differ little while much is left to go (DR-24), so the bench sets `gap` to put
the compared windows at least one time constant of OUT's mean apart, and `settle` to at least
five: `settling` measures that time constant from a step of the tone's level.

Input power is the power the source makes available to a matched 50 ohm input:
    source = "open":  the input record is the source's open-circuit voltage Vs, P = (Vs/2)^2/2R
    source = "port":  the input record is the voltage across R itself,         P = V^2/2R
(both with peak amplitudes).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from arkrf.measure.fft import step, tones
from arkrf.measure.read import MeasureError

DRIFT_V = 0.010          # largest change of OUT's mean between a level's last two windows
LEVEL_TOL_DB = 0.05      # the record's input level against the schedule's
SLOPE_TOL = 0.5          # IM3 slope, dB/dB, off 3
SMALL_SIGNAL_DB = 20.0   # the first level's least distance below P1dB
TWOTONE_BELOW_P1DB = 10.0  # the upper two-tone level's least distance below P1dB


def dbm(amplitude, r_ohm: float = 50.0):
    """Power in dBm of a sinusoid of peak amplitude `amplitude` volts across r_ohm."""
    return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * r_ohm) / 1e-3)


def amplitude(p_dbm: float, r_ohm: float = 50.0) -> float:
    """Peak volts of a sinusoid of p_dbm across r_ohm (the inverse of dbm)."""
    return math.sqrt(2 * r_ohm * 1e-3 * 10 ** (p_dbm / 10))


def _scale(source: str) -> float:
    """Record volts to volts across the matched input."""
    if source == "open":
        return 0.5
    if source == "port":
        return 1.0
    raise MeasureError(f"source = {source!r}: 'open' (the source's open-circuit voltage) or "
                       "'port' (the voltage across the input)")


@dataclass(frozen=True)
class Steps:
    """The schedule of one stepped transient.  levels_dbm: the available power of each tone at
    each level, in order; tones: their frequencies, each a whole multiple of grid_hz."""
    tones: tuple[float, ...]
    levels_dbm: tuple[float, ...]
    grid_hz: float
    settle: int = 20        # grid periods after each step, unread
    window: int = 1         # grid periods a window
    windows: int = 2        # windows read at each level
    points: int = 64        # samples a period of the highest tone
    r_ohm: float = 50.0
    gap: int = 0            # grid periods between consecutive windows, unread

    def __post_init__(self):
        if not self.tones or not self.levels_dbm:
            raise MeasureError("a schedule needs at least one tone and one level")
        for f in self.tones:
            m = f / self.grid_hz
            if m < 1 or abs(m - round(m)) > 1e-9 * m:
                raise MeasureError(f"tone {f:g} Hz is not a whole multiple of the grid "
                                   f"{self.grid_hz:g} Hz")
        if self.windows < 2:
            raise MeasureError(f"windows = {self.windows}: the drift check needs two a level")
        if self.settle < 0 or self.window < 1 or self.points < 8 or self.gap < 0:
            raise MeasureError(f"settle = {self.settle}, window = {self.window}, points = "
                               f"{self.points}, gap = {self.gap}: need settle >= 0, window >= "
                               "1, points >= 8, gap >= 0")

    @property
    def dt(self) -> float:
        """Sample step: `points` a period of the highest tone, a whole number a grid period."""
        n = self.points * round(max(self.tones) / self.grid_hz)
        return 1 / (self.grid_hz * n)

    @property
    def level_periods(self) -> int:
        return self.settle + self.window * self.windows + self.gap * (self.windows - 1)

    @property
    def spacing(self) -> int:
        """Grid periods from the start of one window to the start of the next: how far apart
        the drift check's two windows lie."""
        return self.window + self.gap

    @property
    def tstop(self) -> float:
        return len(self.levels_dbm) * self.level_periods / self.grid_hz

    def amplitude_v(self, i: int, source: str = "open") -> float:
        """Peak volts of each tone of level i in the record's own terms (see `source`)."""
        return amplitude(self.levels_dbm[i], self.r_ohm) / _scale(source)

    def stimulus(self, node: str, source: str = "open") -> str:
        """ngspice lines for the stimulus at `node` (to ground): a PWL amplitude stepping at
        whole grid periods, where every tone crosses zero."""
        tl = self.level_periods / self.grid_hz
        pts = []
        for i in range(len(self.levels_dbm)):
            a = self.amplitude_v(i, source)
            pts += [f"{i * tl:.12g} {a:.9g}", f"{(i + 1) * tl:.12g} {a:.9g}"]
        wave = " + ".join(f"sin(2*pi*{f:.12g}*time)" for f in self.tones)
        return (f"vstim_level stim_level 0 pwl({' '.join(pts)})\n"
                f"bstim {node} 0 v = v(stim_level)*({wave})\n")

    def tran(self) -> str:
        """The transient's arguments: the record's step, its length, from 0, at most one step."""
        return f"{self.dt:.12g} {self.tstop:.12g} 0 {self.dt:.12g}"

    def ngspice(self, node: str, source: str = "open") -> str:
        """The stimulus and a .tran card."""
        return self.stimulus(node, source) + f".tran {self.tran()}\n"

    def window_slices(self, t0: float, dt: float, n: int) -> list[list[slice]]:
        """Index slices of each level's windows in a record starting at t0 with step dt."""
        per = 1 / (self.grid_hz * dt)
        if abs(per - round(per)) > 1e-3 * per:
            raise MeasureError(f"the record's step {dt:g} s is not a whole fraction of the grid "
                               f"period {1 / self.grid_hz:g} s")
        per = round(per)
        if abs(t0) > 1e-3 * dt:
            raise MeasureError(f"the record starts at {t0:g} s; the schedule starts at 0")
        out = []
        for i in range(len(self.levels_dbm)):
            base = i * self.level_periods + self.settle
            out.append([slice((base + j * self.spacing) * per,
                              (base + j * self.spacing + self.window) * per)
                        for j in range(self.windows)])
        if out[-1][-1].stop > n:
            raise MeasureError(f"the record ({n} samples) is shorter than its schedule "
                               f"({out[-1][-1].stop} samples)")
        return out


@dataclass(frozen=True)
class Level:
    pin_dbm: np.ndarray     # available power of each tone, from the record
    out: np.ndarray         # complex output amplitude at each analysed frequency, last window
    means: np.ndarray       # OUT's mean in each window, V
    dc: dict = None         # each extra record's mean over the last window (a supply current)
    drops: dict = None      # each gate feed's mean voltage across it in each window, V


def read_levels(t, vin, vout, steps: Steps, freqs_out, source: str = "open",
                mean_of: dict | None = None, vdc=None, feeds: dict | None = None) -> list[Level]:
    """Each level of the record: input power per tone, output tones, window means, and the
    mean over the last window of each record in mean_of (name -> record).  The window means
    are vdc's (OUT's DC-coupled level where vout is behind a DC block), else vout's.  feeds:
    name -> (record at one end, record at the other) of each resistor that alone feeds a
    gate; each level's `drops` holds the mean of their difference in every window (see
    gate_feed_check).  Raises on a drift past DRIFT_V between a level's last two windows and
    on an input level that is not the schedule's."""
    t, vin, vout = (np.asarray(a, dtype=float) for a in (t, vin, vout))
    vdc = vout if vdc is None else np.asarray(vdc, dtype=float)
    extra = {k: np.asarray(v, dtype=float) for k, v in (mean_of or {}).items()}
    across = {k: np.asarray(a, dtype=float) - np.asarray(b, dtype=float)
              for k, (a, b) in (feeds or {}).items()}
    if not (t.shape == vin.shape == vout.shape == vdc.shape) or any(
            v.shape != t.shape for v in (*extra.values(), *across.values())):
        raise MeasureError("time, input and output records differ in length")
    dt = step(t)
    scale = _scale(source)
    levels = []
    for i, wins in enumerate(steps.window_slices(t[0], dt, t.size)):
        means = np.array([vdc[w].mean() for w in wins])
        if not np.all(np.isfinite(means)):
            raise MeasureError(f"level {i}: OUT's record holds NaN or infinity in a window")
        drift = abs(means[-1] - means[-2])
        if drift > DRIFT_V:
            raise MeasureError(f"level {i} ({steps.levels_dbm[i]:g} dBm): OUT's mean moved "
                               f"{drift * 1e3:.2f} mV between its last two windows, more than "
                               f"{DRIFT_V * 1e3:g} mV: not settled (lengthen settle)")
        last = wins[-1]
        a_in = tones(vin[last], dt, steps.tones) * scale
        pin = dbm(a_in, steps.r_ohm)
        off = np.abs(pin - steps.levels_dbm[i])
        if np.any(off > LEVEL_TOL_DB):
            raise MeasureError(f"level {i}: the record's input is {pin.round(3).tolist()} dBm, "
                               f"the schedule's {steps.levels_dbm[i]:g} dBm (source = "
                               f"{source!r}?)")
        dc = {}
        for k, v in extra.items():
            if not np.all(np.isfinite(v[last])):
                raise MeasureError(f"level {i}: record {k} holds NaN or infinity")
            dc[k] = float(v[last].mean())
        drops = {}
        for k, v in across.items():
            d = np.array([v[w].mean() for w in wins])
            if not np.all(np.isfinite(d)):
                raise MeasureError(f"level {i}: gate feed {k}'s records hold NaN or infinity "
                                   "in a window")
            drops[k] = d
        levels.append(Level(pin, tones(vout[last], dt, freqs_out), means, dc, drops))
    return levels


# ---- the gate feeds' mean drop: the integrator's charge error (architecture 2.4, DR-27) ------
# The kit's 1.8 V MOS models carry no gate current, so in a settled window no mean current flows
# through a resistor that alone feeds a gate, and the mean voltage across it is zero.  A mean
# drop there is charge the integrator pumped into the gate (or a level not yet settled).

@dataclass(frozen=True)
class Drop:
    feed: str
    level: int
    window: int
    v: float            # the mean voltage across the feed in that window, V


def drops(levels: list[Level]) -> list[Drop]:
    """Every gate feed's mean drop in every read window of every level."""
    return [Drop(k, i, j, float(v)) for i, lv in enumerate(levels)
            for k, d in (lv.drops or {}).items() for j, v in enumerate(d)]


def worst_drop(levels: list[Level], feed: str | None = None) -> Drop:
    """The drop of greatest size over every window (of one feed, or of all).  No feed read is
    an error: a check with nothing to judge is no pass."""
    ds = [d for d in drops(levels) if feed is None or d.feed == feed]
    if not ds:
        raise MeasureError(f"no gate feed {feed!r} was read" if feed else
                           "no gate feed was read: nothing to check the integration against")
    return max(ds, key=lambda d: abs(d.v))


def gate_feed_check(levels: list[Level], limit_v: float) -> Drop:
    """The worst drop; an error naming its feed, level, window and size when it passes
    limit_v: the figure then carries more integration error than the bench allows."""
    if not (limit_v > 0):
        raise MeasureError(f"gate-feed limit {limit_v!r} V: give a limit above 0")
    w = worst_drop(levels)
    if abs(w.v) > limit_v:
        raise MeasureError(f"gate feed {w.feed}: mean drop {w.v * 1e3:+.3f} mV in window "
                           f"{w.window} "
                           f"of level {w.level}, past the limit of {limit_v * 1e3:g} mV: the "
                           "integrator pumped charge into the gate (tighten reltol)")
    return w


@dataclass(frozen=True)
class P1dB:
    ip1db_dbm: float
    gain_db: float                 # small-signal voltage gain, output over matched input
    compression_db: np.ndarray     # gain at each level less gain_db
    levels: list[Level]
    fit: tuple[int, int, int]      # the three levels the quadratic went through


def compression_point(pin, comp, target: float = -1.0) -> tuple[float, tuple[int, int, int]]:
    """The input level at which the compression (dB, against level 0) reaches `target`, read
    from a quadratic in dB through three levels: the level before the first one compressed
    past `target`, that level, and the one after it (the one before those where that is the
    top level).  A straight line between two levels reads low by the curvature of the gain
    against level, |a| (P - P_lo)(P_hi - P) / s: 0.16 to 0.28 dB at the p1db bench's 3 dB
    steps (the accuracy study, docs/studies/accuracy.md).  Level 0, the small-signal gain's,
    is never fitted.
    Returns the level and the indices fitted.  Levels that do not bracket the point, or too
    few of them, are errors."""
    pin, comp = np.asarray(pin, dtype=float), np.asarray(comp, dtype=float)
    n = pin.size
    if n < 4:
        raise MeasureError(f"{n} levels: P1dB needs the small-signal level and three to fit")
    hit = np.nonzero(comp[1:] <= target)[0]
    if hit.size == 0:
        raise MeasureError(f"no level compressed {-target:g} dB (least {comp.min():.2f} dB at "
                           f"{pin[np.argmin(comp)]:.1f} dBm): raise the top level")
    i = int(hit[0]) + 1
    if i == 1:
        raise MeasureError(f"the levels do not bracket P1dB: the second level "
                           f"({pin[1]:.1f} dBm) is already compressed {-comp[1]:.2f} dB; "
                           "lower it")
    idx = (i - 1, i, i + 1) if i + 1 < n else (i - 2, i - 1, i)    # i >= 2 and n >= 4
    # comp - target = a u^2 + b u + c in u = P - P_lo, through the three levels exactly;
    # it is above 0 at u = 0 and at most 0 at u = hi - lo, so one root lies between
    x0, span = pin[i - 1], pin[i] - pin[i - 1]
    a, b, c = np.polyfit(pin[list(idx)] - x0, comp[list(idx)] - target, 2)
    # the roots in the form that keeps its precision as a goes to 0 (a line): c/q is then the
    # line's root, q/a far away
    disc = math.sqrt(max(b * b - 4 * a * c, 0.0))
    q = -0.5 * (b + math.copysign(disc, b))
    roots = ([c / q] if q != 0 else []) + ([q / a] if a != 0 else [])
    inside = sorted(u for u in roots if -1e-9 <= u <= span + 1e-9)
    if not inside:
        raise MeasureError(f"the quadratic through levels {list(idx)} does not cross "
                           f"{target:g} dB between {pin[i - 1]:.2f} and {pin[i]:.2f} dBm")
    return float(x0 + inside[0]), idx


def p1db(t, vin, vout, steps: Steps, source: str = "open", mean_of: dict | None = None,
         vdc=None, feeds: dict | None = None) -> P1dB:
    """Input 1 dB compression point from one stepped single-tone record: the compression
    against the first level's gain, read by compression_point (a quadratic through the three
    levels around the first one compressed 1 dB).  mean_of, vdc, feeds: records whose means
    each level reports, whose drift it checks, and the gate feeds' records (read_levels)."""
    if len(steps.tones) != 1:
        raise MeasureError(f"P1dB takes one tone, the schedule has {len(steps.tones)}")
    if len(steps.levels_dbm) < 4:
        raise MeasureError("P1dB needs at least four levels: the small-signal one and three "
                           "to fit")
    if any(b <= a for a, b in zip(steps.levels_dbm, steps.levels_dbm[1:])):
        raise MeasureError("P1dB's levels must rise")
    lv = read_levels(t, vin, vout, steps, steps.tones, source, mean_of, vdc, feeds)
    pin = np.array([l.pin_dbm[0] for l in lv])
    gain = np.array([20 * np.log10(abs(l.out[0]) / (amplitude(p, steps.r_ohm)))
                     for l, p in zip(lv, pin)])
    comp = gain - gain[0]
    p, idx = compression_point(pin, comp)
    if p - pin[0] < SMALL_SIGNAL_DB:
        raise MeasureError(f"the first level ({pin[0]:.1f} dBm) is {p - pin[0]:.1f} dB below "
                           f"P1dB ({p:.1f} dBm), less than {SMALL_SIGNAL_DB:g} dB: its gain is "
                           "not the small-signal gain")
    return P1dB(float(p), float(gain[0]), comp, lv, idx)


@dataclass(frozen=True)
class IIP3:
    iip3_dbm: float             # from the upper level, the worse of the two IM3 products
    iip3_lower_dbm: float       # the same from the lower level
    slopes: tuple[float, float]  # IM3 slope at 2f1-f2 and at 2f2-f1, dB/dB
    levels: list[Level]


def iip3(t, vin, vout, steps: Steps, source: str = "open",
         ip1db_dbm: float | None = None, vdc=None, feeds: dict | None = None) -> IIP3:
    """Input third-order intercept from one two-tone record at two levels.  Each IM3 product
    (2f1-f2 beside f1, 2f2-f1 beside f2) gives Pin + (P_fund - P_im3)/2 at its own tone; the
    least of the two is the figure.  The IM3 products must rise 3 dB/dB (within SLOPE_TOL)
    from the lower level to the upper, and, with ip1db_dbm, the upper level must sit at least
    TWOTONE_BELOW_P1DB under it.  vdc: the record whose window means the drift check holds
    (OUT's DC-coupled level where vout is behind a DC block), else vout's; feeds: the gate
    feeds' records (read_levels)."""
    if len(steps.tones) != 2:
        raise MeasureError(f"IIP3 takes two tones, the schedule has {len(steps.tones)}")
    if len(steps.levels_dbm) != 2 or steps.levels_dbm[1] - steps.levels_dbm[0] < 1.0:
        raise MeasureError("IIP3 takes two levels, the second at least 1 dB above the first")
    f1, f2 = sorted(steps.tones)
    if steps.tones[0] != f1:
        raise MeasureError("give the two tones in rising order")
    im_lo, im_hi = 2 * f1 - f2, 2 * f2 - f1
    if im_lo <= 0:
        raise MeasureError(f"2f1 - f2 = {im_lo:g} Hz: the tones are too far apart")
    lv = read_levels(t, vin, vout, steps, (f1, f2, im_lo, im_hi), source, vdc=vdc, feeds=feeds)
    if ip1db_dbm is not None and ip1db_dbm - steps.levels_dbm[1] < TWOTONE_BELOW_P1DB:
        raise MeasureError(f"the upper two-tone level ({steps.levels_dbm[1]:g} dBm) is less than "
                           f"{TWOTONE_BELOW_P1DB:g} dB below P1dB ({ip1db_dbm:g} dBm)")

    def intercepts(l: Level) -> list[float]:
        a = np.abs(l.out)
        if np.any(a[2:] == 0):
            raise MeasureError("an IM3 product reads zero: no intercept to extrapolate")
        return [l.pin_dbm[0] + 20 * np.log10(a[0] / a[2]) / 2,
                l.pin_dbm[1] + 20 * np.log10(a[1] / a[3]) / 2]

    lo, hi = lv
    slopes = []
    for k, name in ((0, "2f1-f2"), (1, "2f2-f1")):
        s = (20 * np.log10(abs(hi.out[2 + k]) / abs(lo.out[2 + k]))
             / (hi.pin_dbm[k] - lo.pin_dbm[k]))
        if abs(s - 3) > SLOPE_TOL:
            raise MeasureError(f"IM3 at {name} rises {s:.3f} dB/dB between the levels, more than "
                               f"{SLOPE_TOL:g} off 3: not third-order, no intercept")
        slopes.append(float(s))
    return IIP3(float(min(intercepts(hi))), float(min(intercepts(lo))), tuple(slopes), lv)


# ---- settling of OUT's mean after a step of the tone's level (DR-18, DR-24) -------------------

FIT_RMS_V = 0.002        # the one-exponential fit's largest rms error: a fifth of DRIFT_V
SETTLED_TAUS = 5.0       # the record must run this many fitted time constants past the fit's start


@dataclass(frozen=True)
class Settling:
    before_v: float     # OUT's mean over the last grid period before the step
    final_v: float      # the fitted value it settles to
    tau_s: float        # the time constant of OUT's mean after the step
    amplitude_v: float  # the fitted exponential's size at the fit's start
    settle_s: float     # step to the end of the last period whose mean is off final by > DRIFT_V
    rms_v: float        # the fit's rms error


def period_means(t, x, grid_hz: float) -> np.ndarray:
    """The mean of x over each whole grid period of a uniformly sampled record from t = 0."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t.shape != x.shape:
        raise MeasureError("time and output records differ in length")
    if not np.all(np.isfinite(x)):
        raise MeasureError("the record holds NaN or infinity")
    dt = step(t)
    per = 1 / (grid_hz * dt)
    if abs(per - round(per)) > 1e-3 * per:
        raise MeasureError(f"the record's step {dt:g} s is not a whole fraction of the grid "
                           f"period {1 / grid_hz:g} s")
    if abs(t[0]) > 1e-3 * dt:
        raise MeasureError(f"the record starts at {t[0]:g} s, not at 0")
    per = round(per)
    k = x.size // per
    return x[:k * per].reshape(k, per).mean(axis=1)


def settling(t, vout, grid_hz: float, step_period: int, skip: int) -> Settling:
    """The settling of OUT's mean after the tone's level steps at grid period `step_period`:
    per-period means from `skip` periods after the step fitted by a + b exp(-t/tau) (tau on a
    fine log grid, a and b by least squares).  Fails when the record is too short for the
    step, the fit's error passes FIT_RMS_V (not one exponential: ringing, or a second slow
    part), or the record ends before SETTLED_TAUS time constants past the fit's start."""
    m = period_means(t, vout, grid_hz)
    p = 1 / grid_hz
    if step_period < 1 or skip < 0 or step_period + skip + 8 > m.size:
        raise MeasureError(f"step at period {step_period}, fit from {skip} periods after it: "
                           f"the record holds {m.size} periods")
    y = m[step_period + skip:]
    tt = np.arange(y.size) * p

    def fit(taus):
        best = None
        for tau in taus:
            a = np.vstack([np.ones_like(tt), np.exp(-tt / tau)]).T
            c, *_ = np.linalg.lstsq(a, y, rcond=None)
            r = float(np.sum((a @ c - y) ** 2))
            if best is None or r < best[0]:
                best = (r, tau, c)
        return best

    # the coarse grid's steps are 0.5 % of tau, as much as the counts' rounding; so search
    # again between the best point's neighbours, 0.005 % apart
    grid = np.geomspace(p, 10 * tt[-1], 2000)
    i = int(np.searchsorted(grid, fit(grid)[1]))
    r, tau, (final, amp) = fit(np.geomspace(grid[max(i - 1, 0)], grid[min(i + 1, grid.size - 1)],
                                            201))
    rms = math.sqrt(r / y.size)
    if rms > FIT_RMS_V:
        raise MeasureError(f"OUT's mean after the step is not one exponential (rms error "
                           f"{rms * 1e3:.2f} mV, more than {FIT_RMS_V * 1e3:g} mV)")
    if tt[-1] < SETTLED_TAUS * tau:
        raise MeasureError(f"the record runs {tt[-1] * 1e9:.0f} ns past the fit's start, less "
                           f"than {SETTLED_TAUS:g} time constants of {tau * 1e9:.1f} ns: "
                           "lengthen it")
    off = np.nonzero(np.abs(m[step_period:] - final) > DRIFT_V)[0]
    settle = (off[-1] + 1) * p if off.size else 0.0
    return Settling(float(m[step_period - 1]), float(final), float(tau), float(amp),
                    float(settle), rms)


# ---- a node's mean after the step, as one or two exponentials (the settling study by node) -----

@dataclass(frozen=True)
class Exponentials:
    final_v: float                        # where the fit settles
    parts: tuple[tuple[float, float], ...]  # (tau s, size V at the fit's start), slowest first
    rms_v: float                          # the fit's rms error


def _exp_fit(tt: np.ndarray, y: np.ndarray, taus: tuple[float, ...]):
    a = np.vstack([np.ones_like(tt), *(np.exp(-tt / t) for t in taus)]).T
    c, *_ = np.linalg.lstsq(a, y, rcond=None)
    return float(np.sum((a @ c - y) ** 2)), c


def exponentials(means, grid_hz: float, n: int) -> Exponentials:
    """Per-period means fitted by final + sum of n exponentials (n = 1 or 2), the time
    constants searched on a log grid from one period to ten records' length (each exponential's
    size by least squares), then by a pattern search from the grid's best point.  Fails on n
    other than 1 or 2, a record shorter than 8 periods or holding NaN, and a best time
    constant on the grid's edge (the record cannot tell it)."""
    y = np.asarray(means, dtype=float)
    if n not in (1, 2):
        raise MeasureError(f"n = {n}: one or two exponentials")
    if y.ndim != 1 or y.size < 8:
        raise MeasureError(f"{y.size} periods: too short a record to fit")
    if not np.all(np.isfinite(y)):
        raise MeasureError("the record holds NaN or infinity")
    p = 1 / grid_hz
    tt = np.arange(y.size) * p
    lo, hi = p, 10 * tt[-1]

    def search(grids):
        best = None
        if n == 1:
            pairs = ((t,) for t in grids[0])
        else:
            pairs = ((a, b) for a in grids[0] for b in grids[1] if b > a * 1.02)
        for taus in pairs:
            r, c = _exp_fit(tt, y, taus)
            if best is None or r < best[0]:
                best = (r, taus, c)
        return best

    # a coarse grid, then a pattern search from its best point: each time constant stepped up
    # and down by a factor, which halves (in log) when no step improves, down to 1e-5
    grid = np.geomspace(lo, hi, 400 if n == 1 else 90)
    r, taus, c = search([grid, grid])
    f = math.log(grid[1] / grid[0])
    while f > 1e-5:
        moved = False
        for i in range(n):
            for sign in (1, -1):
                trial = list(taus)
                trial[i] = min(max(trial[i] * math.exp(sign * f), lo), hi)
                if n == 2 and trial[1] <= trial[0] * 1.02:
                    continue
                r2, c2 = _exp_fit(tt, y, tuple(trial))
                if r2 < r:
                    r, taus, c, moved = r2, tuple(trial), c2, True
        if not moved:
            f /= 2
    for t in taus:
        if t <= lo * 1.0001 or t >= hi * 0.9999:
            raise MeasureError(f"a time constant of {t * 1e9:.3g} ns, on the search's edge "
                               f"({lo * 1e9:.3g} to {hi * 1e9:.3g} ns): the record cannot "
                               "tell it")
    parts = sorted(zip(taus, c[1:]), key=lambda q: -q[0])
    return Exponentials(float(c[0]), tuple((float(t), float(b)) for t, b in parts),
                        math.sqrt(r / y.size))
