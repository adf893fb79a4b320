"""The two_stage model beside ngspice's operating point, element by element, at one corner."""
from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import numpy as np

from cutline.conditions import DesignFiles, corner_deck, read_conditions
from cutline.models import two_stage as ts
from cutline.models.common import FREQ, Conditions, ModelError, Op, loop_figures, poles_zeros
from cutline.ngspice import NgspiceError, run_deck
from cutline.stability import check, pz, routh, study
from cutline.stability import smallsignal as ss

DEVICES = ("XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XM7", "XM8")
# what the model takes from each device at a corner, in ngspice's names
GROUPS = {
    "conductances": ("gm", "gmb", "gds"),
    "intrinsic charge": ("cgg", "cgs", "cgd", "cgb", "cdd", "cdg", "cds", "cdb", "cbg", "cbd",
                         "cbs"),
    "overlaps": ("cgsol", "cgdol"),
    "junctions": ("cjd", "cjs"),
}
ELEMENTS = tuple(q for group in GROUPS.values() for q in group)
# the table's fields behind each intrinsic element; cgb and cdb follow from the rest
STORED = ("cgg", "cgs", "cgd", "cdd", "cdg", "cds", "cbg", "cbd", "cbs")
LOOP = ("dc_gain_db", "ugf_mhz", "pm_deg", "gm_db")
ROUTH_NODES = ("gm1", "gm3", "gm6", "g1", "g2", "C1", "C2", "C3", "Cgd6", "Cdg6", "Cdg1", "Cc", "Rz")


def model_value(op: Op, element: str) -> float:
    if element == "gm":
        return op.gm
    if element == "gds":
        return op.gds
    if element == "gmb":
        return op.point.gmb_gm * op.gm
    return op.cap(element)


def measured(figures: dict, device: str) -> dict[str, float]:
    """A device's values as pz.sp printed them."""
    try:
        return {q: figures[f"{device.lower()}_{q}"] for q in ELEMENTS}
    except KeyError as error:
        raise NgspiceError(f"pz.sp printed no {error.args[0]}") from None


def swapped(op: Op, values: dict[str, float], groups) -> Op:
    """The model's device with the named groups taken from ngspice's values."""
    i = op.id
    fields, geometry = {}, dict(op.geometry)
    for group in groups:
        if group == "conductances":
            fields |= {"gm_id": values["gm"] / i, "gm_gds": values["gm"] / values["gds"],
                       "gmb_gm": values["gmb"] / values["gm"]}
        elif group == "intrinsic charge":
            fields |= {f"{q}_id": values[q] / i for q in STORED}
        else:
            for q in GROUPS[group]:
                fields[f"{q}_id"] = values[q] / i
                geometry[q] = 1.0
    return Op(op.device, i, op.vds, op.vsb, dataclasses.replace(op.point, **fields), geometry)


def loop_of(sizing, ops, rz, cc, cload) -> dict[str, float]:
    try:
        return loop_figures(FREQ, ts.loop_gain(sizing, ops, rz, cc, cload, FREQ))
    except ModelError as error:
        return {"error": str(error)}


def dominant(roots, ugf_mhz: float) -> list[complex]:
    """Roots below 10 x 2 pi x UGF, as the study counts poles."""
    limit = pz.DOMINANT_UGF * 2 * math.pi * ugf_mhz * 1e6
    return sorted((complex(r) for r in roots if abs(r) < limit), key=abs)


def routh_roots(values: dict[str, float]) -> list[complex]:
    a = ss.two_stage_coefficients(values)
    return [complex(r) for r in np.roots(a)]


def compare(sizing, spec, tables, passives, mismatch, corner, files: DesignFiles, root: Path,
            out: Path) -> dict:
    """The model and ngspice at one corner: devices, passives, node lumps, loop, poles and zeros."""
    cond = Conditions.from_spec(spec).at(corner)
    result = ts.evaluate(sizing, tables, passives, mismatch, corner, cond)
    if not result.ops:
        raise ModelError(f"{corner.name}: the model has no operating point "
                         f"({'; '.join(result.violations)})")
    cload = read_conditions(files.conditions)["cload_pf"] * 1e-12
    benches = root / "benches" / "two_stage"
    cell = study.subckt_name(files.netlist.read_text())

    def run(bench, **kwargs):
        folder = out / corner.name / bench
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{bench}.sp"
        deck.write_text(corner_deck((benches / f"{bench}.sp").read_text(), files, cell, corner))
        return run_deck(deck, folder, timeout_s=600, **kwargs), folder

    printed, _ = run("pz", want=("cc_f", "rz_ohm"))
    bench, _ = run("loop", want=("dc_gain_db", "ugf_mhz", "pm_deg"), may_fail=("gm_db",))
    values = {d: measured(printed, d) for d in DEVICES}
    devices = {d: {q: (model_value(result.ops[d], q), values[d][q]) for q in ELEMENTS}
               for d in DEVICES}
    rz, cc = result.figures["rz_kohm"] * 1e3, result.figures["cc_pf"] * 1e-12

    # the loop with each group of elements, then all, taken from ngspice
    loops = {"loop bench": {k: bench.get(k, math.nan) for k in LOOP},
             "model": loop_of(sizing, result.ops, rz, cc, cload)}
    for group in GROUPS:
        ops = {d: swapped(op, values[d], (group,)) for d, op in result.ops.items() if d in values}
        loops[f"model, {group} from ngspice"] = loop_of(sizing, ops, rz, cc, cload)
    every = {d: swapped(op, values[d], tuple(GROUPS)) for d, op in result.ops.items() if d in values}
    loops["model, every device element from ngspice"] = loop_of(sizing, every, rz, cc, cload)
    loops["model, every element and Cc, Rz from ngspice"] = loop_of(
        sizing, every, printed["rz_ohm"], printed["cc_f"], cload)

    # closed-loop poles and zeros: the model, the model on ngspice's values, .pz of the
    # linearised deck
    ugf = bench["ugf_mhz"]
    roots = {}
    for label, ops, r, c in (("model", result.ops, rz, cc),
                             ("model on ngspice's values", every, printed["rz_ohm"], printed["cc_f"])):
        poles, zeros = poles_zeros(*ts.closed_loop(sizing, ops, r, c, cload))
        roots[label] = {"poles": dominant(poles, ugf), "zeros": dominant(zeros, ugf)}
    netlist = files.netlist.read_text()
    folder = out / corner.name / "linear"
    folder.mkdir(parents=True, exist_ok=True)
    deck = pz.zeros_deck(pz.linear_deck(f"linear: {cell} at {corner.name}, written by cutline elements",
                                        study.linear_devices(netlist), printed,
                                        study.linear_passives(netlist, printed["cc_f"]), cload, corner))
    (folder / "linear.sp").write_text(deck)
    try:
        run_deck(folder / "linear.sp", folder, want=("ac_re_0",), timeout_s=600)
        log = (folder / "run.log").read_text(errors="replace")
        found = pz.read_poles(log, "linear.sp")
        if found.partial:
            raise pz.PoleError(f"linear.sp: partial list ({'; '.join(found.notes)})")
        roots[".pz, linearised deck"] = {"poles": dominant(found.poles, ugf),
                                        "zeros": dominant(pz.read_zeros(log, "linear.sp"), ugf)}
    except (NgspiceError, pz.PoleError) as error:
        roots[".pz, linearised deck"] = {"error": str(error)}

    # the Routh model's node lumps and its roots
    lumps = {"model": check.two_stage_values(result, cload), "ngspice": study.op_values(printed, cload)}
    routh_found = {"model": dominant(routh_roots(lumps["model"]), ugf),
                   "ngspice's values": dominant(routh_roots(lumps["ngspice"]), ugf)}
    verdicts = {label: routh.band(ss.two_stage_coefficients(v), v["gm1"] / v["Cc"]).state
                for label, v in lumps.items()}
    return {"corner": corner.name, "devices": devices,
            "passives": {"Rz (Ohm)": (rz, printed["rz_ohm"]), "Cc (F)": (cc, printed["cc_f"])},
            "loops": loops, "roots": roots, "lumps": lumps, "routh_roots": routh_found,
            "routh_verdicts": verdicts}


# report

def ratio(model: float, sim: float) -> str:
    if sim == 0 or not math.isfinite(model / sim):
        return "-"
    return f"{model / sim:.3f}"


def root_text(roots) -> str:
    return ", ".join(f"{r.real:.3g}{r.imag:+.3g}j" if abs(r.imag) > 1e-9 * abs(r) else f"{r.real:.3g}"
                     for r in roots) or "none"


def report(found: dict) -> str:
    corner = found["corner"]
    lines = [f"## {corner}", "", "Model over ngspice, each element of each device:", "",
             "| element | " + " | ".join(DEVICES) + " |", "|---" * (len(DEVICES) + 1) + "|"]
    for q in ELEMENTS:
        cells = [ratio(*found["devices"][d][q]) for d in DEVICES]
        lines.append(f"| {q} | " + " | ".join(cells) + " |")
    lines += ["", "| passive | model | ngspice | ratio |", "|---|---|---|---|"]
    for name, (model, sim) in found["passives"].items():
        lines.append(f"| {name} | {model:.4g} | {sim:.4g} | {ratio(model, sim)} |")
    lines += ["", "| loop | DC gain (dB) | UGF (MHz) | PM (deg) | GM (dB) |", "|---|---|---|---|---|"]
    for label, figures in found["loops"].items():
        if "error" in figures:
            lines.append(f"| {label} | {figures['error']} | | | |")
            continue
        lines.append(f"| {label} | " + " | ".join(f"{figures.get(k, math.nan):.2f}" for k in LOOP) + " |")
    lines += ["", "Closed-loop poles and zeros below 10 x 2 pi x UGF (rad/s):", "",
              "| source | poles | zeros |", "|---|---|---|"]
    for label, entry in found["roots"].items():
        if "error" in entry:
            lines.append(f"| {label} | {entry['error']} | |")
        else:
            lines.append(f"| {label} | {root_text(entry['poles'])} | {root_text(entry['zeros'])} |")
    lines += ["", "The Routh model's node lumps, model / ngspice:", "",
              "| " + " | ".join(ROUTH_NODES) + " |", "|---" * len(ROUTH_NODES) + "|"]
    lumps = found["lumps"]
    lines.append("| " + " | ".join(ratio(lumps["model"][k], lumps["ngspice"][k]) for k in ROUTH_NODES) + " |")
    for label, roots in found["routh_roots"].items():
        state = found["routh_verdicts"].get("model" if label == "model" else "ngspice", "-")
        lines.append(f"\nRouth model on the {label}: {state}, roots {root_text(roots)}")
    return "\n".join(lines) + "\n"
