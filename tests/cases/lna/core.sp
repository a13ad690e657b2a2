* The sized core of the LNA in its bench, with ideal bias: a test deck, not the block.
* Written by tests/test_sizing.py from arkrf.lna.sizing's design; the second simulation that
* the sizing's predictions are held against.  Kit devices, resistors and MIM capacitors as
* sized; gate resistance as explicit resistors (the kit's models carry none); VB1, M2's gate
* bias, VC and the DC loop are ideal sources.  Source and load are noiseless (architecture
* section 2.4).  Prints, in mA, V, dB and V^2/Hz:
*   idd_ma, i1_ma, i2_ma, vout_v, gain_1g_db, gain_min_db, s11_max_db, s11_1g_db, nf_1g_db,
*   m1_on_v2, m1_off_v2
{header}
vdd vdd 0 {vdd}

* bench: 50 ohm source of 1 V open circuit, 33 pF, 22 nH shunt (loss, self-resonance)
vs src0 0 dc 0 ac 1
rs src0 src 50 noisy=0
cin src x 33p
lsh x xl 22n
rlsh xl 0 {r_lsh}
clsh x 0 {c_lsh}

* M1, common gate, with R1 to VDD; X sits at M1's current times the inductor's loss, so VB1
* is M1's Vgs above that
vb1 vb1 0 {vb1}
rg1 vb1 g1i {rg1}
{m1}
{r1}

* M2 through Cc2, biased through Rb2; M3 its cascode
{cc2}
vg2 g2b 0 {vg2}
{rb2}
rg2 g2 g2i {rg2}
{m2}
vc vcg 0 {vcg}
rg3 vcg g3i {rg3}
{m3}
* M2's gate at AC ground for the disabled run: 1e-18 F, altered to 1 F
cgnd g2 0 1e-18

* M4 through Cc4, biased by the DC loop through Rf: OUT sensed through r_sense into 1 F, the
* loop's output lp an ideal integrator's stand-in (gain 100 about M4's gate voltage)
{cc4}
{rf}
rg4 g4 g4i {rg4}
{m4}
{rsense}
csense sense 0 1
blp lp 0 v = {vg4} + 100*(v(sense)-{vout})
{cshunt}
{rshunt}

* load: 33 pF into 50 ohm
cout out ld 33p
rl ld 0 50 noisy=0

.control
set num_threads=1
set sqrnoise
op
* supply current (mA) and OUT's level (V)
let idd = -i(vdd)*1e3
echo "idd_ma = $&idd"
let i1 = @m.xm1.m{nmodel}[id]*1e3
let i2 = @m.xm2.m{nmodel}[id]*1e3
echo "i1_ma = $&i1"
echo "i2_ma = $&i2"
let vo = v(out)
echo "vout_v = $&vo"
* S21 = 2 V(load)/Vs and S11 = 2 V(src)/Vs - 1 with Vs = 1 V, in dB, over the band in 20 MHz
* steps (both edges and 1 GHz are points)
ac lin 61 0.5e9 1.7e9
let s21 = db(2*v(ld))
let s11 = db(2*v(src) - 1)
meas ac g1 find s21 at=1e9
meas ac q1 find s11 at=1e9
meas ac gmin min s21
meas ac smax max s11
echo "gain_1g_db = $&g1"
echo "s11_1g_db = $&q1"
echo "gain_min_db = $&gmin"
echo "s11_max_db = $&smax"
* one frequency: the noise plot made is the spectrum, and it is current
* NF at 1 GHz: F = 1 + input-referred noise / (4 k 290 K 50 ohm)
noise v(ld) vs lin 1 1e9 1e9 1
let f = 1 + inoise_spectrum/(4*1.380649e-23*290*50)
let nf = 10*log10(f)
echo "nf_1g_db = $&nf"
* M1's noise at the load, V^2/Hz, enabled and with M2's gate at AC ground
let m1on = onoise.m.xm1.m{nmodel}
echo "m1_on_v2 = $&m1on"
alter cgnd 1
noise v(ld) vs lin 1 1e9 1e9 1
let m1off = onoise.m.xm1.m{nmodel}
echo "m1_off_v2 = $&m1off"
.endc
.end
