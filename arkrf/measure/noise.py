"""Noise figure from ngspice's .noise, and the cancellation figures of the LNA.

The bench drives the input through the source resistance Rs with that resistor noiseless
(`noisy=0`) and the load noiseless too, and runs `noise v(out) vs ... 1` with `set sqrnoise`,
so every spectrum is in V^2/Hz and inoise_spectrum is the noise the amplifier adds, referred to
the source's open-circuit voltage.  The source is counted at T0 = 290 K by the formula, whatever
temperature the deck runs at (design review DR-3):

    F = 1 + inoise / (4 k T0 Rs)

Each device's share of F - 1 (`shares`) is its output noise over the whole output noise,
times F - 1: the vectors are grouped by device path (xdut.xm1 holds every vector of M1).

Cancellation (architecture 2.4, DR-5, DR-21) uses two runs: `enabled`, the amplifier as it is,
and `disabled`, in which M1's noise reaches OUT through the common-gate path alone.  The LNA's
disabled run (arkrf.lna.block.cgonly) moves the coupling capacitor's far end onto a dummy of
M2 and holds M2's own gate at AC ground, so X is loaded as in the amplifier; the first
definition, g2 alone at AC ground, loaded X with the whole coupling capacitor (the listed miss
open:noise_disable_loads_x).  This code reads the two runs it is given.
    nf_1g_nocancel_db  the enabled run's NF with M1's part of the output noise replaced by its
                       part in the disabled run: M1 uncancelled, the signal path intact
    nf_1g_cgonly_db    the disabled run's NF: the common-gate path alone
    cancel_k           290 K x (F_nocancel - F): the noise temperature cancellation removes
    cancel_residual    M1's output noise enabled over disabled: 0 when M1 cancels, 1 when the
                       common-source path takes none of it away
    cancel_db          the same in dB: it rises whichever path is off balance
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from arkrf.measure.read import MeasureError, Table
from arkrf.measure.sparams import at

K_B = 1.380649e-23  # J/K
T0 = 290.0          # K, the noise figure's reference temperature
# per-device parts must add up to the total; more than this apart means the spectra are not
# all in V^2/Hz (`set sqrnoise` missing) or a part was misread
SUM_RTOL = 0.01


@dataclass(frozen=True)
class NoiseRun:
    source: str
    f: np.ndarray
    onoise: np.ndarray            # V^2/Hz at the output
    inoise: np.ndarray            # V^2/Hz referred to the source's open-circuit voltage
    parts: dict[str, np.ndarray]  # V^2/Hz at the output, one entry a device

    @property
    def gain2(self) -> np.ndarray:
        """|vout / vs|^2, as ngspice refers the output noise to the input."""
        return self.onoise / self.inoise

    def part(self, names) -> np.ndarray:
        """The summed output noise of the devices `names` (their whole vector names)."""
        if isinstance(names, str) or not names:
            raise MeasureError("name the devices' noise vectors as a non-empty list")
        missing = [n for n in names if n not in self.parts]
        if missing:
            raise MeasureError(f"{self.source}: no noise part {', '.join(missing)} (parts: "
                               f"{', '.join(sorted(self.parts))})")
        return sum(self.parts[n] for n in names)


def noise_run(t: Table) -> NoiseRun:
    """The noise1 plot of one .noise run, written by `wrdata FILE all` (or the spectra and every
    device part by name).  A device's part is the vector that others extend with a sub-source:
    onoise_r.x1.r1 has _thermal and _1overf, onoise.m.x1.xm1.m... has .id, .rg, .1overf ..."""
    if t.scale != "frequency":
        raise MeasureError(f"{t.source}: scale {t.scale!r}; a noise run's is frequency")
    on, inn = t["onoise_spectrum"], t["inoise_spectrum"]
    names = [n for n in t.vectors if n.startswith("onoise") and n != "onoise_spectrum"]
    parts = {}
    for n in names:
        if any(n != p and n.startswith(p) and n[len(p)] in "._"
               and not any(c in n[len(p) + 1:] for c in "._") for p in names):
            continue  # a sub-source of a device listed on its own
        parts[n] = t[n]
    for n, v in [("onoise_spectrum", on), ("inoise_spectrum", inn), *parts.items()]:
        if np.iscomplexobj(v) or np.any(v < 0):
            raise MeasureError(f"{t.source}: {n} is not a power density (negative or complex)")
    if np.any(inn <= 0) or np.any(on <= 0):
        raise MeasureError(f"{t.source}: a zero noise spectrum: is the source resistor the "
                           "only noise, and noiseless?")
    if not parts:
        raise MeasureError(f"{t.source}: no per-device noise (run noise with pts_per_summary 1 "
                           "and write every vector)")
    total = sum(parts.values())
    if np.any(np.abs(total / on - 1) > SUM_RTOL):
        worst = float(np.max(np.abs(total / on - 1)))
        raise MeasureError(f"{t.source}: the devices' noise adds up to {1 + worst:.3g} x the "
                           "total, not 1 (set sqrnoise, so every part is in V^2/Hz)")
    return NoiseRun(t.source, t.x, on, inn, parts)


def device_path(vector: str) -> str:
    """The device path of a part's vector: onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8 ->
    xdut.xm1.msky130_fd_pr__nfet_01v8, onoise_r.xdut.xr1.rbody -> xdut.xr1.rbody, onoise_rlsh
    -> rlsh."""
    for pre in ("onoise.m.", "onoise_r.", "onoise."):
        if vector.startswith(pre):
            return vector[len(pre):]
    if vector.startswith("onoise_"):
        return vector[len("onoise_"):]
    raise MeasureError(f"{vector}: not a noise part's vector (onoise...)")


def _under(path: str, prefix: str) -> bool:
    return path == prefix or path.startswith(prefix + ".")


def shares(run: NoiseRun, f0: float, groups: dict[str, list[str]], rest: tuple[str, str] | None = None,
           rs: float = 50.0) -> dict[str, float]:
    """F - 1 at f0 of each group of devices.  groups maps a name to device paths (xdut.xm1):
    a part belongs to a path that is its device path or a dotted prefix of it.  rest =
    (name, path) takes every part under path that no group names.  A part in no group, or in
    two, or a group that holds no part, fails: no noise is left uncounted."""
    if not groups:
        raise MeasureError("name at least one group of devices")
    members: dict[str, list[str]] = {g: [] for g in groups}
    if rest is not None:
        if rest[0] in members:
            raise MeasureError(f"group {rest[0]} is named twice")
        members[rest[0]] = []
    for vec in run.parts:
        path = device_path(vec)
        hit = [g for g, prefixes in groups.items() if any(_under(path, q) for q in prefixes)]
        if len(hit) > 1:
            raise MeasureError(f"{run.source}: {vec} is in groups {', '.join(hit)}")
        if not hit and rest is not None and _under(path, rest[1]):
            hit = [rest[0]]
        if not hit:
            raise MeasureError(f"{run.source}: {vec} is in no group")
        members[hit[0]].append(vec)
    empty = [g for g, m in members.items() if not m]
    if empty:
        raise MeasureError(f"{run.source}: no noise part in group {', '.join(empty)}")
    ref = float(at(run.f, run.gain2, f0)) * 4 * K_B * T0 * rs
    return {g: float(at(run.f, run.part(m), f0)) / ref for g, m in members.items()}


def factor(inoise, rs: float = 50.0):
    """Noise factor from the added input-referred noise (V^2/Hz), the source at 290 K."""
    return 1 + np.asarray(inoise) / (4 * K_B * T0 * rs)


def nf_db(inoise, rs: float = 50.0):
    return 10 * np.log10(factor(inoise, rs))


@dataclass(frozen=True)
class Cancellation:
    f: float
    nf_db: float
    nf_nocancel_db: float
    nf_cgonly_db: float
    cancel_k: float
    residual: float

    @property
    def cancel_db(self) -> float:
        """M1's output noise enabled over disabled, in dB (-inf where it cancels exactly)."""
        return 10 * np.log10(self.residual) if self.residual > 0 else -np.inf


def cancellation(enabled: NoiseRun, disabled: NoiseRun, m1: list[str], f0: float = 1e9,
                 rs: float = 50.0) -> Cancellation:
    """The cancellation figures at f0 (a point of both runs).  m1: the noise vectors of the
    common-gate device, whose noise the common-source path cancels."""
    s_en = float(at(enabled.f, enabled.part(m1), f0))
    s_dis = float(at(disabled.f, disabled.part(m1), f0))
    if s_dis <= 0:
        raise MeasureError(f"{disabled.source}: M1 adds no noise at OUT with the "
                           "common-source path disabled: nothing to cancel")
    on, g2 = float(at(enabled.f, enabled.onoise, f0)), float(at(enabled.f, enabled.gain2, f0))
    f_en = float(factor(at(enabled.f, enabled.inoise, f0), rs))
    f_nc = float(factor((on - s_en + s_dis) / g2, rs))
    f_cg = float(factor(at(disabled.f, disabled.inoise, f0), rs))
    return Cancellation(f=f0, nf_db=10 * np.log10(f_en), nf_nocancel_db=10 * np.log10(f_nc),
                        nf_cgonly_db=10 * np.log10(f_cg), cancel_k=T0 * (f_nc - f_en),
                        residual=s_en / s_dis)
