"""Readers of ngspice output: `wrdata` tables and `name = value` figure lines.

A table is written by `wrdata FILE vec ...` with `set wr_vecnames` (a header of names) and
`set wr_singlescale` (one scale column first).  A complex vector (an AC voltage) takes two
columns under the same name, real then imaginary.  Anything the reader cannot be sure of is an
error: a missing or empty file, a missing header, a row of the wrong length, a word where a
number should be, a NaN or an infinity, a vector of no points.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A figure cannot be known: its input is missing, garbled or outside what the code can
    judge.  Never caught to give a default."""


@dataclass(frozen=True)
class Table:
    source: str                     # the file it came from, for messages
    scale: str                      # name of the scale column: time, frequency, ...
    x: np.ndarray                   # the scale
    vectors: dict[str, np.ndarray] = field(default_factory=dict)

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            return self.vectors[name]
        except KeyError:
            raise MeasureError(f"{self.source}: no vector {name!r} (it holds "
                               f"{', '.join(sorted(self.vectors)) or 'none'})") from None

    def __contains__(self, name: str) -> bool:
        return name in self.vectors


def read_wrdata(path: str | Path) -> Table:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such ngspice output file")
    return parse_wrdata(path.read_text(errors="replace"), str(path))


def parse_wrdata(text: str, source: str = "<wrdata>") -> Table:
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise MeasureError(f"{source}: empty file")
    names = lines[0].split()
    if _is_number(names[0]):
        raise MeasureError(f"{source}: no header of vector names (set wr_vecnames before wrdata)")
    if len(names) < 2:
        raise MeasureError(f"{source}: header names no vector: {lines[0]!r}")
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        cells = ln.split()
        if len(cells) != len(names):
            raise MeasureError(f"{source}, line {n}: {len(cells)} columns where the header has "
                               f"{len(names)} (set wr_singlescale before wrdata): {ln[:120]!r}")
        try:
            row = [float(c) for c in cells]
        except ValueError:
            raise MeasureError(f"{source}, line {n}: not a number: {ln[:120]!r}") from None
        if not all(math.isfinite(v) for v in row):
            raise MeasureError(f"{source}, line {n}: NaN or infinity: {ln[:120]!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{source}: the vectors hold no points")
    data = np.array(rows)
    scale, x = names[0], data[:, 0]
    vectors: dict[str, np.ndarray] = {}
    i = 1
    while i < len(names):
        name = names[i]
        run = 1
        while i + run < len(names) and names[i + run] == name:
            run += 1
        if name == scale and run == 1 and np.array_equal(data[:, i], x):
            pass  # `wrdata all` writes the scale again as a vector of its own
        elif name in vectors or name == scale:
            raise MeasureError(f"{source}: vector {name!r} written twice")
        elif run == 1:
            vectors[name] = data[:, i]
        elif run == 2:
            vectors[name] = data[:, i] + 1j * data[:, i + 1]
        else:
            raise MeasureError(f"{source}: {run} columns named {name!r}; a vector takes one "
                               "(real) or two (complex)")
        i += run
    if not vectors:
        raise MeasureError(f"{source}: no vector besides the scale {scale!r}")
    return Table(source, scale, x, vectors)


# `name = value` as ngspice's `print` of a scalar and the benches' `echo` write it
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s=\s*(.*?)\s*$")


def read_figures(text: str, names: list[str] | tuple[str, ...] = ()) -> dict[str, float]:
    """Every `name = value` line of `text`.  Raise on a value that is not a finite number, on
    any of `names` not printed, and on a name printed twice (any name when `names` is empty,
    else one of `names`: ngspice prints its own summaries, such as inoise_total, once a run)."""
    out: dict[str, float] = {}
    twice: set[str] = set()
    for n, ln in enumerate(text.splitlines(), start=1):
        m = _FIGURE.match(ln)
        if not m:
            continue
        name, value = m.groups()
        try:
            v = float(value)
        except ValueError:
            raise MeasureError(f"line {n}: figure {name} is not a number: {ln.strip()!r}") from None
        if not math.isfinite(v):
            raise MeasureError(f"line {n}: figure {name} is {value}")
        if name in out and (not names or name in names):
            raise MeasureError(f"line {n}: figure {name} printed twice")
        if name in out:
            twice.add(name)
        out[name] = v
    for name in twice:
        del out[name]  # printed twice and asked for by nobody: no single value to give
    missing = [k for k in names if k not in out]
    if missing:
        raise MeasureError(f"figures not printed: {', '.join(missing)}")
    return out


def _is_number(s: str) -> bool:
    try:
        float(s)
    except ValueError:
        return False
    return True
