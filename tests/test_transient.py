"""The p1db bench's schedule and its settling (arkrf/lna/transient.py, arkrf/lna/settling.py;
DR-18, DR-24).

- The schedule P1DB holds the rule against TAU_MAX_NS (settle >= SETTLE_TAUS tau, the compared
  windows' starts >= 1 tau apart, at most 8 levels, the first 20 dB below -15 dBm, the levels
  bracket -10 dBm, whole periods), and a schedule one period (or just) past each bound fails it.
- TAU_MAX_NS is the committed settling study's slowest tau; the settle bench at tt 27 C
  re-run gives the study's tau there within 10 %.
- arkrf.measure.steps.settling on synthetic records: tau found, and each record it must refuse
  refused; the 10 mV settling at its boundary.  Steps' gap in its windows and its length.
- The planted short settle (tests/cases/faults/p1db_short_settle.patch) fails the p1db post's
  drift check at tt 27 C; the committed schedule passes it there.
- The second simulation of P1dB: constant-amplitude runs at the reported IP1dB and at the first
  level give 1 dB of compression.  The committed run's time, one thread.
"""
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from arkrf import xschem
from arkrf.lna import benchrun, corners, settling, transient
from arkrf.measure import MeasureError, read_wrdata
from arkrf.measure import steps as st
from arkrf.measure.fft import tones
from arkrf.spice import ngspice
from patching import patched_copy

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "faults" / "p1db_short_settle.patch"
T27 = corners.typical()
P = transient.P1DB
TAU = transient.TAU_MAX_NS


def doc_figure(pattern: str, what: str) -> float:
    """One number from the committed study (docs/studies/settling.md); fails if absent."""
    if not settling.DOC.is_file():
        pytest.fail(f"{settling.DOC}: no settling study (make settling)")
    m = re.findall(pattern, settling.DOC.read_text(), re.M)
    if len(m) != 1:
        pytest.fail(f"{settling.DOC}: {what} found {len(m)} times, not once")
    return float(m[0])


# ---- the schedule's rule ----------------------------------------------------------------------

def test_the_p1db_schedule_holds_the_rule():
    n = transient.SETTLE_TAUS
    print(f"p1db_settle = {P.settle} periods (hand ceil({n:g} x {TAU:g}) = {math.ceil(n * TAU)})")
    print(f"p1db_spacing = {P.spacing} periods (hand ceil({TAU:g}) = {math.ceil(TAU)})")
    assert settling.schedule_problems(P, TAU) == []
    assert P.settle >= 5 * TAU and P.spacing >= TAU and len(P.levels_dbm) <= 8
    assert P.levels_dbm[0] <= -15 - 20 and min(P.levels_dbm) < -10 < max(P.levels_dbm)


@pytest.mark.parametrize("change, rule", [
    ({"settle": P.settle - 1}, f"settle >= {transient.SETTLE_TAUS:g} tau"),
    ({"gap": P.gap - 1}, "starts >= 1 tau apart"),
    ({"levels_dbm": (-40, -20, -17, -14, -12, -10, -8, -7, -6)}, "at most 8 levels"),
    ({"levels_dbm": (-34.99, -17, -14, -12, -10, -8, -6)}, "20 dB below -15 dBm"),
    ({"levels_dbm": (-40, -17, -14, -12, -11, -10)}, "bracket -10 dBm"),
    ({"window": 10.5}, "whole periods"),
])
def test_a_schedule_one_past_each_bound_fails(change, rule):
    bad = settling.schedule_problems(dataclasses.replace(P, **change), TAU)
    assert len(bad) == 1 and rule in bad[0], bad


def test_tau_max_is_the_study_s_slowest():
    stated = doc_figure(r"tau_max_ns = (\d+\.\d+)", "tau_max_ns")
    print(f"tau_max_ns = {TAU:g} (study {stated:g})")
    assert TAU == pytest.approx(stated, abs=1e-9)


def test_the_settle_bench_at_tt_27_gives_the_study_s_tau(tmp_path):
    stated = doc_figure(r"^\| tt/27 \| (\d+\.\d+) \|", "the tt/27 row")
    f = transient.settle_figures(benchrun.run("settle", T27, tmp_path) / "tran.txt")
    print(f"settle_tau_ns = {f['settle_tau_ns']:.2f} (study {stated:.2f} at tt 27 C)")
    assert f["settle_tau_ns"] == pytest.approx(stated, rel=0.10)


@pytest.mark.parametrize("taus", [(10.0, 12.0, 11.0), (12.0, 10.0, 11.0)])
def test_the_slowest_point_is_the_greatest_tau_in_either_order(taus):
    pts = corners.points()[:3]
    rs = [settling.PointSettle(p, t, 0, 0.9, 0.8, 50, 0.01) for p, t in zip(pts, taus)]
    assert settling.slowest(rs).tau_ns == 12.0
    assert settling.slowest(rs).point == pts[taus.index(12.0)]
    with pytest.raises(MeasureError, match="no point"):
        settling.slowest([])


# ---- settling() on synthetic records ------------------------------------------------------------

GRID = 1e9
STEP, SKIP = 100, 20


def record(means, tone_v=0.3, points=64):
    """A record of OUT whose mean over period k is means[k], under a 1 GHz tone (which
    averages to nothing over whole periods)."""
    means = np.asarray(means, dtype=float)
    t = np.arange(means.size * points) / (GRID * points)
    return t, np.repeat(means, points) + tone_v * np.sin(2 * np.pi * GRID * t)


def step_means(n, shape, before=0.865, final=0.737):
    """Per-period means: `before` until STEP, then final + shape(periods after the step)."""
    k = np.arange(n - STEP, dtype=float)
    return np.r_[np.full(STEP, before), final + shape(k)]


@pytest.mark.parametrize("tau_ns", [50.0, 150.0, 111.73])
def test_settling_finds_tau(tau_ns):
    n = STEP + SKIP + math.ceil(8 * tau_ns)
    r = st.settling(*record(step_means(n, lambda k: 0.06 * np.exp(-k / tau_ns))), GRID, STEP,
                    SKIP)
    print(f"settling_tau_ns = {r.tau_s * 1e9:.3f} (hand {tau_ns:g})")
    assert r.tau_s * 1e9 == pytest.approx(tau_ns, rel=0.01)
    assert r.final_v == pytest.approx(0.737, abs=1e-6)
    assert r.before_v == pytest.approx(0.865, abs=1e-9)


def test_settling_refuses_a_record_shorter_than_5_tau():
    n = STEP + SKIP + 600           # 600 ns after the fit's start, 4 tau of 150 ns
    with pytest.raises(MeasureError, match="lengthen it"):
        st.settling(*record(step_means(n, lambda k: 0.06 * np.exp(-k / 150))), GRID, STEP, SKIP)


@pytest.mark.parametrize("shape", [
    # 20 ns and 300 ns, 100 and 50 mV at the fit's start: one exponential misses by 4.9 mV rms
    lambda k: 0.1 * np.exp(-(k - SKIP) / 20) + 0.05 * np.exp(-(k - SKIP) / 300),
    # a loop ringing at 6.7 MHz, decaying in 100 ns: 4.5 mV rms
    lambda k: 0.06 * np.exp(-k / 100) * np.cos(2 * np.pi * k / 150),
], ids=["two_time_constants", "ringing"])
def test_settling_refuses_what_is_not_one_exponential(shape):
    with pytest.raises(MeasureError, match="not one exponential"):
        st.settling(*record(step_means(STEP + SKIP + 2000, shape)), GRID, STEP, SKIP)


def test_settling_refuses_nan_and_a_step_at_or_past_the_end():
    t, v = record(step_means(STEP + SKIP + 600, lambda k: 0.06 * np.exp(-k / 50)))
    bad = v.copy()
    bad[5000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        st.settling(t, bad, GRID, STEP, SKIP)
    periods = t.size // 64
    for at in (periods, periods + 5):
        with pytest.raises(MeasureError, match="the record holds"):
            st.settling(t, v, GRID, at, SKIP)


@pytest.mark.parametrize("off_mv, settle_ns", [(10.1, 41), (9.9, 40)])
def test_10_mv_settling_at_its_boundary(off_mv, settle_ns):
    # period 40 after the step is off its final value by off_mv: past 10 mV it counts, so the
    # settling ends with it (41 ns); inside, period 39 is the last past 10 mV (9.9 x e^(1/50)
    # = 10.1 mV): 40 ns
    b = off_mv * 1e-3 * math.exp(40 / 50)
    r = st.settling(*record(step_means(STEP + SKIP + 600, lambda k: b * np.exp(-k / 50))), GRID,
                    STEP, SKIP)
    print(f"settle_10mv_ns = {r.settle_s * 1e9:.0f} (hand {settle_ns}, period 40 off by "
          f"{off_mv} mV)")
    assert r.settle_s * 1e9 == pytest.approx(settle_ns, abs=1e-6)


# ---- Steps' gap --------------------------------------------------------------------------------

def test_the_gap_puts_the_windows_window_plus_gap_apart():
    s = st.Steps(tones=(1e9,), levels_dbm=(-40, -10), grid_hz=1e9, settle=30, window=10,
                 windows=3, gap=25, points=16)
    assert s.spacing == 35
    assert s.level_periods == 30 + 3 * 10 + 2 * 25
    n = round(s.tstop / s.dt) + 1
    w = s.window_slices(0.0, s.dt, n)
    per = 16
    print(f"window_starts = {[x.start // per for x in w[0]]} periods (hand 30, 30 + 10 + 25, "
          f"30 + 2 x 35)")
    assert [x.start for x in w[0]] == [30 * per, 65 * per, 100 * per]
    assert all(x.stop - x.start == 10 * per for lv in w for x in lv)
    assert w[1][0].start == (s.level_periods + 30) * per
    with pytest.raises(MeasureError, match="gap >= 0"):
        st.Steps(tones=(1e9,), levels_dbm=(-40,), grid_hz=1e9, gap=-1)


# ---- the p1db bench at tt 27 C: the committed schedule, the planted short settle -------------

def run_timed(bench: str, rundir: Path, netlists: Path = benchrun.NETLISTS):
    """benchrun.run with the wall and CPU time of its ngspice process (the test's only child
    while it runs)."""
    r0, t0 = resource.getrusage(resource.RUSAGE_CHILDREN), time.perf_counter()
    d = benchrun.run(bench, T27, rundir, netlists)
    wall, r1 = time.perf_counter() - t0, resource.getrusage(resource.RUSAGE_CHILDREN)
    return d, wall, (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)


def post(rundir: Path, pythonpath: Path = ROOT) -> subprocess.CompletedProcess:
    """The p1db bench's post, as signoff runs it, from the code under pythonpath."""
    return subprocess.run([sys.executable, "-m", "arkrf.lna.transient", "p1db", str(rundir)],
                          env={**os.environ, "PYTHONPATH": str(pythonpath)}, cwd=pythonpath,
                          capture_output=True, text=True)


def figures(out: str) -> dict[str, float]:
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out, re.M)}


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    """The committed schedule's run at tt 27 C, timed, with its post's output."""
    d, wall, cpu = run_timed("p1db", tmp_path_factory.mktemp("p1db"))
    return d, wall, cpu, post(d)


def test_the_committed_schedule_passes_the_drift_check(committed):
    d, _, _, p = committed
    f = figures(p.stdout)
    assert p.returncode == 0, p.stderr
    study = doc_figure(r"ip1db_dbm = (-?\d+\.\d+)", "ip1db_dbm")
    print(f"ip1db_dbm = {f['ip1db_dbm']:.2f} (the study's p1db run at tt 27 C: {study:.2f})")
    drift = max(abs(f[f"out_mean_l{i}_w1_v"] - f[f"out_mean_l{i}_w0_v"]) * 1e3
                for i in range(len(P.levels_dbm)))
    print(f"p1db_drift_max_mv = {drift:.2f} (limit {st.DRIFT_V * 1e3:g})")
    assert drift <= st.DRIFT_V * 1e3


def test_the_committed_run_s_time_one_thread(committed):
    d, wall, cpu, _ = committed
    assert "set num_threads=1" in (d / "deck.sp").read_text()
    print(f"p1db_run_s = {wall:.1f} (CPU {cpu:.1f} s; {len(P.levels_dbm)} levels x "
          f"{P.level_periods} periods x {P.points} points = "
          f"{len(P.levels_dbm) * P.level_periods * P.points} samples)")
    # one thread: the process's CPU time cannot pass its wall time by more than the start's
    # jitter
    assert 0 < cpu <= wall * 1.05 + 0.5


def test_the_short_settle_fails_the_drift_check(tmp_path):
    copy = patched_copy(tmp_path, PATCH)
    env = {**os.environ, "PYTHONPATH": str(copy)}
    # the copy's schedule: settle 20, the rest as committed
    got = subprocess.run([sys.executable, "-c", "from arkrf.lna import transient as t; "
                          "s = t.P1DB; print(s.settle, s.gap, s.window, s.levels_dbm)"],
                         env=env, cwd=copy, capture_output=True, text=True, check=True).stdout
    assert got.strip().split(None, 3) == ["20", str(P.gap), str(P.window), str(P.levels_dbm)]
    assert settling.schedule_problems(dataclasses.replace(P, settle=20), TAU)
    # regenerate the p1db sheet alone in the copy, from the copy's generator
    subprocess.run([sys.executable, "-c",
                    "import sys; from pathlib import Path; "
                    "from arkrf.lna import schematic, sizing; "
                    "d, _ = sizing.size(build=Path(sys.argv[1])); "
                    "schematic.benches(d)['p1db'].write(schematic.BENCHES / 'p1db.sch')",
                    str(tmp_path / "sizing")], env=env, cwd=copy, check=True,
                   capture_output=True)
    sheet = (copy / "xschem" / "benches" / "p1db.sch").read_text()
    assert "settle 20, then windows" in sheet
    xschem.netlist(copy / "xschem" / "benches" / "p1db.sch", copy / "build" / "xschem",
                   top_subckt=False)
    d = benchrun.run("p1db", T27, tmp_path / "run", netlists=copy / "build" / "xschem")
    p = post(d, copy)
    print(f"short_settle_exit = {p.returncode} (hand 1); {p.stderr.strip()}")
    assert p.returncode == 1
    assert "not settled" in p.stderr
    assert "ip1db_dbm" not in p.stdout


# ---- the integration: the tolerance, the gate feeds and their check (DR-27, DR-33) ------------

def test_the_gate_feeds_are_the_block_s():
    from arkrf.lna import block, sizing
    d, _ = sizing.size()
    found = block.gate_feeds(block.instances(d))
    print(f"gate_feeds = {found}")
    assert {k: (f"xdut.{g}", f"xdut.{far}") for k, (g, far) in found.items()} == \
        transient.GATE_FEEDS


def test_a_net_fed_by_a_resistor_and_a_drain_is_no_gate_feed():
    from arkrf.lna import block
    from arkrf.lna.devices import Fet, Res
    n, r = Fet("nfet_01v8", 1.0, 0.15, 1), Res(0.35, 5.0)
    insts = [block.Inst("RA", r, ("a", "g", "VSS")), block.Inst("MA", n, ("VDD", "g", "VSS", "VSS")),
             block.Inst("RB", r, ("b", "h", "VSS")), block.Inst("MB", n, ("h", "h", "VSS", "VSS")),
             block.Inst("RC", r, ("c", "k", "VSS")), block.Inst("RD", r, ("k", "VSS", "VSS")),
             block.Inst("MC", n, ("VDD", "k", "VSS", "VSS"))]
    # g: RA alone and a gate; h: a diode's drain too; k: a divider of two resistors
    assert block.gate_feeds(insts) == {"ra": ("g", "a")}


def test_the_benches_run_at_the_chosen_tolerance_and_save_the_feeds():
    for b in ("p1db", "twotone", "settle", "startup"):
        text = (benchrun.NETLISTS / f"{b}.spice").read_text()
        assert text.count(f".options reltol={transient.RELTOL:g}\n") == 1, b
    for b in ("p1db", "twotone", "settle"):
        text = (benchrun.NETLISTS / f"{b}.spice").read_text()
        for v in transient.feed_vectors():
            assert f" {v}" in text.split("wrdata tran.txt", 1)[1].splitlines()[0], (b, v)
    for b in ("sp", "noise", "loop"):          # the AC benches keep ngspice's default
        assert "reltol" not in (benchrun.NETLISTS / f"{b}.spice").read_text(), b
    args = transient.p1db_args(Path("tran.txt"))
    assert args[args.index("--drop-limit") + 1] == f"{transient.P1DB_DROP_LIMIT_MV:g}"
    assert "rf=xdut.g4,xdut.lp" in args and "rb2=xdut.g2,xdut.vb2" in args
    args = transient.twotone_args(Path("tran.txt"))
    assert args[args.index("--drop-limit") + 1] == f"{transient.TWOTONE_DROP_LIMIT_MV:g}"


def test_the_committed_run_prints_the_gate_feeds_under_their_limit(committed):
    f = figures(committed[3].stdout)
    drops = {k: v for k, v in f.items() if k.startswith("gatefeed_drop_") and "_l" in k}
    print(f"gatefeed_worst_mv = {f['gatefeed_worst_mv']:.3f} (limit "
          f"{transient.P1DB_DROP_LIMIT_MV:g} mV; {len(drops)} window drops)")
    assert len(drops) == 2 * len(P.levels_dbm) * P.windows
    assert f["gatefeed_worst_mv"] == pytest.approx(max(abs(v) for v in drops.values()), rel=1e-4)
    assert f["gatefeed_worst_mv"] < transient.P1DB_DROP_LIMIT_MV


LOOSE = ROOT / "tests" / "cases" / "faults" / "p1db_loose_tolerance.patch"


def test_the_planted_loose_tolerance_changes_only_the_integration(tmp_path):
    # signoff runs it (signoff/lna.toml, fault p1db_loose_tolerance: `make gatefeed-probe`
    # must say GATEFEED FAIL); here only what the patch changes in the copy's decks
    copy = patched_copy(tmp_path, LOOSE)
    env = {**os.environ, "PYTHONPATH": str(copy)}
    got = subprocess.run([sys.executable, "-c", "from arkrf.lna import transient as t; "
                          "print(t.RELTOL, t.max_step(t.P1DB.dt)); print(t.P1DB); "
                          "print(t.P1DB_DROP_LIMIT_MV)"],
                         env=env, cwd=copy, capture_output=True, text=True, check=True).stdout
    assert got.splitlines() == ["0.001 5e-12", str(P), str(transient.P1DB_DROP_LIMIT_MV)]


# ---- the second simulation of P1dB --------------------------------------------------------------

def one_level_deck(level_dbm: float) -> tuple[str, st.Steps]:
    """The p1db bench's deck at tt 27 C with its stimulus and transient for one constant
    level, held for the committed schedule's settle, windows and gap."""
    one = dataclasses.replace(P, levels_dbm=(level_dbm,))
    deck = benchrun.deck("p1db", T27)
    stim = P.stimulus(transient.VIN)
    tran = f"tran {transient.tran(P)}"
    assert deck.count(stim) == 1 and deck.count(tran) == 1, "the p1db bench's code has changed"
    return (deck.replace(stim, one.stimulus(transient.VIN))
            .replace(tran, f"tran {transient.tran(one)}"), one)


def gain_at(level_dbm: float, rundir: Path) -> float:
    """The gain of one constant-amplitude run: the 1 GHz tone at p2 over the last window
    (coherent, whole periods), over the matched input's amplitude; OUT's mean within 10 mV
    between the two windows."""
    deck, one = one_level_deck(level_dbm)
    ngspice(deck, rundir, benchrun.KIT_INIT)
    t = read_wrdata(rundir / "tran.txt")
    (w0, w1), = one.window_slices(t.x[0], t.x[1] - t.x[0], t.x.size)
    out = t[f"v({transient.VOUT})"]
    assert abs(out[w1].mean() - out[w0].mean()) <= st.DRIFT_V
    a_in = abs(tones(t[f"v({transient.VIN})"][w1], t.x[1] - t.x[0], (P.tones[0],))[0]) * 0.5
    assert st.dbm(a_in) == pytest.approx(level_dbm, abs=st.LEVEL_TOL_DB)
    a_out = abs(tones(t[f"v({transient.VLOAD})"][w1], t.x[1] - t.x[0], (P.tones[0],))[0])
    return 20 * math.log10(a_out / st.amplitude(level_dbm))


def test_the_gain_at_the_reported_ip1db_is_1_db_down(committed, tmp_path):
    f = figures(committed[3].stdout)
    p1 = f["ip1db_dbm"]
    g0 = gain_at(P.levels_dbm[0], tmp_path / "small")
    g1 = gain_at(p1, tmp_path / "p1db")
    # the compression's slope either side of IP1dB in the stepped run, dB a dB of input
    i = next(k for k, x in enumerate(P.levels_dbm) if x > p1)
    comp = [f["p1db_gain_db"] - f[f"gain_l{k}_db"] for k in range(len(P.levels_dbm))]
    below, above = ((comp[k + 1] - comp[k]) / (P.levels_dbm[k + 1] - P.levels_dbm[k])
                    for k in (i - 1, i))
    print(f"gain_small_db = {g0:.3f} (stepped run {f['p1db_gain_db']:.3f})")
    print(f"compression_at_ip1db_db = {g0 - g1:.3f} (hand 1.000, at {p1:.2f} dBm; the stepped "
          f"run's compression deepens {below:.2f} dB a dB below it, {above:.2f} above)")
    # 0.15 dB: near IP1dB the compression deepens by 0.2 to 0.5 dB for each dB of input (tt
    # 27 C, printed above), so 0.15 dB is 0.3 to 0.7 dB of IP1dB.  A power slip of a factor
    # of 2 (IP1dB 3 dB off) reads 0.6 dB or more off, an interpolation on a swapped edge
    # (>= 3 dB off) 0.6 dB or more; the quadratic read through levels 3 dB apart (within
    # 0.01 dB of a 0.5 dB reference, docs/studies/accuracy.md) and the 0.7 % left of each
    # step's settling move it by hundredths.  The two small-signal gains, the same circuit at
    # -40 dBm, agree within 0.05 dB.
    assert g0 - g1 == pytest.approx(1.0, abs=0.15)
    assert g0 == pytest.approx(f["p1db_gain_db"], abs=0.05)


# ---- the twotone bench's schedule and the distance of its levels under P1dB -------------------

TT2 = transient.TWOTONE
TIMING = ("settle >=", "the compared windows' starts", "every window whole periods")


def _timing(s):
    return {r: ok for r, _, _, ok in settling.rules(s, TAU) if r.startswith(TIMING)}


def test_the_twotone_schedule_holds_the_timing_rules():
    per_ns = 1e9 / TT2.grid_hz
    n = transient.SETTLE_TAUS
    print(f"twotone_settle = {TT2.settle} periods of {per_ns:g} ns (hand ceil({n:g} x {TAU:g} / "
          f"{per_ns:g}) = {math.ceil(n * TAU / per_ns)})")
    assert all(_timing(TT2).values()) and len(_timing(TT2)) == 3
    assert TT2.settle == math.ceil(n * TAU / per_ns) and TT2.spacing * per_ns >= TAU
    # both IM3 products on the grid too, so the window is coherent for all four lines
    f1, f2 = TT2.tones
    for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1):
        assert abs(f / TT2.grid_hz - round(f / TT2.grid_hz)) < 1e-9
    assert TT2.levels_dbm[1] - TT2.levels_dbm[0] == 5.0


@pytest.mark.parametrize("change, rule", [({"settle": TT2.settle - 1}, "settle >="),
                                          ({"window": 1, "settle": 100},
                                           "the compared windows' starts")])
def test_a_twotone_schedule_one_period_short_fails(change, rule):
    # at tau_max 72.3 ns one grid period (100 ns) already spaces two windows by a time
    # constant; the spacing rule is held at a tau just past the schedule's spacing instead
    s = dataclasses.replace(TT2, **change)
    tau = s.spacing * 1e9 / s.grid_hz + 0.1 if "window" in change else TAU
    bad = [r for r, _, _, ok in settling.rules(s, tau) if r.startswith(TIMING) and not ok]
    assert len(bad) == 1 and bad[0].startswith(rule), bad
    if "window" in change:      # just inside the bound, the spacing holds
        assert all(ok for r, _, _, ok in settling.rules(s, tau - 0.2) if r.startswith(rule))


def _values(tmp_path, rows):
    f = tmp_path / "values.csv"
    f.write_text("row,where,value,unit,netlist\n"
                 + "".join(f"{r},{w},{v},dBm,schematic\n" for r, w, v in rows))
    return f


@pytest.mark.parametrize("margin, ok", [(10.01, True), (9.99, False)])
def test_twotone_levels_just_past_ten_db(tmp_path, margin, ok, capsys):
    up = TT2.levels_dbm[-1]
    f = _values(tmp_path, [("p1db", "tt temp=27", up + 15), ("p1db_mc", "tt sample 3", up + margin),
                           ("gain", "tt temp=27", -99)])
    assert transient.levels_report(str(f)) == (0 if ok else 1)
    out = capsys.readouterr().out
    assert f"twotone_below_p1db_db = {margin:.4g}" in out and "tt sample 3" in out
    assert out.rstrip().endswith("PASS" if ok else "FAIL")


@pytest.mark.parametrize("order", [0, 1])
def test_twotone_levels_takes_the_least_in_either_order(tmp_path, order):
    up = TT2.levels_dbm[-1]
    rows = [("p1db", "tt temp=27", up + 12), ("p1db", "ss_rl temp=85", up + 11)]
    m = transient.twotone_margins(str(_values(tmp_path, rows[::-1] if order else rows)))
    assert min(m, key=lambda x: x[3])[1] == "ss_rl temp=85"


def test_twotone_levels_missing_or_garbled_fails(tmp_path):
    assert transient.levels_report(str(tmp_path / "none.csv")) == 1
    with pytest.raises(MeasureError, match="not a number"):
        transient.twotone_margins(str(_values(tmp_path, [("p1db", "tt temp=27", "n/a")])))
    with pytest.raises(MeasureError, match="no p1db"):
        transient.twotone_margins(str(_values(tmp_path, [("gain", "tt temp=27", 16.0)])))
    (tmp_path / "h.csv").write_text("a,b\n1,2\n")
    with pytest.raises(MeasureError, match="no header"):
        transient.twotone_margins(str(tmp_path / "h.csv"))


def test_the_probe_without_a_run_says_error_not_fail(tmp_path, capsys):
    # a point the limits file does not hold: no run, so no verdict on the drops
    assert transient.gatefeed_probe("tt_99", tmp_path) == 1
    out = capsys.readouterr()
    assert out.out.strip().splitlines()[-1] == "GATEFEED ERROR"
    assert "tt_99" in out.err and "GATEFEED FAIL" not in out.out
