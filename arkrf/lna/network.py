"""A small-signal network solved by nodal analysis at one frequency, with noise.

Elements: admittances between nodes (a resistor, a capacitor, a lossy inductor), voltage-
controlled current sources (a transistor's gm, gmb and gds), and noise current sources with a
power spectral density (A^2/Hz).  Node "0" is ground; every other node is named.  This is the
sizing's exact model of the LNA: it holds what the hand relations leave out (body effect,
output conductance, every capacitance, the coupling dividers and the input match).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from arkrf.measure.noise import K_B  # noqa: F401  (the sizing imports it from here)


@dataclass
class Network:
    nodes: list[str] = field(default_factory=list)
    _y: list[tuple[str, str, object]] = field(default_factory=list)     # a, b, y(w) or number
    _g: list[tuple[str, str, str, str, float]] = field(default_factory=list)
    noise: dict[str, tuple[str, str, float]] = field(default_factory=dict)
    _blk: list[tuple[str, str, float, float]] = field(default_factory=list)

    def _node(self, n: str) -> None:
        if n != "0" and n not in self.nodes:
            self.nodes.append(n)

    def y(self, a: str, b: str, y) -> None:
        """An admittance between a and b: a number (S) or a function of omega."""
        self._node(a), self._node(b)
        self._y.append((a, b, y))

    def r(self, a: str, b: str, r: float, temp_c: float | None = None, name: str = "") -> None:
        """A resistor; with temp_c, its thermal noise 4 k T / R under `name`."""
        if not r > 0:
            raise ValueError(f"resistor {name or (a, b)}: r = {r!r} ohm, not positive")
        self.y(a, b, 1.0 / r)
        if temp_c is not None:
            self.i_noise(name or f"r_{a}_{b}", a, b, 4 * K_B * (temp_c + 273.15) / r)

    def c(self, a: str, b: str, c: float) -> None:
        """A capacitor.  A device's charge derivative may be slightly negative (the kit's
        pfet gives -4 fF gate to drain at some points), so the sign is not judged here."""
        if not math.isfinite(c):
            raise ValueError(f"capacitor {(a, b)}: c = {c!r} F, not a number")
        self.y(a, b, lambda w, c=c: 1j * w * c)

    def l(self, a: str, b: str, l: float, rser: float = 0.0) -> None:
        self.y(a, b, lambda w, l=l, rser=rser: 1.0 / (rser + 1j * w * l))

    def gm(self, out_p: str, out_n: str, ctl_p: str, ctl_n: str, g: float) -> None:
        """A current g (v(ctl_p) - v(ctl_n)) flowing from out_p through the source to out_n
        (as a transistor's drain current flows from drain to source)."""
        for n in (out_p, out_n, ctl_p, ctl_n):
            self._node(n)
        self._g.append((out_p, out_n, ctl_p, ctl_n, g))

    def block(self, nodes: list[str], g, c) -> None:
        """A multi-terminal device by its admittance matrix Y = g + j omega c between
        `nodes` (rows: current into each node per volt on each node)."""
        n = len(nodes)
        if len(g) != n or len(c) != n or any(len(r) != n for r in (*g, *c)):
            raise ValueError(f"block on {nodes}: g and c must be {n} x {n}")
        for a in nodes:
            self._node(a)
        for i, a in enumerate(nodes):
            for j, b in enumerate(nodes):
                gij, cij = g[i][j], c[i][j]
                if not (math.isfinite(gij) and math.isfinite(cij)):
                    raise ValueError(f"block on {nodes}: entry {a},{b} is not a number")
                self._blk.append((a, b, gij, cij))

    def i_noise(self, name: str, a: str, b: str, psd: float) -> None:
        if name in self.noise:
            raise ValueError(f"noise source {name!r} given twice")
        if not psd >= 0:
            raise ValueError(f"noise source {name!r}: psd = {psd!r}, negative")
        self._node(a), self._node(b)
        self.noise[name] = (a, b, psd)

    def matrix(self, f: float) -> np.ndarray:
        w = 2 * math.pi * f
        n = len(self.nodes)
        ix = {name: i for i, name in enumerate(self.nodes)}
        m = np.zeros((n, n), dtype=complex)
        for a, b, y in self._y:
            v = y(w) if callable(y) else y
            for p, q, s in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if p != "0" and q != "0":
                    m[ix[p], ix[q]] += s * v
        for a, b, g, c in self._blk:
            # the current into a per volt on b: a KCL row of a, a column of b
            if a != "0" and b != "0":
                m[ix[a], ix[b]] += g + 1j * w * c
        for op, on, cp, cn, g in self._g:
            # KCL rows: current leaving out_p through the source, entering out_n
            for row, sr in ((op, 1), (on, -1)):
                if row == "0":
                    continue
                for col, sc in ((cp, 1), (cn, -1)):
                    if col != "0":
                        m[ix[row], ix[col]] += sr * sc * g
        return m

    def solve(self, f: float, inject: dict[str, complex]) -> dict[str, complex]:
        """Node voltages for currents injected into nodes (A, into the node)."""
        rhs = np.zeros(len(self.nodes), dtype=complex)
        for n, i in inject.items():
            if n != "0":
                rhs[self.nodes.index(n)] += i
        v = np.linalg.solve(self.matrix(f), rhs)
        out = dict(zip(self.nodes, v))
        out["0"] = 0.0
        return out

    def noise_at(self, f: float, out: str) -> dict[str, float]:
        """Each noise source's voltage PSD at node `out` (V^2/Hz)."""
        res = {}
        for name, (a, b, psd) in self.noise.items():
            # a noise current from a to b through the source leaves a and enters b
            v = self.solve(f, {a: -1.0, b: 1.0})
            res[name] = psd * abs(v[out]) ** 2
        return res
