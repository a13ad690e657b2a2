* Hand case for the cancellation figures: the LNA of architecture section 3 as ideal
* transconductors, whose figures follow in closed form from its node equations.  The test
* fills gm2 (the feed-forward, common-source transconductance), cc and cgate (the coupling
* capacitor and a gate capacitance at g2), cc_to (the coupling capacitor's far end: g2, or
* g2d, a dummy gate that the disable text supplies) and disable (a bench capacitor holding g2
* at AC ground, a dummy gate, or nothing).
* T = 27 C.  Writes noise.txt, the spectra of one noise run, in V^2/Hz.
*
*   M1  common gate: input conductance gm1 = 20 mS at X, its current into Y; load R1 = 200
*       ohm, so A1 = gm1 R1 = 4.  Its channel noise, 4 k T gamma gm1 with gamma = 2, is rm1's
*       noise voltage copied into a current from X to Y (rm1 = 25 ohm, 40 mS).
*   M2  common source from X through a coupling capacitor (net g2): gm2.  Its noise
*       4 k T gamma gm2 at gm2 = 60 mS, from rm2 (1/0.12 ohm, 0.12 S).  For the hand values
*       the gate has no capacitance (cgate = 0) and cc = 1 fF into 1 Tohm couples it (159
*       kohm at 1 GHz): held at AC ground in the disabled run, it loads X by that 1 fF only.
*   M4  from Y into OUT: gm4 = 15 mS, so gm4 R1 = gm2 Rs at gm2 = 60 mS: M1 cancels.
*   Source and load 50 ohm, noiseless.

vs vsrc 0 dc 0 ac 1
rs vsrc x 50 noisy=0
g1 x y x 0 20m
rm1 n1 0 25
gn1 x y n1 0 40m
r1 y 0 200
cc x {cc_to} {cc}
cgate g2 0 {cgate}
rg2 g2 0 1e12 noisy=0
g2 out 0 g2 0 {gm2}
rm2 n2 0 8.333333333
gn2 out 0 n2 0 0.12
g4 out 0 y 0 15m
rl out 0 50 noisy=0
{disable}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sqrnoise
noise v(out) vs dec 10 1e8 1e10 1
setplot previous
wrdata noise.txt all
.endc
.end
