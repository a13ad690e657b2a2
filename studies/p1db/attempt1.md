# Attempt 1: the AC shunt at OUT becomes a pull-up from VDD

Patch: `attempt1.patch` (on arkrf/lna/sizing.py's choices; the block follows from them).

## The lever (architecture 3.3a: M4's DC current split from the branch's)

On the block as it was, M4 carries the whole branch, 11 mA at tt 27 C, at gm4 = 22.5 mS (the
cancellation's), so it runs at Vdsat 0.551 V (docs/studies/cancellation.md): OUT's window
tops out at 1.25 V. The 200 ohm AC shunt at OUT (through 10 pF to VSS) is there only to trim
the gain. Moved to VDD, the same 200 ohm is the same AC load at OUT, its noise the same
4kT/R, and it carries (VDD - OUT)/R = (1.8 - 0.93)/200 = 4.3 mA of the branch by hand, so M4
carries about 6.7 mA at the same gm: by the square law its Vdsat falls by
sqrt(6.7/11) x (the width's rise), and the window's top rises. The 10 pF MIM goes (less
bottom-plate capacitance at OUT). The DC loop's output resistance at OUT falls (200 ohm
beside M4's ro, about 250 ohm), so its gain falls by about 6 dB; the block as it was had 36
to 48 dB where it did not rail.

Before this file was written, a first look ran the sp, p1db and loop benches of the
variant at four points (tt 27 C, ss_rl/85 C, ff_rl/85 C, ff_rh/-40 C) outside the project,
while the lever was chosen; the figures below are the sizing's and the hand relation's, and
the signoff run on the copy came after them.

## Expected, written before the run

`python3 -m arkrf.lna.p1db_study expect` on a copy with the patch (the sizing's predictions,
its window VC + Vdsat3 to VDD - Vdsat4, OUT at the loop's target 0.887 V by hand, a hard
clip): the sizing re-sizes M4 to 16 x 8.99 um (16 x 7.505 um before) at 6.67 mA.

| point | window (V) | OP1dB hand (dBm) | gain 1 GHz (dB) | IP1dB hand (dBm) | block as it was, by the same hand |
|---|---|---|---|---|---|
| tt 27 C | 0.482 to 1.387 | +4.17 | 16.85 | -11.68 | -12.62 |
| worst, ss_rl/85 C | 0.535 to 1.231 | +2.73 | 16.69 | -12.96 | -17.98 |

The bottom of the window now binds at every point (OUT held at 0.887 V, 0.40 V above it at tt),
so the top's gain is mostly unused; the next attempts lower the bottom and re-centre OUT.

The sizing's cost of the lever in F - 1 at 1 GHz (its predictions, the block as it was ->
the attempt): ff_rl/85 C 1.270 -> 1.043 (-0.227), ss_rl/85 C 1.039 -> 0.948 (-0.091): M4 at
less overdrive has less drain noise (its gamma at ff_rl/85 C was 7.55). It costs none.

What it risks: the pull-up's current is fixed by R while the branch follows the beta
reference, so M4's current moves more over the points: 2.08 mA at ff_rh/-40 C (the branch
5.96 mA), where gm4 falls to 14.6 mS and the predicted band minimum to 13.56 dB (the gain
row, 15 dB, fails there; it was 14.82 dB).

## Correction, after the run

`expect`'s hand OP1dB was the output level a hard clip would give uncompressed at its 1 dB
point, 1 dB above the compressed output that OP1dB names (IP1dB = OP1dB - G + 1 then added
the 1 dB a second time); the module's tests found it and commit fc3a199 mends it. Every hand
OP1dB and IP1dB figure written above, before the run, is 1 dB too high. The study's table
(docs/studies/p1db.md, column IP1dB hand) carries the mended figures from `expect` re-run on
each design's copy.
