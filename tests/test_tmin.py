"""The T_min study (arkrf/lna/tmin.py): the formula against its hand value, the peak pick, the
readers of the deck's output and of signoff's values.csv, and one small deck (tt, 27 C, two
densities) whose fT is held against gm / (2 pi Cgg) from its own operating point."""
import math

import pytest

from arkrf.lna import tmin
from arkrf.measure import MeasureError
from spice import ngspice

# the architecture's hand check (section 2.5): 290 x 0.894 x (1/39) x 2.598 at 1 GHz, fT 39 GHz
HAND_1G_39 = 290 * 0.894 * (1 / 39) * 2.598


def near_hand(t_k: float) -> bool:
    return abs(t_k - HAND_1G_39) < 0.1


def test_tmin_against_the_hand_value():
    assert abs(HAND_1G_39 - 17.3) < 0.05
    assert near_hand(tmin.t_min(1.0, 39.0))
    # a factor of 2 in f/fT either way, or f and fT swapped, would not pass
    assert not near_hand(tmin.t_min(2.0, 39.0))
    assert not near_hand(tmin.t_min(1.0, 78.0))
    assert not near_hand(tmin.t_min(39.0, 1.0))


def test_tmin_defaults_are_the_paper_s():
    assert tmin.t_min(1.0, 39.0) == tmin.t_min(1.0, 39.0, gamma=2, delta=4, c=0.395)
    assert tmin.t_min(1.0, 39.0, gamma=1) < tmin.t_min(1.0, 39.0)


@pytest.mark.parametrize("f, ft, name", [(1.0, 0.0, "ft_ghz"), (1.0, -30.0, "ft_ghz"),
                                         (1.0, math.nan, "ft_ghz"), (0.0, 39.0, "f_ghz")])
def test_tmin_refuses_a_non_positive_frequency(f, ft, name):
    with pytest.raises(ValueError, match=f"{name} = "):
        tmin.t_min(f, ft)


@pytest.mark.parametrize("d", [0.5, 100.5, 1e3, -20.0, math.nan])
def test_density_outside_the_sweep_is_refused(d):
    with pytest.raises(ValueError, match=rf"ua_per_um = {d!r}"):
        tmin.check_density(d)
    with pytest.raises(ValueError, match=rf"density = {d!r}"):
        tmin.deck(tmin.Run("x", "tt", 27, 0.9, (20.0, d)), pdk_root="/pdk")


@pytest.mark.parametrize("sweep", [
    {1.0: 60.0, 10.0: 40.0, 100.0: 20.0},     # peak first
    {1.0: 20.0, 10.0: 60.0, 100.0: 40.0},     # peak in the middle
    {1.0: 20.0, 10.0: 40.0, 100.0: 60.0},     # peak last
])
def test_peak_pick_in_every_position(sweep):
    assert tmin.peak(sweep)[1] == 60.0
    d = tmin.peak(sweep)[0]
    assert sweep[d] == 60.0


def test_peak_refuses_a_non_positive_ft_and_an_empty_sweep():
    with pytest.raises(ValueError, match="ft_ghz = 0.0"):
        tmin.peak({1.0: 10.0, 20.0: 0.0})
    with pytest.raises(ValueError, match="ft_by_density"):
        tmin.peak({})


# --- the deck's output ---------------------------------------------------------------------

def printed(densities, skip=(), twice=(), value=None):
    """A stand-in for the deck's output, made here: id matches each density's target."""
    lines = []
    for d in densities:
        t = tmin.tag(d)
        figs = {"vgs_v": 0.8, "id_ua": d * 14, "gm_ms": 3.0, "cgg_ff": 17.0, "ft_ghz": 30.0}
        for k, v in figs.items():
            name = f"{k}_d{t}"
            if name in skip:
                continue
            v = value.get(name, v) if value else v
            lines.append(f"{name} = {v}")
            if name in twice:
                lines.append(f"{name} = {v}")
        lines.append("m_fu                =  3.0e+10")  # a meas result: not a figure's name
    return "\n".join(lines)


def test_deck_output_read():
    pts = tmin.parse(printed((5.0, 20.0)), (5.0, 20.0))
    assert pts[20.0].ft_ghz == 30.0 and pts[5.0].id_ua == 70.0


@pytest.mark.parametrize("kw, words", [
    (dict(skip=("ft_ghz_d20",)), "not printed: ft_ghz_d20"),
    (dict(twice=("gm_ms_d5",)), "gm_ms_d5 printed twice"),
    (dict(value={"cgg_ff_d20": "nan"}), "cgg_ff_d20 is nan"),
    (dict(value={"ft_ghz_d5": "garbled"}), "ft_ghz_d5 is not a number"),
    (dict(value={"id_ua_d20": 70.0}), "id_ua_d20 = 70"),      # a failed meas, stale Vgs
    (dict(value={"ft_ghz_d20": -1.0}), "ft_ghz_d20 = -1.0"),
])
def test_garbled_deck_output_raises(kw, words):
    with pytest.raises(MeasureError, match=words):
        tmin.parse(printed((5.0, 20.0), **kw), (5.0, 20.0))


def test_empty_deck_output_raises():
    with pytest.raises(MeasureError, match="not printed"):
        tmin.parse("", (20.0,))


# --- signoff's values.csv ------------------------------------------------------------------

CORNERS = ["tt", "ss_rh"]
TEMPS = (-40, 27)
HEAD = "row,where,value,unit,netlist\n"


def values(tmp_path, rows):
    p = tmp_path / "values.csv"
    p.write_text(HEAD + "".join(r + "\n" for r in rows))
    return p


GOOD = [f"ft_m2,{c} temp={t},{25 + i},GHz,layout"
        for i, (c, t) in enumerate((c, t) for c in CORNERS for t in TEMPS)] + [
    "area_nfet_m2_700u,the bounding box of nfet_m2_700u,1242.0,um2,layout"]


def test_values_read(tmp_path):
    got = tmin.read_extracted(values(tmp_path, GOOD), CORNERS, TEMPS)
    assert got == {("tt", -40.0): 25.0, ("tt", 27.0): 26.0, ("ss_rh", -40.0): 27.0,
                   ("ss_rh", 27.0): 28.0}


@pytest.mark.parametrize("rows, words", [
    (GOOD[1:], r"missing at tt temp=-40"),
    (GOOD + GOOD[:1], "given twice"),
    ([GOOD[0].replace(",25,", ",nan,")] + GOOD[1:], "not a positive fT"),
    ([GOOD[0].replace(",25,", ",0,")] + GOOD[1:], "not a positive fT"),
    ([GOOD[0].replace(",25,", ",abc,")] + GOOD[1:], "is not a number"),
    ([GOOD[0].replace("layout", "schematic")] + GOOD[1:], "from the layout"),
    ([GOOD[0].replace("GHz", "Hz")] + GOOD[1:], "expected GHz"),
    (["ft_m2,tt,25,GHz,layout"] + GOOD[1:], "names no corner and temp"),
    (["ft_m2,tt temp=-40,25,GHz"] + GOOD[1:], "4 cells"),
])
def test_garbled_values_raise(tmp_path, rows, words):
    with pytest.raises(MeasureError, match=words):
        tmin.read_extracted(values(tmp_path, rows), CORNERS, TEMPS)


def test_missing_or_headless_values_raise(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        tmin.read_extracted(tmp_path / "none.csv", CORNERS, TEMPS)
    p = tmp_path / "values.csv"
    p.write_text("".join(r + "\n" for r in GOOD))
    with pytest.raises(MeasureError, match="header"):
        tmin.read_extracted(p, CORNERS, TEMPS)
    p.write_text("")
    with pytest.raises(MeasureError, match="header"):
        tmin.read_extracted(p, CORNERS, TEMPS)


def test_lna_corners_map_to_three_mos_processes():
    corners, temps = tmin.lna_corners()
    assert corners == {"tt": "tt", "ss_rh": "ss", "ss_rl": "ss", "ff_rl": "ff", "ff_rh": "ff"}
    assert temps == (-40, 27, 85)


# --- one small deck: tt, 27 C, two densities ----------------------------------------------

@pytest.fixture(scope="module")
def small(tmp_path_factory):
    run = tmin.Run("small", "tt", 27, tmin.VDS_SWEEP, (5.0, 20.0))
    out = ngspice(tmin.deck(run), tmp_path_factory.mktemp("tmin"))
    return tmin.parse(out, run.densities, "small deck")


def test_deck_ft_against_gm_over_cgg(small):
    p = small[20.0]
    assert 10 < p.ft_ghz < 100
    assert abs(p.ft_op_ghz / p.ft_ghz - 1) < 0.15, (p.ft_op_ghz, p.ft_ghz)
    # a factor of 2 either way would not pass
    assert not abs(2 * p.ft_op_ghz / p.ft_ghz - 1) < 0.15
    assert not abs(p.ft_op_ghz / (2 * p.ft_ghz) - 1) < 0.15


def test_deck_ft_rises_with_density(small):
    assert small[20.0].ft_ghz > small[5.0].ft_ghz
    assert small[20.0].vgs > small[5.0].vgs


def test_uncommitted_paths_keep_their_first_letter():
    # the first status line starts with a space (" M"): nothing may strip it before the cut
    status = " M arkrf/lna/sizing.py\n?? docs/studies/tmin.md\nM  tests/test_tmin.py"
    assert tmin.uncommitted(status, {"docs/studies/tmin.md"}) == [
        "arkrf/lna/sizing.py", "tests/test_tmin.py"]
