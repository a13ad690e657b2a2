* Hand case for the gate-feed drop check (arkrf.measure.steps.gate_feed_check): the cubic
* y = a1 x - a3 x^3 of cubic.sp for the tone, and beside it a resistor RFEED of {r} ohm from g
* to a, held at 0.5 V, that a DC current of {i} A flows into at g, plus a 10 uA tone at 1 GHz
* (no mean current) into g, where 0.1 pF also sits (0.1 ns with 1 kohm).  By hand the mean of
* v(g) - v(a) over whole periods is {i} x {r} volts, whatever the tone.  The stepped stimulus on x goes in
* place of the line below (source = "port").  Writes tran.txt: time, v(x), v(y), v(g), v(a).

by y 0 v = 10*v(x) - 145*v(x)*v(x)*v(x)
va a 0 dc 0.5
rfeed g a {r}
ifeed 0 g dc {i}
bac 0 g i = 1e-5*sin(2*pi*1e9*time)
cg g 0 0.1p
{stimulus}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
* onto the schedule's uniform step, so that every window is whole periods of every tone
linearize v(x) v(y) v(g) v(a)
wrdata tran.txt v(x) v(y) v(g) v(a)
.endc
.end
