"""Loop-gain testbench around a block's xschem symbol, checked against loop.sp."""
from __future__ import annotations

import re
from pathlib import Path

from cutline.conditions import DesignFiles, corner_deck
from cutline.ngspice import run_deck
from cutline.views.xschem import SYMBOL_PINS, Sheet, ViewError, kit_folder, run_xschem, step, turned

BENCH = Path("benches") / "two_stage" / "loop.sp"
TESTBENCH = Path("benches") / "two_stage" / "xschem" / "loop_tb.sch"
# the committed testbench reaches its block from its own folder
DESIGN = "../../../designs/two_stage"
SYMBOL = f"{DESIGN}/two_stage.sym"
TWO_PINS = {"p": (0, -30), "m": (0, 30)}
# what the testbench draws, and the spec corner it must equal
CORNER = {"process": "tt", "res": "typ", "cap": "typ", "temp_c": 27.0, "vdd_v": 1.2}
WANT = ("dc_gain_db", "gm_db", "gm_bound")
MAY_FAIL = ("ugf_mhz", "pm_deg")

# figure -> largest difference, relative or not, and its unit
TOLERANCES = {
    "dc_gain_db": (0.1, False, "dB"),
    "ugf_mhz": (0.01, True, ""),
    "pm_deg": (0.5, False, "deg"),
    "gm_db": (0.1, False, "dB"),
    "gm_bound": (0.0, False, ""),
}
# ngspice prints seven digits, so a figure without its own row must agree to about that
PRINTED = (1e-6, True, "")


def quoted(text: str) -> str:
    """An attribute value as xschem's .sch file must hold it."""
    if "@" in text:
        # xschem expands @name inside a value as well as in a format, so the deck would change.
        raise ViewError(f"an attribute value holds '@', which xschem would expand: {text[:60]!r}")
    escaped = (text.replace("\\", "\\\\\\\\").replace('"', '\\\\"')
               .replace("{", "\\{").replace("}", "\\}"))
    return f'"{escaped}"' if re.search(r'[\s"=]', text) or not text else escaped


def control_of(bench_text: str) -> str:
    """The .control section of the loop bench, its own lines unchanged."""
    found = re.search(r"(?ms)^\.control[ \t]*$.*?^\.endc[ \t]*$", bench_text)
    if not found:
        raise ViewError(f"{BENCH}: no .control section")
    return found[0]


def setup_text() -> str:
    """Corner, supply and the design's bias and conditions, evaluated by xschem when it netlists."""
    lines = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
             ".temp 27", ".param vdd=1.2"]
    # The include paths are made absolute at netlisting, because ngspice reads a relative one
    # against its working folder first.
    for name in ("bias", "conditions"):
        lines.append(f".include [file normalize [file join [xschem get current_dirname] "
                     f"{DESIGN}/{name}.spice]]")
    return "\n".join(lines)


def attribute(key, value) -> str:
    return f"{key}={quoted(str(value))}"


def place(sheet: Sheet, symbol, point, words, pins, rot=0, flip=0):
    """Place a symbol with its attribute words and give back where its pins landed."""
    sheet.lines.append(f"C {{{symbol}}} {point[0]} {point[1]} {rot} {flip} {{{' '.join(words)}}}")
    placed = {}
    for name, offset in pins.items():
        dx, dy = turned(offset, rot, flip)
        placed[name] = (round(point[0] + dx), round(point[1] + dy))
    return placed


def ground(sheet: Sheet, point, drop=20):
    below = step(point, dy=drop)
    sheet.wire(point, below)
    sheet.labels += 1
    sheet.lines.append(f"C {{devices/gnd.sym}} {below[0]} {below[1]} 0 0 {{name=l{sheet.labels} lab=0}}")


def tag(sheet: Sheet, point, net):
    """A net name on a pin that points up, on a short wire bent to the left."""
    bend = step(point, dy=-20)
    sheet.wire(point, bend, step(bend, dx=-30))
    sheet.label(step(bend, dx=-30), net)


def source(sheet: Sheet, kind, name, value, point, rot=0, extra=()):
    words = [attribute("name", name), attribute("value", value), *extra]
    return place(sheet, f"devices/{kind}.sym", point, words, TWO_PINS, rot)


def testbench_sheet(control: str) -> Sheet:
    """The block in the middle with its load on the right and the probe under it, the supply, bias
    and common mode on the left, and the deck's own lines below."""
    sheet = Sheet(kit_folder())
    sheet.text((-680, -190), "loop gain of the block as a unity-gain buffer at tt_27", 0.4)

    # block
    dut = place(sheet, SYMBOL, (0, 0), ["name=Xdut"], {name: pin[0] for name, pin in SYMBOL_PINS.items()})
    for pin in ("inp", "ibias"):
        end = step(dut[pin], dx=-40)
        sheet.wire(dut[pin], end)
        sheet.label(end, pin)
    tag(sheet, dut["vdd"], "vdd")
    ground(sheet, dut["vss"], 30)

    # output and load
    tap = step(dut["out"], dx=80)
    load = source(sheet, "capa", "Cload", "{cload_pf * 1e-12}", step(tap, dx=80, dy=30), extra=["m=1"])
    sheet.wire(dut["out"], tap, load["p"])
    sheet.label(load["p"], "out", rot=2)
    ground(sheet, load["m"])

    # Tian probe
    probe = source(sheet, "vsource", "Vprb", "DC 0 AC 1", (60, 180), rot=3)
    sheet.wire(probe["m"], (tap[0], probe["m"][1]), tap)
    inject = source(sheet, "isource", "Iprb", "DC 0 AC 0", (-60, 210), rot=2)
    bend = (dut["inn"][0] - 100, probe["p"][1])
    sheet.wire(probe["p"], inject["m"], bend, (bend[0], dut["inn"][1]), dut["inn"])
    sheet.label((bend[0], dut["inn"][1]), "inn")
    ground(sheet, inject["p"])
    sheet.text((-190, 280), "Tian probe in the feedback wire", 0.3)

    # supply
    supply = source(sheet, "vsource", "Vdd", "{vdd}", (-680, -20))
    tag(sheet, supply["p"], "vdd")
    ground(sheet, supply["m"])

    # bias current, from vdd into ibias or from ibias to ground by its sign
    into = source(sheet, "isource", "Ibias_in", "DC {max(ibias_ua, 0) * 1e-6}", (-540, -50))
    out_of = source(sheet, "isource", "Ibias_out", "DC {max(-ibias_ua, 0) * 1e-6}", (-540, 40))
    node = step(into["m"], dy=15)
    tag(sheet, into["p"], "vdd")
    sheet.wire(into["m"], node, out_of["p"])
    sheet.wire(node, step(node, dx=40))
    sheet.label(step(node, dx=40), "ibias", rot=2)
    ground(sheet, out_of["m"])

    # input common mode
    common = source(sheet, "vsource", "Vinp", "DC {vcm_v}", (-300, 10))
    tag(sheet, common["p"], "inp")
    ground(sheet, common["m"])

    # deck lines
    # The space before the parenthesis must stay. xschem reads "@value)" as one token, finds no
    # such attribute and leaves the block out of the deck without a word.
    place(sheet, "devices/code_shown.sym", (-680, 340),
          ["name=setup", "only_toplevel=true", 'format="tcleval(@value )"', attribute("value", setup_text())],
          {})
    place(sheet, "devices/code_shown.sym", (440, 340),
          ["name=measure", "only_toplevel=true", attribute("value", control)], {})

    return sheet


def testbench_text(bench_text: str) -> str:
    title = f"v {{xschem version=3.4.7 file_version=1.2\n* written by cutline views-loop-draw from {BENCH}\n}}"
    lines = [title, "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(lines + testbench_sheet(control_of(bench_text)).lines) + "\n"


# a block's copy, xschem's deck and the two runs

def copy_for(text: str, cell: str, designs) -> str:
    """The testbench with its block taken from designs/CELL/ by an absolute path."""
    folder = (Path(designs) / cell).resolve()
    if re.search(r'[\s\[\]{}$\\"@;]', str(folder)):
        # The path goes into Tcl and into an xschem attribute, where these characters mean more.
        raise ViewError(f"{folder}: the path holds a blank or a character that Tcl or xschem would read")
    for name in (f"{cell}.sym", f"{cell}.sch", "bias.spice", "conditions.spice"):
        if not (folder / name).is_file():
            raise ViewError(f"{folder / name}: no such file; `make views SPEC=specs/{cell}.yaml` draws the "
                            "views of an adopted block")
    if text.count(SYMBOL) != 1:
        raise ViewError(f"the testbench places {SYMBOL} {text.count(SYMBOL)} times, expected once")
    text = text.replace(SYMBOL, f"{folder}/{cell}.sym")
    if text.count(f"{DESIGN}/") != 2:
        raise ViewError(f"the testbench names {DESIGN}/ {text.count(f'{DESIGN}/')} times besides its "
                        "symbol, expected twice (bias.spice and conditions.spice)")
    return text.replace(f"{DESIGN}/", f"{folder}/")


def netlist_of(schematic, cell: str) -> Path:
    """xschem's deck of the testbench, beside it; it must hold the block's instance and subcircuit."""
    schematic = Path(schematic).resolve()
    deck = schematic.with_suffix(".spice")
    deck.unlink(missing_ok=True)
    # xschem's exit status says nothing here (10 on a good hierarchical netlist), so the deck is read.
    done = run_xschem(["-n", "-s", "-o", str(schematic.parent), str(schematic)], schematic.parent)
    if not deck.is_file():
        raise ViewError(f"xschem wrote no netlist of {schematic}: {done.stderr.strip()[-500:]}")
    lines = [line.strip() for line in deck.read_text().split("\n")]
    missing = [line for line in (f"Xdut inp inn out vdd 0 ibias {cell}", ".control", ".endc")
               if line not in lines]
    if not any(line.startswith(f".subckt {cell} ") for line in lines):
        missing.append(f".subckt {cell}")
    if sum(line.startswith((".lib ", ".include ")) for line in lines) != 5:
        missing.append("the three .lib lines and two .include lines of the setup block")
    if missing:
        raise ViewError(f"{deck}: no {'; no '.join(missing)}")
    return deck


def corner_of(spec):
    """The spec's tt_27, which must be the corner the testbench draws."""
    found = {corner.name: corner for corner in spec.judged}.get("tt_27")
    if found is None:
        raise ViewError("the spec has no corner tt_27")
    differing = [f"{key} {getattr(found, key)!r}" for key, value in CORNER.items()
                 if getattr(found, key) != value]
    if differing:
        raise ViewError(f"the spec's tt_27 has {', '.join(differing)}, and the testbench draws "
                        + ", ".join(f"{key} {value!r}" for key, value in CORNER.items()))
    return found


def run(spec, cell: str, testbench, designs, out, root) -> tuple[dict, dict, Path]:
    """The testbench's figures from xschem's deck and loop.sp's at tt_27, each run in its own folder."""
    corner = corner_of(spec)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    copy = out / "loop_tb.sch"
    copy.write_text(copy_for(Path(testbench).read_text(), cell, designs))
    deck = netlist_of(copy, cell)
    drawn = run_deck(deck, out / "testbench", want=WANT, may_fail=MAY_FAIL, timeout_s=120)

    files = DesignFiles.beside(Path(designs) / cell / f"{cell}.spice")
    bench = out / "bench" / "loop.sp"
    bench.parent.mkdir(parents=True, exist_ok=True)
    bench.write_text(corner_deck((Path(root) / BENCH).read_text(), files, cell, corner))
    simulated = run_deck(bench, bench.parent, want=WANT, may_fail=MAY_FAIL, timeout_s=120)
    return drawn, simulated, deck


# the comparison

def apart(name, drawn, simulated) -> tuple[float, float, bool, str]:
    """How far two printed values lie apart, in the figure's own measure, and its limit."""
    limit, relative, unit = TOLERANCES.get(name, PRINTED)
    if relative:
        gap = abs(drawn - simulated) / max(abs(simulated), 1e-30)
    else:
        gap = abs(drawn - simulated)
    return gap, limit, relative, unit


def shown(gap, relative, unit) -> str:
    return f"{gap * 100:.3g} %" if relative else f"{gap:.3g}{' ' + unit if unit else ''}"


def differences(drawn: dict, simulated: dict) -> list[str]:
    """Every figure the two runs do not share, or give further apart than its limit."""
    found = []
    for name in sorted(set(drawn) | set(simulated), key=order):
        if name not in drawn or name not in simulated:
            side, other = ("testbench", "loop bench") if name in simulated else ("loop bench", "testbench")
            value = simulated.get(name, drawn.get(name))
            found.append(f"{name}: failed or not printed by the {side}, {value:g} in the {other}")
            continue
        gap, limit, relative, unit = apart(name, drawn[name], simulated[name])
        if not gap <= limit:
            found.append(f"{name}: {drawn[name]:g} in the testbench, {simulated[name]:g} in the loop bench, "
                         f"{shown(gap, relative, unit)} apart (limit {shown(limit, relative, unit)})")
    return found


def order(name) -> tuple[int, str]:
    names = list(TOLERANCES)
    return (names.index(name) if name in names else len(names), name)


def table(drawn: dict, simulated: dict) -> list[str]:
    lines = [f"  {'figure':<12} {'testbench':>12} {'loop bench':>12} {'apart':>10} {'limit':>8}"]
    for name in sorted(set(drawn) | set(simulated) | set(MAY_FAIL), key=order):
        left = f"{drawn[name]:.7g}" if name in drawn else "failed"
        right = f"{simulated[name]:.7g}" if name in simulated else "failed"
        gap = "-"
        if name in drawn and name in simulated:
            size, _, relative, unit = apart(name, drawn[name], simulated[name])
            gap = shown(size, relative, unit)
        limit, relative, unit = TOLERANCES.get(name, PRINTED)
        lines.append(f"  {name:<12} {left:>12} {right:>12} {gap:>10} {shown(limit, relative, unit):>8}")
    return lines
