* Hand case for mu: a unilateral two-port, a transconductance between a 100 ohm input and an
* output resistance {rout} ohm (the test fills it).  S12 = 0, so Edwards-Sinsky mu = 1/|S22|
* and mu seen from port 2 is 1/|S11|:  S11 = (100 - 50)/(100 + 50) = 1/3,
* S22 = (rout - 50)/(rout + 50).  Writes fwd.txt and rev.txt, AC port voltages in V.

vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50 noisy=0
rin p1 0 100
gm p2 0 p1 0 0.1
rout p2 0 {rout}
rs2 p2 s2 50 noisy=0
vs2 s2 0 dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 10 1e7 1e10
wrdata fwd.txt v(p1) v(p2)
alter vs1 ac = 0
alter vs2 ac = 1
ac dec 10 1e7 1e10
wrdata rev.txt v(p1) v(p2)
.endc
.end
