"""The settling attempt (architecture section 8, step 5e; DR-35): the block and each design of
studies/settling side by side at the 15 points, judged on every built row.

    scripts/settling_run.sh block BASE                     # the block, on a copy at BASE
    scripts/settling_run.sh attempt1 BASE studies/settling/attempt1.patch
    python3 -m arkrf.lna.settling_attempt                  # writes studies/settling/table.md

Read: each design's run folder build/settling/runs/NAME, which the script leaves: signoff's
spec/values.csv (every row's figure at every point and sample), the cancel check's output
(cancel.txt) and the settle bench's tau at the 15 points (settle.txt).  The rows' limits and
senses come from signoff's own files (the locked signoff/lna.limits.toml and the project's
signoff/lna.toml), never from here.  A design holds a row when every point and sample that the
block meets it at still meets it; the p1db row, unmet at most points, holds when no point's
IP1dB falls by more than the p1db bench's accuracy bound (arkrf.lna.accuracy).  A figure
missing, doubled or garbled raises; none is given a default.
"""
from __future__ import annotations

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from arkrf.lna import accuracy, corners

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "settling" / "runs"
TABLE = ROOT / "studies" / "settling" / "table.md"
LIMITS = (ROOT / "signoff" / "lna.limits.toml", ROOT / "signoff" / "lna.toml")
CANCEL_DB = -12.0        # the project's cancel check (arkrf.lna.cancel)
P1DB_BOUND_DB = accuracy.BENCHES["p1db"][1]


@dataclass(frozen=True)
class Design:
    name: str          # its run folder: RUNS / name
    title: str


DESIGNS = (Design("block", "the block"),
           Design("attempt1", "attempt 1: the loop amplifier doubled"),
           Design("attempt2", "attempt 2: attempt 1, and 0.1 pF from lp to VSS (CLP)"))


@dataclass(frozen=True)
class Row:
    name: str
    least: float | None
    most: float | None
    stretch: bool

    def met(self, v: float) -> bool:
        return ((self.least is None or v >= self.least)
                and (self.most is None or v <= self.most))


def rows(paths=LIMITS) -> dict[str, Row]:
    """Every [[spec]] row of signoff's files, with its limits."""
    out = {}
    for p in paths:
        if not Path(p).is_file():
            raise FileNotFoundError(f"{p}: missing (signoff's rows)")
        for s in tomllib.loads(Path(p).read_text()).get("spec", []):
            if "min" not in s and "max" not in s:
                raise ValueError(f"{p}: row {s.get('name')} has no limit")
            out[s["name"]] = Row(s["name"], s.get("min"), s.get("max"),
                                 bool(s.get("stretch", False)))
    return out


_WHERE = re.compile(r"^(\w+) temp=(-?\d+(?:\.\d+)?)$")


def point_key(where: str) -> str:
    """signoff's 'ss_rh temp=-40' as the point's key 'ss_rh_m40'; a sample's 'tt sample 7'
    as 'sample 7'."""
    m = _WHERE.match(where)
    if m:
        t = float(m[2])
        return f"{m[1]}_{'m' if t < 0 else ''}{abs(t):g}"
    m = re.match(r"^\w+ sample (\d+)$", where)
    if m:
        return f"sample {m[1]}"
    raise ValueError(f"where = {where!r}: neither a point nor a sample")


def read_values(path: Path) -> dict[str, dict[str, float]]:
    """signoff's values.csv: row -> {point key or 'sample N': value}."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no values.csv (signoff's spec check did not run)")
    out: dict[str, dict[str, float]] = {}
    with path.open() as f:
        for n, r in enumerate(csv.DictReader(f), 2):
            try:
                v, k = float(r["value"]), point_key(r["where"])
            except (KeyError, TypeError, ValueError) as e:
                raise ValueError(f"{path}:{n}: {e} in {r}") from None
            if not math.isfinite(v):
                raise ValueError(f"{path}:{n}: row {r['row']} is {r['value']}")
            if k in out.setdefault(r["row"], {}):
                raise ValueError(f"{path}:{n}: row {r['row']} at {k} twice")
            out[r["row"]][k] = v
    return out


def read_lines(path: Path, name: str) -> dict[str, float]:
    """`KEY: name = value ...` lines (the cancel check's and the settle runs'), a point each."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing")
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        m = re.match(rf"(\w+): {name} = (\S+?),?(?:\s|$)", line)
        if not m:
            continue
        if m[1] in out:
            raise ValueError(f"{path}:{n}: {name} of {m[1]} printed twice")
        v = float(m[2])
        if not math.isfinite(v):
            raise ValueError(f"{path}:{n}: {name} of {m[1]} is {m[2]}")
        out[m[1]] = v
    missing = [p.key for p in corners.points() if p.key not in out]
    if missing:
        raise ValueError(f"{path}: no {name} at {', '.join(missing)}")
    return out


def read_design(folder: Path) -> dict:
    folder = Path(folder)
    vals = read_values(folder / "spec" / "values.csv")
    vals["cancel"] = read_lines(folder / "cancel.txt", "cancel_db")
    vals["tau"] = read_lines(folder / "settle.txt", "settle_tau_ns")
    c = folder / "COMMIT"
    out_faults = read_faults(folder / "signoff.txt")
    if not c.is_file():
        raise FileNotFoundError(f"{c}: missing (the commit and patches the run was made from)")
    return {"values": vals, "commit": c.read_text().split()[0][:7], "faults": out_faults}


def read_faults(path: Path) -> tuple[str, list[str]]:
    """signoff's faults check in its printed report: its summary, and each fault it failed
    (name: the first words of why)."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing (signoff's printed report)")
    lines = path.read_text().splitlines()
    at = [i for i, ln in enumerate(lines) if re.match(r"^(PASS|FAIL)\s+faults\s", ln)]
    if len(at) != 1:
        raise ValueError(f"{path}: the faults check's line found {len(at)} times, not once")
    head = re.sub(r"\s+", " ", lines[at[0]]).strip()
    failed = []
    for ln in lines[at[0] + 1:]:
        m = re.match(r"^\s+fail (\w+): (.*)$", ln)
        if not m:
            break
        failed.append(f"{m[1]}: {m[2][:150]}")
    return head, failed


@dataclass(frozen=True)
class Verdict:
    row: str
    worst: tuple[str, float, str, float]   # block's worst (where, value), the design's
    met: tuple[int, int, int]              # points met by the block, by the design, of all
    lost: list[str]                        # where the block meets the row and the design not
    holds: bool
    note: str = ""


def worst(values: dict[str, float], row: Row) -> tuple[str, float]:
    """The value furthest on the failing side: least for a row with a least limit, greatest
    for one with a greatest."""
    if not values:
        raise ValueError(f"row {row.name}: no values")
    pick = min if row.least is not None else max
    k = pick(values, key=lambda q: values[q])
    return k, values[k]


def judge(row: Row, block: dict[str, float], design: dict[str, float]) -> Verdict:
    if set(block) != set(design):
        raise ValueError(f"row {row.name}: the designs were measured at different points "
                         f"({sorted(set(block) ^ set(design))})")
    lost = [k for k in block if row.met(block[k]) and not row.met(design[k])]
    met = (sum(map(row.met, block.values())), sum(map(row.met, design.values())), len(block))
    holds, note = not lost, ""
    if row.name == "p1db":
        fall = {k: design[k] - block[k] for k in block}
        k = min(fall, key=lambda q: fall[q])
        holds = fall[k] >= -P1DB_BOUND_DB
        note = (f"largest fall {-fall[k]:.3f} dB at {k} (bound {P1DB_BOUND_DB:g} dB)"
                if fall[k] < 0 else "no point falls")
    return Verdict(row.name, (*worst(block, row), *worst(design, row)), met, lost, holds, note)


def verdicts(block: dict, design: dict, specs: dict[str, Row]) -> list[Verdict]:
    """Each row measured in both designs, and the cancel check.  A row in neither (not built:
    the layout's) is left out; a row in one only raises."""
    out = []
    for name, row in specs.items():
        if name not in block and name not in design:
            continue
        if name not in block or name not in design:
            raise ValueError(f"row {name}: in one design's values only")
        out.append(judge(row, block[name], design[name]))
    out.append(judge(Row("cancel", None, CANCEL_DB, False), block["cancel"], design["cancel"]))
    return out


POINT_COLUMNS = (("tau", "tau (ns)", ".1f"), ("gain", "gain (dB)", ".2f"),
                 ("nf", "NF (dB)", ".2f"), ("s11", "S11 (dB)", ".2f"),
                 ("idd", "IDD (mA)", ".2f"), ("p1db", "IP1dB (dBm)", ".2f"),
                 ("iip3", "IIP3 (dBm)", ".2f"), ("loop_pm", "loop PM (deg)", ".1f"),
                 ("loop_gain", "loop gain (dB)", ".1f"), ("cancel", "cancel (dB)", ".2f"),
                 ("startup", "startup", ".5f"))


def table(designs: dict[str, dict]) -> str:
    specs = rows()
    block = designs["block"]
    L = [
        "# The settling attempts: the block and each attempt at the 15 points",
        "",
        "Generated by `python3 -m arkrf.lna.settling_attempt` (arkrf/lna/settling_attempt.py) "
        "from the runs of `scripts/settling_run.sh`; do not edit. Each design ran on a copy of "
        "the project at commit " + ", ".join(f"{d['commit']} ({n})" for n, d in designs.items())
        + ": `signoff run signoff/lna.toml` (every row at the 15 points and the 30 mismatch "
        "samples), `make cancel`, and the settle bench at the 15 points (OUT's tau after the "
        "step from -40 to -7 dBm). A design holds a row when every point or sample where the "
        "block meets it still meets it; the p1db row, unmet at most points, holds when no "
        f"point's IP1dB falls by more than the p1db bench's accuracy bound, {P1DB_BOUND_DB:g} "
        "dB (docs/studies/accuracy.md). Stretch rows are printed and judged alike.",
        "",
    ]
    for name, d in designs.items():
        if name == "block":
            continue
        vs = verdicts(block["values"], d["values"], specs)
        tb, td = max(block["values"]["tau"].values()), max(d["values"]["tau"].values())
        L += [
            f"## {next(x.title for x in DESIGNS if x.name == name)}",
            "",
            f"Slowest tau: {tb:.2f} ns (block) and {td:.2f} ns ({name}), "
            f"{(1 - td / tb) * 100:.0f} % shorter.",
            "",
            "| row | limit | block: worst | met | " + name + ": worst | met | holds | note |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for v in vs:
            row = specs.get(v.row, Row("cancel", None, CANCEL_DB, False))
            lim = (f">= {row.least:g}" if row.least is not None else f"<= {row.most:g}") + (
                " (stretch)" if row.stretch else "")
            note = v.note + ("; " if v.note and v.lost else "") + (
                f"lost at {', '.join(v.lost)}" if v.lost else "")
            L.append(f"| {v.row} | {lim} | {v.worst[1]:.4g} ({v.worst[0]}) | "
                     f"{v.met[0]} of {v.met[2]} | {v.worst[3]:.4g} ({v.worst[2]}) | "
                     f"{v.met[1]} of {v.met[2]} | {'yes' if v.holds else 'NO'} | {note} |")
        bad = [v.row for v in vs if not v.holds]
        fh, ff = d["faults"]
        unbuilt = [n for n in specs if n not in block["values"]]
        L += ["", f"Not measured in either design (not built): {', '.join(unbuilt) or 'none'}.",
              "", f"signoff's faults on {name}'s copy: {fh}" + (
                  "; " + "; ".join(ff) if ff else "") + f" (the block's: {block['faults'][0]}).",
              "", f"Every row holds: {'yes' if not bad else 'no (' + ', '.join(bad) + ')'}.",
              "", "### The 15 points (block / " + name + ")", "",
              "| point | " + " | ".join(c[1] for c in POINT_COLUMNS) + " |",
              "|---|" + "---|" * len(POINT_COLUMNS)]
        for p in corners.points():
            cells = []
            for key, _, fmt in POINT_COLUMNS:
                a, b = block["values"][key][p.key], d["values"][key][p.key]
                cells.append(f"{a:{fmt}} / {b:{fmt}}")
            L.append(f"| {p.name} | " + " | ".join(cells) + " |")
        L.append("")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", type=Path, default=RUNS)
    ap.add_argument("--out", type=Path, default=TABLE)
    a = ap.parse_args(argv)
    try:
        designs = {d.name: read_design(a.runs / d.name) for d in DESIGNS}
        text = table(designs)
    except (ValueError, FileNotFoundError, KeyError) as e:
        print(f"settling_attempt: {e}", file=sys.stderr)
        return 1
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
