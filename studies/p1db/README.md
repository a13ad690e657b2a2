# The p1db closure (architecture 3.3a, section 8 step 5b)

Four design attempts on the LNA's schematic, each a patch kept here with a short report
written before its run (`attemptN.md`), beside the block as it was and the bias attempt of
`studies/bias`. Every design ran on a copy of the project at commit fc3a199 with its patch:
`make schematic netlist`, `signoff run signoff/lna.toml` (sp, noise, p1db and loop at the 15
points and the mismatch rows), `make cancel`, and `python3 -m arkrf.lna.p1db_study allowance`
and `expect` there. The runs were made by a script outside the repository that
`scripts/p1db_run.sh NAME fc3a199 PATCH` now stands for (the block itself with no patch); it
was run once on attempt 4 and gave its signoff figures, cancel_db, allowance and hand figures
unchanged. The tables, generated from those runs: `docs/studies/p1db.md`
(`python3 -m arkrf.lna.p1db_study doc` at commit dbea758).

| design | lever | least IP1dB (dBm) | p1db met | band min (dB) | NF max (dB) | cancel met |
|---|---|---|---|---|---|---|
| the block as it was | | -15.35 (ss_rl/85 C) | 2 of 15 | 14.76 | 3.47 | 9 of 15 |
| bias attempt 2 (`studies/bias`) | the branch fed from VDD by resistors, 7.6 mA | -11.86 (tt/85 C) | 4 of 15 | 15.40 | 3.27 | 11 of 15 |
| attempt 1 | the AC shunt at OUT becomes a pull-up from VDD: M4 carries the branch less 4.3 mA | -12.91 (ss_rl/85 C) | 6 of 15 | 13.20 | 3.03 | 9 of 15 |
| attempt 2 | attempt 1, the branch fed flat (the bias attempt's feeds at 11 mA) | -11.83 (tt/85 C) | 2 of 15 | 15.29 | 3.02 | 9 of 15 |
| attempt 3 | attempt 2, the cascode node held at 0.30 V by a flat feed, M3 150 fingers | -11.69 (tt/85 C) | 5 of 15 | 15.41 | 3.05 | 9 of 15 |
| attempt 4 (adopted) | attempt 3, OUT at 0.81 V where the stack's margins meet | -11.60 (tt/85 C) | 5 of 15 | 15.32 | 3.01 | 9 of 15 |

(From the runs at fc3a199; `docs/studies/p1db.md` has every point.)

## The extraction allowance, estimated first (DR-22)

`arkrf/lna/allowance.py` (`make allowance`): bench-only capacitors in the sp bench, from M2's
extracted wiring (the 700 um primitive's signoff run: 114.8 fF more gate capacitance, against
the architecture's 0.12 pF, and 256.7 fF more at the drain), the MIMs' bottom plates (met3 to
substrate from Magic's sky130A.tech) and a floorplan sketch's routes at X, Y, g2, g4, cas and
OUT. On the block as it was: L(1 GHz) = 0.242 dB and L(1.7 GHz) = 0.564 dB, both at
ss_rh/85 C; on attempt 4, 0.239 and 0.527 dB. The window the attempts are judged by is then
band minimum >= 15.53 dB and gain at 1 GHz <= OP1dB + 10.24 dB (attempt 4's numbers). Not
counted: M1's, M3's and M4's own cell wiring (not drawn yet; scaled from M2's drain side,
M3's alone may add about 0.1 pF, much of it between OUT and cas), pads and ESD. The estimate
is low against the paper's 2 dB at 1.7 GHz for that reason, and is measured again once the
layout exists.

## Why the row stops at -11.6 dBm on this topology

- Once OUT is centred (attempt 4), all three devices of the output stack leave saturation
  together: probed 4 dB under P1dB at tt/85 C, M2, M3 and M4 keep 0.058, 0.059 and 0.042 V
  of Vds - Vdsat, and at P1dB all three are under it (docs/studies/p1db.md). The stack of M4
  over M3 over M2 in 1.8 V bounds OP1dB at +4.0 to +4.7 dBm at 85 C and +5.7 to +6.3 dBm at
  -40 C; hot, each device's Vdsat at its current rises (mobility), and the branch's feed
  rises with temperature to hold the gain.
- Centring OUT moved P1dB by 0.03 to 0.1 dB at the hot points, not the 1 dB that a hard clip
  at the first device's edge predicted (attempt4.md): past that edge the devices leave
  saturation gradually, so the compression is set by the window as a whole.
- The gain must stay at least 15 dB + L(1.7 GHz) at the low-gain corner (ss_rl), and the
  resistor corner spreads it by 1.8 dB (15.32 dB at ss_rl/-40 C to 17.13 dB at ff_rh/27 C):
  R1 carries more than half of the signal, and neither the resistor feeds nor the pull-up
  hold gm4 R1 over the corner. With IP1dB = OP1dB - G + 1, the points at 85 C need OP1dB of
  G - 11 dB = +5.2 dBm (ss_rl) to +6.1 dBm (ff_rh) against +4.0 to +4.7 dBm.
- Closing it needs 1.3 to 1.6 dB more OP1dB when hot, or the gain there that much lower, for
  which the gain row leaves no room at ss_rl (15.32 dB least band minimum) unless the spread
  over the resistor corner shrinks: a bias holding gm4 R1 and gm2 Rs through the corner
  together, which current reuse (M2 and M4 on one branch) and a resistor pull-up do not give.

The row stays unmet at 10 of 15 points (`signoff/pending`, lna:spec:p1db/schematic).

## Cancellation over the resistor corner

Every pull-up design meets the cancel check (-12 dB) at tt and rh and misses it at the six rl
points (-6.9 to -11.96 dB in attempt 4); the block as it was missed at rl and at ff_rh/-40 C.
In the sizing's network at the adopted block's own operating points (a second computation, not
a bench), the common-source path's share of M1's noise at the load against the common-gate
path's is 0.91 at ss_rh/85 C, 1.10 at tt 27 C and 1.47 at ss_rl/-40 C, 7 to 12 degrees off
opposition (6.8 degrees at tt 27 C in the block as it was, whose M4 carried 11 mA at more
overdrive). The cancellation needs gm4/gm2 to follow 1/R1 over the corner; with M2
and M4 on one branch whose feeds follow 1/R, their ratio barely moves, and the pull-up's
current follows 1/R too. On attempt 2's copy, M4's width was scaled by 1.15 and 1.30 outside
the recorded attempts (an environment variable in the sizing, not kept): the rl points rose by
about 2 and 3.5 dB and the rh points fell by about 2 and 3.5 dB, tt moving from -15.1 to
-13.6 dB, so no width holds all 15 points.

## Not run

- M3, M1 and M4's extracted wiring in the allowance (no layout yet).
- Any attempt with a degenerated M4 or a second supply: outside architecture 3's block.
