"""The LNA's transient benches: the schedules of the p1db, twotone and settle benches, and the
posts that read their records (signoff's posts for p1db and twotone, the settling study's for
settle).

    python3 -m arkrf.lna.transient p1db RUNDIR     # ip1db_dbm, each level's gain, OUT, IDD
    python3 -m arkrf.lna.transient twotone RUNDIR  # iip3_dbm at both levels, IM3 slopes, OUT
    python3 -m arkrf.lna.transient settle RUNDIR   # tau and the 10 mV settling of OUT's mean
    python3 -m arkrf.lna.transient levels VALUES   # the twotone levels against each P1dB that
                                                   # signoff measured (its spec/values.csv)
    python3 -m arkrf.lna.transient probe tt_27     # the p1db bench at one point and its gate-feed
                                                   # check: GATEFEED PASS, FAIL or ERROR

Both benches drive the 50 ohm source's open-circuit node s1 with one tone at 1 GHz whose
level steps at whole periods; every count is a count of grid periods (1 ns) and points, never
seconds (architecture 2.4, 7).  The settle bench steps once, from the p1db bench's first level
to its top one, the largest step of OUT's mean that the p1db bench makes; its time constant
sets the p1db bench's counts (DR-18, DR-24): every level settles at least SETTLE_TAUS time
constants, and the two windows the drift check compares start at least one apart.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

from arkrf.measure import read_wrdata
from arkrf.measure import __main__ as measure_cli
from arkrf.measure import steps as st

TONE_HZ = 1e9
# Integration (architecture 2.4, DR-27; the accuracy study, arkrf/lna/accuracy.py, `make
# accuracy`, docs/studies/accuracy.md): ngspice's relative tolerance in every transient bench
# (p1db, twotone, settle and startup), written into each deck as `.options`, so that the AC
# benches keep the default; and the records' step, POINTS samples a period of the tone, which
# is also the integrator's largest step unless MAX_STEP_S is set.  At the default reltol
# (1e-3) the integrator pumps charge into the gates that resistors alone feed, and the
# figures follow the step without converging.
RELTOL = 1e-4
POINTS = 32               # samples a period of the tone: 31.25 ps
MAX_STEP_S: float | None = None     # the integrator's largest step; None: the record's step
# The levels (dBm available from the source): the first at least 20 dB below every P1dB the
# benches have read (-9.1 to -11.6 dBm on the schematic, over the 15 points and the mismatch
# samples); three 3 dB apart around -10 dBm, through which the P1dB is read by a quadratic
# (arkrf.measure.steps.compression_point; the accuracy study holds it against a reference
# run in 0.5 dB steps).  They bracket a P1dB from -13 to -7 dBm, and fail outside it.
LEVELS_DBM = (-40.0, -13.0, -10.0, -7.0)

# The resistors that alone feed a gate (RF into M4's gate, RB2 into M2's; block.gate_feeds
# finds them in the block's instances, tests/test_transient.py holds the two equal): the mean
# voltage across each in a settled window is zero, since the kit's MOS models carry no gate
# current.  name -> (the gate's net, the far end's), as the benches probe them.
GATE_FEEDS = {"rf": ("xdut.g4", "xdut.lp"), "rb2": ("xdut.g2", "xdut.vb2")}
# The largest mean drop across a gate feed in a read window, mV, a bench each (the accuracy
# study: the steepest measured link between drop and figure, so that a drop at the limit moves
# the figure by at most the bound, 0.05 dB for P1dB, 0.1 dB for IIP3)
P1DB_DROP_LIMIT_MV = 0.9
TWOTONE_DROP_LIMIT_MV = 1.6

# The settling study (arkrf/lna/settling.py, `make settling`, docs/studies/settling.md): OUT's
# mean after a step from the first level to the top one settles slowest at ss_rh/-40 C, tau =
# 72.29 ns at RELTOL and POINTS above (with ngspice started as signoff starts it), here rounded
# up to 0.1 ns.  It is the DC loop's own settling under the tone; the block before settling
# attempt 2 (studies/settling: the loop amplifier doubled) read 145.04 ns there, and the landed
# bench 165.82 ns from a step to -6 dBm at the default tolerance, under which tau had not
# converged (docs/studies/accuracy.md).  The counts below follow from it (tests/test_transient.py
# holds them): settle >= SETTLE_TAUS tau, the compared windows' starts >= 1 tau apart.
TAU_MAX_NS = 72.3
# Six, not the five that OUT's drift alone asks (DR-18): a level's first window also holds the
# DC loop's settling current, which flows through RF into M4's gate and reads as a mean drop
# across RF in the gate-feed check.  By hand it is RF (CC4 + Cgg4) b / tau e^(-settle/tau),
# b g4's slow part (154 mV at ss_rh/-40 C): 1.07 mV at 5 tau, 0.39 mV at 6.  At 5 tau the
# p1db bench read 0.911 mV at ss_rh/-40 C, -7 dBm, past the 0.9 mV limit (`signoff run
# signoff/lna.toml` on settling attempt 2 before this was set); the block before it, whose tau
# was twice as long, left 0.69 mV at 5 tau.  At 6 the accuracy study reads the settle bench's
# -40 to -7 dBm step in these windows at 0.818 mV (docs/studies/accuracy.md), twice the hand
# figure, which takes g4's slow part alone: 0.08 mV under the limit
SETTLE_TAUS = 6.0
WINDOW = 10               # periods a window: 10 whole periods of 1 GHz for the FFT and mean
P1DB = st.Steps(tones=(TONE_HZ,), levels_dbm=LEVELS_DBM, grid_hz=TONE_HZ,
                settle=math.ceil(SETTLE_TAUS * TAU_MAX_NS), window=WINDOW, windows=2,
                gap=math.ceil(TAU_MAX_NS) - WINDOW, points=POINTS)

# The twotone bench (architecture 2.4): two tones 20 MHz apart around 1 GHz, each a whole
# multiple of a 10 MHz grid, so that a window of whole grid periods holds whole periods of both
# tones and of both IM3 products (0.97 and 1.03 GHz): the FFT is coherent.  The beat, 20 MHz,
# lies above the DC loop's crossover (5.8 MHz at most), so the loop does not follow it.
# Levels per tone: the upper 18.5 dB under the least IP1dB of the 15 points on the schematic
# (-11.49 dBm, tt/85 C, signoff at eb851be), to leave room for mismatch and extraction over the
# 10 dB that the measurement asks (`levels` holds it against every P1dB signoff measured); the
# lower 5 dB under it confirms the 3:1 slope.  In a trial at tt 27 C the slope read 3.03, 3.10
# and 3.36 dB/dB from the levels -38/-33, -33/-28 and -28/-23 dBm: the higher pair already
# holds fifth-order terms.  Counts in grid periods (100 ns): settle >= 5 time constants,
# windows of 2 (200 ns), whose starts lie >= 1 time constant apart.
TWOTONE_HZ = (0.99e9, 1.01e9)
TWOTONE_GRID_HZ = 1e7
TWOTONE_LEVELS_DBM = (-35.0, -30.0)
_TT_TAU = TAU_MAX_NS * 1e-9 * TWOTONE_GRID_HZ          # the time constant in grid periods
TWOTONE = st.Steps(tones=TWOTONE_HZ, levels_dbm=TWOTONE_LEVELS_DBM, grid_hz=TWOTONE_GRID_HZ,
                   settle=math.ceil(SETTLE_TAUS * _TT_TAU), window=2, windows=2,
                   gap=max(0, math.ceil(_TT_TAU) - 2), points=POINTS)

# The settle bench: the first level for STEP_AT periods, then the top level for SETTLE_RUN
# periods (more than 10 of the slowest time constant, so the fit's end is settled); the fit
# starts SKIP periods after the step, past the coupling capacitors' fast part.
STEP_AT = 100
SETTLE_RUN = 1700
SKIP = 20

# the benches' nodes: the source's open-circuit voltage, OUT (DC-coupled) and the load
VIN, VOUT, VLOAD, SUPPLY = "s1", "out", "p2", "vdd"


def settle_stimulus(node: str = VIN) -> str:
    """The settle bench's tone: LEVELS_DBM[0] until STEP_AT periods, then LEVELS_DBM[-1],
    in the source's open-circuit volts."""
    a0 = st.amplitude(LEVELS_DBM[0]) / st._scale("open")
    a1 = st.amplitude(LEVELS_DBM[-1]) / st._scale("open")
    t1, t2 = STEP_AT / TONE_HZ, (STEP_AT + SETTLE_RUN) / TONE_HZ
    return (f"vstim_level stim_level 0 pwl(0 {a0:.9g} {t1:.12g} {a0:.9g} {t1:.12g} {a1:.9g} "
            f"{t2:.12g} {a1:.9g})\n"
            f"bstim {node} 0 v = v(stim_level)*(sin(2*pi*{TONE_HZ:.12g}*time))\n")


def max_step(dt: float) -> float:
    """The integrator's largest step in a bench whose record has step dt."""
    return dt if MAX_STEP_S is None else MAX_STEP_S


def tran(s: st.Steps) -> str:
    """A stepped bench's .tran arguments: the record's step, its length, from 0, the largest
    step."""
    return f"{s.dt:.12g} {s.tstop:.12g} 0 {max_step(s.dt):.12g}"


def settle_tran() -> str:
    dt = 1 / (TONE_HZ * POINTS)
    return f"{dt:.12g} {(STEP_AT + SETTLE_RUN) / TONE_HZ:.12g} 0 {max_step(dt):.12g}"


def options() -> str:
    """The transient benches' tolerance as a deck line."""
    return f".options reltol={RELTOL:g}\n"


def feed_vectors() -> list[str]:
    """The gate feeds' nets as vectors a bench saves."""
    return [f"v({n})" for pair in GATE_FEEDS.values() for n in pair]


def feed_records(t) -> dict:
    """Each gate feed's two records (the gate's end, the far end) from a bench's record."""
    return {k: (t[f"v({g})"], t[f"v({far})"]) for k, (g, far) in GATE_FEEDS.items()}


def vectors() -> list[str]:
    """What the p1db, twotone and settle benches save and write: the source's open-circuit
    voltage, the load, OUT, the supply's current and the gate feeds' ends."""
    return [f"v({VIN})", f"v({VLOAD})", f"v({VOUT})", f"i({SUPPLY})", *feed_vectors()]


def _feed_args(limit_mv: float) -> list[str]:
    return [*(a for name, (g, far) in GATE_FEEDS.items() for a in ("--feed", f"{name}={g},{far}")),
            "--drop-limit", f"{limit_mv:g}"]


def _schedule(s: st.Steps) -> list[str]:
    """arkrf.measure's arguments that state a schedule."""
    return ["--source", "open", "--tones", *(f"{f:.12g}" for f in s.tones),
            "--grid", f"{s.grid_hz:.12g}", "--levels", *(f"{x:g}" for x in s.levels_dbm),
            "--settle", str(s.settle), "--window", str(s.window), "--windows", str(s.windows),
            "--gap", str(s.gap), "--points", str(s.points)]


def p1db_args(tran: Path) -> list[str]:
    """arkrf.measure p1db's arguments for the p1db bench's record."""
    return ["p1db", str(tran), "--vin", VIN, "--vout", VLOAD, "--vdc", VOUT, "--idd", SUPPLY,
            *_schedule(P1DB), *_feed_args(P1DB_DROP_LIMIT_MV)]


def twotone_args(tran: Path) -> list[str]:
    """arkrf.measure twotone's arguments for the twotone bench's record: IM3 read at the load
    behind its DC block, the drift check on OUT's own level."""
    return ["twotone", str(tran), "--vin", VIN, "--vout", VLOAD, "--vdc", VOUT,
            *_schedule(TWOTONE), *_feed_args(TWOTONE_DROP_LIMIT_MV)]


P1DB_ROWS = ("p1db", "p1db_mc")     # the rows of signoff's values that hold p1db.ip1db_dbm


def twotone_margins(values_csv: str, rows: tuple[str, ...] = P1DB_ROWS) -> list[tuple]:
    """(row, where, IP1dB, margin) for every P1dB that signoff measured (its spec/values.csv),
    the margin being how far the twotone bench's upper level lies under it, in dB.  A missing
    file, no P1dB row, or a value that is not a number is an error."""
    import csv
    import io
    try:
        text = Path(values_csv).read_text()
    except OSError as e:
        raise st.MeasureError(f"{values_csv}: {e.strerror}") from None
    reader = csv.DictReader(io.StringIO(text))
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise st.MeasureError(f"{values_csv}: no header row,where,value")
    out = []
    for r in reader:
        if r["row"] not in rows:
            continue
        try:
            v = float(r["value"])
        except (TypeError, ValueError):
            raise st.MeasureError(f"{values_csv}: {r['row']} at {r['where']}: value "
                                  f"{r['value']!r} is not a number") from None
        if not math.isfinite(v):
            raise st.MeasureError(f"{values_csv}: {r['row']} at {r['where']}: value {v}")
        out.append((r["row"], r["where"], v, v - TWOTONE.levels_dbm[-1]))
    if not out:
        raise st.MeasureError(f"{values_csv}: no {' or '.join(rows)} value: run signoff first")
    return out


def levels_report(values_csv: str) -> int:
    """Print each P1dB's margin over the twotone bench's upper level; exit 1 when one is under
    st.TWOTONE_BELOW_P1DB (the twotone bench then extrapolated from too high a level)."""
    try:
        m = twotone_margins(values_csv)
    except st.MeasureError as e:
        print(f"arkrf.lna.transient levels: {e}", file=sys.stderr)
        return 1
    least = min(m, key=lambda x: x[3])
    short = [x for x in m if x[3] < st.TWOTONE_BELOW_P1DB]
    for row, where, v, margin in short:
        print(f"miss: {row} at {where}: IP1dB {v:g} dBm, the twotone upper level "
              f"{TWOTONE.levels_dbm[-1]:g} dBm only {margin:.2f} dB under it")
    print(f"twotone_below_p1db_db = {least[3]:.4g}  ({least[0]} at {least[1]}; "
          f"{len(m)} values, at least {st.TWOTONE_BELOW_P1DB:g} dB asked)")
    print("TWOTONE LEVELS " + ("FAIL" if short else "PASS"))
    return 1 if short else 0


def settle_figures(tran: Path) -> dict[str, float]:
    t = read_wrdata(tran)
    r = st.settling(t.x, t[f"v({VOUT})"], TONE_HZ, STEP_AT, SKIP)
    return {"settle_tau_ns": r.tau_s * 1e9, "settle_10mv_ns": r.settle_s * 1e9,
            "settle_before_v": r.before_v, "settle_final_v": r.final_v,
            "settle_amplitude_mv": r.amplitude_v * 1e3, "settle_fit_rms_mv": r.rms_v * 1e3}


def gatefeed_probe(point: str, build: Path) -> int:
    """The p1db bench at one point (arkrf.lna.benchrun, as signoff composes it) and its gate-
    feed check: every drop printed, then GATEFEED PASS, FAIL (a drop past the limit) or ERROR
    (the run or its reading failed: no verdict on the drops).  Exit 0 only on PASS."""
    from arkrf.lna import benchrun, corners
    try:
        rundir = benchrun.run("p1db", corners.point(point), Path(build) / point)
        t = read_wrdata(rundir / "tran.txt")
        r = st.p1db(t.x, t[f"v({VIN})"], t[f"v({VLOAD})"], P1DB, "open",
                    vdc=t[f"v({VOUT})"], feeds=feed_records(t))
    except (st.MeasureError, ValueError) as e:
        print(f"arkrf.lna.transient probe: {e}", file=sys.stderr)
        print("GATEFEED ERROR")
        return 1
    for d in st.drops(r.levels):
        print(f"gatefeed_drop_{d.feed}_l{d.level}_w{d.window}_mv = {d.v * 1e3:.4g}")
    print(f"ip1db_dbm = {r.ip1db_dbm:.6g}  (reltol {RELTOL:g}, largest step "
          f"{max_step(P1DB.dt) * 1e12:g} ps, at {point})")
    try:
        w = st.gate_feed_check(r.levels, P1DB_DROP_LIMIT_MV * 1e-3)
    except st.MeasureError as e:
        print(f"miss: {e}")
        print("GATEFEED FAIL")
        return 1
    print(f"gatefeed_worst_mv = {abs(w.v) * 1e3:.4g}  (limit {P1DB_DROP_LIMIT_MV:g} mV)")
    print("GATEFEED PASS")
    return 0


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 2 or argv[0] not in ("p1db", "twotone", "settle", "levels", "probe"):
        print("usage: python3 -m arkrf.lna.transient p1db|twotone|settle RUNDIR\n"
              "       python3 -m arkrf.lna.transient levels VALUES_CSV\n"
              "       python3 -m arkrf.lna.transient probe POINT", file=sys.stderr)
        return 2
    kind, rundir = argv[0], Path(argv[1])
    if kind == "levels":
        return levels_report(argv[1])
    if kind == "probe":
        return gatefeed_probe(argv[1], Path(__file__).resolve().parents[2] / "build" / "probe")
    if kind == "p1db":
        return measure_cli.main(p1db_args(rundir / "tran.txt"))
    if kind == "twotone":
        return measure_cli.main(twotone_args(rundir / "tran.txt"))
    return measure_cli.report("arkrf.lna.transient settle",
                              lambda: settle_figures(rundir / "tran.txt"))


if __name__ == "__main__":
    sys.exit(main())
