"""S-parameters of a two-port from the AC voltages of its 50 ohm ports, Edwards-Sinsky mu, and
the least or greatest of a figure over a band.

Each port is driven in turn by a source of open-circuit amplitude Vs (ngspice `ac 1`, so Vs = 1
V) behind the reference resistance, the other port ended in the same resistance:
    driven port:  S_ii = 2 V(port i) / Vs - 1        other port:  S_ji = 2 V(port j) / Vs
With the port matched V(port) = Vs/2, so S_ii = 0; into a matched load S_ji is the voltage gain
from the available Vs/2.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from arkrf.measure.read import MeasureError, Table

# A sweep's edge point may miss a band edge by floating-point rounding, not by more.
EDGE_RTOL = 1e-9


@dataclass(frozen=True)
class SParams:
    f: np.ndarray
    s11: np.ndarray
    s21: np.ndarray
    s12: np.ndarray
    s22: np.ndarray


def two_port(fwd: Table, rev: Table, port1: str, port2: str, vs: float = 1.0) -> SParams:
    """fwd: the run driven at port 1; rev: the run driven at port 2.  port1, port2: the names
    of the port voltages in both tables, such as v(in) and v(out)."""
    if fwd.scale != "frequency" or rev.scale != "frequency":
        raise MeasureError(f"S-parameters need AC runs; scales are {fwd.scale!r}, {rev.scale!r}")
    if fwd.x.shape != rev.x.shape or not np.allclose(fwd.x, rev.x, rtol=EDGE_RTOL, atol=0):
        raise MeasureError(f"{fwd.source} and {rev.source} are not on one frequency grid")
    for t in (fwd, rev):
        for p in (port1, port2):
            if not np.iscomplexobj(t[p]):
                raise MeasureError(f"{t.source}: {p} is real; an AC port voltage is complex "
                                   "(wrdata writes it as two columns)")
    return SParams(f=fwd.x,
                   s11=2 * fwd[port1] / vs - 1, s21=2 * fwd[port2] / vs,
                   s22=2 * rev[port2] / vs - 1, s12=2 * rev[port1] / vs)


def db(s) -> np.ndarray:
    """20 log10 |s|, the magnitude of a voltage ratio in dB."""
    return 20 * np.log10(np.abs(s))


def mu(sp: SParams) -> np.ndarray:
    """Edwards-Sinsky mu, seen from port 1: the distance from the centre of the Smith chart to
    the nearest point that the load plane maps onto an unstable source.  mu > 1 at every
    frequency is unconditional stability."""
    delta = sp.s11 * sp.s22 - sp.s12 * sp.s21
    return (1 - np.abs(sp.s11) ** 2) / (np.abs(sp.s22 - delta * np.conj(sp.s11))
                                        + np.abs(sp.s12 * sp.s21))


def _band(f: np.ndarray, y: np.ndarray, lo: float, hi: float) -> tuple[np.ndarray, np.ndarray]:
    """The sweep's points inside [lo, hi], with y at the two edges added by interpolation
    (linear in log f) where the sweep has no point there: a decade sweep misses 500 MHz."""
    if not 0 < lo < hi:
        raise MeasureError(f"band {lo:g} to {hi:g} Hz is empty")
    if f.shape != y.shape or f.ndim != 1:
        raise MeasureError("figure and frequency differ in length")
    if np.iscomplexobj(y):
        raise MeasureError("a least or greatest needs a real figure (take db() or abs() first)")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("the sweep's frequencies do not rise")
    if f[0] > lo * (1 + EDGE_RTOL) or f[-1] < hi * (1 - EDGE_RTOL):
        raise MeasureError(f"the sweep ({f[0]:g} to {f[-1]:g} Hz) does not cover the band "
                           f"{lo:g} to {hi:g} Hz")
    keep = (f > lo * (1 + EDGE_RTOL)) & (f < hi * (1 - EDGE_RTOL))
    if keep.sum() < 1:
        raise MeasureError(f"no sweep point inside {lo:g} to {hi:g} Hz")
    edges = np.interp(np.log([lo, hi]), np.log(f), y)
    return (np.concatenate(([lo], f[keep], [hi])),
            np.concatenate(([edges[0]], y[keep], [edges[1]])))


def least(f, y, lo: float, hi: float) -> tuple[float, float]:
    """The least of y over [lo, hi] Hz and the frequency where it falls."""
    fb, yb = _band(np.asarray(f), np.asarray(y), lo, hi)
    i = int(np.argmin(yb))
    return float(yb[i]), float(fb[i])


def greatest(f, y, lo: float, hi: float) -> tuple[float, float]:
    """The greatest of y over [lo, hi] Hz and the frequency where it falls."""
    fb, yb = _band(np.asarray(f), np.asarray(y), lo, hi)
    i = int(np.argmax(yb))
    return float(yb[i]), float(fb[i])


def at(f, y, f0: float):
    """y at the sweep point f0 (a point of the sweep, not an interpolation)."""
    f = np.asarray(f)
    i = int(np.argmin(np.abs(f - f0)))
    if abs(f[i] - f0) > EDGE_RTOL * f0:
        raise MeasureError(f"{f0:g} Hz is not a point of the sweep (nearest {f[i]:g} Hz)")
    return np.asarray(y)[i]
