"""The ft bench against a second method, once: on the schematic of the 700 um device at tt,
27 C, fT from the current gain crossing 1 (benches/ft_nfet_m2_700u.sp, as signoff runs it) and fT from the
operating point, gm / (2 pi Cgg), with Cgg the BSIM4 intrinsic cgg plus the gate overlaps
cgso and cgdo (the drain is at AC ground, so both overlaps load the gate).  Within 15 %."""
import math
import os
from pathlib import Path

import pytest

from arkrf.instances import BY_NAME
from arkrf.measure import read_figures
from spice import ngspice

ROOT = Path(__file__).resolve().parents[1]
LIB = "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"


def figure(out: str, name: str) -> float:
    return read_figures(out, [name])[name]  # printed once, a finite number


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    d = tmp_path_factory.mktemp("ft")
    (d / "m2.spice").write_text(BY_NAME["nfet_m2_700u"].spice())
    lib = LIB.format(pdk=os.environ["PDK_ROOT"])
    deck = (ROOT / "benches" / "ft_nfet_m2_700u.sp").read_text().replace("{vdd}", "1.8")
    head, rest = deck.split("\n", 1)
    out = ngspice(f"{head}\n.lib {lib} tt\n.include m2.spice\n{rest}", d)
    return d, lib, out


def test_bench_prints_its_figures(bench):
    _, _, out = bench
    assert abs(figure(out, "id_ma") - 14.0) < 0.05  # 20 uA/um x 700 um
    assert 0.5 < figure(out, "vg_v") < 1.2
    assert 10 < figure(out, "ft_ghz") < 100


def test_ft_against_gm_over_cgg(bench):
    d, lib, out = bench
    ft_bench = figure(out, "ft_ghz")
    vgs = figure(out, "vg_v")
    dev = "@m.xdut.xm1.msky130_fd_pr__nfet_01v8"
    op = ngspice(f"""* gm / (2 pi Cgg) at the bench's bias
.lib {lib} tt
.include m2.spice
xdut d g 0 0 nfet_m2_700u
vd d 0 0.9
vg g 0 {vgs}
.control
op
let gm_s = {dev}[gm]
let cgg_f = {dev}[cgg] + {dev}[cgso] + {dev}[cgdo]
echo "gm_s = $&gm_s"
echo "cgg_f = $&cgg_f"
.endc
.end
""", d)
    gm, cgg = figure(op, "gm_s"), figure(op, "cgg_f")
    ft_op = gm / (2 * math.pi * cgg) / 1e9
    assert abs(ft_op / ft_bench - 1) < 0.15, (ft_op, ft_bench)
    # a factor of 2 either way, or the intrinsic cgg alone, would not pass
    assert not abs(2 * ft_op / ft_bench - 1) < 0.15


def test_committed_decks_are_the_template_s():
    from arkrf import benches
    assert benches.main(["--check"]) == 0


def test_pfet_deck_biases_from_the_rail():
    from arkrf import benches
    from arkrf.instances import BY_NAME
    d = benches.deck(BY_NAME["pfet_20f"])
    # 20 uA/um x 40 um = 0.8 mA, pushed by the drain into vd; source and body at VDD
    assert "meas dc vg_found when i(vd)=0.0008\n" in d
    assert "vs s 0 {vdd_bench}\n" in d and "xdut d g s s pfet_20f\n" in d
