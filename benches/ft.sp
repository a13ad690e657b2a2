* ft: transit frequency of the LNA's amplifying transistor nfet_m2_700u (700 um, 200 fingers)
* Bias: 20 uA/um (14 mA), Vds = VDD/2, source and body at 0.  fT is where the short-circuit
* current gain |id/ig| falls through 1, the drain held at AC ground by its DC source.
* Prints, in GHz, mA and V:  ft_ghz, id_ma, vgs_v

.param vdd_bench = {vdd}

xdut d g 0 0 nfet_m2_700u
vd d 0 {vdd_bench/2}
vg g 0 0.8 ac 1

.control
set num_threads=1
save i(vd) i(vg)
* find the gate voltage that sets 20 uA/um x 700 um = 14 mA (i(vd) is negative: the drain
* draws from vd)
dc vg 0.3 1.4 0.002
meas dc vg_found when i(vd)=-14e-3
echo "vgs_v = $&vg_found"
alter @vg[dc] = vg_found
op
let id_out = -i(vd)*1e3
echo "id_ma = $&id_out"
* current gain from 100 MHz to 1 THz, 50 points a decade
ac dec 50 1e8 1e12
let h21 = abs(i(vd)/i(vg))
meas ac f_unity when h21=1 fall=1
let ft_out = f_unity/1e9
echo "ft_ghz = $&ft_out"
.endc
.end
