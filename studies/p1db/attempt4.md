# Attempt 4: attempt 3 with OUT's level set where the stack's margins meet

Patch: `attempt4.patch` (attempt 3's changes, and: the sizing's OUT level a choice, 0.81 V,
in place of the middle of its window; the loop's target, RVR2 15.3 um, with it).

## The lever (architecture 3.3a: the window, used whole)

Attempt 3's run, probed at four points with one level held (`compression` in
arkrf/lna/p1db_study.py), 4 dB under its P1dB and at it: M4 is the first to leave saturation
at every point probed, at OUT's crest, while M3 keeps margin at the trough:

| point | input (dBm) | M2 (V) | M3 (V) | M4 (V) |
|---|---|---|---|---|
| tt 27 C | -14.8 / -10.8 | +0.081 / +0.010 | +0.110 / -0.028 | -0.009 / -0.209 |
| tt/85 C | -15.7 / -11.7 | +0.064 / +0.006 | +0.125 / -0.011 | -0.028 / -0.208 |
| ff_rh/85 C | -15.6 / -11.6 | +0.059 / +0.000 | +0.132 / -0.006 | -0.039 / -0.207 |
| ss_rl/-40 C | -13.2 / -9.2 | +0.095 / +0.006 | +0.090 / -0.044 | +0.026 / -0.199 |

(Vds - Vdsat, least over the last 20 periods.) The sizing's window takes M4's Vdsat at rest;
at the crest M4's gate is driven about 0.36 V further and its Vdsat grows with it, so OUT, held
at the window's middle (0.88 V), sits too high. Moving OUT down by d moves M4's margin up by d
and M3's down by d: they meet 4 dB under P1dB at d = 0.06 V (tt 27 C) and at P1dB at 0.09 V.
Here d = 0.07 V: OUT at 0.81 V.

## Expected, written before the run

By the probe's margins (the clip moves with whichever device binds): at tt 27 C, 4 dB under
P1dB OUT swings (1.264 - 0.477)/2 = 0.39 V with M4 at its edge; with d = 0.07 V the crest
gains 0.07 V and the trough loses it, so M3 then binds at 0.110 - 0.07 = 0.04 V of margin:
the half swing grows to about 0.39 + 0.04 = 0.43 V, 20 log(0.43/0.39) = +0.85 dB of OP1dB:
IP1dB about -10.79 + 0.85 = -9.9 dBm at tt 27 C. At tt/85 C (attempt 3's worst, -11.69 dBm)
M4 and M3 reach +0.042 and +0.055 V: about +1.0 dB, -10.7 dBm.

`python3 -m arkrf.lna.p1db_study expect` (the sizing's static window) disagrees: it puts the
window's middle at 0.86 to 0.97 V and so reads the lower OUT as a loss, -11.87 dBm at tt 27 C
and -12.52 dBm at worst (ss_rh/85 C), 0.6 to 1.3 dB under its figures for attempt 3. The run
decides between the two; the static window's blind spot is M4's gate swing.

Cost in F - 1 at 1 GHz (the same expect; attempt 3 -> this attempt): ff_rl/85 C 1.039 -> 1.023,
ss_rl/85 C 0.993 -> 0.990: none.

## Correction, after the run

`expect`'s hand OP1dB was the output level a hard clip would give uncompressed at its 1 dB
point, 1 dB above the compressed output that OP1dB names (IP1dB = OP1dB - G + 1 then added
the 1 dB a second time); the module's tests found it and commit fc3a199 mends it. Every hand
OP1dB and IP1dB figure written above, before the run, is 1 dB too high. The study's table
(docs/studies/p1db.md, column IP1dB hand) carries the mended figures from `expect` re-run on
each design's copy.
