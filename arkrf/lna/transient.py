"""The LNA's transient benches: the schedules of the p1db and settle benches, and the posts
that read their records (signoff's post for p1db, the settling study's for settle).

    python3 -m arkrf.lna.transient p1db RUNDIR     # ip1db_dbm, each level's gain, OUT, IDD
    python3 -m arkrf.lna.transient settle RUNDIR   # tau and the 10 mV settling of OUT's mean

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
POINTS = 64               # samples a period of the tone: 15.6 ps
# The levels (dBm available from the source): the first at least 20 dB below the least P1dB
# the schematic's review saw (-15.0 dBm at ss_rl/85 C), with 4 dB to spare; the rest bracket
# -10 dBm and the bench's own P1dB (-15 to -9 dBm there), at most 8 (architecture section 7).
LEVELS_DBM = (-40.0, -17.0, -14.0, -12.0, -10.0, -8.0, -6.0)

# The settling study (arkrf/lna/settling.py, `make settling`, docs/studies/settling.md): OUT's
# mean after a step from the first level to the top one settles slowest at ss_rh/-40 C, tau =
# 165.82 ns with ngspice started as signoff starts it (the block with the pull-up at OUT, whose
# DC loop crosses over at 5.8 MHz against 8.75 MHz before), here rounded up to 0.1 ns.  The counts
# below follow from it (tests/test_transient.py holds them): settle >= 5 tau, the compared
# windows' starts >= 1 tau apart.
TAU_MAX_NS = 165.9
SETTLE_TAUS = 5.0
WINDOW = 10               # periods a window: 10 whole periods of 1 GHz for the FFT and mean
P1DB = st.Steps(tones=(TONE_HZ,), levels_dbm=LEVELS_DBM, grid_hz=TONE_HZ,
                settle=math.ceil(SETTLE_TAUS * TAU_MAX_NS), window=WINDOW, windows=2,
                gap=math.ceil(TAU_MAX_NS) - WINDOW, points=POINTS)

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


def settle_tran() -> str:
    dt = 1 / (TONE_HZ * POINTS)
    return f"{dt:.12g} {(STEP_AT + SETTLE_RUN) / TONE_HZ:.12g} 0 {dt:.12g}"


def p1db_args(tran: Path) -> list[str]:
    """arkrf.measure p1db's arguments for the p1db bench's record."""
    s = P1DB
    return ["p1db", str(tran), "--vin", VIN, "--vout", VLOAD, "--vdc", VOUT, "--idd", SUPPLY,
            "--source", "open", "--tones", *(f"{f:.12g}" for f in s.tones),
            "--grid", f"{s.grid_hz:.12g}", "--levels", *(f"{x:g}" for x in s.levels_dbm),
            "--settle", str(s.settle), "--window", str(s.window), "--windows", str(s.windows),
            "--gap", str(s.gap), "--points", str(s.points)]


def settle_figures(tran: Path) -> dict[str, float]:
    t = read_wrdata(tran)
    r = st.settling(t.x, t[f"v({VOUT})"], TONE_HZ, STEP_AT, SKIP)
    return {"settle_tau_ns": r.tau_s * 1e9, "settle_10mv_ns": r.settle_s * 1e9,
            "settle_before_v": r.before_v, "settle_final_v": r.final_v,
            "settle_amplitude_mv": r.amplitude_v * 1e3, "settle_fit_rms_mv": r.rms_v * 1e3}


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 2 or argv[0] not in ("p1db", "settle"):
        print("usage: python3 -m arkrf.lna.transient p1db|settle RUNDIR", file=sys.stderr)
        return 2
    kind, rundir = argv[0], Path(argv[1])
    if kind == "p1db":
        return measure_cli.main(p1db_args(rundir / "tran.txt"))
    return measure_cli.report("arkrf.lna.transient settle",
                              lambda: settle_figures(rundir / "tran.txt"))


if __name__ == "__main__":
    sys.exit(main())
