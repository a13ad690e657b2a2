"""The studies' writers (arkrf/lna/cancellation_doc.py, bias_doc.py, p1db_doc.py, tmin_doc.py),
apart from what they study.  No ngspice.

- Each writer renders a small fixed input (tests/cases/studies/NAME.json) to exactly the text,
  byte for byte, that the writer gave before it left its computing module: NAME.md there, made
  by the old function at commit a138c40 on the same input (README.md there).
- Each study's main still writes its document through its writer: main runs with the steps
  that simulate or read runs replaced by the fixture's figures, and its file is the same text.
"""
import pytest

import study_inputs as si
from arkrf.lna import bias_doc, bias_study, block, cancellation_doc, p1db_doc, p1db_study, \
    sizing, tmin, tmin_doc

WRITERS = {"cancellation": (cancellation_doc.render, si.cancellation),
           "bias": (bias_doc.render, si.bias),
           "p1db": (p1db_doc.render, si.p1db),
           "tmin": (tmin_doc.render, si.tmin_args)}


def expected(name: str) -> str:
    # decoded, not read as text: no newline translation, so == is byte equality
    return (si.CASES / f"{name}.md").read_bytes().decode("utf-8")


@pytest.mark.parametrize("name", WRITERS)
def test_writer_gives_the_old_writers_text(name):
    render, inputs = WRITERS[name]
    assert render(*inputs()) == expected(name)


def test_sizing_main_writes_the_cancellation_study(tmp_path, monkeypatch):
    d, parts, figs, refs, sw, gaps, commit = si.cancellation()
    for name, value in (("size", lambda: (d, parts)), ("rises", lambda build, jobs: refs),
                        ("predict_at", lambda d, plan, build, jobs: figs),
                        ("sweep", lambda ch: sw), ("gap_factors", lambda pt: gaps),
                        ("_commit", lambda: commit), ("report", lambda *a: None),
                        ("DOC", tmp_path / "cancellation.md"), ("ROOT", tmp_path)):
        monkeypatch.setattr(sizing, name, value)
    monkeypatch.setattr(p1db_study, "block_plan", lambda *a: None)
    assert sizing.main(["--doc"]) == 0
    assert (tmp_path / "cancellation.md").read_bytes().decode("utf-8") == expected("cancellation")


def test_bias_main_writes_the_bias_study(tmp_path, monkeypatch):
    d, bc, pts, h, preds, at_op, su, commit = si.bias()
    monkeypatch.setattr(sizing, "size", lambda: (d, None))
    monkeypatch.setattr(sizing, "predict_at", lambda d, plan, build, jobs: at_op)
    monkeypatch.setattr(sizing, "_commit", lambda: commit)
    monkeypatch.setattr(block, "BiasChoices", lambda: bc)
    monkeypatch.setattr(block, "instances", lambda d, bc: None)
    monkeypatch.setattr(p1db_study, "block_plan", lambda *a: None)
    for name, value in (("read_points", lambda: pts), ("hand", lambda d, bc: h),
                        ("predictions", lambda d, jobs: preds),
                        ("startup_table", lambda insts, jobs: su),
                        ("DOC", tmp_path / "bias.md"), ("ROOT", tmp_path)):
        monkeypatch.setattr(bias_study, name, value)
    assert bias_study.main([]) == 0
    assert (tmp_path / "bias.md").read_bytes().decode("utf-8") == expected("bias")


def test_p1db_main_writes_the_p1db_study(tmp_path, monkeypatch):
    designs, comp, best, why, commit = si.p1db()
    monkeypatch.setattr(p1db_study, "DESIGNS",
                        tuple(x for x in p1db_study.DESIGNS if x.name in designs))
    monkeypatch.setattr(p1db_study, "read_design", lambda folder: designs[folder.name])
    # the study asks for its worst point's margins at that IP1dB and 4 dB below
    monkeypatch.setattr(p1db_study, "compression",
                        lambda folder, key, levels, build: dict(
                            zip(levels, comp[folder.name][1].values())))
    monkeypatch.setattr(p1db_study, "DOC", tmp_path / "p1db.md")
    monkeypatch.setattr(p1db_study, "ROOT", tmp_path)
    monkeypatch.setattr(sizing, "_commit", lambda paths, what: commit)
    assert p1db_study.main(["doc", "--runs", str(tmp_path / "runs")]) == 0
    assert (tmp_path / "p1db.md").read_bytes().decode("utf-8") == expected("p1db")


def test_tmin_main_writes_the_tmin_study(tmp_path, monkeypatch):
    s, plot, commit, dirty = si.tmin_args()
    status = "".join(f" M {p}\n" for p in dirty)
    monkeypatch.setattr(tmin, "ROOT", tmp_path)
    monkeypatch.setattr(tmin, "study", lambda jobs: s)
    monkeypatch.setattr(tmin, "git", lambda *a: commit if a[0] == "rev-parse" else status)
    monkeypatch.setattr(tmin_doc, "plot", lambda s, path: None)
    doc = tmp_path / "studies" / "tmin.md"
    assert tmin.main(["--doc", str(doc), "--plot", str(tmp_path / plot.name)]) == 0
    assert doc.read_bytes().decode("utf-8") == expected("tmin")
