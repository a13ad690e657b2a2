# Attempt 2: attempt 1's pull-up, with the branch fed flat from VDD

Patch: `attempt2.patch` (arkrf/lna/sizing.py's choices as attempt 1; arkrf/lna/block.py's
bias: the feeds of the bias attempt, studies/bias/README.md, at the sizing's currents).

## The lever (architecture 3.3a: the gain held flat, with a bias that holds it)

Attempt 1 fixed the pull-up's current at (VDD - OUT)/R while the branch followed the beta
reference: at ff_rh/-40 C the branch fell to 0.54 of tt's and M4, which carries the branch
less the pull-up, to about 2 mA, so gm4 and the gain fell (its run: band minimum 13.20 dB
there). Here the branch comes from VDD through the bias attempt's two resistor feeds into
M2's replica, (VDD - Vgs2)/R and (VDD - Vsg4 - Vgs2)/R, which move against the gain's fall
over temperature and process, scaled from that attempt's 7.6 mA to the sizing's 11 mA (the
resistors' lengths set on the block's operating point at tt 27 C: 11.02 mA); M1 is fed the
same way (9 units and a resistor: 1.77 mA, the sizing's match asks 1.73 mA), and the loop's
tail is a whole unit again (the bias attempt halved it for margin at a branch of 6 mA, on a
loop whose gain the pull-up has since lowered by about 6 dB).

By hand, the branch at ff_rh/-40 C: the bias attempt's 6.42 mA there against 7.73 mA at tt
27 C (0.83 of tt), so about 9.2 mA here and M4 about 9.2 - 4.5 = 4.7 mA, against 2 mA in
attempt 1. The block's operating point gives 9.24 mA.

## Expected, written before the run

`python3 -m arkrf.lna.p1db_study expect` on a copy with the patch (the sizing's network and
window at the drawn block's own currents and levels at each point, OUT where the loop holds
it, a hard clip):

| point | window (V) | OUT (V) | OP1dB hand (dBm) | gain 1 GHz (dB) | band min (dB) | IP1dB hand (dBm) |
|---|---|---|---|---|---|---|
| tt 27 C | 0.479 to 1.394 | 0.880 | +4.07 | 16.84 | 16.05 | -11.77 |
| worst, ss_rl/85 C | 0.612 to 1.318 | 0.872 | +0.33 | 16.30 | 15.61 | -14.98 |
| ff_rh/-40 C | 0.274 to 1.486 | 0.884 | +7.59 | 16.62 | 15.75 | -8.02 |

The band minimum is predicted at 15.29 dB or more at every point (ss_rl/-40 C least), against
13.56 dB in attempt 1's prediction. The hand's window bottom rises hot, 0.48 V at tt 27 C to
0.59 to 0.61 V at 85 C: the cascode node's level is VC's diode current, 4 beta units, times
RVC, and the beta's current rises 1.7 times from -40 to 85 C, so the hot points stay the
worst; that is the next attempt's lever.

The sizing's F - 1 at 1 GHz at the block's own operating point (the same expect on the block
as it was -> this attempt): ff_rl/85 C 1.247 -> 1.025 (-0.222), ss_rl/85 C 0.977 -> 0.987
(+0.010).

## Correction, after the run

`expect`'s hand OP1dB was the output level a hard clip would give uncompressed at its 1 dB
point, 1 dB above the compressed output that OP1dB names (IP1dB = OP1dB - G + 1 then added
the 1 dB a second time); the module's tests found it and commit fc3a199 mends it. Every hand
OP1dB and IP1dB figure written above, before the run, is 1 dB too high. The study's table
(docs/studies/p1db.md, column IP1dB hand) carries the mended figures from `expect` re-run on
each design's copy.
