"""The macromodel compiled by OpenVAF and run beside the transistor level at tt_27."""
from __future__ import annotations

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cutline import kit
from cutline.benchcheck.slew_settle import run_slew
from cutline.conditions import DesignFiles, corner_deck, read_conditions
from cutline.ngspice import NgspiceError, read_figures, run_deck
from cutline.veriloga import model
from cutline.veriloga.figures import CORNER

BENCHES = Path("benches") / "two_stage"
LOOP = BENCHES / "loop.sp"
SUPPLY = BENCHES / "supply.sp"
OFFSET = BENCHES / "offset.sp"
SLEW = BENCHES / "slew.py"
INSTANCE = "nmodel"

# figure -> largest difference, relative or not, and its unit; a figure without a limit is shown only
TOLERANCES = {
    "dc_gain_db": (1.0, False, "dB"),
    "ugf_mhz": (0.10, True, ""),
    "pm_deg": (5.0, False, "deg"),
    "gm_db": (2.0, False, "dB"),
    "gm_bound": (0.0, False, ""),
    "sr_rise_vus": (0.10, True, ""),
    "sr_fall_vus": (0.10, True, ""),
    "supply_ua": (0.05, True, ""),
    "offset_mv": None,
}
LOOP_FIGURES = ("dc_gain_db", "ugf_mhz", "pm_deg", "gm_db", "gm_bound")
EDGE_FIGURES = ("sr_rise_vus", "sr_fall_vus", "sr_vus", "rise_window_ns", "fall_window_ns")
ANSI = re.compile(r"\x1b\[[0-9;]*m")


class CheckError(RuntimeError):
    """The check cannot run: no OpenVAF, a model that does not compile, a bench that fails."""


def corner_of(spec):
    found = {corner.name: corner for corner in spec.judged}.get(CORNER)
    if found is None:
        raise CheckError(f"the spec has no corner {CORNER}")
    return found


# the model in ngspice

def compile_model(va: Path, osdi: Path) -> Path:
    if shutil.which("openvaf") is None:
        raise CheckError("openvaf is not on PATH")
    osdi = Path(osdi)
    osdi.parent.mkdir(parents=True, exist_ok=True)
    osdi.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(va), "-o", str(osdi)], capture_output=True, text=True,
                          timeout=300, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not osdi.is_file():
        said = ANSI.sub("", done.stderr + done.stdout).strip()
        raise CheckError(f"openvaf could not compile {va}: {said[-600:]}")
    return osdi


def scaled(va_text: str, scale: dict) -> dict:
    """{name: value} of the parameters in scale, each its default times the factor."""
    defaults = model.declared(va_text)
    unknown = sorted(set(scale) - set(defaults))
    if unknown:
        raise ValueError(f"the model has no parameter {', '.join(unknown)} (it has {', '.join(defaults)})")
    return {name: defaults[name] * factor for name, factor in scale.items()}


def wrapper_text(cell: str, osdi: Path, values: dict | None = None) -> str:
    """A subcircuit with the sized netlist's ports around the compiled module."""
    given = "".join(f" {name}={value:.12g}" for name, value in (values or {}).items())
    return "\n".join([
        f"* {cell} as its Verilog-A macromodel, written by cutline va-check; ngspice loads {osdi} first",
        f".subckt {cell} {' '.join(model.PORTS)}",
        f"{INSTANCE} {' '.join(model.PORTS)} {cell}_va",
        f".model {cell}_va {cell}{given}",
        f".ends {cell}",
        ""])


def slew_bench(root: Path):
    """benches/two_stage/slew.py as a module, for its window and its constants."""
    path = Path(root) / SLEW
    if str(path.parent) not in sys.path:
        sys.path.insert(0, str(path.parent))
    found = importlib.util.spec_from_file_location("slew_bench", path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


# the runs

def bench_run(root: Path, bench: Path, files: DesignFiles, cell: str, corner, folder: Path, want, may_fail=(),
              osdi=()) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / bench.name
    deck.write_text(corner_deck((root / bench).read_text(), files, cell, corner))
    return run_deck(deck, folder, want=want, may_fail=may_fail, timeout_s=300, osdi=osdi)


def common_figures(root: Path, files: DesignFiles, cell: str, corner, folder: Path, osdi=()) -> dict:
    """Loop, supply current and offset, read alike from both views."""
    loop = bench_run(root, LOOP, files, cell, corner, folder / "loop", ("dc_gain_db", "gm_db", "gm_bound"),
                     ("ugf_mhz", "pm_deg"), osdi)
    supply = bench_run(root, SUPPLY, files, cell, corner, folder / "supply", ("idd_ua",), osdi=osdi)
    offset = bench_run(root, OFFSET, files, cell, corner, folder / "offset", ("vos_mv",), osdi=osdi)
    figures = {name: loop[name] for name in LOOP_FIGURES if name in loop}
    return figures | {"supply_ua": supply["idd_ua"], "offset_mv": offset["vos_mv"]}


def transistor_figures(root, spec, cell: str, designs, out) -> tuple[dict, dict]:
    """The figures of the sized netlist, and the slew bench's network for the model's edges."""
    root, out = Path(root), Path(out).resolve()
    corner = corner_of(spec)
    files = DesignFiles.beside(Path(designs) / cell / f"{cell}.spice")
    try:
        figures = common_figures(root, files, cell, corner, out)
        edges = run_slew(root, files, cell, corner, out / "slew")
    except (NgspiceError, kit.KitError, OSError) as error:
        raise CheckError(f"transistor level: {error}") from None
    figures |= {name: edges[name] for name in ("sr_rise_vus", "sr_fall_vus")}
    return figures, {name: edges[name] for name in ("cnet_pf", "cload_left_pf")}


def edge_deck(slew, corner, cell: str, files: DesignFiles, network: dict) -> str:
    """slew.py's inverting gain of -1 with the transistor level's network, saving the model's share."""
    hold = slew.HOLD_NS
    low, high = "{2 * vcm_v - slew_lo_v}", "{2 * vcm_v - slew_hi_v}"
    drive = (f"PWL(0 {{vcm_v}} 20n {{vcm_v}} 21n {low} {hold}n {low} {hold + 1}n {high} "
             f"{2 * hold}n {high} {2 * hold + 1}n {low})")
    share = f"@n.xdut.{INSTANCE}[{model.SHARE}]"
    return "\n".join([
        f"* edges of the {cell} macromodel: slew.py's inverting gain of -1 on the transistor level's network",
        *kit.lib_lines(corner.process, corner.res, corner.cap),
        f".temp {corner.temp_c:g}",
        f".param vdd={corner.vdd_v:g}",
        f".include {Path(files.netlist).resolve()}",
        f".include {Path(files.bias).resolve()}",
        f".include {Path(files.conditions).resolve()}",
        "",
        "vdd vdd 0 {vdd}",
        "ibias_in vdd ibias DC {max(ibias_ua, 0) * 1e-6}",
        "ibias_out ibias 0 DC {max(-ibias_ua, 0) * 1e-6}",
        "vinp inp 0 DC {vcm_v}",
        f"vdrive drive 0 {drive}",
        f"xdut inp inn out vdd 0 ibias {cell}",
        "",
        f"cin drive inn {network['cnet_pf']:g}p",
        f"cfb out inn {network['cnet_pf']:g}p",
        f"rfb out inn {slew.RFB_OHM:g}",
        f"cload out 0 {network['cload_left_pf']:g}p",
        "",
        f".save v(out) v(inn) {share}",
        ".control",
        f"tran 0.1n {3 * hold}n 0 0.5n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata slew.txt v(out) v(inn) {share}",
        "let cnet_pf = @cin[capacitance] * 1e12",
        "print cnet_pf",
        ".endc",
        ".end",
        ""])


def model_edges(root: Path, corner, cell: str, files: DesignFiles, network: dict, folder: Path, osdi) -> dict:
    """Both edges read by slew.py's own window, on the share of the model's input stage."""
    slew = slew_bench(root)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "edges.sp"
    deck.write_text(edge_deck(slew, corner, cell, files, network))
    run_deck(deck, folder, want=("cnet_pf",), timeout_s=300, osdi=osdi)
    try:
        times, out, _, share = slew.read_waves(folder / "slew.txt", 1)
    except slew.BenchError as error:
        raise NgspiceError(str(error)) from None
    levels = read_conditions(files.conditions)
    lines, reasons = slew.figures(times, out, share, levels["slew_lo_v"], levels["slew_hi_v"])
    (folder / "edges.out").write_text("\n".join(lines + [f"slew: {reason}" for reason in reasons]) + "\n")
    return read_figures("\n".join(lines), may_fail=EDGE_FIGURES, what="the model's edges")


def model_figures(root, spec, cell: str, osdi, designs, out, network: dict, values: dict | None = None) -> dict:
    """The figures of the compiled model in a wrapper, with values in place of its defaults."""
    root, out = Path(root), Path(out).resolve()
    corner = corner_of(spec)
    out.mkdir(parents=True, exist_ok=True)
    wrapper = out / f"{cell}.spice"
    wrapper.write_text(wrapper_text(cell, Path(osdi).resolve(), values))
    design = Path(designs) / cell
    files = DesignFiles(wrapper, design / "bias.spice", design / "conditions.spice")
    try:
        figures = common_figures(root, files, cell, corner, out, [osdi])
        edges = model_edges(root, corner, cell, files, network, out / "slew", [osdi])
    except (NgspiceError, kit.KitError, OSError) as error:
        raise CheckError(f"macromodel: {error}") from None
    return figures | {name: edges[name] for name in ("sr_rise_vus", "sr_fall_vus") if name in edges}


def run(root, spec, cell: str, va, designs, out, scale: dict | None = None) -> tuple[dict, dict, Path]:
    """Compile the model into OUT/CELL.osdi beside its wrapper OUT/CELL.spice, and run both views in
    OUT/CELL/; scale multiplies parameters of the model for that run alone."""
    out, va = Path(out).resolve(), Path(va)
    if not va.is_file():
        raise CheckError(f"{va}: no such file; `make veriloga SPEC=specs/{cell}.yaml` writes it")
    values = scaled(va.read_text(), scale or {})
    osdi = compile_model(va, out / f"{cell}.osdi")
    (out / f"{cell}.spice").write_text(wrapper_text(cell, osdi.resolve()))
    transistor, network = transistor_figures(root, spec, cell, designs, out / cell / "transistor")
    modelled = model_figures(root, spec, cell, osdi, designs, out / cell / "model", network, values)
    return transistor, modelled, osdi


# the comparison

def apart(name: str, modelled: float, transistor: float) -> float:
    limit = TOLERANCES[name]
    relative = limit is not None and limit[1]
    gap = modelled - transistor
    return abs(gap) / max(abs(transistor), 1e-30) if relative else abs(gap)


def shown(name: str, gap: float) -> str:
    limit = TOLERANCES[name]
    if limit is not None and limit[1]:
        return f"{gap * 100:.3g} %"
    unit = limit[2] if limit else name.rsplit("_", 1)[1].replace("mv", "mV")
    return f"{gap:.3g} {unit}".rstrip()


def differences(modelled: dict, transistor: dict) -> list[str]:
    """Every judged figure missing on one side or further apart than its limit."""
    found = []
    for name, limit in TOLERANCES.items():
        if limit is None:
            continue
        if name not in modelled or name not in transistor:
            side = "the model" if name not in modelled else "the transistor level"
            found.append(f"{name}: failed or not printed by {side}")
            continue
        gap = apart(name, modelled[name], transistor[name])
        if not gap <= limit[0]:
            found.append(f"{name}: {modelled[name]:g} in the model, {transistor[name]:g} in the transistor level, "
                         f"{shown(name, gap)} apart (limit {shown(name, limit[0])})")
    return found


def table(modelled: dict, transistor: dict) -> list[str]:
    lines = [f"  {'figure':<12} {'transistor':>12} {'model':>12} {'apart':>10} {'limit':>8}"]
    for name, limit in TOLERANCES.items():
        left = f"{transistor[name]:.7g}" if name in transistor else "failed"
        right = f"{modelled[name]:.7g}" if name in modelled else "failed"
        gap = shown(name, apart(name, modelled[name], transistor[name])) \
            if name in modelled and name in transistor else "-"
        lines.append(f"  {name:<12} {left:>12} {right:>12} {gap:>10} "
                     f"{shown(name, limit[0]) if limit else 'shown':>8}")
    return lines
