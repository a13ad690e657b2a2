# arkrf-primitives

Parameterised Magic layout primitives for wideband RF front ends on SKY130 1.8 V devices, and
their first block: a feed-forward noise-cancelling LNA for phased-array receivers, 500 to
1700 MHz, after "RF design of a wideband CMOS integrated receiver for phased array
applications" (S. A. Jackson), section 5.

This release so far holds the multi-finger RF transistor with gate straps, dummies and its
own tap, the guard ring it sits in, the measurement code that the LNA's benches use
(`arkrf/measure/`, checked against hand cases), the LNA's sizing from device data with its
studies (`arkrf/lna/`, `docs/studies/`), and the LNA's schematic in xschem with its on-chip
bias, DC loop and the six benches of its specification (sp, noise, p1db, twotone, startup and
loop), signed off at schematic level over the 15 points and 30 mismatch samples as far as it
is built, with the project's own cancel check. The LNA's layout and the other primitives are
open items (`signoff/pending`, printed by `make test`).

## Specification

### Primitives (`signoff/primitives.toml`, corners from the locked `signoff/primitives.limits.toml`)

Every instance of the fixed list in `arkrf/instances.py` must pass Magic's full-style DRC and
the kit's KLayout DRC, netgen LVS against a schematic written from its parameters alone, and
extraction; and:

| row | figure | limit | where |
|---|---|---|---|
| ft_m2 | `ft_nfet_m2_700u.ft_ghz`: fT of the extracted 700 um device at 20 uA/um, \|Vds\| = VDD/2 | >= 23 GHz | tt, ss_rh, ss_rl, ff_rl, ff_rh at -40, 27 and 85 C |
| area_nfet_m2_700u | `nfet_m2_700u.area_um2` | <= 1500 um2 | layout |
| area_* (10 rows) | `CELL.area_um2` of each other instance | 10 % above its area when the row was set | layout |

Why 23 GHz: the paper's estimate T_min = 290 (2/sqrt 5)(f/fT) sqrt(gamma delta (1 - |c|^2))
with gamma = 2, delta = 4, |c| = 0.395 is 674 K x f/fT, so T_min(1.7 GHz) <= 50 K needs
fT >= 674 x 1.7 / 50 = 22.9 GHz.

Why these areas: the amplifying transistor may take 1.5 % of the LNA's 0.1 mm2 area row (the
MIM capacitors take most of the block; the paper's whole LNA is 0.08 mm2). The other
instances are library test cells with no block budget of their own; their rows sit 10 %
above the area each had when the row was set (the run below), so that a change which grows a
primitive by more than a tenth fails and has to be argued here.

### The LNA (locked `signoff/lna.limits.toml`, with the project's own rows in `signoff/lna.toml`)

| row | figure | limit |
|---|---|---|
| gain | least S21, 500 to 1700 MHz | >= 15 dB |
| nf | NF at 1 GHz, 50 ohm source | <= 3.5 dB |
| s11 | greatest S11, 500 to 1700 MHz | <= -8 dB |
| p1db | input P1dB at 1 GHz | >= -10 dBm |
| idd | quiescent supply current | <= 25 mA |
| startup | the least, over every bias reference, the main branch, M4 and OUT and over a slow and a fast VDD ramp from 0, of the settled value over its operating-point value | >= 0.9 |
| loop_pm (the project's) | phase margin of the DC loop, broken at Rf (DR-19) | >= 45 deg |
| loop_gain (the project's) | the DC loop's gain at 1 kHz: a railed loop keeps a fine margin | >= 20 dB |
| loop_pm_mc, loop_gain_mc, startup_mc (the project's) | the same over the 30 mismatch samples (DR-26) | as above |
| cancel (the project's check, `make cancel`) | M1's noise at the load, noise bench over its disabled run, at 1 GHz (DR-25) | <= -12 dB |

Each at every corner (tt, ss_rh, ss_rl, ff_rl, ff_rh) and at -40, 27 and 85 C after
extraction, and gain, nf, s11 and idd under 30 mismatch samples; stretch rows for NF 2.5 dB,
IIP3 0 dBm, area 0.1 mm2, NF over the band, stability and the 16.5 dB gain window, and the
project's stretch row p1db_mc, the p1db row over the same 30 samples, printed so that the
spread mismatch adds to it is known before layout. Until the
layout exists, signoff holds each row to the schematic (its `ROW/schematic` item); every row
is open in `signoff/pending` until it holds after extraction. The cancel check exists on the
schematic alone (its disabled run has no extracted twin), at the 15 points; it treats
`signoff/pending` as signoff does: a point that misses needs its row `open:cancel:POINT`
stating the figure, and a row under a point that is met fails.
Every row is held at VDD = 1.8 V. Supply variation is not covered: the branch is fed from
VDD through resistors, so the gain follows VDD. Below 1.8 V the gain row fails first at the
slow, cold corners, and 10 % low it fails at tt 27 C too.

## Measured

From `signoff run signoff/primitives.toml` at commit 1fcbe25 (SIGNOFF OPEN: drc, pex, spec and
lock pass; lvs is open only for the two lone rings, see below), and `make ft` (`signoff sim` of
each ft bench at tt) at the same commit. Extracted netlists, parasitics "c".

| instance | device | fingers x w, l | dummies a side | area (um2) | fT at 20 uA/um, tt 27 C (GHz) |
|---|---|---|---|---|---|
| nfet_m2_700u | nfet_01v8 | 200 x 3.5 um, 0.15 um, 8 rows | 0 | 1242.0 | 27.4 |
| nfet_1f_w0p42 | nfet_01v8 | 1 x 0.42 um, 0.15 um | 0 | 22.0 | 9.9 |
| nfet_7f | nfet_01v8 | 7 x 1 um, 0.15 um | 0 | 37.7 | 20.3 |
| pfet_1f | pfet_01v8 | 1 x 1 um, 0.15 um | 0 | 26.0 | 7.7 |
| pfet_20f | pfet_01v8 | 20 x 2 um, 0.15 um, 2 rows | 0 | 94.6 | 12.7 |
| nfet_8f_dummy2 | nfet_01v8 | 8 x 1 um, 0.15 um | 2 | 48.4 | 19.7 |
| nfet_7f_dummy1 | nfet_01v8 | 7 x 1 um, 0.15 um | 1 | 42.0 | 19.8 |
| pfet_6f_strip | pfet_01v8 | 6 x 1 um, 0.15 um, tap strip | 1 | 38.5 | 10.1 |
| nfet_4f_top | nfet_01v8 | 4 x 2 um, 0.5 um, straps top | 0 | 44.3 | 6.0 |
| ring_p | p+ ring, 4 x 3 um inside | | | 19.4 | |
| ring_n | n+ ring in nwell, 4 x 3 um inside | | | 20.4 | |

fT of the 700 um device, extracted, at every point of the row (same run), GHz:

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 30.1 | 27.4 | 25.3 |
| ss_rh, ss_rl | 29.4 | 26.7 | 24.8 |
| ff_rl, ff_rh | 31.8 | 28.4 | 25.8 |

Least 24.8 GHz at ss 85 C, so T_min(1.7 GHz) = 674 x 1.7 / 24.8 = 46 K there.

Beside the simulation: on the schematic at tt, 27 C the same bench gives 31.3 GHz, and the
operating point gives gm = 158 mS and Cgg = cgg + cgso + cgdo = 0.86 pF, so
gm / (2 pi Cgg) = 29.2 GHz, 7 % below (`tests/test_ft.py` holds the two within 15 %). The
extracted figure is 12 % below the schematic one: 0.12 pF of gate wiring (straps, spine) over
0.86 pF would take 31.3 GHz to 27.4 GHz.

On the schematic the same benches give 28.4 (nfet_1f_w0p42), 28.9 (nfet_7f), 15.1 (pfet_1f),
15.7 (pfet_20f), 15.1 (pfet_6f_strip) and 6.5 GHz (nfet_4f_top, l = 0.5 um) (`signoff sim signoff/primitives.toml ft_CELL --corner tt --schematic`,
same commit): a small device's extracted fT is set by its gate wiring, not by its channel. For
the 0.42 um finger, 1.2 fF/um of gate (the 700 um device's 0.86 pF over 700 um) is 0.5 fF, and
28.4 GHz falling to 9.9 GHz asks for about 1 fF more on the gate: the two straps and the spine
(signoff puts all the cell's wiring at 1.5 fF).

Generating and DRC-checking the 700 um device, one Magic process each on one core
(`make timing`, `scripts/time_generators.sh`, 3 runs each, commit 1fcbe25, AMD EPYC, Magic
8.3.629):

| generator | mean wall time | full-style DRC errors | extracted devices |
|---|---|---|---|
| arkrf (`nfet_m2_700u`, straps both ends, 8 rows, ring, D/G/S/B wired) | 1.35 s (1.18 to 1.66), plus 0.36 s of Python (drawing and the latch-up check) | 0 | 200, one net each for D, G, S, B |
| the kit's Magic generator (`sky130::sky130_fd_pr__nfet_01v8`, w 3.5, l 0.15, nf 200, guard ring, top and bottom contacts asked) | 1.27 s (1.24 to 1.32) | 600 (met1.6, the minimum area of the 200 gate-contact pads) | 200, gates and sources/drains left unjoined |

The two are not the same work: at l = 0.15 um the kit contacts each finger at one end only,
alternating top and bottom, draws one row of about 98 x 5.6 um and leaves the fingers to be
wired. Magic's start-up alone (load the kit's rc file and quit, timed three times while the
timing script was written) took 0.32 to 0.42 s, about a third of each run.

`.ci/run` on a fresh clone with an empty HOME, `../shared` beside it (commit 1fcbe25): 53.5 s
on this machine's 8 cores and 76.4 s under `taskset -c 0,1` (101 s of CPU), against the budget
of 180 core-minutes. With the measurement code and its hand cases: 68.1 s on 8 cores (commit
de91fc6) and 88.2 s under `taskset -c 0,1` (129 s of user and system CPU, commit 738b690),
each from `time` around the whole `.ci/run`. With the LNA's sizing and the T_min study and
their tests: 107.7 s on 8 cores and 140.5 s under `taskset -c 0,1` (192 s of user and system
CPU), both at commit 54ec987. With the LNA's schematic, its sp and loop benches, its
schematic-level sign-off and their tests: 172.3 s on 8 cores (353 s of CPU, commit 810894c)
and 242.5 s under `taskset -c 0,1` (320 s of CPU, commit 2f2774a, which changed only two test
sheets' comments), about 5.3 core-minutes against the 180. With the noise, p1db and settle
benches, the cancel check, the project's virtual environment (`make venv`) and their tests:
368.2 s on 8 cores (1121 s of CPU, commit 4421dad) and 589.4 s under `taskset -c 0,1` (965 s
of CPU, commit 016b076, which changed only an open item's text), about 16 core-minutes against
the 180; the p1db bench on the schematic is about 9 of them. With the p1db closure (the
adopted block, whose p1db bench settles longer, the extraction allowance, the p1db study and
their tests): 369.4 s on 8 cores (1184 s of CPU, commit f4e5e67; 527 passed, 4 listed misses)
and 752.9 s under `taskset -c 0,1` (1255 s of CPU, commit e63ea0d). With the twotone and startup benches, the
loop, startup and p1db rows over the 30 mismatch samples and their tests: 724.1 s on 8 cores
(3635 s of CPU, commit 7b17f04; 567 passed, 4 listed misses) and 1735.0 s under `taskset -c 0,1`
(3206 s of CPU, commit cdc143a), about 58 core-minutes against the 180; the LNA's sign-off is
1380 s of it there. With the transient benches converged (reltol 1e-4, 32 points a period, four
P1dB levels, the gate-feed check and its planted fault, the accuracy study's tests): 1279.1 s
under `taskset -c 0,1` (2266 s of user and system CPU, commit 33109c8; 607 passed, 4 listed
misses), about 43 core-minutes of the 180 counted as 2 cores' wall time; and 781.4 s under
`taskset -c 2-7`, 6 cores (2562 s of CPU, the same commit). With settling attempt 2's block
(the p1db and twotone benches settled 6 of 72.3 ns a level), the startup bench's guided
operating point and the settling study's tests: 451.9 s on 8 cores (1620 s of CPU, commit
f43dd8f; 650 passed, 4 listed misses) and 887.2 s under `taskset -c 0,1` (1505 s of CPU,
commit 62c4789, which changed only a comment after f43dd8f; 650 passed, 4 listed misses),
about 30 core-minutes of the 180 counted as 2 cores' wall time. Each on a fresh clone with an
empty HOME, measured with `/usr/bin/time -v` around `bash .ci/run`.

## The LNA at schematic level (`signoff/lna.toml`)

The block of architecture section 3 in xschem (`xschem/lna.sch`, written with its symbol and
benches by `python3 -m arkrf.lna.schematic` from `arkrf/lna/block.py` and the sizing; `make
schematic`; drawn from the table in `arkrf/lna/sheet.py`: the signal path left to right in
wires, the bias and the DC loop in their own areas), kit devices only, ports IN, OUT, VDD and
VSS: M1 (common gate, 25 x 3.5 um) with R1 (res_high_po, 250 ohm); M2 (200 x 3.5 um) from IN
through CC2 (10 pF MIM), biased through RB2 (10 kohm), with its cascode M3 (150 x 3.5 um, the
cascode node at 0.30 V); M4 (pfet, 16 x 9.32 um) from Y through CC4 (3 pF), whose drain
current meets the cascode's at OUT; RSH, a 200 ohm pull-up from VDD at OUT, which trims the gain
as the AC shunt did and carries 4.9 mA of the branch, so M4 runs at less overdrive (the p1db
closure, `docs/studies/p1db.md`, attempt 4). Bias from VDD alone: one constant-gm
beta-multiplier reference on res_high_po with a start-up, whose units feed M1's replica beside
a resistor (RB1V), the DC loop's tail; the branch is fed by two resistors from VDD into a
replica of M2 under a replica of M3 (RB2V, and RB2P under a finger of M4 as a diode), and VC by
a resistor into a finger of M3 over RVC. The DC loop senses OUT through a divider, compares it
with a divider from VDD (OUT at 0.81 V) in a pfet pair (two beta units of tail, doubled by
settling attempt 2 so that the loop settles twice as fast after a strong tone), and sets M4's
gate through Rf (20 kohm), whose far end lp is held quiet at RF by CLP (0.1 pF MIM to VSS;
`studies/settling/README.md`). Every MOS instance carries its drain and source areas and perimeters from the
primitive's geometry. What feeds each branch, and the hand currents: `docs/studies/bias.md`.

Benches (xschem, `xschem/benches/`), one a measurement, each printing `name = value`, with
the off-chip parts of architecture 2.4 around the cell in each. VDD and VSS are ideal in every
bench. The block holds no supply decoupling and M2's source is VSS, so inductance in series
with VDD or VSS degenerates the amplifier: a bond wire on each, with no decoupling, fails the
gain row. The rows need a low-impedance supply and ground at the block's pins. The benches:
- `sp`: op, then AC forward and reverse, 10 MHz to 10 GHz; `arkrf.measure sp` gives
  gain_min_db, gain_1g_db, s11_max_db, s22_max_db and mu_min; the deck prints idd_ma,
  iref_ua (the reference's resistor voltage over a copy's resistance), vout_v and the inner
  levels.
- `noise`: `.noise` at the load from 500 to 1700 MHz in 10 MHz steps (1 GHz a point), the
  source and load noiseless (`noisy=0`) so that the source counts at 290 K by the formula
  (DR-3); `arkrf.measure noise` gives nf_1g_db, nf_max_db and each group's share of F - 1 at
  1 GHz: fm1_m1, fm1_m2, fm1_m3, fm1_m4, fm1_r1, fm1_bias_loop (every other device of the
  block) and fm1_l_loss (the off-chip inductor's loss), which add up to F - 1.
- The transient benches (p1db, twotone, settle, startup) run at ngspice's reltol 1e-4, written
  into each deck as `.options` (the AC benches keep the default), and the stepped ones at 32
  points a period, the record's step being the integrator's largest: at the default 1e-3 the
  integrator pumps charge into the gates that resistors alone feed (RF into M4's, RB2 into
  M2's), and IP1dB moved up to 0.25 dB with the step (DR-27; `docs/studies/accuracy.md`).
  At commit 01ad4e6 each figure moved less than its bound when the tolerance was tightened
  tenfold and when the step was halved and cut to a third. On settling attempt 2's block
  (`make accuracy` at commit 85f0024) the twotone, settle and startup benches still hold it,
  but the p1db bench does not: at a third of the step IP1dB moves 0.055 and 0.056 dB at tt 27 C
  and ss_rh/-40 C against 0.05 dB, and further at a quarter and a sixth, while at reltol 1e-5
  it holds within 0.01 dB. The bench's run reads within 0.04 dB of the 0.5 dB-step reference
  at the three points studied. Listed as `open:p1db_convergence`.
- `p1db`: one transient, a 1 GHz tone at 4 levels (-40, -13, -10, -7 dBm available), each
  level 434 periods of settling and two 10-period windows whose starts are 73 periods apart
  (`arkrf/lna/transient.py`); `arkrf.lna.transient p1db` gives ip1db_dbm, read by a quadratic
  through the three upper levels (within 0.04 dB of a reference in 0.5 dB steps at three
  points; a straight line through the same levels reads 0.16 to 0.28 dB low), each level's
  gain, OUT's mean in each window, IDD, and the mean voltage across RF (g4 - lp) and RB2 (g2
  - vb2) in every window (`gatefeed_drop_rf_l2_w1_mv` ...). It fails a level whose OUT moved
  more than 10 mV between its two windows (DR-18) and a drop past 0.9 mV, the drop at which
  the steepest measured link (0.051 dB a mV) moves IP1dB by 0.05 dB (DR-27, DR-33): the kit's
  MOS models carry no gate current, so a settled window's mean drop across a resistor that
  alone feeds a gate is the integrator's. The planted `p1db_loose_tolerance` (reltol 1e-3 at a
  5 ps step: 12.8 mV, IP1dB +0.48 dB at tt 27 C) fails it (`make gatefeed-probe`).
- `settle` (the settling study's, not signoff's): the tone steps from -40 to -7 dBm; OUT's
  mean settles with one time constant, 32.0 to 72.3 ns over the 15 points (tt 27 C 45.3
  ns; slowest ss_rh/-40 C), so the p1db bench settles each level 6 x 72.3 ns and compares
  windows 73 ns apart (DR-24; `docs/studies/settling.md`, `make settling` at commit 9ab7fc1).
  That time constant is the DC loop's own under the tone (its amplifier's current charging M4's
  gate through RF): settling attempt 2 (`studies/settling/`) doubled the loop amplifier and
  halved it, from 145.0 ns; at the landed default tolerance it read 165.8 ns, unconverged.
- `twotone`: one transient, tones at 990 and 1010 MHz (a 10 MHz grid, so both tones and both
  IM3 products are whole periods of each 200 ns window), -35 then -30 dBm a tone, each level
  settled 500 ns (6 of the slowest 72.3 ns time constant) and read in two windows 200 ns
  apart; `arkrf.lna.transient twotone` gives iip3_dbm from the upper level and the worse IM3
  product, the same from the lower level, both IM3 slopes and the gate feeds' drops, and
  fails a slope more than 0.5 dB/dB off 3, an OUT that moved more than 10 mV between two
  windows or a drop past 1.6 mV. The upper level's distance under each point's and sample's
  P1dB (at least 10 dB) is held after the run by `make twotone-levels`, since the post cannot
  read the p1db bench's figure of its point: 18.45 dB at least (ss_rh/85 C).
- `startup`: the operating point with VDD at its dc value, as the sp bench finds it (its
  iteration started from the reference's live levels, so that a copy whose reference has
  other DC states is held against the live one: `studies/settling/README.md`), then VDD
  ramped from 0 with every node at 0 V (`uic`) in 100 us and in 10 ns, each held 10 us;
  `arkrf.lna.startup` divides each watched value once settled by its operating-point value:
  the beta reference (MN2), each feed's replica (VB1's M1R, VB2's M2R, VC's M3C), the loop
  amplifier's tail, the loop's target vref, M1, the main branch (M2), M4 and OUT, and prints
  each ratio by name (startup_slow_beta ...) and iref_ratio, their least (DR-11, DR-19). A
  value still moving over the last 5 us prints no ratio; it fails the run unless a settled
  ratio already lies under the row's 0.9. The planted `reference_held_dead` (the start-up
  MS1-MS3 removed, nref held at VSS through 175 kohm) fails the startup row. Without the
  start-up alone the reference stays at zero at all 15 points in both ramps
  (`docs/studies/startup.md`, `make startup-study`): it needs the start-up it has.
- `loop`: the DC loop broken at Rf by a Tian probe. The block's Rf is left in place: a bench
  resistor at Rf's voltage gives Rf's current and a controlled source returns it, and the loop
  closes through a second bench resistor in series with the probe; both take Rf's resistance
  measured first in the same run (1 uA into g4, whose only DC path is Rf). `arkrf.measure
  loop` gives loop_pm_deg, loop_ugf_hz and loop_dc_gain_db. Copies of the kit resistor, used
  before, carry their own mismatch draw: under mismatch the part of Rf's current they left
  uncancelled closed a second loop around the probe, and 6 of 30 samples read the
  low-frequency loop gain reversed (phase margin 0.25 deg at worst, `signoff run
  signoff/lna.toml` on the work of commit 1bbf6b5 before this change), though the same
  samples' startup and p1db transients settled (a `signoff run signoff/lna.toml` on the
  working tree before commit 1bbf6b5, which holds the change); with Rf's own resistance
  sample 9 reads 79.8 deg, and the 15 points read as before.
- `noise_cgonly` (the cancel check's, not signoff's): the noise bench's disabled run
  (architecture 2.4, DR-21) on `xschem/benches/lna_cgonly.sch`, a copy of the cell written by
  the same code (`arkrf.lna.block.cgonly`) in which CC2's far end drives a dummy of M2 biased
  through a copy of RB2; the bench holds M2's own gate at AC ground (1 uF) and the dummy's
  drain at cas's operating-point level. `tests/test_cancel.py` holds the copy to the block:
  CC2's far end and the dummy are all that differ, in the instance list and in xschem's
  netlists.

The cancel check (`arkrf/lna/cancel.py`, `make cancel`, run by `make test`) runs `noise` and
`noise_cgonly` at the 15 points and prints cancel_db (M1's noise at the load, enabled over
disabled), cancel_k, nf_1g_db, nf_1g_nocancel_db and nf_1g_cgonly_db at each; its last line
is CANCEL PASS, OPEN or FAIL.

From `signoff run signoff/lna.toml` at commit 923cc26 (SIGNOFF OPEN: lock and faults, 6 of 6,
passed; the transient benches at the accuracy study's settings) and `make cancel` at commit
923cc26 (the cancel rows; `make
test` re-runs it and holds each figure within 0.1 dB), on the schematic, worst of the 15
points (5 corners at -40, 27 and 85 C) and of 30 mismatch samples at tt 27 C:

| row | limit | worst on the schematic | where | status |
|---|---|---|---|---|
| gain | >= 15 dB | 15.16 dB | ss_rl, -40 C | met on the schematic; expected to miss after extraction (lna:spec:gain) |
| nf | <= 3.5 dB | 2.97 dB | ff_rl, 85 C | met |
| s11 | <= -8 dB | -10.61 dB | ff_rh, 85 C | met |
| p1db | >= -10 dBm | -11.53 dBm | ss_rh, 85 C | missed at 10 of 15 points: met at the five -40 C points (best -9.03 dBm, ff_rl/-40 C); -10.61 dBm at tt 27 C; the 85 C points -11.01 to -11.53 dBm |
| idd | <= 25 mA | 19.25 mA | ff_rl, 85 C | met |
| startup | >= 0.9 | 0.99997 | ff_rl, 27 C (VB2's feed, fast ramp) | met |
| loop_pm | >= 45 deg | 61.0 deg | ss_rh, 85 C | met |
| loop_gain | >= 20 dB | 31.9 dB | ff_rl, 85 C | met |
| gain_mc, nf_mc, s11_mc, idd_mc | as above | 15.71 dB, 2.35 dB, -11.28 dB, 14.66 mA | tt 27 C samples | met |
| loop_pm_mc, loop_gain_mc, startup_mc | as above | 62.6 deg, 36.1 dB, 0.99997 | tt 27 C samples | met |
| p1db_mc (stretch, printed) | >= -10 dBm | -11.23 dBm | tt 27 C sample 24 | missed in all 30 samples: -11.23 to -10.23 dBm, mean -10.64, sigma 0.28 dB |
| nf_stretch (stretch) | <= 2.5 dB | 2.97 dB | ff_rl, 85 C | missed at 7 of 15 points |
| nf_band (stretch) | <= 3.5 dB | 3.51 dB | ff_rl, 85 C | missed at 1 of 15 points |
| stability (stretch) | mu >= 1 | 1.020 | ff_rl, 27 C | met |
| gain_window (stretch) | <= 16.5 dB | 17.04 dB | ff_rh, 27 C | missed at 7 of 15 points |
| area (stretch) | <= 100,000 um2 | not measured: no layout yet | | open |
| iip3 (stretch) | >= 0 dBm | 0.93 dBm | ss_rl, 85 C | met; IIP3 10.4 to 16.5 dB above IP1dB (`docs/studies/linearity.md`) |
| cancel (the project's check) | <= -12 dB | -6.45 dB | ss_rl, -40 C | missed at the 6 rl points (ss_rl and ff_rl at -40, 27 and 85 C) |

Before the p1db closure (the block as it was, the same benches at commit fc3a199,
`docs/studies/p1db.md`): gain 14.76 dB at worst, NF 3.47 dB, IP1dB -15.35 dBm (met at 2 of
15 points), the loop railed at three points, cancel missed at 6. Why the p1db row stops at
-11.5 dBm on this topology, with the four recorded attempts: `studies/p1db/README.md`. What
sets the block's settling after a strong tone, node by node, and the two recorded attempts on
it (the second adopted: the loop amplifier doubled and CLP at lp, the slowest tau 145.0 to
72.3 ns, every row held): `studies/settling/README.md`.

At tt 27 C: gain 16.79 dB at 1 GHz and 15.98 dB least over the band, S11 at most -11.33 dB,
IDD 13.57 mA, the reference 110.1 uA, OUT 0.814 V, the cascode node 0.298 V, the loop's
margin 63.1 deg at 10.07 MHz (79.9 deg at 5.80 MHz before settling attempt 2); NF 2.31 dB at
1 GHz and 2.82 dB at most over the band, F - 1 = 0.703 (M2 0.396, R1 0.197, M4 0.064, M1
0.010, M3 0.007, bias and loop 0.020, the inductor's loss 0.009); cancel_db -14.72 dB,
cancel_k 86.2 K (the paper quotes 180 K), NF 3.01 dB without cancellation and 7.23 dB through
the common-gate path alone; IP1dB -10.61 dBm with a small-signal gain of 16.79 dB, so OP1dB =
-10.61 + 16.79 - 1 = 5.2 dBm; IIP3 +3.41 dBm (+3.54 dBm from the lower level, IM3 slopes 3.05
dB/dB), 14.0 dB above IP1dB against a cubic's 9.64 dB: at -13 dBm the gain has fallen 0.40 dB
where a cubic with that IIP3 falls 0.20 dB, so the compression near P1dB is of higher order
(`docs/studies/linearity.md`); the startup ratios all 1.0000 within 1e-4 (transient figures
from the run at 923cc26). Every point's figures
and architecture 3.4's budget line by line: `docs/studies/noise.md` (`make noise-study`),
`docs/studies/p1db.md` and `docs/studies/settling.md`.

The extraction allowance (DR-22, `make allowance`, `arkrf/lna/allowance.py`): bench-only
capacitors from M2's extracted wiring, the MIMs' bottom plates and a floorplan sketch's routes
take L(1 GHz) = 0.239 dB and L(1.7 GHz) = 0.527 dB at worst (ss_rh/85 C) off the adopted
design's gain, and add 0.04 dB of NF at the hot points (docs/studies/p1db.md); M1's, M3's
and M4's own wiring is not in it (`open:allowance_unmodelled_wiring`).

Beside second computations, at tt 27 C (the tests' printed figures, `python3 -m pytest -s
tests/test_cancel.py tests/test_noise_bench.py tests/test_transient.py` at commit fe828e8):
- NF against the sizing's network (ideal bias): 2.357 against 2.400 dB, and M2's, R1's and
  M4's lines 0.394, 0.198, 0.064 against 0.401, 0.195, 0.064. By hand (architecture 3.1):
  R1's line 1/A1 = 0.200 at A1 = 5.00; M2's, gamma gm2/((gm2 k2)^2 Rs) = 0.353, is 12 % under
  the bench (a listed miss, `open:noise_m2_hand_line`: the hand relation takes the two paths
  as balanced).
- The cancellation figures against the same disabled run in the sizing's network
  (`arkrf.lna.sizing.cancellation`): cancel_db -14.52 against -13.69 dB, cancel_k 86.4
  against 84.6 K, NF without cancellation 3.050 against 3.074 dB, through the common-gate
  path 7.272 against 7.315 dB.
- IP1dB against one constant-amplitude transient at the reported level (the same circuit,
  settling and windows): its gain 0.957 dB below the small-signal gain of a run at -40 dBm
  (`tests/test_transient.py` on the tree of commit 923cc26, within 0.15 dB; 0.94 dB with the landed
  bench's straight-line read).
- The gate-feed drop against a hand case in ngspice: 1 uA into 1 kohm under a 1 GHz tone reads
  +1.000 mV in every window (`tests/test_measure_steps.py`, within 1 %), and read with the
  feed's ends swapped, -1.000 mV (`tests/test_measure_cli.py`). By hand the study's `expect` (a hard clip at
  the sizing's window about OUT's level) gives -12.87 dBm at tt 27 C, 2.3 dB under the bench:
  the window's static Vdsat leaves out M4's gate swing, and the clip is soft.

The planted faults (each a patch in `tests/cases/faults/` whose first lines say it is a
deliberate test bug), run by signoff's faults check on a copy:
- `loop_sign_reversed` (the loop pair's inputs swapped) fails the loop_pm row.
- `m2_half_width` (M2's fingers halved in `arkrf/lna/block.py`, its replica unchanged) fails
  the nf row at 12 of 15 points, 3.80 dB at tt 27 C against the clean 2.36 dB: with the
  branch halved, M4, which carries it less the pull-up's current, nearly stops. The same
  patch fails the cancel check (`m2_half_width_cancel`).
- `reference_held_dead` (the reference's start-up MS1-MS3 and its net removed from the sheet,
  its nfet gate net nref held at VSS through a 175 kohm res_high_po) fails the startup row: the
  operating point still finds the live state, and after either ramp the reference reads
  1e-10 to 1e-16 of it (tt at -40, 27 and 85 C in a trial `signoff sim` before commit
  1bbf6b5).
- `cancel_unbalanced` (R1 at 0.7 of its value, 2.85 x 1.815 um against 3.13 um: 0.7003 of it
  at tt 27 C) fails the cancel check; at tt 27 C cancel_db reads -5.74 dB, between the hand
  bounds -12.37 and -4.20 dB, 20 log10(0.3/0.7 -+ r0) with the clean block's own residual r0
  (-14.52 dB) at any phase (`tests/test_cancel.py` at commit fe828e8).
- `p1db_loose_tolerance` (ngspice's default reltol 1e-3 put back, with a largest step of
  5 ps) fails the p1db post's gate-feed check at tt 27 C (`make gatefeed-probe`, one run);
  in the accuracy study it reads IP1dB 0.478 dB high with a 12.8 mV drop across RF.
- `tests/cases/faults/p1db_short_settle.patch` (the p1db bench's settling cut to 20 periods),
  a test's patch rather than signoff's: the drift check fails it at tt 27 C, OUT's mean moving
  10.31 mV between the windows of the -13 dBm level, 0.31 mV past the check's 10 mV
  (`tests/test_transient.py` on the tree of commit 923cc26; 16.10 mV before settling attempt 2
  halved the block's settling).

Time on this machine (AMD EPYC, 8 cores):

| run | time |
|---|---|
| one sp bench run (ngspice, tt 27 C) | 0.75 s, and 0.48 s for `arkrf.measure sp` (commit 477c47d) |
| one loop bench run (ngspice, tt 27 C) | 0.81 s, and 0.58 s for `arkrf.measure loop` (commit 477c47d) |
| one noise bench run (ngspice, tt 27 C) | 0.32 to 0.37 s, and 0.24 to 0.29 s for `arkrf.measure noise` (3 and 2 runs, commit 2a607c9) |
| one p1db bench run (ngspice, tt 27 C, 2.068 us simulated, reltol 1e-4, 32 points a period) | 13.0 s of one core (`make settling` at commit 9ab7fc1, docs/studies/settling.md); 21.2 s for the 3.528 us before settling attempt 2 (commit 01ad4e6); the landed bench (7.042 us, reltol 1e-3, 64 points) 61.0 s (commit eb851be) |
| one twotone bench run (ngspice, tt 27 C, 1.8 us simulated) | 10.9 s of one core (`make accuracy` at commit 85f0024); 18.2 s for the 2.4 us before settling attempt 2 (commit 01ad4e6); the landed bench 21.2 s, and 1.0 s for its post (commit 57f33a9) |
| `make accuracy` (94 runs of the four transient benches at 3, 2, 2 and 2 points, 8 jobs) | about 11 minutes (commit 01ad4e6) |
| one startup bench run (ngspice, tt 27 C, op and two ramps) | 1.8 s of one core, and 0.2 s for its post (same) |
| `python3 -m arkrf.lna.cancel --jobs 8` (30 noise runs) | 2.1 s (13.1 s of CPU; commit fe828e8) |
| `signoff run signoff/lna.toml -j 8` (4 benches x 15 points, 2 benches x 30 samples, 4 faults) | spec 122 s and faults 47 s as signoff reports them (commit fe828e8) |
| `signoff run signoff/lna.toml -j 8` (6 benches x 15 points, 5 benches x 30 samples, 5 faults) | 484 s wall, 3414 s of CPU (56.9 core-minutes); spec 430 s and faults 52 s as signoff reports them (commit 1bbf6b5) |
| `signoff run signoff/lna.toml -j 8` (the same, the transient benches at reltol 1e-4 and 32 points, 6 faults) | 397 s wall, 2097 s of CPU (35.0 core-minutes); spec 226 s and faults 170 s as signoff reports them (commit ced0587) |
| `signoff run signoff/lna.toml -j 8` (the same, settling attempt 2's block and counts) | 315 s wall, 1585 s of CPU (26.4 core-minutes); spec 160 s and faults 153 s as signoff reports them (commit 923cc26) |
| `taskset -c 0,1 signoff run signoff/lna.toml -j 2` (the landed benches, 5 faults) | 1543 s wall (25.7 minutes on 2 cores, 51.4 core-minutes of `.ci/run`'s 180), 3055 s of CPU; spec 1472 s and faults 68 s (commit 57f33a9, the same benches and counts) |

The whole LNA sign-off is timed with `time` around the command. Of its CPU, the p1db bench at
15 points and 30 samples, 45 runs, takes about 9.8 core-minutes on the schematic (13.0 s each
at tt 27 C; 21.2 s before settling attempt 2, 45.8 with the landed bench), the twotone bench at
15 points about 2.7 (10.9 s each, `make accuracy` at commit 85f0024). Projected to the extracted netlist
(docs/studies/settling.md, commit 9ab7fc1: MOS instances extracted over drawn, 445 against 22,
from the 700 um primitive's extraction; and a timed short transient of the block drawn as that
extraction would be), one p1db run takes 263 or 399 s of CPU and 15 points 66 or 100
core-minutes (106 or 169 before settling attempt 2 halved the block's settling); with the
twotone bench's 15 points and p1db_mc's 30 samples, still more than the budget of a whole
`.ci/run` (`open:p1db_ci_budget`). An extracted transient is timed when the layout exists, and
the parasitics mode, the counts, the points or the samples are set then (DR-24, DR-29).

## Measurement code (`arkrf/measure/`)

The LNA's benches write their vectors with ngspice's `wrdata` (`set wr_vecnames`,
`set wr_singlescale`); `python3 -m arkrf.measure sp|noise|p1db|twotone|loop FILES ...`, run
after each bench run as the bench's `post` in `signoff/lna.toml`, prints the figures as
`name = value`, for signoff to judge.

| module | figures |
|---|---|
| `read` | wrdata tables (a complex vector is two columns under one name) and `name = value` lines |
| `sparams` | S11, S21, S12, S22 from port voltages with forward and reverse drive (S11 = 2 V(port)/Vs - 1, S21 = 2 V(load)/Vs); Edwards-Sinsky mu; least or greatest over a band, the band's edges interpolated in log f where the sweep has no point |
| `noise` | NF = 1 + inoise/(4 k 290 K Rs), the source noiseless (DR-3); each group of devices' share of F - 1 (`--part NAME=PATH`, `--rest`; a device in no group fails); beside a disabled run (`--disabled`): nf_1g_nocancel_db, nf_1g_cgonly_db, cancel_k, cancel_residual (M1's output noise enabled over disabled) and cancel_db (the same in dB) |
| `fft` | tone amplitudes from one DFT bin each, refused unless the record holds whole periods of every tone |
| `loop` | a Tian probe's two AC runs: the loop gain, its phase margin (the least over the falling unity-gain crossings and the lowest frequency, so a loop of reversed sign reads about 0), unity-gain frequency and low-frequency gain |
| `steps` | one stepped-level transient: input P1dB (first level >= 20 dB below it, OUT's mean within 10 mV between the last two windows of each level, their starts `window + gap` periods apart, DR-18, DR-24; each level's mean of other records, such as IDD) and IIP3 (the worse IM3 side, its slope within 0.5 dB/dB of 3 between two levels); the settling of OUT's per-period mean after a step of the level, fitted by one exponential (it fails a fit worse than 2 mV rms or a record shorter than 5 time constants) |

Input power is what the source makes available to a matched 50 ohm input: a record of the
source's open-circuit voltage Vs counts (Vs/2)^2/(2 x 50 ohm). A figure that cannot be known
(a missing or garbled file, a NaN, a tone off the FFT grid, a record shorter than its
schedule, a band the sweep does not cover, a drift or a slope past its limit, noise parts that
do not add up to the total) raises `MeasureError`; the command then prints no figure and exits
1, so signoff finds the figure missing.

Hand cases, each an ngspice deck in `tests/cases/measure/` read by this code, from
`make measure-cases` at commit 8b43c42:

| case | figure | measured | hand | test holds |
|---|---|---|---|---|
| 6 dB T pad, 16.5 / 66.5 / 16.5 ohm, 27 C | S11 and S22 at 1 GHz | -52.02 dB | -52.02 dB, from its input resistance | 0.05 dB |
| same | S21 and S12 at 1 GHz | -5.999 dB | -5.999 dB | 0.05 dB |
| same at -40, 27, 85 C | NF at 1 GHz | 5.309, 6.111, 6.703 dB | 1 + (L - 1) T/290 with L from its available gain: 5.309, 6.111, 6.703 dB | 0.05 dB |
| unilateral two-port, 100 ohm in, output 150, 25, -150 ohm | least mu, 10 MHz to 10 GHz | 2.000, 3.000, 0.500 | 1/\|S22\| (S12 = 0) | 1e-6 relative |
| ideal noise-cancelling LNA at balance (gm1 20 mS, R1 200 ohm, gm2 60 mS, gm4 15 mS) | nf_1g_db, nf_1g_nocancel_db, nf_1g_cgonly_db | 2.898, 3.920, 8.366 dB | from the node equations: (1/A1 + gamma/(gm2 Rs)) T/290 = 0.917 x 300.15/290 gives 2.898 dB | 0.01 dB |
| same | cancel_k, cancel_residual | 150.08 K, 0.000 | gamma/(4 gm1 Rs) x T = 0.5 x 300.15 K, 0 | 0.1 %, 1e-6 |
| same, gm2 halved | cancel_k, cancel_residual | 200.10 K, 0.250 | 200.10 K, 0.25 | 0.1 %, 1e-6 |
| y = 10 x - 145 x^3, one tone at 1 GHz, 8 levels | input P1dB | -9.979 dBm | -10.000 dBm: (3/4) a3 A^2 = (1 - 10^-0.05) a1 | 0.2 dB |
| same, two tones at 0.98 and 1.02 GHz, -30 and -25 dBm | IIP3 | -0.380 dBm, IM3 slopes 3.001 | -0.364 dBm: A^2 = 4 a1/(3 a3) | 0.2 dB |

A power slip of a factor of 2 or a peak read as RMS moves P1dB and IIP3 by 3 dB, past the
0.2 dB the tests hold. Each failure the code must catch has its case in
`tests/test_measure_*.py`, just past the limit where there is one (10.1 mV of drift fails,
9.9 mV passes; IM3 slopes of 3.51 and 2.49 fail, 3.49 and 2.51 pass; 10.0015 periods in a
window fails).

Two cases fail and stay in as listed misses (xfail, strict; `signoff/pending`):
- `open:measure_cancel_k_dr5`: DR-5 expects cancel_k to fall when the feed-forward gain is
  halved; as architecture 2.4 defines it, it rises (150.1 K to 200.1 K above), because the
  uncancelled noise is referred to the enabled run's gain, which the halving lowers.
  cancel_residual is the figure that rises when cancellation breaks.
- `open:noise_disable_loads_x`: the plan's disabled run holds g2 at AC ground and so loads X
  with the whole coupling capacitor. With 5 pF into a 0.86 pF gate the hand model reads
  nf_1g_nocancel_db 5.35 dB and cancel_k 366.8 K, against 4.40 dB and 171.0 K when the
  common-source transconductance is cut instead (same run). A negative bench capacitor of
  Cc^2/(Cc + Cg) at X in the disabled run gave the cut's figures back in that model.

## The LNA's sizing

`arkrf/lna/sizing.py` sizes the core of architecture section 3 from ngspice at the operating
points of the kit's models (`arkrf/lna/devices.py`: each device's terminal admittances at
1 MHz and 1 GHz, which hold the kit's diffusion resistance, and its drain noise at 1 GHz),
then solves the core in its bench as a nodal network at each frequency
(`arkrf/lna/network.py`). It chooses M2 (200 x 3.5 um), the branch current, the cascode node,
A1, the coupling capacitors and the references; it solves M1 for the match, R1's length, OUT's
level and M4 for the exact cancellation condition, at the branch's current less what the
pull-up at OUT carries, with OUT at the loop's chosen 0.81 V. From `make sizing` at commit
21fd506 (`docs/studies/cancellation.md`, where every table is):

| at tt 27 C | value | hand |
|---|---|---|
| M1 | 25 x 3.5 um at 1.731 mA, input conductance 20.02 mS with R1's loading | 1/Rs = 20 mS |
| R1 | 249.9 ohm, A1 = 5.0 | A1 Rs |
| M4 | 16 x 9.32 um pfet at 6.05 mA, gm4 = 21.89 mS | gm2 Rs / R1 = 25.76 mS; the exact value is 0.850 of it (coupling dividers 0.902 and 0.947, the cascode passes 0.910 of M2's current) |
| M1's noise at the load | -18.6 dB against M2's gate at AC ground | |
| F - 1 at 1 GHz | 0.738 (M2 0.401, R1 0.196, M4 0.064, the rest 0.077) | M2 0.353, R1 1/A1 = 0.200, M4 0.046 |
| IDD | 13.54 mA at the block's own operating point (M1 1.77, branch 11.03, the rest 0.74) | |

At the 15 points (the core's network at the drawn block's own currents and levels, one
operating point of it at each; `make sizing` at commit 21fd506): IDD 9.02 to 19.22 mA (most at
ff_rl/85 C; 25 mA there allows 17.61 mA at tt 27 C), gain at 1 GHz 15.85 to 17.17 dB, band
minimum 15.19 to 16.25 dB, S11 at most -11.01 dB, NF at 1 GHz 1.85 to 3.06 dB (worst
ff_rl/85 C). Not met yet: the gain spread is 1.98 dB against the plan's 1.3 dB, several noise
lines are over architecture 3.4's budget, and M1's noise at the load is 18.6 dB under its
uncancelled level, not the 20 dB that `tests/test_sizing.py` asks (a listed miss); each is a
row of `signoff/pending`.

The second simulation: the sized core as an ngspice deck with ideal bias
(`tests/cases/lna/core.sp`), tt 27 C, against the sizing (`make sizing-check`, commit 21fd506;
`tests/test_sizing.py` holds M1's and the branch's currents within 2 %, the core's IDD within
10 %, gain and S11 within 0.5 dB, NF within 0.3 dB, and asks M1's noise at least 20 dB below
its level with M2's gate at AC ground):

| figure | deck | sizing |
|---|---|---|
| IDD of the core (mA) | 12.71 | 12.73 |
| M1's current (mA) | 1.713 | 1.731 |
| gain at 1 GHz (dB) | 16.86 | 16.87 |
| gain, band minimum (dB) | 16.04 | 16.05 |
| S11, band maximum (dB) | -11.76 | -11.76 |
| NF at 1 GHz (dB) | 2.403 | 2.400 |
| M1's noise at the load, against M2's gate at AC ground (dB) | -18.44 | -18.48 |

The T_min study (`arkrf/lna/tmin.py`, `docs/studies/tmin.md`, `make tmin` at commit b8af37a):
fT of nfet_01v8 at l = 0.15 um and Vds = 0.9 V is 31.3 GHz at 20 uA/um (tt 27 C) and still
rising at 100 uA/um (56.1 GHz); gm/(2 pi Cgg) lies within 0.930 to 0.946 of it at all 126
points. T_min = 674 K x f/fT (gamma 2, delta 4, |c| 0.395; gamma the channel thermal-noise
coefficient): at M2's bias (15.7 uA/um, Vds 0.35 V) 26.1 K at 1 GHz and 44.3 K at 1.7 GHz
(tt 27 C), 48.6 K at 1.7 GHz at ss 85 C; for the extracted 700 um device at 20 uA/um
24.6 K at 1 GHz (tt 27 C) and 46.3 K at 1.7 GHz at its worst point (ss 85 C).

## The lone guard rings and LVS

signoff's lvs refuses a cell with no device ("the schematic holds no device"), so the lvs items
of `ring_p` and `ring_n` stay open with a `tool:` reason in `signoff/pending`. In their place
`make check` runs the project's own ring check (`arkrf/checks/ring.py`, KLayout on the GDS):
tap, li and met1 each one closed loop, contacts on all four sides, port B on the met1. It
traces contacts and metal only: Magic's extraction writes a p+ ring's node as the substrate
node, so a p+ ring cut through every layer would still extract as one net. Every transistor
with `tap = ring` passes lvs with its ring as port B.

## Reproduce

The two commands:

    make          # draw every primitive instance in Magic, then signoff
    make test     # draw, the own checks, signoff on every configuration and the open items,
                  # the twotone levels against the run's P1dB, pytest, the cancel check

Targets run one by one: `make layout`, `make pytest`, `make check`, `make signoff`, `make ft`,
`make benches` (rewrite the ft decks from their template), `make timing`, `make measure-cases`
(the measurement code's hand cases, each figure beside its hand value), `make sizing` (size
the LNA's core, predict the 15 points, write `docs/studies/cancellation.md`), `make
sizing-check` (the sizing beside the second simulation), `make tmin` (the T_min study; after
`make signoff`, whose extracted fT it reads), `make schematic` (rewrite the LNA's xschem
sheets from the sizing), `make netlist` (netlist them with xschem into `build/xschem/`),
`make bias-study` (after `make signoff`: write `docs/studies/bias.md` from the LNA's run),
`make cancel` (the cancel check at the 15 points), `make noise-study` (after `make signoff`:
write `docs/studies/noise.md`), `make settling` (the settle bench at the 15 points, the p1db
bench's counts and its timing; write `docs/studies/settling.md`; its projection of an
extracted run reads the 700 um primitive's extraction that `signoff run
signoff/primitives.toml` leaves in build/), `make allowance` (after `make signoff`: the
extraction allowance, L(1 GHz) and L(1.7 GHz), from bench-only capacitors; prints only),
`make twotone-levels` (after `make signoff`: the twotone bench's upper level at least 10 dB
under every P1dB the run measured), `make linearity` (after `make signoff`: IIP3 beside
IP1dB and P1dB under mismatch, `docs/studies/linearity.md`), `make startup-study` (the
startup bench with and without the reference's start-up, `docs/studies/startup.md`), `make
accuracy` (the transient benches against ngspice's tolerance and step, the P1dB read against
a 0.5 dB reference, the gate feeds' drop limits, `docs/studies/accuracy.md`; `python3 -m
arkrf.lna.accuracy --render` rewrites it from the last run's build/accuracy/results.json),
`make gatefeed-probe` (the p1db bench at tt 27 C and its gate-feed check), and
`python3 -m arkrf.lna.p1db_study expect | allowance | doc` (the p1db study: the tree's hand
OP1dB, its allowance, and docs/studies/p1db.md from the run folders in build/p1db/runs/,
each made on a copy with a design's patch as studies/p1db/README.md says), and the settling
attempts' `scripts/settling_run.sh NAME BASE [PATCH]` then `python3 -m
arkrf.lna.settling_attempt` (studies/settling/table.md; `make settling` writes the by-node
study into docs/studies/settling.md). Every target that runs Python first makes the
project's virtual environment, `.venv` (`make venv`: `python3 -m venv`, then the packages the
project imports, numpy, pytest and klayout, from its extras); its `bin/` leads PATH inside make.
`bash .ci/run` installs what the machine lacks (make, rsync, patch, python3's venv module) and
calls `make test`.

Tools the project needs, from the machine (none is downloaded):

- **signoff**, the project's sign-off command (`signoff help`): DRC (Magic full rules and the
  kit's KLayout deck), LVS (Magic extraction and netgen), extraction, the specification over
  corners, the lock. Its last line is the verdict; only **SIGNOFF PASS** is signed off.
  SIGNOFF OPEN means every failure is listed in `signoff/pending`.
- Magic 8.3 (`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`),
  netgen, ngspice 45, xschem 3.4 (the LNA's schematic and benches, `make netlist`), KLayout's Python
  module, and the sky130A kit under `PDK_ROOT`.
- Python 3.11 or later with its venv module; `make venv` installs numpy, pytest and klayout
  into `.venv`.

## Using the primitives

```python
from arkrf.primitives.mosfet import Mosfet
m = Mosfet("m2", "nfet_01v8", w=3.5, l=0.15, fingers=200, rows=8, straps="both", dummies=0,
           tap="ring")          # ValueError naming the parameter, value and rule if out of range
open("m2.tcl", "w").write(m.tcl())     # Magic paint and box commands
open("m2.spice", "w").write(m.spice()) # schematic subcircuit D G S B, from the parameters alone
```

`arkrf.magic.run(m.cell(), "build/run/m2")` draws it in Magic in its own run folder and
returns the full-style DRC count. Latch-up (LU.2, LU.3, 15 um) is checked in the dataclass the
way Magic's full rules check it: every diffusion within 14.915 um of a tap *contact*, counted
in square steps; a test draws the widest finger the check admits over a strip (clean in Magic)
and one 0.1 um wider (flagged LU.2). Every rule value the generators use is in
`arkrf/tech/sky130.py` with the kit's rule name. The transistor draws each row as one
diffusion strip: source and drain columns of licon, li, mcon, met1 and via1 under met2 columns,
sources down to a met2 bus below the row, drains up to one above it; gate straps of poly, a
continuous poly contact, li, mcon and met1 at the chosen ends; a met1 gate spine and met2
source and drain spines, sized with the buses for 20 uA/um at the kit's current limits; dummy
gates on B.

Review status of the plan's findings: `docs/review.md`.
