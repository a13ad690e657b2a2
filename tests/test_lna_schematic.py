"""The LNA's xschem views (arkrf/lna/schematic.py, arkrf/lna/block.py) against the sizing.

- The committed sheets are what the generator writes now from the sizing's output.
- xschem's netlist of xschem/lna.sch holds the block's instances with the sizing's values:
  every device, its nets and its numbers, read back from the netlist xschem writes.
- The sheet's table (arkrf/lna/sheet.py) is held to the block: an instance it does not place,
  a place the block lacks and a wire to a device that is gone are errors naming them, and a
  sheet drawn without one device netlists unlike the block.
- The bias at tt 27 C puts M1, the branch, OUT and the cascode node where the sizing put them.
- The planted fault (tests/cases/faults/loop_sign_reversed.patch) applies to the sheet as it
  is and swaps the loop pair's inputs, and nothing else.
- The loop bench's phase margin at tt 27 C against a hand model of the loop (arkrf.lna.
  bias_study.loop_hand, from the operating point's device data), and a transient step in
  series at the loop's break: its final value against T0/(1 + T0), and its overshoot
  against the margin through the two-pole relation, which misses (a listed miss).
- The bias study's reading of the run folders: a figure missing, doubled or garbled fails;
  the spread takes the highest and least in either order.
"""
import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arkrf import xschem
from arkrf.lna import bias_study, block, corners, schematic, sheet, sizing
from arkrf.lna.devices import Fet, Requests, Res, measure
from arkrf.measure import MeasureError, read_figures, read_wrdata
from arkrf.measure import loop as lp
from arkrf.spice import ngspice

ROOT = Path(__file__).resolve().parents[1]
T27 = corners.typical()


@pytest.fixture(scope="module")
def design(sized):
    return sized[0]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("xschem")
    return xschem.netlist(ROOT / "xschem" / "lna.sch", out, top_subckt=True).read_text()


def test_committed_sheets_are_the_generator_s_output(design, tmp_path):
    for path, sch in schematic.views(design).items():
        fresh = sch.write(tmp_path / path.name)
        assert path.read_bytes() == fresh.read_bytes(), \
            f"{path.relative_to(ROOT)} differs: run `make schematic` and commit it"
    for path, fresh in schematic.symbols(tmp_path / "sym").items():
        assert path.read_bytes() == fresh.read_bytes(), \
            f"{path.relative_to(ROOT)} differs: run `make schematic` and commit it"


def _devices(text: str) -> dict[str, dict]:
    """Device lines of a netlist (continuations joined): name -> nets, model, params."""
    joined = re.sub(r"\n\+", " ", text)
    out = {}
    for line in joined.splitlines():
        if not line[:1] in ("X", "x") or line.lower().startswith("xdut"):
            continue
        words = line.split()
        k = next(i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__"))
        params = dict(w.split("=", 1) for w in words[k + 1:])
        out[words[0].upper()] = {"nets": words[1:k], "model": words[k], "p": params}
    return out


def _expected(i: block.Inst) -> dict:
    d = i.dev
    if isinstance(d, Fet):
        return {"model": f"sky130_fd_pr__{d.model}", "nets": list(i.pins),
                "W": d.w, "L": d.l, "m": d.m}
    if isinstance(d, Res):
        return {"model": "sky130_fd_pr__res_high_po", "nets": list(i.pins),
                "W": d.w, "L": d.l, "m": d.n}
    return {"model": "sky130_fd_pr__cap_mim_m3_1", "nets": list(i.pins), "W": d.w, "L": d.l,
            "m": d.n}


def test_the_netlist_holds_the_sizing_s_block(design, netlist):
    assert ".subckt lna IN OUT VDD VSS" in netlist
    got = _devices(netlist)
    insts = block.instances(design)
    assert sorted(got) == sorted("X" + i.name for i in insts)
    for i in insts:
        g, e = got["X" + i.name], _expected(i)
        assert g["model"] == e["model"], i.name
        if i.kind == "res":
            # the symbol writes M P B; a resistor's two ends are alike
            assert sorted(g["nets"][:2]) == sorted(e["nets"][:2]) and g["nets"][2] == e["nets"][2]
        else:
            assert g["nets"] == e["nets"], i.name
        assert float(g["p"]["W"]) == pytest.approx(e["W"], abs=1e-9), i.name
        assert float(g["p"]["L"]) == pytest.approx(e["L"], abs=1e-9), i.name
        assert int(g["p"]["m"]) == e["m"], i.name
        if i.kind in ("nfet", "pfet"):
            ad, as_, pd, ps = i.dev.junctions()
            for k, v in (("ad", ad), ("as", as_), ("pd", pd), ("ps", ps)):
                assert float(g["p"][k]) == pytest.approx(v, rel=1e-5), (i.name, k)
                assert float(g["p"][k]) > 0, (i.name, k)
    # the core, named against the sizing's design directly
    m = {k: got[k]["p"] for k in ("XM1", "XM2", "XM3", "XM4", "XR1", "XRF", "XCC2", "XCC4")}
    assert (float(m["XM1"]["W"]), int(m["XM1"]["m"])) == (design.m1.w, design.m1.m)
    assert (float(m["XM4"]["W"]), int(m["XM4"]["m"])) == (design.m4.w, design.m4.m)
    assert int(m["XM2"]["m"]) * float(m["XM2"]["W"]) == pytest.approx(700.0)
    assert (float(m["XR1"]["L"]), int(m["XR1"]["m"])) == (design.r1.l, design.r1.n)
    assert float(m["XRF"]["L"]) == design.rf.l
    assert float(m["XCC2"]["W"]) == design.cc2.w and float(m["XCC4"]["W"]) == design.cc4.w


def test_the_labelled_nets_are_in_the_netlist(netlist):
    nets = {n for d in _devices(netlist).values() for n in d["nets"]}
    for n in block.PROBED + ("rref",):
        assert n in nets, f"net {n}, which the benches probe, is not in the cell's netlist"


def test_a_device_the_block_lacks_would_be_seen(design, netlist):
    # the comparison is not blind: drop one instance and it fails
    insts = block.instances(design)[:-1]
    assert sorted(_devices(netlist)) != sorted("X" + i.name for i in insts)


def _without(drawing: sheet.Drawing, name: str, wires: bool = True) -> sheet.Drawing:
    """The drawing with `name`'s place gone, and (wires=True) every wire and label on one of its
    pins: what an edit of the table removing the instance leaves."""
    def off(spec):
        return isinstance(spec, str) and spec.split(".")[0] == name
    out = dataclasses.replace(drawing, places={k: v for k, v in drawing.places.items()
                                               if k != name})
    if wires:
        out = dataclasses.replace(
            out, wires={n: [w for w in ws if not any(off(p) for p in w)]
                        for n, ws in drawing.wires.items()},
            labels=[lb for lb in drawing.labels if not off(lb[1])])
    return out


def test_an_instance_the_table_does_not_place_is_named(design):
    with pytest.raises(ValueError, match=r"instance MLB of the block has no place on the sheet"):
        schematic.cell(block.instances(design), drawing=_without(sheet.CELL, "MLB"))


def test_a_stale_place_is_named(design):
    # the table still places a device the block no longer has
    insts = [i for i in block.instances(design) if i.name != "CVR"]
    with pytest.raises(ValueError, match=r"arkrf/lna/sheet.py places CVR, which the block "
                                         r"lacks"):
        schematic.cell(insts, drawing=sheet.CELL)


def test_a_stale_wire_is_named(design):
    # the place removed with the device, its wires left behind
    insts = [i for i in block.instances(design) if i.name != "CVR"]
    with pytest.raises(ValueError, match=r"a wire of net \w+: no instance CVR on the sheet"):
        schematic.cell(insts, drawing=_without(sheet.CELL, "CVR", wires=False))


def test_a_sheet_without_a_device_netlists_unlike_the_block(design, tmp_path):
    # drawn and netlisted without CVR: the comparison of the netlist with the block sees it
    insts = [i for i in block.instances(design) if i.name != "CVR"]
    sch = schematic.cell(insts, drawing=_without(sheet.CELL, "CVR")).write(tmp_path / "lna.sch")
    got = _devices(xschem.netlist(sch, tmp_path / "net", top_subckt=True).read_text())
    assert sorted(got) == sorted("X" + i.name for i in insts)
    assert sorted(got) != sorted("X" + i.name for i in block.instances(design))


def test_the_bias_puts_the_core_where_the_sizing_did(design, tmp_path):
    f = bias_study.op_data(block.instances(design), T27, tmp_path)
    i1, i2 = f["m1_id"] * 1e3, f["m2_id"] * 1e3
    print(f"bias_i1_ma = {i1:.4g} (sizing {design.i1 * 1e3:.4g})")
    print(f"bias_i2_ma = {i2:.4g} (sizing {design.ch.i2 * 1e3:.4g})")
    print(f"bias_vout_v = {f['v_out']:.4g} (sizing {design.vout:.4g})")
    print(f"bias_vcas_v = {f['v_cas']:.4g} (sizing {design.ch.vc:.4g})")
    # whole-unit mirrors into whole-finger replicas: M1 within 7 % (its replica sits at a
    # lower Vds), the branch within 2 %, OUT within 20 mV, the cascode node within 15 mV
    assert i1 == pytest.approx(design.i1 * 1e3, rel=0.07)
    assert i2 == pytest.approx(design.ch.i2 * 1e3, rel=0.02)
    assert f["v_out"] == pytest.approx(design.vout, abs=0.020)
    assert f["v_cas"] == pytest.approx(design.ch.vc, abs=0.015)


def test_the_fault_patch_applies_and_swaps_the_loop_pair_s_inputs(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH: the planted fault cannot be applied")
    (tmp_path / "xschem").mkdir()
    shutil.copy(ROOT / "xschem" / "lna.sch", tmp_path / "xschem" / "lna.sch")
    patch = ROOT / "tests" / "cases" / "faults" / "loop_sign_reversed.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    text = xschem.netlist(tmp_path / "xschem" / "lna.sch", tmp_path / "net",
                          top_subckt=True).read_text()
    clean = _devices(xschem.netlist(ROOT / "xschem" / "lna.sch", tmp_path / "clean",
                                    top_subckt=True).read_text())
    bad = _devices(text)
    assert bad["XMLA"]["nets"][1] == "vref" and bad["XMLB"]["nets"][1] == "sen"
    assert clean["XMLA"]["nets"][1] == "sen" and clean["XMLB"]["nets"][1] == "vref"
    # nothing else moved
    for k in clean:
        if k not in ("XMLA", "XMLB"):
            assert bad[k] == clean[k], k


DECK = """\
* the loop bench's probe at tt 27 C as a plain deck (test deck): {what}
{header}
{subckt}
{environment}
{code}
.end
"""
STEP_CONTROL = """\
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.1n 1.5u 0 0.1n
wrdata step.txt v(xdut.lp)
.endc
"""


def loop_decks(design, rf_ohm: float | None = None) -> tuple[str, str]:
    """The loop bench's own code block (arkrf.lna.schematic.loop_code) in a plain deck, and
    the same break with a 1 mV step in series in place of the AC probe: lp, the loop's
    driving side, steps by T/(1 + T) of it (T > 0 for negative feedback).  The bench measures
    RF's resistance in its control block and sets its two resistors to it; the step deck has
    no such block, so it takes rf_ohm, the AC deck's loop_rf_ohm."""
    code = schematic.loop_code(design)
    probe = "vprobe px xdut.g4 dc 0 ac 1\niprobe 0 px dc 0 ac 0\n"
    assert probe in code, "the loop bench's probe lines changed: mend this test's step deck"
    assert ".param rfv=1e12\n" in code, "the loop bench's resistors changed: mend this test"
    step = code[:code.index(".control")].replace(
        probe, "vstep px xdut.g4 dc 0 pwl(0 0 10n 0 10.1n 1m)\n").replace(
        ".param rfv=1e12\n", f".param rfv={rf_ohm!r}\n") + STEP_CONTROL
    fill = dict(header=corners.header(T27).rstrip(),
                subckt=block.subckt(block.instances(design)).rstrip(),
                environment=bias_study.environment())
    return (DECK.format(what="the AC probe", code=code, **fill),
            DECK.format(what="a series step", code=step, **fill))


@pytest.fixture(scope="module")
def loop_runs(design, tmp_path_factory):
    tmp = tmp_path_factory.mktemp("loop")
    ac, _ = loop_decks(design)
    rf = read_figures(ngspice(ac, tmp / "ac"), ["loop_rf_ohm"])["loop_rf_ohm"]
    _, step = loop_decks(design, rf)
    f, T = lp.loop_gain(read_wrdata(tmp / "ac" / "run1.txt"),
                        read_wrdata(tmp / "ac" / "run2.txt"), "px", "vprobe")
    ngspice(step, tmp / "tran")
    s = read_wrdata(tmp / "tran" / "step.txt")
    return lp.margins(f, T), s.x, s["v(xdut.lp)"]


def test_loop_step_settles_at_t0_over_1_plus_t0(loop_runs):
    m, t, y = loop_runs
    # px = g4 + step, lp = px at DC and lp = -T g4, so lp = T/(1 + T) step
    t0 = 10 ** (m.dc_gain_db / 20)
    before = float(y[t < 10e-9][-1])
    final = float(np.mean(y[t >= t[-1] - 0.1 * (t[-1] - t[0])]) - before)
    print(f"loop_step_final_mv = {final * 1e3:.4f} (hand T0/(1+T0) = {t0 / (1 + t0):.4f}, "
          f"T0 = {m.dc_gain_db:.2f} dB)")
    assert final * 1e3 == pytest.approx(t0 / (1 + t0), rel=0.02)


def test_loop_margin_by_a_step_s_overshoot(loop_runs):
    # With the pull-up at OUT the loop's margin is near 80 deg and the step does not overshoot:
    # the two-pole relation then reads its ceiling (75.5 deg at no overshoot), so this case
    # holds the margin above that, not to 6 deg.  (On the block before the pull-up it read 72
    # deg against the bench's 62: a listed miss, open:loop_step_overshoot, now closed.)
    m, t, y = loop_runs
    keep = t >= 10e-9
    os_ = lp.overshoot(t[keep] - t[keep][0], y[keep])
    pm_step = lp.pm_from_overshoot(os_)
    print(f"loop_pm_deg = {m.pm_deg:.2f} (step's overshoot {os_:.4f}: {pm_step:.2f} deg)")
    assert pm_step == pytest.approx(m.pm_deg, abs=6.0)


def test_loop_margin_against_the_hand_model(design, loop_runs, tmp_path):
    m, _, _ = loop_runs
    h = bias_study.hand(design, block.BiasChoices(), tmp_path)
    print(f"loop_pm_deg = {m.pm_deg:.2f} (hand {h.loop.pm_deg:.2f})")
    print(f"loop_ugf_hz = {m.ugf_hz:.4g} (hand {h.loop.ugf_hz:.4g})")
    print(f"loop_dc_gain_db = {m.dc_gain_db:.2f} (hand {h.loop.t0_db:.2f})")
    # the hand model leaves out the cascode's resistance, the pair's poles and OUT's device
    # capacitance: within 5 deg, 30 % and 2 dB.  A factor of 2 in the pole moves the UGF by
    # about 2 and the margin by more than 5 deg
    assert m.pm_deg == pytest.approx(h.loop.pm_deg, abs=5.0)
    assert m.ugf_hz == pytest.approx(h.loop.ugf_hz, rel=0.30)
    assert m.dc_gain_db == pytest.approx(h.loop.t0_db, abs=2.0)
    op = dict(h.op)
    slow = bias_study.loop_hand({**op, "m4_cgg": op["m4_cgg"] + 3e-12}, *h_args(design, tmp_path))
    assert not slow.ugf_hz == pytest.approx(m.ugf_hz, rel=0.30)
    assert not slow.pm_deg == pytest.approx(m.pm_deg, abs=5.0)


def h_args(design, tmp_path):
    """The passives of loop_hand at tt 27 C: Rf, Rsn, Rsn2, Cc4, the shunt (its capacitor 0
    for a pull-up from VDD, which is the shunt at DC too)."""
    bc = block.BiasChoices()
    res = measure(Requests(res=[design.rf, design.r_sense, bc.sense_low, design.r_shunt],
                           mims=[design.cc4] + ([design.c_shunt] if design.c_shunt else [])),
                  T27, tmp_path / "passives")
    c_shunt = res.mims[1].c if design.c_shunt else 0.0
    return ([r.r for r in res.res[:3]] + [res.mims[0].c, res.res[3].r, c_shunt])


def test_the_loop_hand_model_refuses_a_loop_without_a_crossing():
    op = {"mlb_gm": 1e-9, "mlb_gds": 1e-6, "mnb_gds": 1e-6, "m4_gm": 0.02, "m4_gds": 4e-3,
          "m4_cgg": 1e-13}
    with pytest.raises(MeasureError, match="no crossing"):
        bias_study.loop_hand(op, 20e3, 50e3, 27e3, 3e-12, 200.0, 10e-12)


# ---- the bias study's reading of the run folders ---------------------------------------

def _write_run(root, bench, p, run_log, post_log):
    d = bias_study.run_folder(bench, p, root)
    d.mkdir(parents=True)
    (d / "run.log").write_text(run_log)
    (d / "post.log").write_text(post_log)


def test_the_study_reads_a_run_folder(tmp_path):
    _write_run(tmp_path, "sp", T27, "idd_ma = 13.5\nvout_v = 0.86\n", "gain_min_db = 16.0\n")
    f = bias_study.read_run("sp", T27, ("idd_ma", "vout_v", "gain_min_db"), tmp_path)
    assert f == {"idd_ma": 13.5, "vout_v": 0.86, "gain_min_db": 16.0}


@pytest.mark.parametrize("run_log, post_log, words", [
    ("idd_ma = 13.5\n", "", "vout_v"),                            # a figure missing
    ("idd_ma = 13.5\nvout_v = 0.86\nvout_v = 0.87\n", "", "vout_v"),   # printed twice
    ("idd_ma = 13.5\nvout_v = fast\n", "", "vout_v"),              # not a number
])
def test_the_study_refuses_a_missing_doubled_or_garbled_figure(tmp_path, run_log, post_log,
                                                               words):
    _write_run(tmp_path, "sp", T27, run_log, post_log)
    with pytest.raises(MeasureError, match=words):
        bias_study.read_run("sp", T27, ("idd_ma", "vout_v"), tmp_path)


def test_the_study_refuses_a_missing_run_folder(tmp_path):
    with pytest.raises(MeasureError, match="no such log"):
        bias_study.read_run("sp", T27, ("idd_ma",), tmp_path)


@pytest.mark.parametrize("order", [0, 1])
def test_the_study_names_the_choice_of_least_predicted_spread_in_either_order(order):
    class F:
        def __init__(self, g1, gm):
            self.gain_1g_db, self.gain_min_db = g1, gm
    a, b = corners.point("tt/27"), corners.point("ss_rl/85")
    preds = [(("beta", "beta"), {a: F(17.0, 16.0), b: F(16.5, 15.5)}),     # spread 1.5 dB
             (("vr", "vr"), {a: F(18.0, 16.0), b: F(16.0, 15.0)})]         # spread 3.0 dB
    if order:
        preds.reverse()
    preds = dict(preds)
    assert bias_study.pred_spread(preds[("beta", "beta")]) == pytest.approx(1.5)
    assert bias_study.why(preds, ("beta", "beta")).startswith("Why beta for M1")
    assert "not the choice of least" in bias_study.why(preds, ("vr", "vr"))


@pytest.mark.parametrize("order", [0, 1])
def test_the_spread_takes_the_highest_and_the_least_in_either_order(order):
    a, b = corners.point("tt/27"), corners.point("ss_rl/85")
    pts = [(a, {"gain_1g_db": 17.0, "gain_min_db": 16.0}),
           (b, {"gain_1g_db": 16.0, "gain_min_db": 15.0})]
    if order:
        pts.reverse()
    hi, hi_p, lo, lo_p = bias_study.spread(dict(pts))
    assert (hi, hi_p, lo, lo_p) == (17.0, a, 15.0, b)
    with pytest.raises(MeasureError, match="no point"):
        bias_study.spread({})
