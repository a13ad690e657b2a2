"""The linearity study's hand relation and readers (arkrf/lna/linearity.py): a memoryless
cubic compresses 1 dB at IIP3 - 9.64 dB; the readers fail on a missing run or row."""
import math

import pytest

from arkrf.lna import corners, linearity
from arkrf.measure import MeasureError


def test_the_cubic_s_p1db_lies_9_64_db_under_its_iip3():
    # 1 - x = 10^(-1/20): x = 0.1087, 10 log10(x) = -9.636 dB
    assert linearity.CUBIC_GAP_DB == pytest.approx(9.636, abs=1e-3)
    assert linearity.cubic_compression_db(-10 - linearity.CUBIC_GAP_DB, -10) == \
        pytest.approx(-1.0, abs=1e-9)
    # 20 dB under the intercept: 20 log10(1 - 0.01) = -0.0873 dB
    assert linearity.cubic_compression_db(-20, 0) == pytest.approx(-0.08730, abs=1e-5)


@pytest.mark.parametrize("p", [0.0, 0.5])
def test_no_cubic_gain_at_or_past_the_intercept(p):
    with pytest.raises(MeasureError, match="intercept"):
        linearity.cubic_compression_db(p, 0.0)


def test_missing_runs_and_rows_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such log"):
        linearity.read_point(corners.typical(), runs=tmp_path)
    with pytest.raises(MeasureError, match="no values.csv"):
        linearity.read_mc(tmp_path / "values.csv")
    f = tmp_path / "values.csv"
    f.write_text("row,where,value,unit,netlist\np1db,tt temp=27,-10.6,dBm,schematic\n")
    with pytest.raises(MeasureError, match="no p1db_mc"):
        linearity.read_mc(f)
    f.write_text("row,where,value,unit,netlist\np1db_mc,tt sample 1,x,dBm,schematic\n")
    with pytest.raises(MeasureError):
        linearity.read_mc(f)
    f.write_text("row,where,value,unit,netlist\np1db_mc,tt sample 1,-10.7,dBm,schematic\n"
                 "p1db_mc,tt sample 2,-10.5,dBm,schematic\n")
    assert linearity.read_mc(f) == [-10.7, -10.5]
