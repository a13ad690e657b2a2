"""`make layout` (arkrf.build): a cell that cannot be drawn or has a DRC error fails the build."""
from arkrf import build
from arkrf.primitives.mosfet import Mosfet


def test_unknown_instance(tmp_path, capsys):
    assert build.main(["nokit_cell", "--out", str(tmp_path)]) == 2
    assert "unknown instance: nokit_cell" in capsys.readouterr().err


def test_drc_error_fails_the_build(tmp_path, monkeypatch):
    # a pfet with no tap breaks nwell.4 and LU.3; the build must say so and exit 1
    monkeypatch.setitem(build.BY_NAME, "pnone", Mosfet("pnone", "pfet_01v8", fingers=1,
                                                         tap="none"))
    assert build.main(["pnone", "--jobs", "1", "--out", str(tmp_path)]) == 1
    report = (tmp_path / "layout" / "drc.txt").read_text()
    assert "pnone\t3\t" in report and "nwell.4" in report


def test_clean_cell_writes_its_views(tmp_path):
    assert build.main(["nfet_7f", "--jobs", "1", "--out", str(tmp_path)]) == 0
    for f in ("mag/nfet_7f.mag", "mag/nfet_7f_ring.mag", "gds/nfet_7f.gds",
              "spice/nfet_7f.spice"):
        assert (tmp_path / f).is_file(), f
