# Review table

The findings of the design review of the first release's plan ("Design review of the first
release's plan", shared with the architecture), each with the test or run that answers it and
its status here. A finding stays open until the part it guards exists and its test or run has
passed. Below them, the cases of the second review of the plan (filed as an issue, "Cases from
a second review of the plan").

## First review

| id | finding | answered by | status |
|---|---|---|---|
| DR-1 | The supply-current budget checked the wrong corner (constant-gm current ~ 1/(mu R^2) is highest at ss_rl and ff_rl, 85 C). | The sizing code's IDD prediction against the simulated operating point at all 15 points, within 10 %; the idd row at schematic level before layout. | half answered: `arkrf/lna/sizing.py` predicts IDD at all 15 points from each branch's current times its reference's simulated rise (`arkrf/lna/reference.py`); the most-current point is ff_rl/85 C at 16.71 mA (docs/studies/cancellation.md, `make sizing` at commit b8af37a). The prediction is held only at tt 27 C, against the sized core's own ngspice deck (tests/test_sizing.py: the core's 12.73 mA predicted, 12.71 mA simulated; M1's and the branch's currents each within 2 %); against the LNA schematic at all 15 points it is open (`open:predictions_vs_schematic`, `lna:spec:idd`) |
| DR-2 | The output swing was budgeted at the least gain, while P1dB binds at the highest. | The p1db row at ff_rh/-40 C and ss_rl/85 C at schematic level; the gain_window row at every point. | open: LNA not built (`lna:spec:p1db`, `lna:spec:gain_window`) |
| DR-3 | The NF formula counted the source at the run's temperature. | The measurement test: a resistive attenuator at -40, 27 and 85 C gives F = 1 + (L - 1) T/290. | answered for the measurement code: `arkrf/measure/noise.py` takes F = 1 + inoise/(4 k 290 K Rs) with the source noiseless; `tests/test_measure_noise.py::test_attenuator_nf_at_each_temperature` runs a 6 dB T pad in ngspice at -40, 27 and 85 C and reads 5.3094, 6.1112 and 6.7027 dB against hand values of 5.3094, 6.1112 and 6.7027 dB (`make measure-cases`, commit 8b43c42; tolerance 0.05 dB, while counting the source at the run's temperature would be off by more than 0.1 dB at -40 and 85 C, which the test also asserts). The noise bench, which must set `noisy=0` on its source and load, is not built (`lna:spec:nf`) |
| DR-4 | Transistor, pair, mirror and resistor primitives could not pass DRC and LVS on their own. | Every device primitive carries its tap (`tap = ring` by default) and port B; tests use `drc style drc(full)`; signoff on a lone pfet, a 1-finger and a 200-finger nfet. | answered for the transistor: `tests/test_drc.py` (12 parameter sets clean in the full style; a pfet with `tap = none` fails with nwell.4 and LU.3, an nfet with LU.2), and `signoff run signoff/primitives.toml` passes drc, lvs and pex on pfet_1f, nfet_1f_w0p42 and nfet_m2_700u (README, "Measured"). Open for pair, mirror and resistor (`open:matched_pair`, `open:current_mirror`, `open:res_high_po_array`) |
| DR-5 | "Cancelling path disabled" measured lost signal, not cancellation. | The noise bench's figures against a hand case; `cancel_k` falls with M2 halved. | half answered, two listed misses. `arkrf/measure/noise.py` gives nf_1g_nocancel_db, nf_1g_cgonly_db and cancel_k as architecture 2.4 defines them; on an ideal noise-cancelling LNA in ngspice (`tests/cases/measure/cancel.sp`) each agrees with its hand value within 0.0001 dB or 0.001 K at balance and with the feed-forward transconductance halved (`make measure-cases`, commit 8b43c42). Miss 1 (`open:measure_cancel_k_dr5`): halving the feed-forward gain raises cancel_k from 150.1 K to 200.1 K, since the uncancelled noise is referred to the lower gain; a figure added beside it, cancel_residual (M1's output noise enabled over disabled), goes from 0 to 0.25. Miss 2 (`open:noise_disable_loads_x`, found while writing the case): holding g2 at AC ground loads X with the whole coupling capacitor, so at Cc = 5 pF into 0.86 pF the disabled run reads cancel_k 366.8 K against 171.0 K with the common-source transconductance cut; a negative bench capacitor at X restored it in the model. The noise bench is not built (`lna:spec:nf`) |
| DR-6 | CI could not fit 120 minutes on 2 cores. | The README's timing table, measured with `taskset -c 0,1` at every change of bench, count or parasitics mode. | started: the README gives this issue's `.ci/run` time on 8 cores and on 2; the LNA's benches are not built |
| DR-7 | The bias start-up was never checked. | The startup row at schematic level, then extracted. | open: LNA bias not built (`lna:spec:startup`, `open:review2_startup_every_reference`) |
| DR-8 | Steps 5 to 7 could not close inside one issue. | Issue sizes as filed. | followed: this issue is step 1 |
| DR-9 | No noise budget. | The noise bench's per-device contributions beside the budget at tt and ss_rh/85 C. | half answered: the sizing prints F - 1 by source at 1 GHz from device data beside architecture 3.4's lines, at tt 27, ss_rl/85, ff_rl/85 and ss_rh/85 C (docs/studies/cancellation.md, commit b8af37a); several lines are over (`open:noise_budget`). The noise bench, whose per-device shares go beside these, is not built (`lna:spec:nf`) |
| DR-10 | The fix to DR-4 could hide the planted guard-ring fault. | The transistor takes `tap = ring, strip or none`; a pytest case in which the patched copy fails the guard-ring check and the clean copy passes. | half answered: `tap = ring, strip, none` exists and is tested (`tests/test_drc.py`, `tests/test_mosfet.py`); the LNA-level guard-ring check and its fault come with the LNA layout (`lna:faults:guard_ring_deleted`) |

DR-20 (from the review of the revised section 3): the sizing adds the gate resistance the kit's
models leave out, from the primitive's geometry (48.2 ohm/sq poly, each finger's w/l squares
over 12 when strapped at both ends: 0.645 ohm for the 700 um device with the poly necks to the straps,
tested in tests/test_sizing.py), and prints the noise budget at tt 27, ss_rl/85 and ss_rh/85 C (and
ff_rl/85 C, the worst): not met yet (`open:noise_budget`: NF 3.43 dB at ff_rl/85 C and 3.04 dB at
ss_rl/85 C against the 3.0 dB budget, F - 1 0.738 at tt 27 C against 0.70; commit b8af37a).

DR-18 (from the review of the revised section 3; its row comes with the LNA schematic): the
drift check itself is in `arkrf/measure/steps.py`, and `tests/test_measure_steps.py` passes a
level whose OUT mean moves 9.9 mV between its last two windows and fails one that moves
10.1 mV. The step bench that sets the counts, and the p1db bench, are not built.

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
| 1 | The startup row watches one reference, the block has two; a dead second reference passes every row. | Reading: the locked row names one figure `startup.iref_ratio`. | The startup bench prints each reference's settled ratio for both ramps, each over that reference's live value in the sp bench; `iref_ratio` is their least. | not built yet, listed (`open:review2_startup_every_reference`) |
| 2 | A missing VSS metal connection is hidden by the substrate. | A Magic extraction of `ring_p` (`extract all` on the built cell): its ring node is written as the substrate node, so a p+ ring cut in every layer extracts as one net. The lone-ring own check (`arkrf/checks/ring.py`) traces tap, li, met1 and contacts only, and its test `tests/test_ring_check.py` fails a p+ ring cut in all three layers. | In the LNA layout every p+ ring and every grounded device terminal reaches the VSS pin through contacts and metal alone; a cut-strap case comes with the check. | not built yet (LNA layout), listed (`open:review2_vss_metal_trace`) |
| 3 | The adder cannot meet its noise, current and swing budgets together. | Hand calculation: F - 1 = 2 gamma/(gm A^2 Rs) = 0.10 with gamma 1.3, A 3.5, Rs 50 ohm gives gm = 42 mS; 0.35 V peak at M4's gate then asks 15 mA peak of a 2 to 3 mA device. | The second-stage study is judged on noise and IP1dB together, first, before other currents are fixed. | half answered: the adder is gone (architecture 3); the sizing prints the current-mode second stage's noise line and swings together (M4's F - 1 0.094 at tt 27 C, 0.324 at ff_rl/85 C against 0.08; its gate swings 0.45 V peak at -10 dBm). IP1dB comes with the p1db bench (`open:review2_adder_noise_swing`) |
| 4 | Gain depends on the driver's bias, so the 1 dB window cannot hold. | Hand calculation: (gm Rf - 1)/((Rf + 35)/50 + 1 + 35 gm) = 1.50 at 80 mS and 155 ohm, 1.17 at 67 mS and 132 ohm (ss_rl/85 C): -2.1 dB. | The sizing code treats the driver's gm and Rf as gain-setting; the driver's reference holds its closed-loop gain over all 15 points; its hot current counts in the 25 mA. | answered for the sizing (DR-14): the driver is gone; `arkrf/lna/sizing.py` predicts the gain at all 15 points from the references it chooses. What stays open is the figure: the predicted spread is 2.52 dB against 1.3 dB, and the band minimum 14.92 dB at ff_rl/85 C is below the gain row on the schematic (`open:gain_spread`), and the prediction against the schematic's sp bench (`open:predictions_vs_schematic`) |
| 5 | The supply current exceeds 25 mA at ss_rl/85 C. | Hand calculation on the plan's own figures: (325/277)^2 / 0.7 = 1.97, not 1.65; 10 mA of M1 and M2 becomes 19.7 mA, plus 7 mA of adder and driver, 26.7 mA. | The current budget is written at ss_rl/85 C from the simulated rise of M1 and M2's reference and worked back to the typical currents; M2's noise line rechecked. | answered for the sizing (DR-15): the budget is worked back from 25 mA at the most-current point, ff_rl/85 C, where the simulated references rise 1.22 times (not the square law's 1.97: the beta multiplier as sized runs below strong inversion): 16.71 mA there, 20.55 mA allowed at tt 27 C, 13.73 mA taken (commit b8af37a). Against the schematic at 15 points: open (`open:predictions_vs_schematic`) |
| 6 | R1's noise budget needs twice the first-stage gain the swing budget allows. | Hand calculation: with the input matched and both paths' signals adding, R1 adds F - 1 = Rs/R1 = 1/A1; A1 <= 3.5 gives at least 0.29 against the 0.15 budgeted. | R1's line is 1/(gm1 R1); the 0.85 is re-divided; the first-stage gain is chosen from the noise and swing sums together at ss_rh/85 C. | answered (DR-16): R1's line is 1/A1 in the sizing, 0.200 by hand and 0.204 in the network at A1 = 5 (tt 27 C, commit b8af37a); A1 was chosen 5 with Y's swing printed beside it (0.47 V peak at -10 dBm). It still exceeds 0.22 at the hot points (0.229 to 0.239), with M2's and M4's lines (`open:noise_budget`) |
