"""xschem schematic and symbol of a sized two_stage block, and xschem's netlist and pictures of them."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from cutline.layout import netlist
from cutline.views import compare

KIT_SYMBOLS = {"sg13_lv_nmos": "sg13g2_pr/sg13_lv_nmos.sym", "sg13_lv_pmos": "sg13g2_pr/sg13_lv_pmos.sym",
               "cap_cmim": "sg13g2_pr/cap_cmim.sym", "rppd": "sg13g2_pr/rppd.sym"}
PORTS = (("inp", "in"), ("inn", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout"),
         ("ibias", "in"))
PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
LABEL = "devices/lab_pin.sym"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
# pin, end of its lead on the box, its name's place, name flipped, name centred
SYMBOL_PINS = {
    "inp": ((-100, -30), (-80, -30), (-75, -36), 0, False),
    "inn": ((-100, 0), (-80, 0), (-75, -6), 0, False),
    "ibias": ((-100, 40), (-80, 40), (-75, 34), 0, False),
    "out": ((100, 0), (80, 0), (75, -6), 1, False),
    "vdd": ((0, -80), (0, -60), (0, -55), 0, True),
    "vss": ((0, 80), (0, 60), (0, 43), 0, True),
}

# the block the drawing below is made for, with its own names for the internal nets
TWO_STAGE = {
    "XM1": ("sg13_lv_nmos", ("mir", "inn", "tail", "vss")),
    "XM2": ("sg13_lv_nmos", ("n1", "inp", "tail", "vss")),
    "XM3": ("sg13_lv_pmos", ("mir", "mir", "vdd", "vdd")),
    "XM4": ("sg13_lv_pmos", ("n1", "mir", "vdd", "vdd")),
    "XM5": ("sg13_lv_nmos", ("tail", "ibias", "vss", "vss")),
    "XM6": ("sg13_lv_pmos", ("out", "n1", "vdd", "vdd")),
    "XM7": ("sg13_lv_nmos", ("out", "ibias", "vss", "vss")),
    "XM8": ("sg13_lv_nmos", ("ibias", "ibias", "vss", "vss")),
    "XRz": ("rppd", ("n1", "nz", "vss")),
    "XCc": ("cap_cmim", ("nz", "out")),
}


class ViewError(Exception):
    """A netlist that cannot be drawn, or an xschem run that failed."""


def kit_folder() -> Path:
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2" / "libs.tech" / "xschem"


def symbol_pins(path) -> dict[str, tuple[float, float]]:
    """Centre of every pin box of an xschem symbol, by pin name."""
    pins = {}
    for found in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", Path(path).read_text(), re.M):
        x1, y1, x2, y2 = map(float, found.groups()[:4])
        name = re.search(r"\bname=(\S+)", found[5])
        if name:
            pins[name[1]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise ViewError(f"{path}: no pins")
    return pins


def turned(point, rot, flip):
    """A symbol's point after xschem's flip and quarter turns about the origin."""
    x, y = point
    if flip:
        x = -x
    for _ in range(rot):
        x, y = -y, x
    return x, y


def micro(value) -> str:
    return f"{value * 1e6:.10g}u"


def exponent(value) -> str:
    return f"{value * 1e6:.10g}e-6"


def plain(value) -> str:
    return f"{value:.10g}"


def checked_block(sized: compare.Cell) -> dict[str, str]:
    """The netlist's name of every net the drawing uses; the netlist must be the drawn block."""
    devices = {name.lower(): netlist.Device(name, list(nodes), model, {})
               for name, (model, nodes) in TWO_STAGE.items()}
    drawing = compare.Cell([name for name, _ in PORTS], devices)
    sides = ("netlist", "drawing")
    nets, renaming = compare.net_differences(sized, drawing, sides)
    found = (compare.port_differences(sized, drawing, sides) + compare.device_differences(sized, drawing, sides)
             + nets)
    if found:
        raise ViewError("not the two_stage block cutline views draws: " + "; ".join(found))
    return {ours: theirs for theirs, ours in renaming.items()} | {name: name for name, _ in PORTS}


class Sheet:
    """Lines of an xschem schematic, with each kit symbol's pins at hand."""

    def __init__(self, library: Path):
        self.library = library
        self.pins = {}
        self.lines = []
        self.labels = 0

    def pin_offsets(self, symbol):
        if symbol not in self.pins:
            self.pins[symbol] = symbol_pins(self.library / symbol)
        return self.pins[symbol]

    def device(self, device, x, y, flip=0, rot=0):
        """Place a kit device and give back where its pins landed."""
        symbol = KIT_SYMBOLS[device.model]
        missing = [key for key in ("w", "l") if key not in device.params]
        if missing:
            raise ViewError(f"{device.name}: no {' or '.join(missing)}")
        attributes = [f"name={device.name[1:]}"]
        # The kit's cap_cmim works out its C= text with Tcl expr, which does not read a u suffix.
        size = micro if device.model in MOS else exponent
        for key in ("w", "l"):
            attributes.append(f"{key}={size(device.params[key])}")
        for key in ("ng", "b"):
            if key in device.params:
                attributes.append(f"{key}={plain(device.params[key])}")
        attributes.append(f"m={plain(device.params.get('m', 1))}")
        if device.model == "rppd":
            attributes.append(f"body={device.nodes[2]}")
        attributes += [f"model={device.model}", "spiceprefix=X"]
        self.lines.append(f"C {{{symbol}}} {x} {y} {rot} {flip} {{{' '.join(attributes)}}}")
        placed = {}
        for name, offset in self.pin_offsets(symbol).items():
            dx, dy = turned(offset, rot, flip)
            placed[name] = (round(x + dx), round(y + dy))
        return placed

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def label(self, point, net, rot=0):
        self.labels += 1
        self.lines.append(f"C {{{LABEL}}} {point[0]} {point[1]} {rot} 0 {{name=l{self.labels} lab={net}}}")

    def port(self, point, net, direction, rot=0):
        self.labels += 1
        self.lines.append(f"C {{{PORT_SYMBOLS[direction]}}} {point[0]} {point[1]} {rot} 0 "
                          f"{{name=p{self.labels} lab={net}}}")

    def text(self, point, words, size=0.4):
        self.lines.append(f"T {{{words}}} {point[0]} {point[1]} 0 0 {size} {size} {{}}")


def step(point, dx=0, dy=0):
    return point[0] + dx, point[1] + dy


def two_stage_sheet(cell, devices, nets, library) -> Sheet:
    """The input pair at the bottom centre with the mirror above it, the tail and its bias below,
    the second stage on the right and Rz and Cc between the stages."""
    sheet = Sheet(library)
    vdd_rail, vss_rail = -460, 60

    # mirror
    m3 = sheet.device(devices["xm3"], -180, -400, flip=1)
    m4 = sheet.device(devices["xm4"], 180, -400)

    # input pair
    m1 = sheet.device(devices["xm1"], -220, -200)
    m2 = sheet.device(devices["xm2"], 220, -200, flip=1)

    # tail and bias
    m5 = sheet.device(devices["xm5"], -20, 0)
    m8 = sheet.device(devices["xm8"], -180, 0, flip=1)

    # second stage
    m6 = sheet.device(devices["xm6"], 620, -400)
    m7 = sheet.device(devices["xm7"], 620, 0)

    # compensation
    rz = sheet.device(devices["xrz"], 440, -240)
    cc = sheet.device(devices["xcc"], 440, -140)

    # mir
    knee = (m3["D"][0], -330)
    diode = (-100, m3["G"][1])
    sheet.wire(m3["D"], knee, m1["D"])
    sheet.wire(knee, (diode[0], knee[1]), diode)
    sheet.wire(m3["G"], diode, m4["G"])
    sheet.label((diode[0], knee[1]), nets["mir"])

    # n1
    branch = (m4["D"][0], -300)
    riser = (m6["G"][0] - 40, branch[1])
    sheet.wire(m4["D"], branch, m2["D"])
    sheet.wire(branch, (rz["P"][0], branch[1]), riser, (riser[0], m6["G"][1]), m6["G"])
    sheet.wire((rz["P"][0], branch[1]), rz["P"])
    sheet.label(branch, nets["n1"])

    # nz
    middle = step(rz["M"], dy=20)
    sheet.wire(rz["M"], middle, cc["c0"])
    sheet.label(middle, nets["nz"])

    # out
    output = (m6["D"][0], -260)
    below_cc = step(cc["c1"], dy=20)
    sheet.wire(m6["D"], output, (output[0], below_cc[1]), m7["D"])
    sheet.wire(cc["c1"], below_cc, (output[0], below_cc[1]))
    sheet.wire(output, step(output, dx=80))
    sheet.port(step(output, dx=80), "out", "out")

    # tail
    tail = (m5["D"][0], -120)
    sheet.wire(m1["S"], (m1["S"][0], tail[1]), tail, (m2["S"][0], tail[1]), m2["S"])
    sheet.wire(tail, m5["D"])
    sheet.label(tail, nets["tail"])

    # ibias
    top = step(m8["D"], dy=-30)
    gate = (-120, m8["G"][1])
    sheet.wire(m8["D"], top, (gate[0], top[1]), gate)
    sheet.wire(m8["G"], gate, m5["G"])
    sheet.wire(step(top, dx=-120), top)
    sheet.port(step(top, dx=-120), "ibias", "in")
    sheet.wire(step(m7["G"], dx=-40), m7["G"])
    sheet.label(step(m7["G"], dx=-40), "ibias")

    # inputs
    sheet.wire(step(m1["G"], dx=-80), m1["G"])
    sheet.port(step(m1["G"], dx=-80), "inn", "in")
    sheet.wire(m2["G"], step(m2["G"], dx=80))
    sheet.port(step(m2["G"], dx=80), "inp", "in", rot=2)

    # supplies and bodies
    left = -320
    vdd_taps, vss_taps = [], []
    for pins, outward, rail, taps in ((m3, -1, vdd_rail, vdd_taps), (m4, 1, vdd_rail, vdd_taps),
                                      (m6, 1, vdd_rail, vdd_taps), (m8, -1, vss_rail, vss_taps),
                                      (m5, 1, vss_rail, vss_taps), (m7, 1, vss_rail, vss_taps)):
        body = step(pins["B"], dx=90 * outward)
        sheet.wire(pins["B"], body, (body[0], rail))
        sheet.wire(pins["S"], (pins["S"][0], rail))
        taps += [pins["S"][0], body[0]]
    sheet.wire(*[(x, vdd_rail) for x in sorted([left] + vdd_taps)])
    sheet.wire(*[(x, vss_rail) for x in sorted([left] + vss_taps)])
    sheet.port((left, vdd_rail), "vdd", "inout", rot=2)
    sheet.port((left, vss_rail), "vss", "inout", rot=2)
    for pins, outward in ((m1, 1), (m2, -1)):
        body = step(pins["B"], dx=90 * outward)
        sheet.wire(pins["B"], body)
        sheet.label(body, "vss", rot=2 if outward > 0 else 0)

    sheet.text((left, vdd_rail - 80), cell)
    return sheet


def header(source) -> str:
    return f"v {{xschem version=3.4.7 file_version=1.2\n* written by cutline views from {source}\n}}"


def schematic_text(cell, devices, nets, source, library) -> str:
    sheet = two_stage_sheet(cell, devices, nets, library)
    return "\n".join([header(source), "G {}", "K {}", "V {}", "S {}", "E {}"] + sheet.lines) + "\n"


def symbol_text(cell, source) -> str:
    """A plain box with the inputs on the left, the output on the right and the supplies above
    and below, its pins in the subcircuit's port order."""
    lines = [header(source), "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}"]
    for x1, y1, x2, y2 in ((-80, -60, 80, -60), (80, -60, 80, 60), (80, 60, -80, 60), (-80, 60, -80, -60)):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")
    for name, direction in PORTS:
        (x, y), (ex, ey), (tx, ty), flip, centred = SYMBOL_PINS[name]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"L 4 {x} {y} {ex} {ey} {{}}")
        lines.append(f"T {{{name}}} {tx} {ty} 0 {flip} 0.2 0.2 {{{'hcenter=true' if centred else ''}}}")
    lines.append("T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}")
    lines.append("T {@name} -80 -75 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


def write(netlist_path, cell, folder, source=None) -> tuple[Path, Path]:
    """CELL.sch and CELL.sym of the sized netlist, in folder."""
    source = source or str(netlist_path)
    sized = compare.read(netlist_path, cell)
    nets = checked_block(sized)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic, symbol = folder / f"{cell}.sch", folder / f"{cell}.sym"
    schematic.write_text(schematic_text(cell, sized.devices, nets, source, kit_folder()))
    symbol.write_text(symbol_text(cell, source))
    return schematic, symbol


def run_xschem(arguments, cwd) -> subprocess.CompletedProcess:
    """xschem in batch with the kit's xschemrc and a HOME of its own."""
    if not shutil.which("xschem"):
        raise ViewError("xschem is not on PATH")
    rcfile = kit_folder() / "xschemrc"
    if not rcfile.is_file():
        raise ViewError(f"{rcfile}: no such file; PDK_ROOT must hold ihp-sg13g2")
    with tempfile.TemporaryDirectory(prefix="xschem-home.") as home:
        environment = dict(os.environ, HOME=home, PDK="ihp-sg13g2",
                           PDK_ROOT=os.environ.get("PDK_ROOT") or "/opt/pdk")
        try:
            return subprocess.run(["xschem", "-x", "-q", "--rcfile", str(rcfile), *arguments], cwd=cwd,
                                  env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                  timeout=120)
        except subprocess.TimeoutExpired:
            raise ViewError(f"xschem {' '.join(arguments)}: no end after 120 s") from None


def netlist_of(schematic, out) -> Path:
    """xschem's SPICE netlist of the schematic as a subcircuit, ports in the order of its symbol."""
    schematic, out = Path(schematic).resolve(), Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    written = out / f"{schematic.stem}.spice"
    written.unlink(missing_ok=True)
    # Without top_is_subckt, xschem writes the top level's .subckt and .ends lines as comments.
    done = run_xschem(["-n", "-s", "--tcl", "set top_is_subckt 1", "-o", str(out), str(schematic)],
                      schematic.parent)
    if not written.is_file():
        raise ViewError(f"xschem wrote no netlist of {schematic} (exit {done.returncode}): "
                        f"{done.stderr.strip()[-500:]}")
    return written


def picture(path, svg, width=900, height=500, source=None) -> Path:
    """An SVG of a schematic or symbol on the light colour scheme, zoomed to fit."""
    path, svg = Path(path).resolve(), Path(svg).resolve()
    svg.parent.mkdir(parents=True, exist_ok=True)
    svg.unlink(missing_ok=True)
    done = run_xschem(["--tcl", "set dark_colorscheme 0",
                       "--command", f"xschem print svg {{{svg}}} {width} {height}", str(path)], path.parent)
    if not svg.is_file():
        raise ViewError(f"xschem wrote no picture of {path} (exit {done.returncode}): "
                        f"{done.stderr.strip()[-500:]}")
    svg.write_text(f"<!-- drawn by xschem for cutline views from {source or path} -->\n" + svg.read_text())
    return svg
