# Settling attempt 1: the DC loop's amplifier doubled

Patch: `attempt1.patch` (arkrf/lna/block.py, BiasChoices: the loop amplifier's tail MBT two
units of the reference in place of one, the pair MLA/MLB four fingers each in place of two, the
mirror MNA/MNB two fingers each in place of one). Nothing else of the block changes. Written
before the attempt's run on its copy; the figures it expects are by hand, from the runs named.

## The lever (the settling study by node, docs/studies/settling.md)

After the step from -40 to -7 dBm, OUT's slow tail is the DC loop's own settling, not a
coupling capacitor's RC: g4, lp, sen, cas and OUT share one time constant, and of the elements
changed one at a time on the settle bench at tt 27 C (exploratory runs on edited decks, build/
explore/tau, before this report) only CC4 and the loop amplifier moved it much:

| change at tt 27 C | OUT's tau (ns) |
|---|---|
| none | 93.4 |
| CC4 halved (area) | 45.8 |
| MBT's tail alone doubled (gm of the pair about x 1.4) | 65.5 |
| the whole amplifier doubled (this attempt's change) | 46.6 |
| RF halved | 85.1 |
| CC2 halved | 87.8 |
| RB2, CB1, CB2, CBC or CVR halved | 91.6 to 93.3 |

By hand the loop is an integrator: the pair's output current charges M4's gate, whose
capacitance is CC4 + Cgg4 (Y is AC ground at these frequencies), so the closed loop's time
constant is tau = (CC4 + Cgg4) / (gm_MLB k G), with k = sen/OUT = 0.335 and G = |dOUT/dg4|.
Small-signal G = gm4 r_out = 2.83 (docs/studies/bias.md, tt 27 C), which gives 23 ns,
1/(2 pi 6.9 MHz), the loop bench's unity gain. Under the -7 dBm tone the stack is compressed
and the mean of OUT follows g4's mean less: in the settle run G = 67.5 / 101.7 = 0.66 (the
slow parts of OUT and g4), so tau = 3.2 pF / (148 uS x 0.335 x 0.66) = 98 ns against 93.4 ns
measured. The levers are CC4 and gm_MLB. CC4 is in the signal path: halving it doubles the
divider's loss against M4's gate capacitance and unbalances the cancellation (gm4 R1 against
gm2 Rs), so M4 would be resized and P1dB moved. The amplifier is not in the signal path.

Doubling the whole amplifier (every device's current density held) doubles gm_MLB and
halves lp's resistance r_lp: the loop's DC gain gm_MLB r_lp gm4 r_out k holds, its pole
1/(2 pi (r_lp + RF)(CC4 + Cgg4)) moves up by (538 + 20)/(269 + 20) = 1.93, and so does the
unity gain (and 1/tau). Settling a third shorter needs 1.5; a whole-finger scaling gives 2.

## Expected, written before the run

- tau: times 1/1.93: 48 ns at tt 27 C (93.35 now), 75 ns at ss_rh/-40 C (145.04 now), the
  slowest point staying the slowest. The exploratory runs read 46.6 and 72.6 ns.
- Loop: loop_gain unchanged within 0.5 dB (31.9 dB least, ff_rl/85 C). Unity gain near 11 MHz
  at tt 27 C (5.8 now). The phase margin falls by the extra phase of the poles beyond the
  dominant one at twice the frequency: now 180 - 90 - 79.9 = 10 deg at 5.8 MHz, so about
  20 deg at 11.6 MHz: loop_pm about 70 deg (79.2 least now); the mirror's pole moves with the
  mirror (gm and capacitance both double), so it does not come nearer. At least 45 deg
  everywhere, and over the 30 samples (79.7 least now).
- Gain, S11, cancel_db: the amplifier reaches the signal path only through RF at g4, 20 kohm
  against CC4's 53 ohm to Y at 1 GHz: unchanged within 0.02 dB.
- NF: the amplifier's output noise current doubles (gm doubles) and so does lp's own
  capacitance (the drains double), which shunts most of it at 1 GHz before RF: its share at g4
  holds. Expected within 0.01 dB at every point. Bound: the whole `bias, loop` group (RSH, RF,
  RB2, the bias and the loop) is 0.064 of F - 1 at ff_rl/85 C (docs/studies/noise.md); even
  doubled whole it would add 0.14 dB there (3.02 to 3.16 dB, under the row's 3.5 dB).
- IDD: one unit more, 27.5 uA at tt 27 C and about 45 uA at the most-current point
  (19.21 mA at ff_rl/85 C now): 19.26 mA.
- P1dB: under the tone the loop settles to the same level (same DC gain, same current
  densities, so the same systematic offset at sen): IP1dB within 0.05 dB (the accuracy bound)
  at every point. The p1db bench's counts are not changed in this run (TAU_MAX_NS stays
  145.1), so the bench reads the same windows, each now further settled.
- IIP3 (stretch row, printed): the beat of the two tones (20 MHz) lies above the loop's unity
  gain, now at about 11 MHz against 5.8: the loop follows the beat's rectified part at OUT
  with about twice the gain, which feeds a 20 MHz ripple into g4 and so adds IM3. Expected
  within 0.3 dB; the run decides.
- Startup: MBT's second unit hangs from pref, as the first does; the reference is not loaded
  at start-up otherwise: unchanged.

## Judged on

Every built row at the 15 points and the mismatch samples, as the p1db closure judged its
attempts: gain, NF, S11, IDD and the cancel check; P1dB not lower than the block's figure at
the same point (the same script's run of the block) by more than 0.05 dB anywhere; loop_pm >= 45
deg and loop_gain >= 20 dB at every point and over the 30 samples; the startup rows; and tau
at the 15 points (the settle bench). Adopted only if every one holds.
