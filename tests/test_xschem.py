"""arkrf.xschem: sheets written from Python netlist in xschem to the devices, nets and numbers
asked for; a bench built on a cell's symbol runs in ngspice with the kit's models; anything
that keeps the netlist from being right fails with a message naming the file and the line."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from arkrf import xschem as X
from arkrf.spice import ngspice

CASES = Path(__file__).parent / "cases" / "xschem"
ROOT = Path(__file__).resolve().parents[1]
PORTS = [("A", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout")]
RES = {"W": 0.35, "L": 2.0}
NFET = {"W": 2.0, "L": 0.15, "nf": 2, "mult": 3, "ad": 0.29, "as": 0.58, "pd": 2.58,
        "ps": 5.16}
VDD = 1.8


def write_cell(d: Path) -> Path:
    """tiny: Y is a divider of two equal res_high_po from VDD to VSS; M1 pulls Y down from A."""
    s = X.Schematic()
    s.text("tiny: equal res_high_po divider VDD-Y-VSS, M1 pulls Y down when A is high")
    s.component("sky130_fd_pr/res_high_po.sym", "R1", {"P": "VDD", "M": "Y", "B": "VSS"}, RES)
    s.component("sky130_fd_pr/res_high_po.sym", "R2", {"P": "Y", "M": "VSS", "B": "VSS"}, RES)
    s.component("sky130_fd_pr/nfet_01v8.sym", "M1", {"D": "Y", "G": "A", "S": "VSS", "B": "VSS"},
                NFET)
    for net, direction in PORTS:
        s.port(net, direction)
    X.symbol(d / "tiny.sym", "tiny", PORTS)
    return s.write(d / "tiny.sch")


CODE = (f".lib {os.environ.get('PDK_ROOT', '$PDK_ROOT')}/sky130A/libs.tech/combined/"
        f"sky130.lib.spice tt\n"
        f".param vdd={VDD}\n"
        ".control\n"
        "set num_threads=1\n"
        "op\n"
        "print v(y)\n"
        'echo "vdd is {vdd}, a \\ stays"\n'
        ".endc")


def write_bench(d: Path) -> Path:
    """A holds the nfet off, so Y is VDD/2 whatever the sheet resistance."""
    b = X.Schematic(libs=(d,))
    b.component("tiny.sym", "x1", {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"})
    b.component("devices/vsource.sym", "Vdd", {"p": "vdd", "m": "0"}, {"value": "{vdd}"})
    b.component("devices/vsource.sym", "Va", {"p": "a", "m": "0"}, {"value": 0})
    b.code("sim", CODE)
    return b.write(d / "tb_tiny.sch")


def device_lines(netlist: str) -> dict[str, list[str]]:
    """Instance name (upper case, prefix and all) -> its tokens, continuation lines joined;
    comments and dot-lines left out."""
    joined = re.sub(r"\n\+", " ", netlist)
    out = {}
    for line in joined.splitlines():
        t = line.split()
        if t and not t[0].startswith(("*", ".")):
            out[t[0].upper()] = t[1:]
    return out


def params(tokens: list[str]) -> dict[str, str]:
    return dict(t.split("=", 1) for t in tokens if "=" in t)


def test_cell_netlists_as_subckt(tmp_path):
    net = X.netlist(write_cell(tmp_path), tmp_path / "out", top_subckt=True).read_text()
    lines = net.splitlines()
    assert "** sch_path: " + str(tmp_path / "tiny.sch") in lines
    assert ".subckt tiny A Y VDD VSS" in lines
    assert ".ends" in lines and ".end" not in lines
    dev = device_lines(net)
    # res_high_po's pins are M P B in its .sym, nfet_01v8's D G S B
    assert dev["XR1"][:4] == ["Y", "VDD", "VSS", "sky130_fd_pr__res_high_po"]
    assert dev["XR2"][:4] == ["VSS", "Y", "VSS", "sky130_fd_pr__res_high_po"]
    assert dev["XM1"][:5] == ["Y", "A", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert params(dev["XR1"]) == {"W": "0.35", "L": "2.0", "mult": "1", "m": "1"}
    p = params(dev["XM1"])
    for k, v in NFET.items():
        assert p[k] == repr(v), (k, p[k])
    assert p["m"] == "3"                 # the symbol writes mult twice, as mult= and m=


def test_ports_in_the_order_given(tmp_path):
    # no tiny.sym beside the sheet: with one, xschem takes the symbol's pin order instead
    s = X.Schematic()
    s.component("devices/res.sym", "R1", {"P": "A", "M": "Y"}, {"value": "1k"})
    s.component("devices/res.sym", "R2", {"P": "VDD", "M": "VSS"}, {"value": "1k"})
    for net, direction in [("Y", "out"), ("VSS", "inout"), ("A", "in"), ("VDD", "inout")]:
        s.port(net, direction)
    net = X.netlist(s.write(tmp_path / "order.sch"), tmp_path, top_subckt=True).read_text()
    assert ".subckt order Y VSS A VDD" in net.splitlines()


def test_bench_instantiates_cell_and_runs(tmp_path):
    write_cell(tmp_path)
    net = X.netlist(write_bench(tmp_path), tmp_path / "out", False, libs=(tmp_path,)).read_text()
    lines = net.splitlines()
    assert "**.subckt tb_tiny" in lines and lines[-1] == ".end"
    dev = device_lines(net.split("\n.subckt")[0])
    assert dev["X1"] == ["a", "y", "vdd", "0", "tiny"]
    assert dev["VDD"] == ["vdd", "0", "{vdd}"]
    assert dev["VA"] == ["a", "0", "0"]
    assert CODE in net                   # verbatim: the braces, quotes and backslash
    assert ".subckt tiny A Y VDD VSS" in lines    # the cell, by xschem's hierarchy
    out = ngspice(net, tmp_path / "run")
    m = re.search(r"^v\(y\)\s*=\s*(\S+)", out, re.M)
    assert m, out[-2000:]
    # equal resistors and the nfet off (its leakage is pA against 0.3 mA): VDD/2
    assert float(m.group(1)) == pytest.approx(VDD / 2, abs=1e-3)


def test_every_listed_symbol_gets_its_nets(tmp_path):
    """Ten instances on the auto grid, two rows of it: each pin ends up on its own net in
    the netlist, so no label touched another instance's pin."""
    write_cell(tmp_path)
    want = [  # symbol, name, pins, props, netlist name
        ("devices/vsource.sym", "V1", {"p": "n1", "m": "0"}, {"value": "dc 1 ac 1"}, "V1"),
        ("devices/isource.sym", "I1", {"p": "n1", "m": "n2"}, {"value": "1u"}, "I1"),
        ("devices/res.sym", "R1", {"P": "n2", "M": "0"}, {"value": "10k"}, "R1"),
        ("devices/capa.sym", "C1", {"p": "n2", "m": "n3"}, {"value": "1p"}, "C1"),
        ("devices/ind.sym", "L1", {"p": "n3", "m": "0"}, {"value": "1n"}, "L1"),
        ("devices/vcvs.sym", "E1", {"p": "n4", "m": "0", "cp": "n1", "cm": "n2"},
         {"value": 2}, "E1"),
        ("sky130_fd_pr/res_high_po.sym", "R2", {"P": "n4", "M": "n5", "B": "0"}, RES, "XR2"),
        ("sky130_fd_pr/cap_mim_m3_1.sym", "C2", {"c0": "n5", "c1": "0"},
         {"W": 10, "L": 10, "MF": 2}, "XC2"),
        ("sky130_fd_pr/nfet_01v8.sym", "M1", {"D": "n5", "G": "n1", "S": "0", "B": "0"}, NFET,
         "XM1"),
        ("tiny.sym", "x1", {"A": "n1", "Y": "n6", "VDD": "n4", "VSS": "0"}, {}, "X1"),
    ]
    s = X.Schematic(libs=(tmp_path,))
    for sym, name, pins, props, _ in want:
        s.component(sym, name, pins, props)
    sch = s.write(tmp_path / "all.sch")
    ys = {float(m.group(1)) for m in re.finditer(r"^C \{(?!devices/lab_pin)[^}]*\} \S+ (\S+)",
                                                  sch.read_text(), re.M)}
    assert len(ys) > 1                   # more than one row
    dev = device_lines(X.netlist(sch, tmp_path / "out", False, libs=(tmp_path,)).read_text()
                       .split("\n.subckt")[0])
    assert set(dev) == {w[4] for w in want}
    for sym, name, pins, props, key in want:
        order = [p.name for p in X.read_symbol(sym, (tmp_path,)).pins]
        assert dev[key][:len(order)] == [pins[p] for p in order], (name, dev[key])
    assert dev["V1"] == ["n1", "0", "dc", "1", "ac", "1"]
    assert params(dev["XC2"]) == {"W": "10", "L": "10", "MF": "2", "m": "2"}


def test_placed_by_hand_in_every_orientation(tmp_path):
    """at=(x, y, rot, flip): the stubs turn with the instance and still meet their pins."""
    s = X.Schematic()
    turns = [(r, f) for f in (0, 1) for r in range(4)]
    for k, (r, f) in enumerate(turns):
        s.component("sky130_fd_pr/nfet_01v8.sym", f"M{k}",
                    {"D": f"d{k}", "G": "g", "S": f"s{k}", "B": "0"}, {"W": 1},
                    at=(300 * k, 0, r, f))
        s.component("devices/res.sym", f"R{k}", {"P": f"d{k}", "M": f"s{k}"}, {"value": "1k"})
    s.component("devices/vsource.sym", "V1", {"p": "g", "m": "0"}, {"value": 1})
    sch = s.write(tmp_path / "turns.sch")
    assert re.search(r"^C \{sky130_fd_pr/nfet_01v8.sym\} 2100 0 3 1 \{name=M7 W=1\}$",
                     sch.read_text(), re.M)
    dev = device_lines(X.netlist(sch, tmp_path, top_subckt=False).read_text())
    for k in range(len(turns)):
        assert dev[f"XM{k}"][:4] == [f"d{k}", "g", f"s{k}", "0"], dev[f"XM{k}"]


def test_lna_box_symbol(tmp_path):
    pins = [("IN", "in"), ("OUT", "out"), ("VDD", "inout"), ("VSS", "inout")]
    sym = X.read_symbol(str(X.symbol(tmp_path / "lna.sym", "lna", pins)))
    assert sym.type == "subcircuit"
    assert [(p.name, p.direction) for p in sym.pins] == pins      # the @pinlist order
    side = {p.name: "left" if p.x < 0 else "right" for p in sym.pins}
    assert side == {"IN": "left", "OUT": "right", "VDD": "left", "VSS": "right"}
    text = (tmp_path / "lna.sym").read_text()
    assert 'format="@name @pinlist @symname"' in text and 'template="name=x1"' in text
    with pytest.raises(ValueError, match=r"symbol lna: path .*/LNA.sym must be lna.sym"):
        X.symbol(tmp_path / "LNA.sym", "lna", pins)


def test_writer_is_deterministic(tmp_path):
    a = write_cell(tmp_path / "a").read_bytes()
    b = write_cell(tmp_path / "b").read_bytes()
    assert a == b
    assert a.startswith(b"v {xschem version=3.4.5 file_version=1.2}\n"
                        b"G {}\nK {}\nV {}\nS {}\nE {}\n")
    assert (tmp_path / "a" / "tiny.sym").read_bytes() == (tmp_path / "b" / "tiny.sym").read_bytes()


def drawn(wires, labels, pins2=None) -> X.Schematic:
    """Two res.sym placed by hand, R1 at (0, 0) and R2 at (200, 100), no stubs: R1.P (0, -30),
    R1.M (0, 30), R2.P (200, 70), R2.M (200, 130)."""
    s = X.Schematic()
    s.component("devices/res.sym", "R1", {"P": "a", "M": "mid"}, {"value": "1k"},
                at=(0, 0, 0, 0), stubs=False)
    s.component("devices/res.sym", "R2", pins2 or {"P": "mid", "M": "b"}, {"value": "1k"},
                at=(200, 100, 0, 0), stubs=False)
    for net, pts in wires:
        s.wire(net, pts)
    for net, x, y in labels:
        s.label(net, x, y)
    return s


ENDS = [("a", 0, -30), ("b", 200, 130)]      # labels on the two outer pins


def test_a_wire_between_two_pins_joins_them(tmp_path):
    # R1.M down, across and down to R2.P; the net's name from one label on the wire
    s = drawn([("mid", [(0, 30), (0, 60), (200, 60), (200, 70)])], ENDS + [("mid", 100, 60)])
    assert s.pin("R2", "P") == (200, 70)
    dev = device_lines(X.netlist(s.write(tmp_path / "w.sch"), tmp_path, False).read_text())
    assert dev["R1"][:2] == ["a", "mid"] and dev["R2"][:2] == ["mid", "b"]
    text = (tmp_path / "w.sch").read_text()
    assert "N 0 60 200 60 {lab=mid}" in text and "lab_pin" in text


def test_a_t_joins_and_a_crossing_does_not(tmp_path):
    # R3's wire ends on the middle of R1-R2's wire (a T, joined); R4's wire crosses it from
    # R5 above to R6 below without an end on it (not joined)
    s = drawn([("mid", [(0, 30), (0, 60), (200, 60), (200, 70)]),
               ("mid", [(100, 60), (100, 100)]),
               ("x", [(150, 20), (150, 100)])], ENDS + [("mid", 100, 60)])
    s.component("devices/res.sym", "R3", {"P": "mid", "M": "c"}, {"value": "1k"},
                at=(100, 130, 0, 0), stubs=False)
    s.component("devices/res.sym", "R5", {"P": "d", "M": "x"}, {"value": "1k"},
                at=(150, -10, 0, 0), stubs=False)
    s.component("devices/res.sym", "R6", {"P": "x", "M": "e"}, {"value": "1k"},
                at=(150, 130, 0, 0), stubs=False)
    for net, x, y in [("c", 100, 160), ("d", 150, -40), ("e", 150, 160), ("x", 150, 40)]:
        s.label(net, x, y)
    dev = device_lines(X.netlist(s.write(tmp_path / "t.sch"), tmp_path, False).read_text())
    assert dev["R3"][:2] == ["mid", "c"]
    assert dev["R5"][:2] == ["d", "x"] and dev["R6"][:2] == ["x", "e"]


def test_a_pin_touching_nothing_is_refused(tmp_path):
    s = drawn([("mid", [(0, 30), (0, 60), (200, 60), (200, 70)])], [("a", 0, -30),
                                                                    ("mid", 100, 60)])
    with pytest.raises(ValueError, match=r"pin R2\.M \(net b\) touches no wire, label or port"):
        s.write(tmp_path / "open.sch")


def test_two_nets_that_touch_are_refused(tmp_path):
    # R2 is asked for P on "other", but the wire of mid reaches it
    s = drawn([("mid", [(0, 30), (0, 60), (200, 60), (200, 70)])], ENDS + [("mid", 100, 60)],
              pins2={"P": "other", "M": "b"})
    with pytest.raises(ValueError, match=r"pin R2\.P \(net other\) touches the wire from "
                                         r"\(0, 30\) \(net mid\) at \(200, 70\): xschem would "
                                         r"join the two nets"):
        s.write(tmp_path / "short.sch")


def test_a_drawn_net_without_a_label_is_refused(tmp_path):
    s = drawn([("mid", [(0, 30), (0, 60), (200, 60), (200, 70)])], ENDS)
    with pytest.raises(ValueError, match=r"net mid: .* \(R1\.M, R2\.P\) carry no label or "
                                         r"port: xschem would name the net net<n>"):
        s.write(tmp_path / "unnamed.sch")


def test_a_wire_end_on_nothing_is_refused(tmp_path):
    s = drawn([("mid", [(0, 30), (0, 60), (200, 60), (200, 70)]), ("mid", [(100, 60),
                                                                          (100, 90)])],
              ENDS + [("mid", 100, 60)])
    with pytest.raises(ValueError, match=r"net mid: the wire from \(100, 60\) ends at "
                                         r"\(100, 90\) on nothing"):
        s.write(tmp_path / "dangling.sch")


@pytest.mark.parametrize("at, words", [
    ((0, 0, 5, 0), r"rotation 5 is not 0, 1, 2 or 3"),
    ((0, 0, "1", 0), r"rotation '1' is not 0, 1, 2 or 3"),
    ((0, 0, 1.5, 0), r"rotation 1.5 is not 0, 1, 2 or 3"),
    ((0, 0, 0, 2), r"flip 2 is not 0 or 1"),
    ((0, float("nan"), 0, 0), r"y = nan is not a finite number"),
    ((0, 0, 0), r"give \(x, y\) or \(x, y, rot, flip\)"),
])
def test_a_garbled_place_is_refused_naming_it(at, words):
    s = X.Schematic()
    with pytest.raises(ValueError, match=r"instance R1 \(devices/res.sym\): at=.*: " + words):
        s.component("devices/res.sym", "R1", {"P": "a", "M": "b"}, {"value": "1k"}, at=at,
                    stubs=False)
    if len(at) == 4:
        with pytest.raises(ValueError, match=r"label a: at=.*: " + words):
            s.label("a", *at)
    with pytest.raises(ValueError, match=r"port a: at=.*: " + words):
        s.port("a", "in", at=at)


def test_no_stubs_needs_a_place():
    s = X.Schematic()
    with pytest.raises(ValueError, match=r"instance R1 \(devices/res.sym\): stubs=False needs "
                                         r"a place"):
        s.component("devices/res.sym", "R1", {"P": "a", "M": "b"}, {"value": "1k"}, stubs=False)


# ---- the writer refuses ------------------------------------------------------------------

def test_pin_the_symbol_lacks():
    s = X.Schematic()
    with pytest.raises(ValueError, match=r"sky130_fd_pr/nfet_01v8.sym has no pin X "
                                         r"\(instance M1\); its pins are D, G, S, B"):
        s.component("sky130_fd_pr/nfet_01v8.sym", "M1",
                    {"D": "d", "G": "g", "S": "s", "B": "b", "X": "x"})


def test_unconnected_pin():
    s = X.Schematic()
    with pytest.raises(ValueError, match=r"sky130_fd_pr/nfet_01v8.sym pin B is left "
                                         r"unconnected \(instance M1\)"):
        s.component("sky130_fd_pr/nfet_01v8.sym", "M1", {"D": "d", "G": "g", "S": "s"})


def test_missing_symbol():
    s = X.Schematic()
    with pytest.raises(ValueError, match=r"symbol sky130_fd_pr/nfet_nosuch.sym \(instance M9\) "
                                         r"not found in the xschem library path"):
        s.component("sky130_fd_pr/nfet_nosuch.sym", "M9", {"D": "d"})


def test_label_touching_another_instance_is_refused(tmp_path):
    s = X.Schematic()
    s.component("devices/res.sym", "R1", {"P": "a", "M": "b"}, {"value": "1k"}, at=(0, 0))
    # R1's P label sits 40 above its pin, at (0, -70): put R2's M pin (0, +30) right there
    s.component("devices/res.sym", "R2", {"P": "c", "M": "d"}, {"value": "1k"}, at=(0, -100))
    with pytest.raises(ValueError, match=r"R1\.P \(net a\) touch those of R2\.M \(net d\)"):
        s.write(tmp_path / "clash.sch")


# ---- the netlister refuses ---------------------------------------------------------------

def test_floating_pin_fails(tmp_path):
    with pytest.raises(X.XschemError, match=r"floating_pin.sch: a pin is unconnected: .*"
                                            r"open net: #net1 \(in: XR1 Y A net1 "):
        X.netlist(CASES / "floating_pin.sch", tmp_path, top_subckt=True)


def test_missing_symbol_fails(tmp_path):
    with pytest.raises(X.XschemError, match=r"missing_symbol.sch: a symbol is missing: .*"
                                            r"Symbol not found: sky130_fd_pr/nfet_nosuch.sym.*"
                                            r"missing_symbol.spice line \d+: "
                                            r"\* +M1 - +nfet_nosuch"):
        X.netlist(CASES / "missing_symbol.sch", tmp_path, top_subckt=True)


def test_cell_symbol_gone_from_bench(tmp_path):
    write_cell(tmp_path)
    tb = write_bench(tmp_path)
    (tmp_path / "tiny.sym").unlink()
    with pytest.raises(X.XschemError, match=r"Symbol not found: tiny.sym"):
        X.netlist(tb, tmp_path / "out", top_subckt=False, libs=(tmp_path,))


def test_undriven_input_fails(tmp_path):
    # a gate on a net nothing drives: xschem's ERC calls it an error and exits 10
    s = X.Schematic()
    s.component("sky130_fd_pr/nfet_01v8.sym", "M1", {"D": "d", "G": "g", "S": "0", "B": "0"})
    s.component("devices/vsource.sym", "V1", {"p": "d", "m": "0"}, {"value": 1})
    with pytest.raises(X.XschemError, match=r"Error: undriven node: g"):
        X.netlist(s.write(tmp_path / "undriven.sch"), tmp_path, top_subckt=False)


def test_xschem_missing_from_path(tmp_path, monkeypatch):
    sch = write_cell(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(X.XschemError, match=r"tiny.sch: xschem is not on PATH"):
        X.netlist(sch, tmp_path / "out", top_subckt=True)


def test_cli(tmp_path):
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    sch = write_cell(tmp_path)
    ok = subprocess.run([sys.executable, "-m", "arkrf.xschem", "netlist", str(sch),
                         str(tmp_path / "out"), "--subckt"], capture_output=True, text=True,
                        env=env, timeout=60)
    assert ok.returncode == 0, ok.stderr
    assert ok.stdout.strip() == str(tmp_path / "out" / "tiny.spice")
    bad = subprocess.run([sys.executable, "-m", "arkrf.xschem", "netlist",
                          str(CASES / "floating_pin.sch"), str(tmp_path / "out")],
                         capture_output=True, text=True, env=env, timeout=60)
    assert bad.returncode == 1
    assert len(bad.stderr.strip().splitlines()) == 1
    assert bad.stderr.startswith("arkrf.xschem: ") and "a pin is unconnected" in bad.stderr
