"""arkrf.magic: anything that keeps the DRC result from being known is an error, never a pass."""
import pytest

from arkrf import magic
from arkrf.layout import Cell
from arkrf.primitives.guard_ring import GuardRing


def small() -> Cell:
    return GuardRing("mg_ring", "p", (0, 0, 1, 1)).cell()


def test_missing_magic_binary(tmp_path, monkeypatch):
    monkeypatch.setenv("MAGIC", str(tmp_path / "no-such-magic"))
    with pytest.raises(magic.MagicError, match="magic is not on PATH"):
        magic.run(small(), tmp_path / "run")


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT is not set"):
        magic.run(small(), tmp_path / "run")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(magic.MagicError, match="magicrc is missing"):
        magic.run(small(), tmp_path / "run")


def test_tcl_error(tmp_path, monkeypatch):
    c = small()
    monkeypatch.setattr(Cell, "tcl", lambda self: "no_such_magic_command 1 2 3")
    with pytest.raises(magic.MagicError, match="no_such_magic_command"):
        magic.run(c, tmp_path / "run")


def test_bad_layer_is_an_error(tmp_path, monkeypatch):
    # Magic prints "Unrecognized layer" and goes on; that must not pass
    c = small()
    monkeypatch.setattr(Cell, "tcl", lambda self: f"cellname create {self.name}\nload {self.name}\n"
                        "box 0um 0um 1um 1um\npaint nosuchlayer")
    with pytest.raises(magic.MagicError, match="nosuchlayer"):
        magic.run(c, tmp_path / "run")


def test_clean_ring_passes(tmp_path):
    r = magic.run(small(), tmp_path / "run")
    assert r.drc_count == 0 and r.gds.is_file() and r.mag.is_file()


@pytest.mark.parametrize("text, why", [
    ("", "cut short"),
    ("total 0\n", "cut short"),
    ("total x\nend", "not a count"),
    ("count 0\nend", "does not start"),
    ("total 2\nrule 2 no tab\nend", "not understood"),
    ("total 2\nrule two\tpoly.2\nend", "not understood"),
    ("total 3\nend", "disagrees"),
    ("total 0\nrule 1\tpoly spacing (poly.2)\nend", "disagrees"),
])
def test_garbled_drc_report(text, why):
    with pytest.raises(magic.MagicError, match=why):
        magic.parse_drc(text)


def test_drc_report_read():
    n, errs = magic.parse_drc("total 3\nrule 2\tpoly spacing (poly.2)\nrule 1\tLU.2 x\nend")
    assert n == 3 and errs == [("poly spacing (poly.2)", 2), ("LU.2 x", 1)]
