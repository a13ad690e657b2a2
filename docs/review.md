# Review table

The findings of the design review of the first release's plan ("Design review of the first
release's plan", shared with the architecture), each with the test or run that answers it and
its status here. A finding stays open until the part it guards exists and its test or run has
passed. Below them, the cases of the second review of the plan (filed as an issue, "Cases from
a second review of the plan").

## First review

| id | finding | answered by | status |
|---|---|---|---|
| DR-1 | The supply-current budget checked the wrong corner (constant-gm current ~ 1/(mu R^2) is highest at ss_rl and ff_rl, 85 C). | The sizing code's IDD prediction against the simulated operating point at all 15 points, within 10 %; the idd row at schematic level before layout. | answered at schematic level: the LNA schematic's sp bench at all 15 points (`signoff run signoff/lna.toml`, docs/studies/bias.md, commit b9db79d) gives IDD 7.67 to 19.52 mA, most at ff_rl/85 C, and the sizing's prediction (`arkrf/lna/sizing.py` with the block's own reference, `arkrf/lna/reference.py`) lies within 4.1 % of it at every point; the idd row is met on the schematic. After extraction it is open with the layout (`lna:spec:idd`) |
| DR-2 | The output swing was budgeted at the least gain, while P1dB binds at the highest. | The p1db row at ff_rh/-40 C and ss_rl/85 C at schematic level; the gain_window row at every point. | open with its figures, closed as far as the topology allows: on the adopted block (`signoff run signoff/lna.toml` at commit fe828e8) the p1db row holds at the five -40 C points and misses at the other 10, least -11.49 dBm at tt/85 C (-15.35 dBm before); the gain window misses at 7 of 15 points (17.06 dB at most). Four recorded attempts and the analysis of where the row stops: docs/studies/p1db.md, studies/p1db/README.md (`lna:spec:p1db/schematic`, `open:gain_window`, `open:out_swing`) |
| DR-3 | The NF formula counted the source at the run's temperature. | The measurement test: a resistive attenuator at -40, 27 and 85 C gives F = 1 + (L - 1) T/290. | answered: the measurement code takes F = 1 + inoise/(4 k 290 K Rs) with the source noiseless; `tests/test_measure_noise.py::test_attenuator_nf_at_each_temperature` runs a 6 dB T pad in ngspice at -40, 27 and 85 C and reads 5.3094, 6.1112 and 6.7027 dB against hand values of 5.3094, 6.1112 and 6.7027 dB (`make measure-cases`, commit 8b43c42; tolerance 0.05 dB; counting the source at the run's temperature would be off by more than 0.1 dB at -40 and 85 C, which the test also asserts). The noise bench (xschem/benches/noise.sch) sets `noisy=0` on its source and its load, and its NF at tt 27 C lies within 0.031 dB of the sizing's network, which counts the source at 290 K (`signoff run signoff/lna.toml` at commit f4e6190, docs/studies/noise.md). After extraction it is open with the layout (`lna:spec:nf`) |
| DR-4 | Transistor, pair, mirror and resistor primitives could not pass DRC and LVS on their own. | Every device primitive carries its tap (`tap = ring` by default) and port B; tests use `drc style drc(full)`; signoff on a lone pfet, a 1-finger and a 200-finger nfet. | answered for the transistor: `tests/test_drc.py` (12 parameter sets clean in the full style; a pfet with `tap = none` fails with nwell.4 and LU.3, an nfet with LU.2), and `signoff run signoff/primitives.toml` passes drc, lvs and pex on pfet_1f, nfet_1f_w0p42 and nfet_m2_700u (README, "Measured"). Open for pair, mirror and resistor (`open:matched_pair`, `open:current_mirror`, `open:res_high_po_array`) |
| DR-5 | "Cancelling path disabled" measured lost signal, not cancellation. | The noise bench's figures against a hand case; `cancel_k` falls with M2 halved. | answered as the plan was revised (architecture 2.4, DR-21), with two listed misses. The noise bench's disabled run drives a dummy of M2 from CC2 and holds M2's gate at AC ground (xschem/benches/lna_cgonly.sch, noise_cgonly.sch); the cancel check (arkrf/lna/cancel.py) prints cancel_db, cancel_k, nf_1g_nocancel_db and nf_1g_cgonly_db at the 15 points, and at tt 27 C they agree with the sizing's network given the same disabled run: -18.56 against -17.86 dB, 92.6 against 91.3 K, 3.107 against 3.123 dB, 7.165 against 7.230 dB (`tests/test_cancel.py`). In the hand model cancel_db rises by 20 log10(1 - gm2/60 mS) = -6.02 dB with the feed-forward gain halved or doubled, as by hand (`tests/test_measure_noise.py`). Miss 1 (`open:measure_cancel_k_dr5`): halving the feed-forward gain raises cancel_k from 150.1 K to 200.1 K, where DR-5 expected a fall; the plan now holds cancel_db. Miss 2 (`open:noise_disable_loads_x`): the first definition, g2 alone at AC ground, loads X with the whole coupling capacitor (cancel_k 366.8 K against 171.0 K); the dummy-M2 run gives the cut's 4.40 dB in the same model (`tests/test_measure_noise.py::test_the_dummy_m2_disabled_run_keeps_x_as_the_amplifier_loads_it`) |
| DR-6 | CI could not fit 120 minutes on 2 cores. | The README's timing table, measured with `taskset -c 0,1` at every change of bench, count or parasitics mode. | followed: the README gives `.ci/run` on 8 cores and on 2 at each change of bench, and the LNA's schematic-level sign-off with all six benches (15 points, 30 samples for five of them, five faults) on 8 cores, 484 s and 56.9 core-minutes (commit 1bbf6b5), and under `taskset -c 0,1` (README); the extracted benches are not built, and the p1db bench's extracted run is projected past the budget on its own (`open:p1db_ci_budget`), more so with p1db_mc's 30 samples |
| DR-7 | The bias start-up was never checked. | The startup row at schematic level, then extracted. | answered at schematic level, the extracted run open: the startup bench (xschem/benches/startup.sch, arkrf/lna/startup.py) ramps VDD from 0 in 100 us and in 10 ns with every node at 0 V and reads every reference, the main branch, M4 and OUT against the sp bench's operating point; iref_ratio is at least 0.9999 at the 15 points and 0.99997 over the 30 samples (`signoff run signoff/lna.toml` at commit 1bbf6b5). The planted `reference_held_dead` (start-up removed, nref held at VSS) fails the row (signoff's faults check). Without the start-up alone the reference stays at zero at all 15 points in both ramps while the operating point finds the live state (docs/studies/startup.md, commit 57f33a9): the start-up is needed, and works. The bench reads currents by schematic device names, which the extracted netlist renumbers (`open:startup_extracted_names`; `lna:spec:startup` until the layout) |
| DR-8 | Steps 5 to 7 could not close inside one issue. | Issue sizes as filed. | followed: this issue is step 1 |
| DR-9 | No noise budget. | The noise bench's per-device contributions beside the budget at tt and ss_rh/85 C. | answered at schematic level, the budget open: the noise bench prints each group's share of F - 1 at 1 GHz (M1, M2, M3, M4, R1, the bias and loop devices, the inductor's loss), which add up to F - 1; docs/studies/noise.md sets them beside architecture 3.4's lines and the sizing's at tt 27, ss_rl/85, ff_rl/85 and ss_rh/85 C (`signoff run signoff/lna.toml` at commit f4e6190). The lines agree with the sizing's within 0.05 of F - 1 at each of those points (the largest gap M2's at ss_rl/85 C, 0.520 against 0.568; the sizing's losses line holds gate resistance, which the schematic lacks). Several lines are over their budget (`open:noise_budget`); the nf row holds at every point on the schematic, 3.47 dB at most |
| DR-10 | The fix to DR-4 could hide the planted guard-ring fault. | The transistor takes `tap = ring, strip or none`; a pytest case in which the patched copy fails the guard-ring check and the clean copy passes. | half answered: `tap = ring, strip, none` exists and is tested (`tests/test_drc.py`, `tests/test_mosfet.py`); the LNA-level guard-ring check and its fault come with the LNA layout (`lna:faults:guard_ring_deleted`) |

## Review of the revised section 3

DR-17 to DR-20 of the shared review ("Design review of the first release's plan", review of
the revised section 3), each with the test or run that answers it here.

| id | finding | answered by | status |
|---|---|---|---|
| DR-17 | Gain and P1dB had almost no common window at ss/85 C. | The sizing code's window at each of the 15 points; the p1db and gain rows at schematic level at all 15 points. | gain half answered on the schematic: the band minimum holds 15 dB at every point, least 15.16 dB at ss_rl/-40 C (`signoff run signoff/lna.toml` at commit fe828e8); the spread, highest 1 GHz gain 17.06 dB (ff_rh/27 C) less that minimum, is 1.90 dB against 1.3 dB (architecture 3.4) and DR-17's 1 dB, before extraction (`open:gain_spread`, `open:gain_window`). P1dB half: the p1db closure's four attempts (docs/studies/p1db.md) reach -11.49 dBm at worst; unmet at 10 of 15 points (`lna:spec:p1db/schematic`, `open:out_swing`) |
| DR-18 | The p1db bench read OUT before its DC level settled. | The step bench's settling figure in the README; a deliberately short count that the drift check must fail. | answered at schematic level: the settle bench (xschem/benches/settle.sch, the tone stepped from -40 to -6 dBm) gives OUT's mean one time constant of 60.7 to 111.9 ns over the 15 points, 84.6 ns at tt 27 C with 10 mV reached 167 ns after the step, slowest ss_rh/85 C (`make settling`, docs/studies/settling.md, commit f4e6190). The p1db bench's counts follow (settle 560 periods, compared windows 112 apart); it prints OUT's mean in each window and IDD at each level and fails a drift above 10 mV; the short-settle patch (tests/cases/faults/p1db_short_settle.patch, 20 periods) fails that check at tt 27 C with 15.90 mV (`tests/test_transient.py`, run at commit f4e6190). The p1db row itself is unmet (DR-2) |
| DR-19 | Nothing checked the DC loop's stability or start-up. | The loop row at all 15 points; a patch that reverses the loop's sign, which the loop row must fail. | loop half answered at schematic level: on the adopted block the loop bench gives a phase margin of 79.2 deg (ss_rh/27 C) to 81.8 deg over the 15 points and a gain of at least 31.9 dB (`signoff run signoff/lna.toml` at commit fe828e8); the planted patch `tests/cases/faults/loop_sign_reversed.patch` makes the loop_pm row fail (signoff's faults check, `loop_sign_reversed`). At tt 27 C the margin agrees with the hand model of the loop, 79.9 against 81.2 deg (tests/test_lna_schematic.py); the step's overshoot case, a listed miss before, now holds, though only above the two-pole relation's ceiling of 75.5 deg, since the step does not overshoot. Start-up half answered at schematic level: `iref_ratio` covers the main branch (M2), M4 and OUT's level beside the references, after both ramps, at least 0.9999 at the 15 points (`signoff run signoff/lna.toml` at commit 1bbf6b5); the loop rows hold over the 30 samples (DR-26) |
| DR-20 | NF had no margin at ss/85 C, and the margin sat at the wrong corner. | The noise bench's per-device shares beside the sizing code's lines at tt 27, ss_rl/85 and ss_rh/85 C. | answered at schematic level, unmet at one point by 0.02 dB: NF 2.94, 3.02 and 2.68 dB at ss_rl, ff_rl and ss_rh at 85 C against 3.0 dB (`signoff run signoff/lna.toml` at commit fe828e8; 3.47 dB at ff_rl/85 C before the p1db closure), 0.04 dB more with the extraction allowance's capacitors (docs/studies/p1db.md); the shares beside the sizing's lines in docs/studies/noise.md (`open:dr20_nf_hot_points`, `open:noise_budget`) |

DR-20 (from the review of the revised section 3): the sizing adds the gate resistance the kit's
models leave out, from the primitive's geometry (48.2 ohm/sq poly, each finger's w/l squares
over 12 when strapped at both ends: 0.645 ohm for the 700 um device with the poly necks to the straps,
tested in tests/test_sizing.py), and prints the noise budget at tt 27, ss_rl/85 and ss_rh/85 C (and
ff_rl/85 C, the worst): not met yet (`open:noise_budget`: NF 3.56 dB at ff_rl/85 C and 3.09 dB at
ss_rl/85 C against the 3.0 dB budget, F - 1 0.738 at tt 27 C against 0.70; commit 2f2774a, with the
block's own reference; at commit b8af37a, with pfet units of 2 x 1 um, 3.43 and 3.04 dB).

## The cancellation figures, found by the measurement code's hand cases

DR-21 of the shared review, answered here.

| id | finding | answered by | status |
|---|---|---|---|
| DR-21 | The disabled noise run loaded X unlike the amplifier, and cancel_k could not show broken cancellation. | The hand model's 4.40 dB case through the dummy-M2 run; cancel_db rising when either path's transconductance is halved. | answered: in the hand model the dummy-M2 run reads nf_1g_nocancel_db at the transconductance cut's 4.40 dB and its cancel_k within 0.1 % (`tests/test_measure_noise.py::test_the_dummy_m2_disabled_run_keeps_x_as_the_amplifier_loads_it`), and cancel_db reads -6.02 dB with the feed-forward transconductance halved and doubled, as by hand (`test_cancel_db_rises_when_either_path_is_off_balance`). The LNA's noise bench makes the same disabled run on a copy of the cell written by the same code (`arkrf.lna.block.cgonly`; `tests/test_cancel.py` holds that CC2's far end and the dummy are all that differ) |

## Review of the revised plan after the schematic's review

DR-22 to DR-26 of the shared review, each with the test or run that answers it here.

| id | finding | answered by | status |
|---|---|---|---|
| DR-22 | One flat extraction allowance, used two ways, left gain and P1dB no common window. | The estimate's two numbers in the p1db study, and the same two measured after layout. | answered before the closure chose its design, the measured pair open: `arkrf/lna/allowance.py` (`make allowance`) puts bench-only capacitors from M2's extracted wiring (114.8 fF more gate capacitance from the primitive's signoff run, against the architecture's 0.12 pF), the MIMs' bottom plates and a floorplan sketch's routes into the sp bench: L(1 GHz) = 0.242 dB and L(1.7 GHz) = 0.564 dB on the block as it was, 0.239 and 0.527 dB on the adopted design, both at ss_rh/85 C; docs/studies/p1db.md judges each attempt against the window they give. M1's, M3's and M4's own wiring is not counted (`open:allowance_unmodelled_wiring`); the two are measured after layout |
| DR-23 | Noise at the hot points was already over budget, and the P1dB levers spend more. | Each attempt's NF at the three hot points in the p1db study, beside its lever's predicted cost. | answered: each attempt's report (studies/p1db/attemptN.md) states the sizing's F - 1 at ff_rl and ss_rl at 85 C before its run, and docs/studies/p1db.md gives each design's NF at the three hot points plain and with the allowance's capacitors; no attempt spent the nf row's margin (the adopted block 3.05 dB at ff_rl/85 C with the allowance, against the block's 3.51 dB), and the choice keeps out any design that does (arkrf/lna/p1db_study.py, choose) |
| DR-24 | The p1db bench's settling re-opened the CI budget, and its drift check passed an unsettled level. | The settling bench's tau at tt 27 C and at the slowest point; a deliberately short settle that the drift check must fail; the timed runs in the README. | answered at schematic level, the budget open: on the adopted block tau is 102.0 ns at tt 27 C and 165.8 ns at ss_rh/-40 C, the slowest of the 15 points (docs/studies/settling.md, `make settling` at commit eb851be); the p1db bench settles each level 830 periods and compares windows 166 apart; the planted short settle fails the drift check (13.24 mV at -10 dBm, tests/test_transient.py). One p1db run takes 61.0 s at tt 27 C; projected to the extracted netlist, 15 points exceed the CI budget (`open:p1db_ci_budget`). At the accuracy study's settings (DR-27 below; `make settling` at commit 01ad4e6) tau is 93.4 ns at tt 27 C and 145.0 ns at ss_rh/-40 C, the p1db bench settles 726 periods a level with windows 146 apart, one run takes 21.2 s, and the short settle fails at -13 dBm (16.10 mV); 15 extracted points project to 106 or 169 core-minutes for the p1db bench alone, still open with the twotone bench beside it |
| DR-25 | The cancel row could not gate after layout, and no planted case tripped it. | The check at 15 points; the planted case failing it. | answered, the figure open: the cancel check (`make cancel`, run by `make test`) holds cancel_db <= -12 dB at the 15 points on the schematic and reads pending rows as signoff does; on the adopted block it misses at the six rl points, -6.53 dB at worst (ss_rl/-40 C), each an `open:cancel:POINT` row; the planted `cancel_unbalanced` and `m2_half_width_cancel` fail it (signoff's faults check at commit fe828e8). Why the rl points miss: studies/p1db/README.md |
| DR-26 | The plan's text let a railed DC loop pass. | The loop rows over the 30 samples. | answered at schematic level: the loop_gain row is the project's, and loop_pm_mc and loop_gain_mc hold both loop rows over the 30 samples at tt 27 C: at least 79.7 deg and 36.1 dB (`signoff run signoff/lna.toml` at commit 1bbf6b5); at the 15 points 79.2 deg and 31.9 dB. Their first run found a fault of the loop bench, not of the loop: its copies of Rf, kit resistors with their own mismatch draw, left about 1 % of Rf's current uncancelled, which closed a second loop around the probe; 6 of 30 samples read the low-frequency loop gain reversed (0.25 deg at worst) while the same samples' startup and p1db transients settled. The bench now sets its resistors to Rf's resistance measured in the run (README, loop bench); sample 9 then reads 79.8 deg |

## The transient benches' integration accuracy, found at the fourth review

DR-27, DR-31 and DR-33 of the shared review, each with the run that answers it here. The study
is docs/studies/accuracy.md (`make accuracy` at commit 01ad4e6); the rows re-run at its settings
are `signoff run signoff/lna.toml` at commit ced0587.

| id | finding | answered by | status |
|---|---|---|---|
| DR-27 | The transient benches' figures depended on the integrator, and nothing checked it. | The convergence table at tt 27 C and the worst point; the planted loose tolerance failing the drop check; the p1db and twotone rows re-run. | answered at schematic level: every transient bench (p1db, twotone, settle, startup) runs at reltol 1e-4, written into its deck as `.options` (arkrf/lna/transient.py RELTOL), 32 points a period for the stepped benches. At each bench's points (p1db: tt 27 C, tt/85 C, ss_rh/-40 C; twotone: tt 27 C, tt/85 C; settle: tt 27 C, ss_rh/-40 C; startup: tt 27 C, ff_rl/-40 C) its figure moves less than its bound when the tolerance is tightened tenfold and when the largest step is halved and cut to a third: IP1dB 0.045 dB at most (bound 0.05), IIP3 0.043 dB (0.1), tau 0.37 % (2 %), the startup ratio under 1e-4 (0.001). At the default tolerance IP1dB moved up to 0.25 dB, IIP3 0.13 dB and tau 16 %. The P1dB is read by a quadratic through the three upper of four levels (-40, -13, -10, -7 dBm), 0.027 to 0.038 dB off a reference in 0.5 dB steps at reltol 1e-5 and half the step; the same four levels taken from the reference's own record read within 0.018 dB, a straight line through them 0.16 to 0.28 dB low. The p1db and twotone posts print the mean drop across RF and RB2 in every read window and fail past their limits; the planted `p1db_loose_tolerance` (reltol 1e-3 at 5 ps: IP1dB +0.478 dB, drop 12.78 mV at tt 27 C) fails it (signoff's faults check, 6 of 6). One p1db run takes 30.1 s of CPU against 79.7 s at the landed settings (the study's own runs at tt 27 C) On settling attempt 2's block (`make accuracy` at commit 85f0024) the p1db bench no longer holds it: IP1dB moves 0.055 dB at a third of the step at tt 27 C (`open:p1db_convergence`). |
| DR-31 | The gate-feed drop check would read settling as integration error, and was set on the schematic alone. | The accuracy study's residue at the slowest point; the extracted convergence table. | half answered: the drop is read only in the read windows, never during a settle; the settle bench's largest step (-40 to -7 dBm) at ss_rh/-40 C, the slowest point, leaves 0.818 mV across RF in the p1db bench's windows after 6 of its 72.3 ns on settling attempt 2's block (`make accuracy` at commit 85f0024; 0.69 mV after 5 of 145.0 ns before), under the 0.9 mV limit by 0.08 mV, so no exponential is subtracted; the twotone windows see 0.35 mV against 1.6 mV. The extracted half is step 7a3's (`open:accuracy_extracted`) |
| DR-33 | The gate-feed check's planted fault could sit on its own limit. | The accuracy study's table of drops against the limit; the planted case failing. | answered at schematic level: the steepest link among the runs at tt 27 C whose drop reached 0.5 mV is 0.0513 dB/mV (reltol 1e-4 at 5 ps: 1.99 mV, +0.102 dB), so the p1db limit is 0.9 mV; the twotone bench's only link, 0.0593 dB/mV (reltol 1e-2: 0.53 mV, +0.031 dB), gives 1.6 mV. The good runs' largest drop: 0.49 mV at ss_rh/-40 C in the study and 0.54 mV over all 45 p1db runs of the sign-off (tt sample 23), 0.11 mV over the twotone bench's 15. The planted case drops 12.78 mV and moves IP1dB 0.478 dB, more than twice the bound. The step was probed at a half and a third |

## The block's settling, found at the fourth review

DR-29 and DR-35 of the shared review. The study is docs/studies/settling.md (`make settling` at
commit 9ab7fc1) with the block before the attempts in studies/settling/nodes_block.md (commit
62ff2fa); the attempts, their reports and their 15-point table are in studies/settling/.

| id | finding | answered by | status |
|---|---|---|---|
| DR-35 | The settling attempt came after the core it would change was drawn. | tau by node at tt 27 C and ss_rh/-40 C with its hand values; one element at a time; a recorded attempt at the 15 points. | answered on the schematic: OUT's slow tail is the DC loop's own settling under the tone, tau = (CC4 + Cgg4)(1 + RF/r_lp)/(gm_MLB k G), 97.0 and 159.6 ns by hand against 93.4 and 145.0 ns (G, the compressed stack's dOUT/dg4, 0.68 and 0.55 against 2.83 small-signal); CC4 halved and the loop amplifier doubled each halve it, RF halved takes 9 to 11 %, every bias capacitor under 2 %. Attempt 2 (the amplifier doubled, 0.1 pF from lp to VSS) adopted: tau at most 72.3 ns (145.0 before), every row held at the 15 points and the 30 samples, NF 0.03 to 0.05 dB lower, loop_pm 61.0 deg least (79.2 before), IIP3 0.1 to 1.1 dB lower at -40 C. Attempt 1 (the amplifier alone) lost the stretch row nf_band at ss_rl/85 C. The core is drawn after it (step 7a2). |
| DR-29 | The two locked transient rows alone break the CI budget. | The budget table of step 7a3, timed on the extracted netlist. | open: the counts now follow tau_max 72.3 ns, settled 6 time constants (434 of each 517 ns p1db level; 500 of each 900 ns twotone level). The schematic p1db run at tt 27 C takes 13.0 s of CPU in the settling study (`make settling` at commit 9ab7fc1; 21.2 s before); projected to the extracted netlist, 263 or 399 s (by MOS instances, by the proxy), 15 points 66 or 100 core-minutes against 106 or 169 before (docs/studies/settling.md). The table a bench waits for the layout (`open:p1db_ci_budget`). |

## Second review

Found by reading the plan; nothing was simulated by the reviewer. Each case was checked here
by the hand calculation or run named, on the plan as written (no LNA part exists yet). All six
held; none can be fixed at its cause before its part exists, so each rule below is the one the
part must meet when it is built, and each case is a row of `signoff/pending`.

Cases 1 to 6 are DR-11 to DR-16 of the shared review ("Design review of the first release's
plan", second review). Cases 4 to 6 are answered by the sizing code (`arkrf/lna/sizing.py`,
its tests in `tests/test_sizing.py`, its study `docs/studies/cancellation.md`), each with the
figure that is still open.

| case | what | checked here by | rule for the part | status |
|---|---|---|---|---|
| 1 | The startup row watches one reference, the block has two; a dead second reference passes every row. | Reading: the locked row names one figure `startup.iref_ratio`. | The startup bench prints each reference's settled ratio for both ramps, each over that reference's live value in the sp bench; `iref_ratio` is their least. | answered: the startup bench watches the beta reference, each feed's replica (VB1, VB2, VC), the loop amplifier's tail, the loop's target, M1, the main branch, M4 and OUT, prints each ratio for each ramp by name, and iref_ratio is their least, each over its value in the operating point the sp bench finds (arkrf/lna/startup.py; tests/test_startup.py holds the least and greatest in either order, and the sp bench's operating point against the startup bench's at tt 27 C); least 0.9999 (`signoff run signoff/lna.toml` at commit 1bbf6b5). The block has one reference with two stable states; the feeds from VDD through resistors have one |
| 2 | A missing VSS metal connection is hidden by the substrate. | A Magic extraction of `ring_p` (`extract all` on the built cell): its ring node is written as the substrate node, so a p+ ring cut in every layer extracts as one net. The lone-ring own check (`arkrf/checks/ring.py`) traces tap, li, met1 and contacts only, and its test `tests/test_ring_check.py` fails a p+ ring cut in all three layers. | In the LNA layout every p+ ring and every grounded device terminal reaches the VSS pin through contacts and metal alone; a cut-strap case comes with the check. | not built yet (LNA layout), listed (`open:review2_vss_metal_trace`) |
| 3 | The adder cannot meet its noise, current and swing budgets together. | Hand calculation: F - 1 = 2 gamma/(gm A^2 Rs) = 0.10 with gamma 1.3, A 3.5, Rs 50 ohm gives gm = 42 mS; 0.35 V peak at M4's gate then asks 15 mA peak of a 2 to 3 mA device. | The second-stage study is judged on noise and IP1dB together, first, before other currents are fixed. | answered at schematic level: the adder is gone (architecture 3); the current-mode second stage, with the p1db closure's pull-up at OUT, holds the nf row at every point on the schematic (3.02 dB at most) and misses the p1db row at 10 of 15 points (-11.49 dBm at tt/85 C), both from the block's own benches (`signoff run signoff/lna.toml` at commit fe828e8; docs/studies/noise.md, docs/studies/p1db.md); where the row stops and why: studies/p1db/README.md (`lna:spec:p1db/schematic`) |
| 4 | Gain depends on the driver's bias, so the 1 dB window cannot hold. | Hand calculation: (gm Rf - 1)/((Rf + 35)/50 + 1 + 35 gm) = 1.50 at 80 mS and 155 ohm, 1.17 at 67 mS and 132 ohm (ss_rl/85 C): -2.1 dB. | The sizing code treats the driver's gm and Rf as gain-setting; the driver's reference holds its closed-loop gain over all 15 points; its hot current counts in the 25 mA. | answered at schematic level (DR-14): the driver is gone; the sizing's gain prediction lies within 0.38 dB (band minimum) and 0.49 dB (1 GHz) of the LNA schematic's sp bench at all 15 points (docs/studies/bias.md, commit b9db79d). On the adopted block (commit fe828e8) the gain row holds at every point (15.16 dB least); what stays open is the figure's spread: the gain_window stretch row misses at 7 points (17.06 dB at most) and the spread is 1.90 dB against 1.3 dB (`open:gain_window`, `open:gain_spread`) |
| 5 | The supply current exceeds 25 mA at ss_rl/85 C. | Hand calculation on the plan's own figures: (325/277)^2 / 0.7 = 1.97, not 1.65; 10 mA of M1 and M2 becomes 19.7 mA, plus 7 mA of adder and driver, 26.7 mA. | The current budget is written at ss_rl/85 C from the simulated rise of M1 and M2's reference and worked back to the typical currents; M2's noise line rechecked. | answered at schematic level (DR-15): the block's reference rises 1.45 times at ff_rl/85 C and 1.43 times at ss_rl/85 C over tt 27 C (159 and 158 uA against 110 uA); IDD is 19.52 and 18.89 mA there, 13.55 mA at tt 27 C, and the idd row holds at all 15 points on the schematic (docs/studies/bias.md, commit b9db79d). M2's noise line there, from the noise bench: 0.520 at ss_rl/85 C and 0.507 at ff_rl/85 C against 0.30 (docs/studies/noise.md; `open:noise_budget`) |
| 6 | R1's noise budget needs twice the first-stage gain the swing budget allows. | Hand calculation: with the input matched and both paths' signals adding, R1 adds F - 1 = Rs/R1 = 1/A1; A1 <= 3.5 gives at least 0.29 against the 0.15 budgeted. | R1's line is 1/(gm1 R1); the 0.85 is re-divided; the first-stage gain is chosen from the noise and swing sums together at ss_rh/85 C. | answered (DR-16): R1's line is 1/A1 in the sizing, 0.200 by hand and 0.204 in the network at A1 = 5 (tt 27 C, commit b8af37a); A1 was chosen 5 with Y's swing printed beside it (0.47 V peak at -10 dBm). With the block's own reference it exceeds 0.22 at ss_rh/85 C (0.236, commit 2f2774a), with M2's and M4's lines at the hot points (`open:noise_budget`) |
