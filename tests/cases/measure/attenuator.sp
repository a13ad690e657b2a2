* Hand case: a 6 dB resistive T attenuator between 50 ohm ports (arkrf.measure, tests).
* Series arms 16.5 ohm, shunt arm 66.5 ohm: the nearest E96 values to the exact 6.02 dB pad
* (16.61 and 66.93 ohm), so S11 is small but not zero and its hand value can be compared.
* The test fills {temp}.  Writes, in V and V^2/Hz:
*   fwd.txt    AC port voltages, port 1 driven;  rev.txt  the same, port 2 driven
*   noise.txt  the noise run, port 1 driven, source and load noiseless
.temp {temp}

vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50 noisy=0
r1a p1 m 16.5
r2 m 0 66.5
r1b m p2 16.5
rs2 p2 s2 50 noisy=0
vs2 s2 0 dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sqrnoise
* forward: port 1 driven, 10 MHz to 10 GHz, 50 points a decade
ac dec 50 1e7 1e10
wrdata fwd.txt v(p1) v(p2)
* reverse: port 2 driven
alter vs1 ac = 0
alter vs2 ac = 1
ac dec 50 1e7 1e10
wrdata rev.txt v(p1) v(p2)
* noise at the output, referred to vs1; per-device parts summarised once (the last 1)
alter vs1 ac = 1
alter vs2 ac = 0
noise v(p2) vs1 dec 10 1e8 1e10 1
* the spectra are the plot before the integrated totals
setplot previous
wrdata noise.txt all
.endc
.end
