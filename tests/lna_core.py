"""Fill tests/cases/lna/core.sp from a sized design: the second simulation of the sizing."""
from pathlib import Path

from arkrf.lna import sizing
from arkrf.lna.corners import Point, header
from arkrf.lna.devices import MODELS
from arkrf.measure import read_figures
from arkrf.spice import ngspice

CORE = Path(__file__).resolve().parent / "cases" / "lna" / "core.sp"
FIGURES = ("idd_ma", "i1_ma", "i2_ma", "vout_v", "gain_1g_db", "gain_min_db", "s11_max_db",
           "s11_1g_db", "nf_1g_db", "m1_on_v2", "m1_off_v2")


def fields(d: sizing.Design, p: Point) -> dict[str, str]:
    b = sizing.Bench()
    rg = {k: sizing.gate_resistance(f, d.ch.straps) for k, f in
          (("m1", d.m1), ("m2", d.m2), ("m3", d.m3), ("m4", d.m4))}
    if not d.r_shunt:
        shunt = ("* no shunt at OUT", "")
    elif d.ch.pull_up:
        shunt = ("* the shunt from VDD (pull_up)", d.r_shunt.instance("xrsh", "vdd", "out", "0"))
    else:
        shunt = (d.c_shunt.instance("xcsh", "out", "shn"), d.r_shunt.instance("xrsh", "shn", "0", "0"))
    return {
        "header": header(p).rstrip(), "vdd": f"{p.vdd:g}",
        "r_lsh": f"{b.r_sh:.6g}", "c_lsh": f"{b.c_sh:.6g}",
        "vb1": f"{d.vgs['m1'] + d.i1 * b.r_sh:.6g}", "rg1": f"{rg['m1']:.6g}",
        "m1": d.m1.instance("xm1", "y", "g1i", "x", "0"),
        "r1": d.r1.instance("xr1", "vdd", "y", "0"),
        "cc2": d.cc2.instance("xcc2", "x", "g2"),
        "vg2": f"{d.vgs['m2']:.6g}", "rb2": d.rb2.instance("xrb2", "g2b", "g2", "0"),
        "rg2": f"{rg['m2']:.6g}", "m2": d.m2.instance("xm2", "c", "g2i", "0", "0"),
        "vcg": f"{d.ch.vc + d.vgs['m3']:.6g}", "rg3": f"{rg['m3']:.6g}",
        "m3": d.m3.instance("xm3", "out", "g3i", "c", "0"),
        "cc4": d.cc4.instance("xcc4", "y", "g4"), "rf": d.rf.instance("xrf", "lp", "g4", "0"),
        "rg4": f"{rg['m4']:.6g}", "m4": d.m4.instance("xm4", "out", "g4i", "vdd", "vdd"),
        "rsense": d.r_sense.instance("xrs", "out", "sense", "0"),
        "vg4": f"{p.vdd - d.vgs['m4']:.6g}", "vout": f"{d.vout:.6g}",
        "cshunt": shunt[0], "rshunt": shunt[1], "nmodel": MODELS["nfet_01v8"],
    }


def run(d: sizing.Design, p: Point, rundir: Path) -> dict[str, float]:
    text = CORE.read_text()
    for k, v in fields(d, p).items():
        assert "{" + k + "}" in text, k
        text = text.replace("{" + k + "}", v)
    return read_figures(ngspice(text, rundir), FIGURES)
