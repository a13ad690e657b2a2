# Bias attempts on the LNA (not the committed block)

The block as committed (`arkrf/lna/block.py`, `docs/studies/bias.md`) keeps the sizing's
operating point: one beta-multiplier reference feeds every branch, the branch carries 11 mA
and M1 1.8 mA at tt 27 C. On the schematic its gain misses the 15 dB row at ff_rh/-40 C
(14.76 dB), its spread is 2.29 dB against 1.3 dB, and its DC loop rails at ss_rl/27 and 85 C
and ff_rl/85 C (`signoff/pending`). Two attempts on the bias followed, by a helper on a copy of
the project; the second is kept here as a patch to the block, for the next issue's closure of
the rows. Neither is the block: each moves the operating point away from the sizing's, which
the sizing and its cancellation study have not followed yet.

## What was changed, and why

The beta reference's current rises 1.7 times from -40 to 85 C and is highest at ss for a given
resistor, while the gain at a fixed branch current falls hot, at ff (the short devices' output
conductance) and at low resistors (R1, the shunt). The attempts feed M2's replica from VDD
through two resistors whose currents move the other way:

- RB2V, 21.4 kohm from VDD into vb2: (VDD - Vgs2)/R, about 47 uA at tt 27 C, flat within 2 %
  over temperature (by hand (1.8 - 0.79 V)/21.4 kohm = 47 uA; 47.2 uA simulated);
- MB2P, one finger of M4 as a pfet diode, then RB2P, 6.7 kohm, into vb2: (VDD - Vsg4 - Vgs2)/R,
  about 28 uA at tt 27 C (by hand (1.8 - 0.82 - 0.79 V)/6.7 kohm = 28 uA; 28.5 uA simulated),
  rising 3 times from -40 to 85 C and 1.9 times from ss to ff;
- no beta units into vb2: the branch is 100 x (47 + 28) uA = 7.5 mA by hand, 7.60 mA
  simulated at tt 27 C;
- M1: 6 beta units and 31 kohm from VDD (1.35 mA at tt 27 C);
- the AC shunt at OUT 470 ohm in place of the sizing's 200 ohm, through the same 10 pF;
- attempt 2 only: the loop amplifier's tail half a unit (4 x 1 um).

Neither resistor feed has a second operating point, so neither needs a start-up.

## Attempt 1 (the helper's runs, not re-run here)

Feeds and shunt as above, a whole-unit tail: spread 1.16 dB (16.56 dB at ss_rh/85 C less
15.40 dB at ss_rl/-40 C), the gain row held at every point, but the loop's margin 44.1 deg at
ss_rl/-40 C on the helper's first copy of the benches and 45.3 deg on the project's loop bench:
the lower branch current raises the loop's gain.

## Attempt 2 (`attempt2.patch`)

By hand: halving the tail halves the pair's gm, 6 dB less loop gain, so the crossover falls
1.6 to 2 times and the margin should reach 57 to 60 deg; the loop bench gave 8.6 MHz and
50.1 deg (the pair's output pole falls with its current too).

The patch was first written on commit 2f2774a. It has since been carried onto the block as
it stands (the cancel check's disabled copy, the drawn sheet: its new instances' places in
arkrf/lna/sheet.py), its block description unchanged, for the p1db study
(docs/studies/p1db.md), whose run of it reproduced the gain figures below within 0.01 dB.

Run here: `git apply studies/bias/attempt2.patch` on a copy of commit 2f2774a, `make netlist`,
`signoff run signoff/lna.toml -j 8` (the copy had no `../shared`, so its lock check was not
run; every other check ran):

| point | gain min (dB) | gain 1 GHz (dB) | S11 max (dB) | IDD (mA) | OUT (V) | loop PM (deg) | loop gain (dB) |
|---|---|---|---|---|---|---|---|
| tt_m40 | 15.63 | 16.33 | -11.41 | 7.69 | 0.880 | 59.3 | 45.9 |
| tt_27 | 15.83 | 16.55 | -11.21 | 9.60 | 0.878 | 60.4 | 43.5 |
| tt_85 | 15.80 | 16.55 | -10.91 | 11.02 | 0.877 | 62.2 | 41.2 |
| ss_rh_m40 | 15.40 | 16.23 | -10.63 | 6.13 | 0.880 | 51.6 | 48.8 |
| ss_rh_27 | 15.64 | 16.48 | -10.53 | 7.69 | 0.879 | 53.5 | 46.5 |
| ss_rh_85 | 15.68 | 16.55 | -10.32 | 8.98 | 0.877 | 56.0 | 44.3 |
| ss_rl_m40 | 15.40 | 16.01 | -11.85 | 8.16 | 0.877 | 50.1 | 46.3 |
| ss_rl_27 | 15.48 | 16.11 | -11.73 | 9.97 | 0.874 | 53.7 | 43.0 |
| ss_rl_85 | 15.44 | 16.10 | -11.48 | 11.36 | 0.871 | 57.9 | 39.9 |
| ff_rl_m40 | 15.45 | 16.01 | -11.53 | 10.18 | 0.880 | 66.8 | 42.3 |
| ff_rl_27 | 15.53 | 16.12 | -11.47 | 12.39 | 0.877 | 67.4 | 39.5 |
| ff_rl_85 | 15.40 | 16.02 | -11.32 | 13.89 | 0.874 | 68.8 | 36.9 |
| ff_rh_m40 | 15.66 | 16.43 | -11.19 | 7.73 | 0.883 | 69.2 | 44.1 |
| ff_rh_27 | 15.76 | 16.56 | -10.81 | 9.47 | 0.882 | 68.8 | 42.4 |
| ff_rh_85 | 15.66 | 16.48 | -10.38 | 10.79 | 0.881 | 68.7 | 40.7 |

Spread 16.56 dB (ff_rh/27 C) less 15.40 dB (ss_rl/-40 C) = 1.16 dB; the gain row, s11, idd,
loop_pm and loop_gain hold at every point, and the mismatch rows over 30 samples (gain at
least 15.23 dB); the gain_window stretch row misses at 4 points, by 0.06 dB at most.

## What it costs, and what was not run

- It leaves the sizing's operating point: the branch at 7.6 mA and M1 at 1.35 mA, where the
  sizing set 11 mA and solved M1 for the match at 1.73 mA. M4 was sized for cancellation at
  11 mA; the sizing has not been run at the new currents, so neither the cancellation nor the
  noise lines of `docs/studies/cancellation.md` describe this bias. The helper's own
  plain-SPICE noise estimate (not a project bench) gave NF 2.48 dB at tt 27 C (2.37 dB for the
  committed bias) and 3.26 dB at worst (3.45 dB).
- The two resistor feeds follow VDD: the branch moves about 3 % per 1 % of VDD, against about
  1 % with the beta's units; at +-5 % VDD the gain moved +-0.6 to 0.8 dB in the helper's runs
  at tt/27, ss_rh/-40 and ff_rl/85 C. No row of the specification varies VDD yet.
- M2's linear peak current at -10 dBm over the branch's bias (a P1dB indicator from the
  helper's runs; no p1db bench exists):
  above 1 at 14 of 15 points against 10 of 15 for the committed bias; its worst, 1.80, about
  the committed worst (1.81).
- Not run: the noise, p1db, twotone and startup benches (none exists), the layout.
