# Settling attempt 2: attempt 1, and lp held quiet at RF

Patch: `attempt2.patch` (arkrf/lna/block.py and arkrf/lna/sheet.py: attempt 1's doubled loop
amplifier, and CLP, a cap_mim_m3_1 of 7.07 x 7.07 um, about 0.1 pF, from lp to VSS, drawn
under lp's label in the DC loop's area). Written before the attempt's run on its copy.

## Why a second attempt

Attempt 1 (studies/settling/attempt1.md, its run in studies/settling/table.md) halved tau at
every point (145.04 to 72.65 ns at ss_rh/-40 C) and held every binding row and every project
row, but:

- the stretch row nf_band (NF over the band at most 3.5 dB) lost ss_rl/85 C: 3.4695 to
  3.5091 dB, and ff_rl/85 C rose 3.584 to 3.625 dB. The noise bench's parts at 500 MHz,
  ss_rl/85 C: MLA, MNB, MNA and MLB's output noise each rose 1.44 to 1.6 times (gm doubled);
  the group `bias, loop` at 1 GHz rose 0.0502 to 0.0529 of F - 1. The amplifier's noise
  current reaches M4's gate through RF: lp's own capacitance (the drains) is too small to
  shunt it at 500 MHz;
- signoff's fault reference_held_dead was not caught: at ss_rl/-40 C the patched copy's
  operating point landed in the dead state (beta 8.4e-16 A), so the startup post had no live
  value and its run failed instead of the row. The same op with only MBT doubled, or only the
  pair and mirror doubled, lands live (runs by hand on the fault's deck with ngspice started
  as signoff starts it): which state Newton finds in the patched copy is not a property the
  design sets.

## The lever

A capacitor from lp to VSS: at 500 MHz 0.1 pF is 3.2 kohm against RF's 20 kohm, so most of the
amplifier's and RF's noise current at RF returns to VSS at lp instead of reaching g4. In the
loop it sits on RF's far end: with CC4 + Cgg4 (3.15 pF) at RF's near end it adds a pole at
1/(2 pi RF (0.1 || 3.15 pF)) = 82 MHz, 8 times the loop's unity gain (about 10 MHz with the
doubled amplifier): about 7 deg less phase margin. It adds 0.1 pF to the integrator's 3.15 pF:
tau 3 % longer at most.

Exploratory runs on edited decks (build/explore/tau2, written before this report; amp2 is
attempt 1's change, c01 this one, c005 and c02 half and twice its capacitance):

| variant | NF 1 GHz / band max, ss_rl/85 C (dB) | NF 1 GHz / band max, ff_rl/85 C (dB) | loop PM tt 27 C / ss_rh 27 C (deg) | gain margin tt 27 C (dB) | tau tt 27 C / ss_rh/-40 C (ns) |
|---|---|---|---|---|---|
| block | 2.944 / 3.470 | 3.015 / 3.584 | 79.9 / 79.2 | 50.3 | 93.35 / 145.04 |
| amp2 (attempt 1) | 2.948 / 3.505 | 3.020 / 3.621 | 69.3 / 68.1 | 43.6 | 46.58 / 72.59 |
| amp2 + 0.05 pF | 2.903 / 3.406 | 2.972 / 3.520 | 66.0 / 64.3 | 25.1 | 45.56 / 72.27 |
| amp2 + 0.1 pF (this attempt) | 2.901 / 3.397 | 2.969 / 3.507 | 63.1 / 61.1 | 20.8 | 45.30 / 72.29 |
| amp2 + 0.2 pF | 2.900 / 3.393 | 2.967 / 3.501 | 58.1 / 55.8 | 17.3 | 44.84 / 72.39 |

0.1 pF takes most of the noise (0.05 pF leaves 0.01 dB more at ff_rl/85 C, 0.2 pF gains
0.006 dB for 5 deg of margin). The gain margin falls to about 20 dB: lp's capacitor with RF
and CC4 shapes the loop above its unity gain; it is no row (loop_pm and loop_gain are).

## Expected, written before the run

- tau: as the exploratory runs, 45 ns at tt 27 C and 72 ns at ss_rh/-40 C (50 % shorter).
- NF: lower than the block's at every point, by about 0.04 to 0.05 dB at the hot points (the
  `bias, loop` group from 0.050 to 0.030 of F - 1 at ss_rl/85 C); ff_rl/85 C about 2.97 dB,
  under architecture 3.4's 3.0 dB for the hot points (DR-20), which the block misses at
  3.015 dB. nf_band: ss_rl/85 C back under 3.5 dB (3.40); ff_rl/85 C still over at about
  3.51 dB (3.58 in the block: it was over before).
- loop_pm: 61 to 64 deg at the 15 points (79.2 least in the block); over the samples the same
  within 1 deg. loop_gain unchanged (31.9 dB least).
- Gain, S11, cancel_db, IDD, startup, P1dB: as attempt 1 (the capacitor is on the loop's side
  of RF, whose 20 kohm keeps it off g4 at RF: gain within 0.02 dB).
- IIP3 (stretch): as attempt 1, which lowered it at the -40 C points by 0.4 to 1.5 dB (the
  loop follows the 20 MHz beat with twice the gain); 0.90 dBm least at ss_rl/85 C, met.
- The fault reference_held_dead: not decided by the design (above); the run reports it.
