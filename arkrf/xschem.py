"""Write xschem schematics (.sch) and box symbols (.sym) from Python, and netlist them with
xschem in batch mode.

The writer does no wire routing.  By default every pin of an instance gets a short wire
and a `devices/lab_pin.sym` label carrying its net, and xschem joins the nets of equal label
(the auto grid).  A drawn sheet instead places its instances by hand (x, y, rot, flip) with
stubs=False and gives its own wires (polylines) and labels; write() then traces the sheet as
xschem does and refuses a pin that touches nothing, two nets that touch, a drawn net no label
names and a wire end that touches nothing.  Pin names and places come from the .sym files
themselves, found through the same library path the kit's xschemrc gives xschem (plus the
project's xschem/ folder and any folders the caller adds), so a sheet that writes is a sheet
xschem can read.

The netlister is strict: xschem often exits 0 after a missing symbol or a floating pin, so
its output, its ERC report (`xschem netlist -erc`) and the netlist are read, and anything
that keeps the netlist from being right is an error naming the file and the line.

    python3 -m arkrf.xschem netlist SCH OUT_DIR [--subckt] [--lib DIR ...]
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2}"
TIMEOUT_S = 120           # a hung xschem is a failure; a small sheet netlists in under a second
PROJECT_LIB = Path(__file__).resolve().parents[1] / "xschem"

STUB = 40                 # wire from a pin to its label, sheet units (xschem snaps to 10)
CHAR_W = 10.0             # a rough width of one character of a 0.33 label, for spacing only
MARGIN = 60               # clear space around each instance's slot on the auto grid
ROW_WIDTH = 1600          # the auto grid starts a new row past this width
PORT_PITCH = 40

PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym",
                "inout": "devices/iopin.sym"}
LABEL = "devices/lab_pin.sym"
WIRE_LABEL = "devices/lab_wire.sym"
# the kit's devices/vdd.sym and gnd.sym are global=true: xschem adds .GLOBAL to the netlist,
# so a drawn sheet names its rails with lab_pin labels instead
LABEL_SYMBOLS = {"pin": LABEL, "wire": WIRE_LABEL}
CODE = "devices/code_shown.sym"

_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
_RESERVED = re.compile(r"(lab|port)\d+\Z", re.I)      # the writer's own labels and ports
_KEY = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
# no bus syntax ([ ] : ,) and nothing xschem or SPICE would read as a separator or quote
_NET = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.+\-]*\Z")


class XschemError(RuntimeError):
    """xschem could not be run, or what it wrote is not a right netlist."""


# --------------------------------------------------------------------------------------------
# library path and symbols

def _share_dir() -> Path:
    # xschem's run time folder is compiled in; it prints <prefix>/share/xschem for
    # <prefix>/bin/xschem here (3.4.7), and a moved install fails loudly below
    exe = shutil.which("xschem")
    if not exe:
        raise XschemError("xschem is not on PATH (its share/xschem folder holds the "
                          "devices/ symbols)")
    d = Path(exe).resolve().parent.parent / "share" / "xschem"
    if not (d / "xschem_library" / "devices").is_dir():
        raise XschemError(f"xschem's library is missing: {d}/xschem_library/devices")
    return d


def kit_xschem_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise XschemError("PDK_ROOT is not set: the sky130A kit's xschem library is needed")
    d = Path(root) / "sky130A" / "libs.tech" / "xschem"
    if not (d / "xschemrc").is_file():
        raise XschemError(f"the kit's xschemrc is missing: {d}/xschemrc")
    return d


def library_path(libs=()) -> list[Path]:
    """The folders xschem searches for a symbol, in its order: what the kit's xschemrc
    appends (xschem's devices and xschem_library, the kit folder, ~/.xschem/xschem_library,
    $XSCHEM_USER_LIBRARY_PATH), then the project's xschem/ folder and `libs`, which
    netlist() appends on xschem's command line."""
    share, kit = _share_dir(), kit_xschem_dir()
    dirs = [share / "xschem_library" / "devices", share / "xschem_library", kit,
            Path.home() / ".xschem" / "xschem_library"]
    dirs += [Path(p) for p in os.environ.get("XSCHEM_USER_LIBRARY_PATH", "").split(":") if p]
    dirs += [PROJECT_LIB] + [Path(p).resolve() for p in libs]
    out = []
    for d in dirs:
        if d not in out:
            out.append(d)
    return out


def find_symbol(ref: str, libs=()) -> Path | None:
    p = Path(ref)
    if p.is_absolute():
        return p if p.is_file() else None
    for d in library_path(libs):
        if (d / p).is_file():
            return d / p
    return None


@dataclass(frozen=True)
class Pin:
    name: str
    x: float
    y: float
    direction: str


@dataclass(frozen=True)
class Symbol:
    ref: str                      # as the C line names it
    path: Path
    type: str
    pins: tuple[Pin, ...]
    bbox: tuple[float, float, float, float]   # lines, boxes, polygons, arcs, pin centres


def _records(text: str):
    """The records of an xschem file as lists of words and brace strings (unescaped)."""
    i, n = 0, len(text)

    def token():
        nonlocal i
        while i < n and text[i].isspace():
            i += 1
        if i >= n:
            return None
        if text[i] == "{":
            i += 1
            out = []
            while i < n and text[i] != "}":
                if text[i] == "\\" and i + 1 < n:
                    i += 1
                out.append(text[i])
                i += 1
            if i >= n:
                raise ValueError("unterminated { in xschem file")
            i += 1
            return ("{", "".join(out))
        j = i
        while i < n and not text[i].isspace():
            i += 1
        return ("w", text[j:i])

    # how many words and braces follow each tag
    shapes = {"L": "wwwww{", "B": "wwwww{", "N": "wwww{", "A": "wwwwww{", "T": "{wwwwww{",
              "C": "{wwww{"}
    while True:
        t = token()
        if t is None:
            return
        kind, tag = t
        if kind != "w":
            raise ValueError(f"xschem file: a brace string where a record tag should be: "
                             f"{{{tag[:40]}}}")
        if tag in ("v", "G", "K", "V", "S", "E", "F"):
            shape = "{"
        elif tag == "P":
            layer, npts = token(), token()
            shape = "w" * (2 * int(npts[1])) + "{"
            yield [tag, layer[1], npts[1]] + [_take(token, s, tag) for s in shape]
            continue
        elif tag in shapes:
            shape = shapes[tag]
        else:
            raise ValueError(f"xschem file: unknown or unsupported record {tag!r}")
        yield [tag] + [_take(token, s, tag) for s in shape]


def _take(token, kind, tag):
    t = token()
    if t is None or t[0] != kind:
        raise ValueError(f"xschem file: {tag} record ends early or is malformed")
    return t[1]


def parse_props(s: str) -> dict[str, str]:
    """key=value tokens of an xschem property string; "quoted" values may hold spaces,
    \\" and \\\\."""
    out, i, n = {}, 0, len(s)
    while i < n:
        while i < n and s[i].isspace():
            i += 1
        j = i
        while i < n and s[i] != "=" and not s[i].isspace():
            i += 1
        key = s[j:i]
        if i >= n or s[i] != "=":
            if key:
                out[key] = ""
            continue
        i += 1
        val = []
        if i < n and s[i] == '"':
            i += 1
            while i < n and s[i] != '"':
                if s[i] == "\\" and i + 1 < n:
                    i += 1
                val.append(s[i])
                i += 1
            i += 1
        else:
            while i < n and not s[i].isspace():
                val.append(s[i])
                i += 1
        out[key] = "".join(val)
    return out


def read_symbol(ref: str, libs=(), *, instance: str = "?") -> Symbol:
    path = find_symbol(ref, libs)
    if path is None:
        dirs = ":".join(str(d) for d in library_path(libs))
        raise ValueError(f"symbol {ref} (instance {instance}) not found in the xschem "
                         f"library path {dirs}")
    stype, pins, xs, ys = "", [], [], []
    try:
        records = list(_records(path.read_text()))
    except ValueError as e:
        raise ValueError(f"symbol {ref} ({path}): {e}") from None
    for r in records:
        tag = r[0]
        if tag == "K":
            stype = parse_props(r[1]).get("type", "")
        elif tag in ("L", "B"):
            x1, y1, x2, y2 = map(float, r[2:6])
            if tag == "B" and r[1] == "5":
                p = parse_props(r[6])
                if "name" not in p:
                    raise ValueError(f"symbol {ref} ({path}): a pin box has no name: {r[6]}")
                pin = Pin(p["name"], (x1 + x2) / 2, (y1 + y2) / 2, p.get("dir", "inout"))
                pins.append(pin)
                # the pin's centre, not its box, so that pins sit on the drawing's edge
                xs.append(pin.x)
                ys.append(pin.y)
            else:
                xs += [x1, x2]
                ys += [y1, y2]
        elif tag == "P":
            pts = list(map(float, r[3:-1]))
            xs += pts[0::2]
            ys += pts[1::2]
        elif tag == "A":
            x, y, rad = map(float, r[2:5])
            xs += [x - rad, x + rad]
            ys += [y - rad, y + rad]
    if not xs:
        xs, ys = [0.0], [0.0]
    return Symbol(ref, path, stype, tuple(pins), (min(xs), min(ys), max(xs), max(ys)))


# --------------------------------------------------------------------------------------------
# writing

def _num(v: float) -> str:
    v = round(float(v), 6)
    return str(int(v)) if v.is_integer() else repr(v)


def _esc(s: str) -> str:
    """Escape a string for a { } field of an xschem file."""
    return s.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def _value(key: str, v, owner: str) -> str:
    if isinstance(v, bool):
        raise ValueError(f"{owner}: property {key}={v!r}: give xschem booleans as the "
                         f"strings 'true' or 'false'")
    if isinstance(v, int):
        return str(v)
    if isinstance(v, float):
        if not math.isfinite(v):
            raise ValueError(f"{owner}: property {key}={v!r}: a number must be finite")
        return repr(v)
    if isinstance(v, str):
        return v
    raise ValueError(f"{owner}: property {key}={v!r}: a value must be a str, int or float")


def _props(props: dict, owner: str) -> str:
    parts = []
    for k, v in props.items():
        if not _KEY.match(k):
            raise ValueError(f"{owner}: property name {k!r} is not a plain identifier")
        s = _value(k, v, owner)
        if s == "" or re.search(r'[\s"\\]', s):
            s = '"' + s.replace("\\", "\\\\").replace('"', '\\"') + '"'
        parts.append(f"{k}={s}")
    return " ".join(parts)


def _rotate(rot: int, flip: int, x: float, y: float) -> tuple[float, float]:
    # xschem's ROTATION() about the origin: flip mirrors x first, rot turns by 90 degrees
    if flip:
        x = -x
    return [(x, y), (-y, x), (-x, -y), (y, -x)][rot]


# label orientation for a stub leaving the instance to the left, right, top or bottom:
# lab_pin's text sits left of its pin, so mirror it on the right and turn it up or down
_LABEL_ORIENT = {(-1, 0): (0, 0), (1, 0): (0, 1), (0, -1): (1, 0), (0, 1): (3, 0)}


def _side(sym: Symbol, pin: Pin) -> tuple[int, int]:
    """The way a pin's stub leaves the symbol, in symbol coordinates: toward the nearest
    edge of the drawing; at a corner, up or down."""
    x1, y1, x2, y2 = sym.bbox
    d = {(0, -1): pin.y - y1, (0, 1): y2 - pin.y, (-1, 0): pin.x - x1, (1, 0): x2 - pin.x}
    return min(d, key=lambda k: (round(d[k], 6), k[0] != 0))


@dataclass
class _Instance:
    symbol: Symbol
    name: str
    nets: dict[str, str]
    props: dict
    at: tuple[float, float, int, int] | None
    stubs: bool = True            # False: the sheet's own wires and labels meet its pins


@dataclass
class _Placed:
    """An instance with its sheet position, its stubs and its labels."""
    inst: _Instance
    x: float
    y: float
    rot: int
    flip: int
    stubs: list = field(default_factory=list)   # (net, pin, (px, py), (qx, qy), (lrot, lflip))


@dataclass
class Schematic:
    """One xschem sheet: instances wired by labels, ports, code blocks and comments.

    libs: folders added after the kit's library path, for project symbols (the project's
    xschem/ folder is always searched); give netlist() the same ones."""
    libs: tuple = ()
    _instances: list = field(default_factory=list, repr=False)
    _ports: list = field(default_factory=list, repr=False)
    _code: list = field(default_factory=list, repr=False)
    _texts: list = field(default_factory=list, repr=False)     # (text, at or None, size)
    _symbols: dict = field(default_factory=dict, repr=False)
    _wires: list = field(default_factory=list, repr=False)     # (net, ((x, y), ...))
    _labels: list = field(default_factory=list, repr=False)    # (net, x, y, rot, flip, sym)

    def _check_name(self, name: str, what: str) -> None:
        if not _NAME.match(name):
            raise ValueError(f"{what} name {name!r}: use letters, digits and _, starting with "
                             f"a letter")
        if _RESERVED.match(name):
            raise ValueError(f"{what} name {name}: lab<n> and port<n> name the writer's own "
                             f"labels and ports")
        # SPICE reads names without case: R1 and r1 would be one device twice
        if name.lower() in {n.lower() for n in [i.name for i in self._instances] +
                            [c[0] for c in self._code]}:
            raise ValueError(f"{what} name {name} is used twice (names are compared without "
                             f"case)")

    def component(self, symbol: str, name: str, pins: dict[str, str], props: dict | None = None,
                  at=None, stubs: bool = True) -> None:
        """Place one instance of `symbol`; `pins` maps every pin of the symbol to a net.
        `at` is (x, y) or (x, y, rot, flip) in xschem's units; None puts it on the grid.
        stubs=False (with `at`): no stub and label on its pins; the sheet's wire() and
        label() calls must meet every one of them."""
        self._check_name(name, f"instance ({symbol})")
        if symbol not in self._symbols:
            self._symbols[symbol] = read_symbol(symbol, self.libs, instance=name)
        sym = self._symbols[symbol]
        names = [p.name for p in sym.pins]
        for pin, net in pins.items():
            if pin not in names:
                raise ValueError(f"symbol {symbol} has no pin {pin} (instance {name}); its pins "
                                 f"are {', '.join(names)}")
            if not isinstance(net, str) or not _NET.match(net):
                raise ValueError(f"instance {name} ({symbol}) pin {pin}: net {net!r} is not a "
                                 f"plain net name (letters, digits, _ . + -)")
        for pin in names:
            if pin not in pins:
                raise ValueError(f"symbol {symbol} pin {pin} is left unconnected (instance "
                                 f"{name}); connect every pin of {', '.join(names)}")
        props = dict(props or {})
        if "name" in props:
            raise ValueError(f"instance {name} ({symbol}): give the name as the name argument, "
                             f"not as a property")
        _props(props, f"instance {name} ({symbol})")        # fail here, not at write()
        if at is not None:
            at = _placement(at, f"instance {name} ({symbol})")
        elif not stubs:
            raise ValueError(f"instance {name} ({symbol}): stubs=False needs a place, at=(x, y, "
                             f"rot, flip): the auto grid labels every pin")
        self._instances.append(_Instance(sym, name, dict(pins), props, at, bool(stubs)))

    def pin(self, name: str, pin: str) -> tuple[float, float]:
        """Where pin `pin` of the placed instance `name` sits on the sheet."""
        inst = next((i for i in self._instances if i.name == name), None)
        if inst is None:
            raise ValueError(f"no instance {name} on the sheet")
        if inst.at is None:
            raise ValueError(f"instance {name} is on the auto grid: its pins have no place "
                             f"until write()")
        p = next((q for q in inst.symbol.pins if q.name == pin), None)
        if p is None:
            raise ValueError(f"instance {name} ({inst.symbol.ref}) has no pin {pin}; its pins "
                             f"are {', '.join(q.name for q in inst.symbol.pins)}")
        x, y, rot, flip = inst.at
        rx, ry = _rotate(rot, flip, p.x, p.y)
        return x + rx, y + ry

    def wire(self, net: str, points) -> None:
        """A wire through `points` ((x, y), two or more), carrying `net`.  xschem joins a wire
        to every pin, label and wire end that lies on it, and to wires whose end lies on it;
        two wires that only cross are not joined."""
        if not isinstance(net, str) or not _NET.match(net):
            raise ValueError(f"wire {net!r}: not a plain net name (letters, digits, _ . + -)")
        pts = []
        for k, pt in enumerate(points):
            try:
                x, y = pt
            except (TypeError, ValueError):
                raise ValueError(f"wire {net}: point {k} {pt!r} is not (x, y)") from None
            for v in (x, y):
                if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                    raise ValueError(f"wire {net}: point {k} {pt!r}: coordinates must be "
                                     f"finite numbers")
            if pts and (x, y) == pts[-1]:
                raise ValueError(f"wire {net}: point {k} ({x}, {y}) repeats the one before")
            pts.append((x, y))
        if len(pts) < 2:
            raise ValueError(f"wire {net}: give two points or more")
        self._wires.append((net, tuple(pts)))

    def label(self, net: str, x: float, y: float, rot: int = 0, flip: int = 0,
              kind: str = "pin") -> None:
        """A net label whose pin is at (x, y): kind "pin" (devices/lab_pin.sym, its text left
        of the point at rot 0, flip 0) or "wire" (devices/lab_wire.sym, text along a wire).
        Labels of one name join their nets."""
        if not isinstance(net, str) or not _NET.match(net):
            raise ValueError(f"label {net!r}: not a plain net name (letters, digits, _ . + -)")
        if kind not in LABEL_SYMBOLS:
            raise ValueError(f"label {net}: kind {kind!r} is not one of "
                             f"{', '.join(LABEL_SYMBOLS)}")
        x, y, rot, flip = _placement((x, y, rot, flip), f"label {net}")
        self._labels.append((net, x, y, rot, flip, LABEL_SYMBOLS[kind]))

    def port(self, net: str, direction: str, at=None) -> None:
        """A port of the cell.  The .subckt's ports come in the order of these calls, unless a
        symbol of the same name sits beside the sheet: then xschem takes the symbol's pin
        order, so give symbol() the same order.  `at`, (x, y) or (x, y, rot, flip), puts its
        pin on a drawn wire; None puts it in a column left of the instances."""
        if direction not in PORT_SYMBOLS:
            raise ValueError(f"port {net}: direction {direction!r} is not one of "
                             f"{', '.join(PORT_SYMBOLS)}")
        if not isinstance(net, str) or not _NET.match(net):
            raise ValueError(f"port {net!r}: not a plain net name (letters, digits, _ . + -)")
        if net in (p[0] for p in self._ports):
            raise ValueError(f"port {net} is given twice")
        if at is not None:
            at = _placement(at, f"port {net}")
        self._ports.append((net, direction, at))

    def code(self, name: str, text: str, *, only_toplevel: bool = False) -> None:
        """A code_shown block: `text` goes into the netlist as it is (SPICE lines, a
        .control block).  only_toplevel=True leaves it out when the sheet is a subcell."""
        self._check_name(name, "code block")
        if not isinstance(text, str):
            raise ValueError(f"code block {name}: text must be a str")
        self._code.append((name, text, only_toplevel))

    def text(self, s: str, at=None, size: float = 0.4) -> None:
        """A comment on the sheet: above the instances, or with its top left corner at `at`,
        (x, y)."""
        if at is not None:
            at = _placement(at, f"text {str(s)[:30]!r}")[:2]
        self._texts.append((str(s), at, size))

    # ---- layout -------------------------------------------------------------------------

    def _place(self) -> list[_Placed]:
        placed = []
        for inst in self._instances:
            x, y, rot, flip = inst.at if inst.at else (0, 0, 0, 0)
            placed.append(_Placed(inst, x, y, rot, flip))
        explicit_y2 = max((_extent(p)[3] for p in placed if p.inst.at), default=None)
        cx, cy, row_h = 0.0, (explicit_y2 + MARGIN if explicit_y2 is not None else 0.0), 0.0
        for p in placed:
            if p.inst.at:
                if p.inst.stubs:
                    _stubs(p)
                continue
            x1, y1, x2, y2 = _extent(p)          # about the origin: p is still at (0, 0)
            w, h = x2 - x1 + MARGIN, y2 - y1 + MARGIN
            if cx > 0 and cx + w > ROW_WIDTH:
                cx, cy, row_h = 0.0, cy + row_h, 0.0
            p.x = _snap(cx - x1 + MARGIN / 2)
            p.y = _snap(cy - y1 + MARGIN / 2)
            _stubs(p)
            cx += w
            row_h = max(row_h, h)
        _check_contacts(placed)
        return placed

    def write(self, path) -> Path:
        """Write the .sch; the same calls give the same bytes."""
        path = Path(path)
        placed = self._place()
        _check_wiring(placed, self._wires, self._labels, self._ports)
        ext = [_extent(p) for p in placed] or [(0.0, 0.0, 0.0, 0.0)]
        drawn = [pt for _n, pts in self._wires for pt in pts]
        drawn += [(lb[1], lb[2]) for lb in self._labels]
        drawn += [at[:2] for _n, _d, at in self._ports if at]
        drawn += [at for _s, at, _z in self._texts if at]
        ext += [(x, y, x, y) for x, y in drawn]
        x1 = _snap_down(min(e[0] for e in ext))
        y1 = _snap_down(min(e[1] for e in ext))
        y2 = _snap(max(e[3] for e in ext))
        lines = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}"]
        above = [s for s, at, _size in self._texts if at is None]
        ty = y1 - 40 - 30 * sum(s.count("\n") + 1 for s in above)
        for s, at, size in self._texts:
            z = _num(size)
            if at is None:
                lines.append(f"T {{{_esc(s)}}} {_num(x1)} {_num(ty)} 0 0 {z} {z} {{}}")
                ty += 30 * (s.count("\n") + 1)
            else:
                lines.append(f"T {{{_esc(s)}}} {_num(at[0])} {_num(at[1])} 0 0 {z} {z} {{}}")
        for p in placed:
            for net, _pin, (px, py), (qx, qy), _o in p.stubs:
                lines.append(f"N {_num(px)} {_num(py)} {_num(qx)} {_num(qy)} {{lab={_esc(net)}}}")
        for net, pts in self._wires:
            for (ax, ay), (bx, by) in zip(pts, pts[1:]):
                lines.append(f"N {_num(ax)} {_num(ay)} {_num(bx)} {_num(by)} {{lab={_esc(net)}}}")
        for p in placed:
            i = p.inst
            props = _props({"name": i.name, **i.props}, f"instance {i.name}")
            lines.append(f"C {{{_esc(i.symbol.ref)}}} {_num(p.x)} {_num(p.y)} {p.rot} {p.flip} "
                         f"{{{_esc(props)}}}")
        n = 0
        for p in placed:
            for net, _pin, _pt, (qx, qy), (lrot, lflip) in p.stubs:
                n += 1
                props = _props({"name": f"lab{n}", "lab": net}, "label")
                lines.append(f"C {{{LABEL}}} {_num(qx)} {_num(qy)} {lrot} {lflip} {{{props}}}")
        for net, x, y, rot, flip, sym in self._labels:
            n += 1
            props = _props({"name": f"lab{n}", "lab": net}, "label")
            lines.append(f"C {{{sym}}} {_num(x)} {_num(y)} {rot} {flip} {{{props}}}")
        # ports without a place in a column left of the instances, in the order given
        px, k_auto = x1 - 200, 0
        for k, (net, direction, at) in enumerate(self._ports):
            props = _props({"name": f"port{k + 1}", "lab": net}, f"port {net}")
            if at is None:
                at = (px, y1 + PORT_PITCH * k_auto, 0, 0)
                k_auto += 1
            lines.append(f"C {{{PORT_SYMBOLS[direction]}}} {_num(at[0])} {_num(at[1])} "
                         f"{at[2]} {at[3]} {{{props}}}")
        # code blocks in a row under the instances
        cx, cy = x1, max(y2, y1 + PORT_PITCH * k_auto) + 80
        for name, text, top in self._code:
            props = _props({"name": name, "only_toplevel": "true" if top else "false",
                            "value": text}, f"code block {name}")
            lines.append(f"C {{{CODE}}} {_num(cx)} {_num(cy)} 0 0 {{{_esc(props)}}}")
            width = max((len(s) for s in text.splitlines()), default=0) * 9 + 80
            cx = _snap(cx + max(width, 200))
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
        return path


def _placement(at, owner: str) -> tuple:
    """(x, y) or (x, y, rot, flip) checked: finite numbers, rot 0..3, flip 0 or 1."""
    try:
        at = tuple(at)
    except TypeError:
        raise ValueError(f"{owner}: at={at!r}: give (x, y) or (x, y, rot, flip)") from None
    if len(at) == 2:
        at = (at[0], at[1], 0, 0)
    if len(at) != 4:
        raise ValueError(f"{owner}: at={at!r}: give (x, y) or (x, y, rot, flip)")
    x, y, rot, flip = at
    for what, v in (("x", x), ("y", y)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"{owner}: at={at!r}: {what} = {v!r} is not a finite number")
    if isinstance(rot, bool) or rot not in (0, 1, 2, 3):
        raise ValueError(f"{owner}: at={at!r}: rotation {rot!r} is not 0, 1, 2 or 3 (quarter "
                         f"turns)")
    if isinstance(flip, bool) or flip not in (0, 1):
        raise ValueError(f"{owner}: at={at!r}: flip {flip!r} is not 0 or 1")
    return (x, y, int(rot), int(flip))


def _snap(v: float, grid: float = 10) -> float:
    return math.ceil(v / grid - 1e-9) * grid


def _snap_down(v: float, grid: float = 10) -> float:
    return math.floor(v / grid + 1e-9) * grid


def _label_len(net: str) -> float:
    return CHAR_W * len(net) + 20


def _extent(p: _Placed) -> tuple[float, float, float, float]:
    """Sheet box of an instance with its stubs and a guess at its labels' text."""
    sym = p.inst.symbol
    bx1, by1, bx2, by2 = sym.bbox
    corners = [_rotate(p.rot, p.flip, x, y) for x in (bx1, bx2) for y in (by1, by2)]
    xs = [p.x + c[0] for c in corners]
    ys = [p.y + c[1] for c in corners]
    if not p.inst.stubs:
        return min(xs), min(ys), max(xs), max(ys)
    for pin in sym.pins:
        (qx, qy), (dx, dy) = _stub_end(p, pin)
        reach = _label_len(p.inst.nets[pin.name])
        xs += [qx, qx + dx * reach]
        ys += [qy, qy + dy * reach]
    return min(xs), min(ys), max(xs), max(ys)


def _stub_end(p: _Placed, pin: Pin):
    """Where a pin's stub ends on the sheet, and its direction there."""
    sym = p.inst.symbol
    sx, sy = _side(sym, pin)
    x1, y1, x2, y2 = sym.bbox
    # run the stub past the drawing's edge, so it never crosses the symbol's own body
    edge = {(-1, 0): pin.x - x1, (1, 0): x2 - pin.x, (0, -1): pin.y - y1, (0, 1): y2 - pin.y}
    length = STUB + edge[(sx, sy)]
    ex, ey = pin.x + sx * length, pin.y + sy * length
    rx, ry = _rotate(p.rot, p.flip, ex, ey)
    dx, dy = _rotate(p.rot, p.flip, sx, sy)
    return (p.x + rx, p.y + ry), (round(dx), round(dy))


def _stubs(p: _Placed) -> None:
    p.stubs = []
    for pin in p.inst.symbol.pins:
        rx, ry = _rotate(p.rot, p.flip, pin.x, pin.y)
        (qx, qy), d = _stub_end(p, pin)
        p.stubs.append((p.inst.nets[pin.name], pin.name, (p.x + rx, p.y + ry), (qx, qy),
                        _LABEL_ORIENT[d]))


def _on(seg, pt) -> bool:
    (x1, y1), (x2, y2) = seg
    x, y = pt
    eps = 1e-6
    if abs((x2 - x1) * (y - y1) - (y2 - y1) * (x - x1)) > eps:
        return False
    return (min(x1, x2) - eps <= x <= max(x1, x2) + eps
            and min(y1, y2) - eps <= y <= max(y1, y2) + eps)


def _check_contacts(placed: list[_Placed]) -> None:
    """xschem connects a pin to any wire or label it touches: a stub or label of one net
    that touches a pin, stub or label of another net would short them silently."""
    segs = []   # (who, net, segment)
    for p in placed:
        for net, pin, a, b, _o in p.stubs:
            segs.append((f"{p.inst.name}.{pin}", net, (a, b)))
    for i, (who, net, seg) in enumerate(segs):
        for who2, net2, seg2 in segs[i + 1:]:
            if net == net2:
                continue
            if _on(seg, seg2[0]) or _on(seg, seg2[1]) or _on(seg2, seg[0]) or _on(seg2, seg[1]):
                raise ValueError(f"the wire and label of {who} (net {net}) touch those of "
                                 f"{who2} (net {net2}): place the instances further apart")


def _at(pt) -> str:
    return f"({_num(pt[0])}, {_num(pt[1])})"


def _check_wiring(placed: list[_Placed], wires: list, labels: list, ports: list) -> None:
    """Trace the sheet as xschem's netlister does and refuse what would make its netlist
    differ from the instances' nets.  xschem joins every pin, label, port and wire end to a
    wire it lies on (a T needs no dot), and points that coincide; wires that only cross are
    not joined.  A net takes its name from a label or port: a drawn net without one would be
    called net<n>."""
    objs = []          # (kind, who, net, points or segment)
    for p in placed:
        for pin in p.inst.symbol.pins:
            rx, ry = _rotate(p.rot, p.flip, pin.x, pin.y)
            objs.append(("pin", f"pin {p.inst.name}.{pin.name}", p.inst.nets[pin.name],
                         (p.x + rx, p.y + ry)))
        for net, pin, a, b, _o in p.stubs:
            objs.append(("wire", f"the stub of {p.inst.name}.{pin}", net, (a, b)))
            objs.append(("label", f"the label of {p.inst.name}.{pin}", net, b))
    ends = []          # (object index, end point) of each drawn wire's first and last point
    for net, pts in wires:
        k0 = len(objs)
        for a, b in zip(pts, pts[1:]):
            objs.append(("wire", f"the wire from {_at(pts[0])}", net, (a, b)))
        ends += [(k0, pts[0]), (len(objs) - 1, pts[-1])]
    for net, x, y, _r, _f, _s in labels:
        objs.append(("label", f"label {net} at {_at((x, y))}", net, (x, y)))
    for net, _d, at in ports:
        if at:
            objs.append(("port", f"port {net}", net, at[:2]))

    def key(pt):
        return (round(pt[0], 6), round(pt[1], 6))

    # every point of the sheet and what touches it there
    touch: dict = {}
    for k, (kind, _w, _n, g) in enumerate(objs):
        if kind == "wire":
            touch.setdefault(key(g[0]), set())
            touch.setdefault(key(g[1]), set())
        else:
            touch.setdefault(key(g), set()).add(k)
    segs = [k for k, o in enumerate(objs) if o[0] == "wire"]
    for pt, who in touch.items():
        for k in segs:
            if _on(objs[k][3], pt):
                who.add(k)
    parent = list(range(len(objs)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for pt, who in touch.items():
        who = sorted(who)
        for k in who[1:]:
            a, b = objs[who[0]], objs[k]
            if a[2] != b[2]:
                raise ValueError(f"{a[1]} (net {a[2]}) touches {b[1]} (net {b[2]}) at {_at(pt)}: "
                                 f"xschem would join the two nets")
            parent[root(k)] = root(who[0])
    groups: dict = {}
    for k in range(len(objs)):
        groups.setdefault(root(k), []).append(k)
    for members in groups.values():
        kinds = {objs[k][0] for k in members}
        first = objs[members[0]]
        if kinds == {"pin"} and len(members) == 1:
            raise ValueError(f"{first[1]} (net {first[2]}) touches no wire, label or port: "
                             f"xschem would leave it unconnected")
        if not kinds & {"label", "port"}:
            pins = [objs[k][1][4:] for k in members if objs[k][0] == "pin"]
            raise ValueError(f"net {first[2]}: {first[1]} and what it joins "
                             f"({', '.join(pins) or 'no pin'}) carry no label or port: xschem "
                             f"would name the net net<n>")
    for k, pt in ends:
        if not touch[key(pt)] - {k}:
            raise ValueError(f"net {objs[k][2]}: {objs[k][1]} ends at {_at(pt)} on nothing (no "
                             f"pin, label, port or other wire there)")


# --------------------------------------------------------------------------------------------
# box symbol

def symbol(path, name: str, pins: list[tuple[str, str]]) -> Path:
    """A box symbol of a subcircuit: inputs on the left, outputs on the right, inouts on the
    side with fewer pins (left on a tie).  @pinlist follows the order of `pins`, so give the
    cell's ports in the same order.  xschem names the .subckt after the .sch file and the
    instance's model after the .sym file, so `name` must be the file's stem."""
    path = Path(path)
    if path.suffix != ".sym" or path.stem != name:
        raise ValueError(f"symbol {name}: path {path} must be {name}.sym (xschem takes the "
                         f"subcircuit name from the file name)")
    if not _NAME.match(name):
        raise ValueError(f"symbol name {name!r}: use letters, digits and _")
    left, right, seen = [], [], set()
    for pname, direction in pins:
        if not _NET.match(pname):
            raise ValueError(f"symbol {name}: pin name {pname!r} is not a plain name")
        if pname in seen:
            raise ValueError(f"symbol {name}: pin {pname} is given twice")
        seen.add(pname)
        if direction == "in":
            left.append(pname)
        elif direction == "out":
            right.append(pname)
        elif direction == "inout":
            (left if len(left) <= len(right) else right).append(pname)
        else:
            raise ValueError(f"symbol {name} pin {pname}: direction {direction!r} is not one "
                             f"of in, out, inout")
    if not pins:
        raise ValueError(f"symbol {name}: a subcircuit needs at least one pin")
    rows = max(len(left), len(right))
    w = max(60, _snap(max(len(p) for p, _ in pins) * 12 + 30, 20))
    h = 20 * rows + 20
    top = -_snap(h / 2, 10)
    lines = [HEADER, "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 {-w} {top} {w} {top} {{}}", f"L 4 {w} {top} {w} {top + h} {{}}",
             f"L 4 {w} {top + h} {-w} {top + h} {{}}", f"L 4 {-w} {top + h} {-w} {top} {{}}"]
    where = {}
    for k, p in enumerate(left):
        where[p] = (-w - 20, top + 20 + 20 * k, -1)
    for k, p in enumerate(right):
        where[p] = (w + 20, top + 20 + 20 * k, 1)
    for p, _ in pins:                       # lines first, then the pins in the order given
        x, y, s = where[p]
        lines.append(f"L 4 {x} {y} {x - s * 20} {y} {{}}")
    for p, direction in pins:
        x, y, s = where[p]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={direction}}}")
    for p, _ in pins:
        x, y, s = where[p]
        tx = x - s * 25
        lines.append(f"T {{{p}}} {tx} {y - 6} 0 {1 if s > 0 else 0} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-w + 5} {top + h + 5} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-w + 5} {top - 25} 0 0 0.3 0.3 {{}}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# --------------------------------------------------------------------------------------------
# netlisting

def _tcl_word(s: str, what: str) -> str:
    if re.search(r'[{}\\\n:]', s):
        raise XschemError(f"{what} {s!r}: braces, backslashes, colons and newlines can't be "
                          f"passed to xschem's Tcl")
    return "{" + s + "}"


# what in xschem's output means the netlist is wrong; the ERC's other warnings (a net with
# one pin, a net no pin drives) are normal on a bench and only go to the log
_FATAL = [
    (re.compile(r"symbol not found", re.I), "a symbol is missing"),
    (re.compile(r"open net: #net"), "a pin is unconnected"),
    (re.compile(r"shorted", re.I), "two nets are shorted"),
    (re.compile(r"\berror\b", re.I), "xschem reports an error"),
    (re.compile(r"unable to open|can ?not open|couldn't open|not found", re.I),
     "xschem could not read a file"),
    (re.compile(r"\bfailed\b", re.I), "a Tcl command failed"),
]
_FATAL_NETLIST = [
    (re.compile(r"IS MISSING"), "a symbol is missing"),
    (re.compile(r"__UNCONNECTED_PIN__"), "a pin is unconnected"),
    (re.compile(r"sky130_fd_pr__(\s|$)"), "a device has no model name"),
]


def netlist(sch, out_dir, top_subckt: bool, libs=()) -> Path:
    """Netlist `sch` to OUT_DIR/<stem>.spice with xschem in batch mode and return its path.
    top_subckt=True writes the top level as `.subckt <stem> <ports> ... .ends` (a cell);
    False writes a plain deck (a bench; the cells it uses follow as .subckt blocks).
    xschem's messages and ERC report are kept in OUT_DIR/<stem>.xschem.log."""
    sch = Path(sch).resolve()
    out_dir = Path(out_dir).resolve()
    exe = shutil.which("xschem")
    if not exe:
        raise XschemError(f"{sch}: xschem is not on PATH")
    if not sch.is_file():
        raise XschemError(f"{sch}: no such schematic")
    rc = kit_xschem_dir() / "xschemrc"
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{sch.stem}.spice"
    erc = out_dir / f".{sch.stem}.erc"
    log = out_dir / f"{sch.stem}.xschem.log"
    for f in (out, erc, log):
        f.unlink(missing_ok=True)
    # xschem keeps its user state in ~/.xschem and stops early without it
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    extra = [PROJECT_LIB] + [Path(p).resolve() for p in libs]
    tcl = ["set bespice_listen_port {}",           # no TCP server for a batch run
           f"set top_is_subckt {1 if top_subckt else 0}",
           "set lvs_netlist 0", "set spiceprefix 1", "set local_netlist_dir 0"]
    tcl += [f"append XSCHEM_LIBRARY_PATH : {_tcl_word(str(d), 'library folder')}" for d in extra]
    # `xschem netlist -erc` is the GUI's netlist button: it also runs the ERC, which `-n`
    # does not; its report is written to a file, as -q leaves no console to read it from
    cmd = (f"xschem netlist -erc; set f [open {_tcl_word(str(erc), 'output folder')} w]; "
           f"puts $f [xschem get infowindow_text]; close $f")
    argv = [exe, "-q", "-x", "-r", "-s", "--rcfile", str(rc), "--tcl", "; ".join(tcl),
            "-o", str(out_dir), "--command", cmd, str(sch)]
    try:
        p = subprocess.run(argv, capture_output=True, text=True, timeout=TIMEOUT_S,
                           cwd=out_dir, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise XschemError(f"{sch}: xschem is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise XschemError(f"{sch}: xschem ran past {TIMEOUT_S} s") from None
    report = erc.read_text() if erc.is_file() else ""
    erc.unlink(missing_ok=True)
    said = p.stdout + p.stderr
    log.write_text(f"$ {shlex.join(argv)}\n{said}\n--- ERC\n{report}")
    # paths may hold words like 'error' or 'missing' (a test's folder): blank them first
    known = sorted({str(sch), str(sch.parent), str(out_dir), str(rc), str(Path(exe).parent)} |
                   {str(d) for d in library_path(libs)}, key=len, reverse=True)
    problems, seen = [], set()
    for src, text in (("xschem", said), ("xschem ERC", report)):
        for line in text.splitlines():
            # skip the ERC's per-sheet header, and what the console already said
            if line.startswith("-----------") or line.strip() in seen:
                continue
            seen.add(line.strip())
            bare = line
            for k in known:
                bare = bare.replace(k, "<path>")
            why = next((w for rx, w in _FATAL if rx.search(bare)), None)
            if why:
                problems.append(f"{why}: {src}: {line.strip()}{_net_users(out, line)}")
    if out.is_file():
        for k, line in enumerate(out.read_text().splitlines(), 1):
            why = next((w for rx, w in _FATAL_NETLIST if rx.search(line)), None)
            if why:
                problems.append(f"{why}: {out.name} line {k}: {line.strip()}")
    if problems:
        problems = list(dict.fromkeys(problems))    # xschem repeats a missing symbol
        raise XschemError(f"{sch}: " + "; ".join(problems) + f" (log: {log})")
    # nothing named a fault, yet: the exit status (10 after an ERC error) and the files
    if p.returncode != 0:
        raise XschemError(f"{sch}: xschem exited {p.returncode}: {_tail(said)} (log: {log})")
    if not report:
        raise XschemError(f"{sch}: xschem did not finish its netlist command: {_tail(said)} "
                          f"(log: {log})")
    if not out.is_file() or out.stat().st_size == 0:
        raise XschemError(f"{sch}: xschem wrote no netlist at {out} (log: {log})")
    return out


def _tail(s: str, n: int = 400) -> str:
    s = " | ".join(ln for ln in s.strip().splitlines()[-5:])
    return s[-n:] if s else "(no output)"


def _net_users(out: Path, line: str) -> str:
    """For an ERC line about an unnamed net, the netlist lines that hold it: they name the
    instance whose pin floats."""
    m = re.search(r"#(net\d+)", line)
    if not m or not out.is_file():
        return ""
    users = [ln.strip() for ln in out.read_text().splitlines()
             if re.search(rf"(^|\s){m.group(1)}(\s|$)", ln) and not ln.startswith("*")]
    return f" (in: {'; '.join(users)})" if users else ""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m arkrf.xschem",
                                 description="Netlist an xschem schematic with the sky130A kit.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    n = sub.add_parser("netlist", help="write OUT_DIR/<name>.spice")
    n.add_argument("sch")
    n.add_argument("out_dir")
    n.add_argument("--subckt", action="store_true",
                   help="write the top level as a .subckt (a cell), not a plain deck (a bench)")
    n.add_argument("--lib", action="append", default=[],
                   help="a folder to add to xschem's symbol search path (repeatable)")
    a = ap.parse_args(argv)
    try:
        path = netlist(a.sch, a.out_dir, a.subckt, a.lib)
    except (XschemError, ValueError, OSError) as e:
        print(f"arkrf.xschem: {' '.join(str(e).split())}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
