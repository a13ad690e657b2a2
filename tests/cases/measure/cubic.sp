* Hand case for P1dB and IIP3: y = a1 x - a3 x^3 in a B-source, with a1 = 10 and a3 = 145,
* driven by the stepped stimulus that arkrf.measure.steps.Steps writes (the test puts it in
* place of the line below).  x is the voltage across the 50 ohm reference itself (source = "port").
* Hand values, peak volts of x: P1dB at sqrt((4/3)(1 - 10^(-1/20)) a1/a3) = 0.1003 V,
* IIP3 at sqrt(4 a1 / (3 a3)) = 0.3032 V.  Writes tran.txt: time, v(x), v(y) in s and V.

by y 0 v = 10*v(x) - 145*v(x)*v(x)*v(x)
{stimulus}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
* onto the schedule's uniform step, so that every window is whole periods of every tone
linearize v(x) v(y)
wrdata tran.txt v(x) v(y)
.endc
.end
