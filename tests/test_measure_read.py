"""arkrf.measure.read: wrdata tables and figure lines; every garbled input fails."""
import numpy as np
import pytest

from arkrf.measure.read import MeasureError, parse_wrdata, read_figures, read_wrdata

AC = """ frequency       v(p1)           v(p1)           v(p2)
 1.00000000e+07  5.0e-01  -1.0e-01  2.5e-01
 2.00000000e+07  4.0e-01  2.0e-01  2.0e-01
"""


def test_real_and_complex_vectors():
    t = parse_wrdata(AC)
    assert t.scale == "frequency"
    assert np.allclose(t.x, [1e7, 2e7])
    assert np.allclose(t["v(p1)"], [0.5 - 0.1j, 0.4 + 0.2j])
    assert np.isrealobj(t["v(p2)"]) and np.allclose(t["v(p2)"], [0.25, 0.2])


def test_wrdata_all_repeats_the_scale():
    t = parse_wrdata(" frequency frequency onoise_r1\n 1e9 1e9 2e-18\n 2e9 2e9 3e-18\n")
    assert list(t.vectors) == ["onoise_r1"]


def test_missing_vector_names_what_there_is():
    with pytest.raises(MeasureError, match=r"no vector 'v\(out\)'.*v\(p1\)"):
        parse_wrdata(AC)["v(out)"]


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such ngspice output file"):
        read_wrdata(tmp_path / "none.txt")


@pytest.mark.parametrize("text, match", [
    ("", "empty file"),
    ("   \n\n", "empty file"),
    (" 1.0e7 0.5 0.1\n", "no header"),
    (" frequency v(p1)\n", "no points"),
    (" frequency\n 1e7\n", "names no vector"),
    (" frequency v(p1) v(p1)\n 1e7 0.5\n", "2 columns where the header has 3"),
    (" frequency v(p1)\n 1e7 0.5 0.1\n", "3 columns where the header has 2"),
    (" frequency v(p1)\n 1e7 O.5\n", "not a number"),
    (" frequency v(p1)\n 1e7 nan\n", "NaN or infinity"),
    (" frequency v(p1)\n 1e7 -inf\n", "NaN or infinity"),
    (" frequency v(a) v(a) v(a)\n 1e7 1 2 3\n", "3 columns named"),
    (" frequency v(a) v(b) v(a)\n 1e7 1 2 3\n", "written twice"),
])
def test_garbled_tables_fail(text, match):
    with pytest.raises(MeasureError, match=match):
        parse_wrdata(text)


def test_a_row_cut_short_fails(tmp_path):
    # a file cut off mid-row, as a killed run leaves it
    p = tmp_path / "cut.txt"
    p.write_text(AC[:-12])
    with pytest.raises(MeasureError, match="columns where the header has"):
        read_wrdata(p)


def test_figures():
    out = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nft_ghz = 27.4\n vg_v = 8.1e-01\n"
    assert read_figures(out, ["ft_ghz", "vg_v"]) == {"ft_ghz": 27.4, "vg_v": 0.81}


@pytest.mark.parametrize("text, match", [
    ("ft_ghz = \n", "not a number"),        # ngspice's echo of a failed meas
    ("ft_ghz = $&ft_out\n", "not a number"),
    ("ft_ghz = nan\n", "is nan"),
    ("ft_ghz = inf\n", "is inf"),
    ("vg_v = 1\n", "not printed: ft_ghz"),
    ("ft_ghz = 1\nft_ghz = 2\n", "printed twice"),
])
def test_garbled_figures_fail(text, match):
    with pytest.raises(MeasureError, match=match):
        read_figures(text, ["ft_ghz"])


def test_a_figure_nobody_asked_for_printed_twice_is_dropped():
    # ngspice prints inoise_total once a noise run; two runs print it twice
    out = "inoise_total = 1e-9\nnf_1g_db = 2.5\ninoise_total = 2e-9\n"
    assert read_figures(out, ["nf_1g_db"]) == {"nf_1g_db": 2.5}
    with pytest.raises(MeasureError, match="printed twice"):
        read_figures(out)
