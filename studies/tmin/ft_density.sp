* ft_density: fT of nfet_01v8 against drain current density, for the T_min study
* Template of `python3 -m arkrf.lna.tmin` (arkrf/lna/tmin.py), which fills the fields in braces.
* Device: {fingers} fingers x 3.5 um, l = 0.15 um ({wtot_um:g} um), as the transistor primitive
* writes it; Vds = {vds:g} V, source and body at 0; MOS process {process}, {temp:g} C.
* fT is where the short-circuit current gain |id/ig| falls through 1, the drain held at AC
* ground by its DC source (as benches/ft_nfet_m2_700u.sp).  Prints for each density D
* (uA/um): vgs_v_dD (V), id_ua_dD (uA), gm_ms_dD (mS), cgg_ff_dD (fF: cgg + cgso + cgdo),
* ft_ghz_dD (GHz).  The meas results are m_vg and m_fu, never a printed name.

.lib {lib} {process}
.temp {temp:g}

xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 m={fingers}
vd d 0 {vds:g}
vg g 0 0.8 ac 1

.control
set num_threads=1
save i(vd) i(vg)
* one sweep of the gate; each density's gate voltage is read from it (1 mV steps)
dc vg 0 1.8 1m
foreach d {densities}
  setplot dc1
  * i(vd) is negative: the drain draws from vd
  let id_target = -$d*1e-6*{wtot_um:g}
  meas dc m_vg when i(vd)=$&id_target
  echo "vgs_v_d$d = $&m_vg"
  alter @vg[dc] = m_vg
  op
  let id_out = -i(vd)*1e6
  let gm_out = @m.xm1.msky130_fd_pr__nfet_01v8[gm]*1e3
  * the drain is at AC ground, so both overlaps load the gate
  let cg_int = @m.xm1.msky130_fd_pr__nfet_01v8[cgg]
  let cg_ovl = @m.xm1.msky130_fd_pr__nfet_01v8[cgso] + @m.xm1.msky130_fd_pr__nfet_01v8[cgdo]
  let cgg_out = (cg_int + cg_ovl)*1e15
  echo "id_ua_d$d = $&id_out"
  echo "gm_ms_d$d = $&gm_out"
  echo "cgg_ff_d$d = $&cgg_out"
  * current gain from 10 MHz to 1 THz, 50 points a decade
  ac dec 50 1e7 1e12
  let h21 = abs(i(vd)/i(vg))
  meas ac m_fu when h21=1 fall=1
  let ft_out = m_fu/1e9
  echo "ft_ghz_d$d = $&ft_out"
end
.endc
.end
