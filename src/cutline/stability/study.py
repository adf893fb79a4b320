"""The stability study: Routh from ngspice's operating point against .pz and a step."""
from __future__ import annotations

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from cutline.conditions import DesignFiles, corner_deck
from cutline.ngspice import NgspiceError, run_deck
from cutline.spec import Corner
from cutline.stability import check, pz, routh
from cutline.stability import smallsignal as ss

CELL = "two_stage"
CORNER = Corner("tt_27", "tt", 27.0, 1.2)
DEVICES = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm8")
STEP_V = 1e-3
# agreement between the linearised deck's ac and the transistor-level one
RESPONSE_TOLERANCE = 1e-2


@dataclass(frozen=True)
class Point:
    cc_pf: float
    cl_pf: float
    rz_kohm: float              # 0 is a short in place of the rppd

    @property
    def name(self) -> str:
        return f"cc{self.cc_pf:g}p_cl{self.cl_pf:g}p_rz{self.rz_kohm:g}k"


# the study's grid, placed from the pre-scan (doc/stability.md)
STUDY = {"cc_pf": (0.005, 0.02, 0.1, 0.3, 0.73, 1.5),
         "cl_pf": (0.5, 2.0, 10.0, 50.0),
         "rz_kohm": (0.0, 5.0, 20.0, 80.0)}
# wide and coarse, .pz only
PRESCAN = {"cc_pf": (0.002, 0.01, 0.05, 0.25, 1.0, 3.0),
           "cl_pf": (0.3, 3.0, 30.0, 100.0),
           "rz_kohm": (0.0, 2.0, 10.0, 50.0, 200.0)}
GRIDS = {"study": STUDY, "prescan": PRESCAN}
RUNS_PER_POINT = {"study": 4, "prescan": 3}


def grid(name: str) -> list[Point]:
    axes = GRIDS[name]
    return [Point(cc, cl, rz) for rz in axes["rz_kohm"] for cl in axes["cl_pf"] for cc in axes["cc_pf"]]


# netlist and benches of one point

_CC = re.compile(r"(?m)^(XCc\s+nz\s+out\s+cap_cmim)\s+w=\S+\s+l=\S+\s*$")
_RZ = re.compile(r"(?m)^XRz\s+n1\s+nz\s+(\w+)\s+rppd\s+w=(\S+?)u\s+l=\S+\s+b=0\s*$")
_LOAD = re.compile(r"(?m)^\.param\s+cload_pf\s*=.*$")
_RZ_PRINT = re.compile(r"(?m)^let rz_ohm = .*$")


def point_netlist(text: str, point: Point, passives) -> str:
    """The netlist with the point's Cc and Rz drawn from the kit's cmim and rppd."""
    side = round(passives.cmim_side_um(point.cc_pf * 1e-12, CORNER.cap, CORNER.temp_c) / 0.01) * 0.01
    text, count = _CC.subn(lambda m: f"{m[1]} w={side:.2f}u l={side:.2f}u", text)
    if count != 1:
        raise NgspiceError(f"{CELL}: no single XCc line to resize")
    match = _RZ.search(text)
    if not match:
        raise NgspiceError(f"{CELL}: no single XRz line to resize")
    if point.rz_kohm == 0:
        line = "Vrz n1 nz 0"
    else:
        width = float(match[2])
        length = passives.rppd_length_um(point.rz_kohm * 1e3, CORNER.res, CORNER.temp_c, width)
        line = f"XRz n1 nz {match[1]} rppd w={width:g}u l={round(length / 0.01) * 0.01:.2f}u b=0"
    return text[:match.start()] + line + text[match.end():]


def point_conditions(text: str, point: Point) -> str:
    """The design's conditions.spice with the point's load."""
    text, count = _LOAD.subn(f".param cload_pf={point.cl_pf:g}", text)
    if count != 1:
        raise NgspiceError("conditions.spice has no single '.param cload_pf' line")
    return text


def point_bench(text: str, files: DesignFiles, point: Point) -> str:
    text = corner_deck(text, files, CELL, CORNER)
    if point.rz_kohm == 0:
        text = _RZ_PRINT.sub("let rz_ohm = 0", text)
    return text


# small-signal values from the printed operating point

def op_values(figures: dict[str, float], cload: float) -> dict[str, float]:
    """The parameters of the Routh model from the values pz.sp printed."""
    def cap(device, *parts):
        return sum(figures[f"{device.lower()}_{part}"] for part in parts)

    return check.two_stage_nodes(cap, lambda d: figures[f"{d.lower()}_gm"],
                                 lambda d: figures[f"{d.lower()}_gds"], cload,
                                 figures["cc_f"], figures["rz_ohm"])


def routh_verdict(values: dict[str, float]) -> routh.Verdict:
    return check.judged("tt_27", values, ss.two_stage_coefficients, lambda v: v["gm1"] / v["Cc"], None)


def step_verdict(early_pp: float, late_pp: float, step: float = STEP_V) -> routh.Verdict:
    """Growing, decaying or neither, from the output's swing early and late after the step."""
    figure = f"swing {early_pp * 1e3:.3g} mV early, {late_pp * 1e3:.3g} mV late"
    if not (math.isfinite(early_pp) and math.isfinite(late_pp)) or early_pp < 0 or late_pp < 0:
        return routh.Verdict("undecided", f"unreadable swing ({early_pp}, {late_pp})")
    # A swing of ten steps cannot come from a stable, linear buffer.
    if late_pp > 10 * step or late_pp > 1.1 * early_pp:
        return routh.Verdict("unstable", figure)
    if late_pp < 0.5 * early_pp:
        return routh.Verdict("stable", figure)
    return routh.Verdict("undecided", figure)


# one point

def linear_devices(netlist: str) -> dict[str, tuple[str, ...]]:
    """Drain, gate, source and bulk of each device as the linearised deck sees them."""
    ac_ground = {"vss": "0", "vdd": "0", "inn": "out"}
    found = {}
    for line in netlist.split("\n"):
        fields = line.split()
        if len(fields) >= 6 and fields[0].lower() in DEVICES and fields[5].startswith("sg13_lv_"):
            found[fields[0].lower()] = tuple(ac_ground.get(n, n) for n in fields[1:5])
    if sorted(found) != sorted(DEVICES):
        raise NgspiceError(f"the netlist holds {', '.join(sorted(found))}, expected {', '.join(DEVICES)}")
    return found


def linear_passives(netlist: str, cc_f: float) -> list[str]:
    """The kit's rppd as drawn, and Cc as the capacitance ngspice printed for the cmim.

    The cmim model puts 55 mOhm in series with its capacitor. That resistor adds a pole near
    2e13 rad/s, which often stops ngspice's pole search short, and nothing below 1e10.
    """
    lines = []
    for line in netlist.split("\n"):
        fields = line.split()
        if fields and fields[0] in ("XRz", "Vrz"):
            lines.append(" ".join("0" if f == "vss" else f for f in fields))
        elif fields and fields[0] == "XCc":
            lines.append(f"Cc {fields[1]} {fields[2]} {cc_f:.10g}")
    if len(lines) != 2:
        raise NgspiceError(f"the netlist holds {len(lines)} of the Rz and Cc lines, expected 2")
    return lines


def run_point(point: Point, benches: Path, base: DesignFiles, out: Path,
              passives, transient: bool = True) -> dict:
    folder = out / point.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = point_netlist(base.netlist.read_text(), point, passives)
    netlist = folder / f"{CELL}.spice"
    netlist.write_text(netlist_text)
    conditions = folder / "conditions.spice"
    conditions.write_text(point_conditions(base.conditions.read_text(), point))
    files = DesignFiles(netlist, base.bias, conditions)
    row = {"point": asdict(point), "name": point.name}

    def run(bench, want=(), may_fail=()):
        run_folder = folder / bench
        run_folder.mkdir(exist_ok=True)
        deck = run_folder / f"{bench}.sp"
        deck.write_text(point_bench((benches / f"{bench}.sp").read_text(), files, point))
        figures = run_deck(deck, run_folder, want=want, may_fail=may_fail, timeout_s=600)
        return figures, (run_folder / "run.log").read_text(errors="replace")

    # transistor level: operating point, ac and (partial) pz
    try:
        figures, log = run("pz", want=("cc_f", "rz_ohm", "ac_re_0"))
    except NgspiceError as error:
        return row | {"error": f"pz.sp: {error}", "verdict": "undecided"}
    values = op_values(figures, point.cl_pf * 1e-12)
    row["values"] = values
    found = routh_verdict(values)
    row["routh"] = {"state": found.state, "reason": found.reason}
    try:
        transistor = pz.read_poles(log, "pz.sp")
        row["pz_transistor"] = {"count": transistor.count, "partial": transistor.partial,
                                "right_half": sum(p.real > 0 for p in transistor.poles)}
    except pz.PoleError as error:
        row["pz_transistor"] = {"error": str(error)}

    # loop gain for the dominant-pole limit
    try:
        loop, _ = run("loop", want=("dc_gain_db",), may_fail=("ugf_mhz", "pm_deg", "gm_db"))
        row["loop"] = {k: loop.get(k, math.nan) for k in ("dc_gain_db", "ugf_mhz", "pm_deg")}
    except NgspiceError as error:
        row["loop"] = {"error": str(error), "ugf_mhz": math.nan}

    # linearised deck: complete pole list
    lin_folder = folder / "linear"
    lin_folder.mkdir(exist_ok=True)
    deck = lin_folder / "linear.sp"
    deck.write_text(pz.linear_deck(f"linear: {point.name}, written by cutline stability --study",
                                   linear_devices(netlist_text), figures, linear_passives(netlist_text, figures["cc_f"]),
                                   point.cl_pf * 1e-12, CORNER))
    try:
        lin_figures = run_deck(deck, lin_folder, want=("ac_re_0",), timeout_s=600)
        poles = pz.read_poles((lin_folder / "run.log").read_text(errors="replace"), "linear.sp")
        mismatch = pz.response_mismatch(figures, lin_figures)
        pole_verdict = pz.verdict(poles, row["loop"]["ugf_mhz"] * 1e6)
        if mismatch > RESPONSE_TOLERANCE:
            pole_verdict = routh.Verdict("undecided", f"linear ac off by {mismatch:.2g}")
        row["pz"] = {"state": pole_verdict.state, "reason": pole_verdict.reason,
                     "count": poles.count, "mismatch": mismatch,
                     "poles": [[p.real, p.imag] for p in poles.poles]}
    except (NgspiceError, pz.PoleError) as error:
        log = lin_folder / "run.log"
        gave_up = log.is_file() and "iteration limit" in log.read_text(errors="replace")
        reason = "ngspice's pole search gave up before a list" if gave_up else str(error)
        row["pz"] = {"state": "undecided", "reason": reason}

    # transient
    if not transient:
        row["step"] = {"state": row["pz"]["state"], "reason": "not run (pre-scan)"}
        row["verdict"] = row["pz"]["state"]
        row["agreement"] = agreement(row["routh"]["state"], row["verdict"])
        return row
    try:
        step, _ = run("step", want=("early_pp", "late_pp"))
        moved = step_verdict(step["early_pp"], step["late_pp"])
        row["step"] = {"state": moved.state, "reason": moved.reason}
    except NgspiceError as error:
        row["step"] = {"state": "undecided", "reason": str(error)}

    row["verdict"] = combined(row["pz"]["state"], row["step"]["state"])
    row["agreement"] = agreement(row["routh"]["state"], row["verdict"])
    return row


def combined(pole_state: str, step_state: str) -> str:
    """The .pz verdict as the study counts it: a contradicting transient makes it undecided."""
    if pole_state == "undecided" or step_state == "undecided" or pole_state != step_state:
        return "undecided"
    return pole_state


def agreement(routh_state: str, verdict: str) -> str:
    if routh_state == "undecided" or verdict == "undecided":
        return "undecided"
    return "agree" if routh_state == verdict else "disagree"


def run_study(points: list[Point], benches: Path, base: DesignFiles, out: Path,
              passives, jobs: int = 2, progress=None, transient: bool = True) -> list[dict]:
    out.mkdir(parents=True, exist_ok=True)

    def one(point):
        try:
            return run_point(point, benches, base, out, passives, transient)
        except NgspiceError as error:
            return {"point": asdict(point), "name": point.name, "error": str(error),
                    "verdict": "undecided", "agreement": "undecided"}

    rows = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for k, row in enumerate(pool.map(one, points), 1):
            rows.append(row)
            if progress:
                progress(k, len(points), row)
    (out / "study.json").write_text(json.dumps(rows, indent=1))
    return rows


# report

def counts(rows: list[dict]) -> dict[str, int]:
    found = {"points": len(rows)}
    for key in ("stable", "unstable", "undecided"):
        found[f"pz_{key}"] = sum(r.get("pz", {}).get("state") == key for r in rows)
        found[f"verdict_{key}"] = sum(r["verdict"] == key for r in rows)
        found[f"routh_{key}"] = sum(r.get("routh", {}).get("state") == key for r in rows)
    for key in ("agree", "disagree", "undecided"):
        found[key] = sum(r["agreement"] == key for r in rows)
    return found


def _least_damped(row) -> str:
    poles = [complex(*p) for p in row.get("pz", {}).get("poles", [])]
    ugf = row.get("loop", {}).get("ugf_mhz", math.nan) * 1e6
    dominant = [p for p in poles if abs(p) < pz.DOMINANT_UGF * 2 * math.pi * ugf]
    if not dominant:
        return "-"
    p = max(dominant, key=lambda p: p.real / abs(p))
    return f"{p.real:.3g} {'+-' if p.imag else ''}{abs(p.imag):.3g}j" if p.imag else f"{p.real:.3g}"


def table(rows: list[dict]) -> str:
    """Markdown, a row a point."""
    head = ("| Cc (pF) | CL (pF) | Rz (kOhm) | Routh | .pz | least damped pole (rad/s) | poles "
            "| transistor .pz | step | PM (deg) | study | agreement |")
    lines = [head, "|" + "---|" * 12]
    for r in rows:
        p = r["point"]
        if "error" in r and "pz" not in r:
            lines.append(f"| {p['cc_pf']:g} | {p['cl_pf']:g} | {p['rz_kohm']:g} | - | - | - | - | - | - "
                         f"| - | undecided ({r['error']}) | undecided |")
            continue
        transistor = r.get("pz_transistor", {})
        listed = ("error" if "error" in transistor else
                  f"{transistor['count']}{' partial' if transistor['partial'] else ''}"
                  f"{', ' + str(transistor['right_half']) + ' RHP' if transistor['right_half'] else ''}")
        pm = r.get("loop", {}).get("pm_deg", math.nan)
        state = r["pz"]["state"]
        pole_cell = state if state != "undecided" else f"undecided ({r['pz']['reason']})"
        lines.append(
            f"| {p['cc_pf']:g} | {p['cl_pf']:g} | {p['rz_kohm']:g} | {r['routh']['state']} | {pole_cell} "
            f"| {_least_damped(r)} | {r['pz'].get('count', '-')} | {listed} | {r['step']['state']} "
            f"| {pm:.1f} | {r['verdict']} | {r['agreement']} |")
    return "\n".join(lines) + "\n"


def pending_rows(rows: list[dict]) -> list[str]:
    """One signoff/pending row for each point that disagrees or is undecided."""
    out = []
    for r in rows:
        if r["agreement"] == "agree":
            continue
        if "pz" in r:
            why = (f"{r['agreement']}: Routh {r['routh']['state']}, .pz {r['pz']['state']}"
                   f" ({r['pz']['reason']}), step {r['step']['state']} ({r['step']['reason']})")
        else:
            why = f"undecided: {r.get('error', 'no run')}"
        out.append(f"stability:pz_agreement:{r['name']}  {why}")
    return out


def check_pending(rows: list[dict], pending_text: str) -> list[str]:
    """Problems between the study's points and the rows signoff/pending keeps for them."""
    listed = {}
    for line in pending_text.split("\n"):
        fields = line.split(None, 1)
        if fields and fields[0].startswith("stability:pz_agreement:"):
            listed[fields[0].split(":", 2)[2]] = line
    problems = []
    for r in rows:
        if r["agreement"] != "agree" and r["name"] not in listed:
            problems.append(f"{r['name']} is {r['agreement']} and has no stability:pz_agreement row")
        if r["agreement"] == "agree" and r["name"] in listed:
            problems.append(f"{r['name']} agrees, but signoff/pending still lists it")
    return problems


def picture(rows: list[dict], path: Path) -> None:
    """Cc against CL, a panel a Rz, with the Routh boundary from the first point's values."""
    import matplotlib
    matplotlib.use("Agg")
    import numpy as np
    from matplotlib import pyplot

    panels = sorted({r["point"]["rz_kohm"] for r in rows})
    figure, axes = pyplot.subplots(1, len(panels), figsize=(4 * len(panels), 4), sharey=True,
                                   squeeze=False)
    base = next((r for r in rows if "values" in r), None)
    marks = {"stable": ("o", "tab:green"), "unstable": ("x", "tab:red"), "undecided": ("s", "tab:gray")}
    for axis, rz in zip(axes[0], panels):
        if base is not None:
            cc = np.logspace(np.log10(0.003), np.log10(2.0), 60)
            cl = np.logspace(np.log10(0.3), np.log10(80.0), 60)
            grid_state = np.zeros((cl.size, cc.size))
            own = base["values"]["C2"] - base["point"]["cl_pf"] * 1e-12
            for i, load in enumerate(cl):
                for j, comp in enumerate(cc):
                    values = dict(base["values"], Cc=comp * 1e-12, C2=own + load * 1e-12, Rz=rz * 1e3)
                    grid_state[i, j] = {"stable": 0, "unstable": 1}.get(routh_verdict(values).state, 0.5)
            axis.contourf(cc, cl, grid_state, levels=[-0.5, 0.25, 0.75, 1.5],
                          colors=["#e8f5e9", "#eeeeee", "#ffebee"])
            axis.contour(cc, cl, grid_state, levels=[0.5], colors="k", linewidths=1)
        for r in rows:
            p = r["point"]
            if p["rz_kohm"] != rz:
                continue
            marker, colour = marks[r["verdict"]]
            axis.scatter(p["cc_pf"], p["cl_pf"], marker=marker, c=colour, s=50)
            if r["agreement"] == "disagree":
                axis.scatter(p["cc_pf"], p["cl_pf"], marker="o", facecolors="none", edgecolors="k", s=160)
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xlabel("Cc (pF)")
        axis.set_title(f"Rz = {rz:g} kOhm" if rz else "Rz shorted")
    axes[0][0].set_ylabel("CL (pF)")
    figure.suptitle("two_stage at tt_27: study verdict (o stable, x unstable, square undecided, "
                    "ringed: Routh disagrees), Routh boundary (line, red side unstable)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
