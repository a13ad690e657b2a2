# Attempt 3: attempt 2 with the window's bottom lowered and held

Patch: `attempt3.patch` (attempt 2's changes, and: arkrf/lna/sizing.py's choices vc = 0.30 V
and M3 150 fingers; arkrf/lna/block.py's VC fed by a resistor from VDD).

## The lever (architecture 3.3a: the window's bottom)

Attempt 2's run, probed at its P1dB level (-11.8 dBm, one level held 700 ns, the p1db bench's
deck with M3's and M4's drain currents and each device's Vdsat saved) at tt/85 C, ff_rh/-40 C
and tt 27 C: the cascode node sits at 0.40 V at tt/85 C and 0.18 V at ff_rh/-40 C, since VC
is 4 beta units through RVC and the beta's current rises 1.7 times from -40 to 85 C. Hot, M3
leaves saturation at OUT's trough (Vds - Vdsat down to -0.10 V) and M4 at its crest (-0.22 V);
cold at ff_rh, M2 leaves it first (-0.03 V). Here:
- VC's diode (one finger of M3) is fed from VDD by a resistor, (VDD - VC)/R, flat within a few
  per cent over temperature, and RVC under it sets the cascode node to 0.30 V: the block's
  operating point gives 0.292 to 0.305 V at tt 27, ff_rh/-40, tt/85 and ss_rl/85 C (was 0.18
  to 0.40 V);
- M3 150 fingers, so its Vdsat and the cascode node's swing (its source follows i3/gm3: 0.15 V
  at tt/85 C) fall by about sqrt(1.5): by hand the trough gains 0.03 to 0.05 V;
- the sizing's vc, 0.30 V, so M2's data and the window follow.

## Expected, written before the run

`python3 -m arkrf.lna.p1db_study expect` on a copy with the patch:

| point | window (V) | OUT (V) | OP1dB hand (dBm) | gain 1 GHz (dB) | band min (dB) | IP1dB hand (dBm) |
|---|---|---|---|---|---|---|
| tt 27 C | 0.413 to 1.390 | 0.879 | +5.38 | 16.96 | 16.16 | -10.58 |
| worst, ff_rh/85 C | 0.424 to 1.306 | 0.881 | +4.58 | 17.17 | 16.25 | -11.59 |
| ss_rl/85 C | 0.439 to 1.316 | 0.872 | +4.73 | 16.24 | 15.54 | -10.51 |

The bottom no longer binds hot: M4's top (VDD - Vdsat4, 1.27 to 1.35 V at 85 C) does, with
OUT at the loop's target 0.88 V. The gain rises 0.1 to 0.6 dB against attempt 2's prediction
(M3's larger gm at the lower node), which costs P1dB at the ff_rh points.

The sizing's F - 1 at 1 GHz (the same expect; the block as it was -> attempt 2 -> this
attempt): ff_rl/85 C 1.247 -> 1.025 -> 1.039, ss_rl/85 C 0.977 -> 0.987 -> 0.993.

## Correction, after the run

`expect`'s hand OP1dB was the output level a hard clip would give uncompressed at its 1 dB
point, 1 dB above the compressed output that OP1dB names (IP1dB = OP1dB - G + 1 then added
the 1 dB a second time); the module's tests found it and commit fc3a199 mends it. Every hand
OP1dB and IP1dB figure written above, before the run, is 1 dB too high. The study's table
(docs/studies/p1db.md, column IP1dB hand) carries the mended figures from `expect` re-run on
each design's copy.
