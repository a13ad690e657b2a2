"""arkrf.lna.settling_attempt: signoff's where-labels read as points, a values file missing,
doubled or garbled, a row judged just either side of its limit in both senses, the p1db row's
fall just either side of the accuracy bound, and the worst picked in either order."""
import pytest

from arkrf.lna import settling_attempt as sa

LEAST = sa.Row("gain", 15.0, None, False)
MOST = sa.Row("nf", None, 3.5, False)


@pytest.mark.parametrize("where, key", [("ss_rh temp=-40", "ss_rh_m40"), ("tt temp=27", "tt_27"),
                                        ("ff_rl temp=85", "ff_rl_85"), ("tt sample 7", "sample 7")])
def test_point_key(where, key):
    assert sa.point_key(where) == key


def test_point_key_refuses_a_garbled_label():
    with pytest.raises(ValueError, match="neither"):
        sa.point_key("tt at 27")


def _csv(tmp_path, rows):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},dB,schematic\n"
                                                             for r, w, v in rows))
    return p


def test_read_values(tmp_path):
    v = sa.read_values(_csv(tmp_path, [("gain", "tt temp=27", 15.9), ("gain_mc", "tt sample 3", 15.7)]))
    assert v == {"gain": {"tt_27": 15.9}, "gain_mc": {"sample 3": 15.7}}


@pytest.mark.parametrize("rows, words", [
    ([("gain", "tt temp=27", 15.9), ("gain", "tt temp=27", 16.0)], "twice"),
    ([("gain", "tt temp=27", "nan")], "is nan"),
    ([("gain", "tt temp=27", "x")], "could not convert"),
])
def test_read_values_refuses_a_doubled_or_garbled_row(tmp_path, rows, words):
    with pytest.raises(ValueError, match=words):
        sa.read_values(_csv(tmp_path, rows))


def test_read_values_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        sa.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("row, block, design, holds", [
    (LEAST, 15.01, 14.99, False), (LEAST, 15.01, 15.0, True),
    (MOST, 3.49, 3.51, False), (MOST, 3.49, 3.5, True),
    (MOST, 3.6, 3.7, True),          # missed before: nothing lost
])
def test_a_row_holds_while_no_met_point_is_lost(row, block, design, holds):
    v = sa.judge(row, {"tt_27": block, "ss_rl_85": 3.0 if row is MOST else 16.0},
                 {"tt_27": design, "ss_rl_85": 3.0 if row is MOST else 16.0})
    assert v.holds is holds and (v.lost == ([] if holds else ["tt_27"]))


@pytest.mark.parametrize("fall, holds", [(0.049, True), (0.051, False)])
def test_the_p1db_row_holds_within_the_accuracy_bound(fall, holds):
    row = sa.Row("p1db", -10.0, None, False)
    v = sa.judge(row, {"tt_27": -10.6, "tt_m40": -9.4}, {"tt_27": -10.6 - fall, "tt_m40": -9.3})
    assert v.holds is holds and "tt_27" in v.note


def test_worst_is_the_failing_side_in_either_order():
    for vals in ({"a": 15.2, "b": 15.6}, {"b": 15.6, "a": 15.2}):
        assert sa.worst(vals, LEAST) == ("a", 15.2)
    for vals in ({"a": 3.0, "b": 3.4}, {"b": 3.4, "a": 3.0}):
        assert sa.worst(vals, MOST) == ("b", 3.4)


def test_judge_refuses_designs_measured_at_different_points():
    with pytest.raises(ValueError, match="different points"):
        sa.judge(LEAST, {"tt_27": 16.0}, {"tt_85": 16.0})


def test_read_lines_needs_every_point(tmp_path):
    p = tmp_path / "settle.txt"
    p.write_text("tt_27: settle_tau_ns = 93.354, settle_10mv_ns = 186\n")
    with pytest.raises(ValueError, match="no settle_tau_ns at tt_m40"):
        sa.read_lines(p, "settle_tau_ns")


def test_rows_come_from_signoff_s_files_and_need_a_limit(tmp_path):
    r = sa.rows()
    assert r["gain"].least == 15 and r["nf"].most == 3.5 and r["loop_pm"].least == 45
    bad = tmp_path / "x.toml"
    bad.write_text('[[spec]]\nname = "gain"\nfigure = "sp.gain_min_db"\n')
    with pytest.raises(ValueError, match="no limit"):
        sa.rows((bad,))


def test_read_faults_takes_the_summary_and_each_failed_fault(tmp_path):
    p = tmp_path / "signoff.txt"
    p.write_text("PASS  lock  2 of 2\nFAIL  faults       5 of 6 items passed, 167 s\n"
                 "        fail reference_held_dead: no item went from pass to fail\n"
                 "SIGNOFF FAIL lna\n")
    head, failed = sa.read_faults(p)
    assert head == "FAIL faults 5 of 6 items passed, 167 s"
    assert failed == ["reference_held_dead: no item went from pass to fail"]
    p.write_text("PASS  lock  2 of 2\nSIGNOFF OPEN lna\n")
    with pytest.raises(ValueError, match="found 0 times"):
        sa.read_faults(p)
