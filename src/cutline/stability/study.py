"""The stability study: Routh from ngspice's operating point against .pz and a step."""
from __future__ import annotations

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from cutline.conditions import DesignFiles, corner_deck
from cutline.models.common import ModelError
from cutline.ngspice import NgspiceError, run_deck
from cutline.spec import Corner
from cutline.stability import check, nodal, pz, routh
from cutline.stability import smallsignal as ss

CELL = "two_stage"
# where Cc and Rz are drawn, as the layout draws them; a point is simulated at its own corner
DRAW = Corner("tt_27", "tt", 27.0, 1.2)
DEVICES = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm8")
STEP_V = 1e-3
# agreement between the linearised deck's ac and the transistor-level one
RESPONSE_TOLERANCE = 1e-2


@dataclass(frozen=True)
class Point:
    cc_pf: float
    cl_pf: float
    rz_kohm: float              # 0 is a short in place of the rppd
    corner: Corner = DRAW       # where the point is simulated

    @property
    def name(self) -> str:
        return f"cc{self.cc_pf:g}p_cl{self.cl_pf:g}p_rz{self.rz_kohm:g}k_{self.corner.name}"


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
AXES = ("cc_pf", "cl_pf", "rz_kohm")


def grid(name, corner: Corner = DRAW) -> list[Point]:
    """The points of a named grid (study, prescan) or of axes read from a grid file."""
    axes = GRIDS[name] if isinstance(name, str) else name
    return [Point(cc, cl, rz, corner)
            for rz in axes["rz_kohm"] for cl in axes["cl_pf"] for cc in axes["cc_pf"]]


class GridError(ValueError):
    """A grid file that cannot be read."""


def read_grid(path) -> dict[str, tuple[float, ...]]:
    """A grid file: a line an axis, its name (cc_pf, cl_pf, rz_kohm) then its values; '#' starts
    a comment. Cc and CL must be positive and Rz at least 0. Any other line fails with its number."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise GridError(f"{path}: {error.strerror}") from None
    axes = {}
    for number, line in enumerate(text.split("\n"), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        name, values = fields[0], fields[1:]
        if name not in AXES:
            raise GridError(f"{where}: '{name}' is not an axis ({', '.join(AXES)})")
        if name in axes:
            raise GridError(f"{where}: {name} given twice")
        if not values:
            raise GridError(f"{where}: {name} has no value")
        try:
            numbers = tuple(float(v) for v in values)
        except ValueError:
            raise GridError(f"{where}: {name}: '{' '.join(values)}' holds a word that is not a number") from None
        least = 0.0 if name == "rz_kohm" else math.ulp(0)
        if any(not math.isfinite(v) or v < least for v in numbers):
            raise GridError(f"{where}: {name} must be {'at least 0' if least == 0 else 'positive'} "
                            "and finite")
        if len(set(numbers)) != len(numbers):
            raise GridError(f"{where}: {name} repeats a value")
        axes[name] = numbers
    if missing := [a for a in AXES if a not in axes]:
        raise GridError(f"{path}: no line for {', '.join(missing)}")
    return axes


# netlist and benches of one point

_CC = re.compile(r"(?m)^(XCc\s+nz\s+out\s+cap_cmim)\s+w=\S+\s+l=\S+\s*$")
_RZ = re.compile(r"(?m)^XRz\s+n1\s+nz\s+(\w+)\s+rppd\s+w=(\S+?)u\s+l=\S+\s+b=0\s*$")
_LOAD = re.compile(r"(?m)^\.param\s+cload_pf\s*=.*$")
_RZ_PRINT = re.compile(r"(?m)^let rz_ohm = .*$")


def point_netlist(text: str, point: Point, passives) -> str:
    """The netlist with the point's Cc and Rz drawn from the kit's cmim and rppd."""
    side = round(passives.cmim_side_um(point.cc_pf * 1e-12, DRAW.cap, DRAW.temp_c) / 0.01) * 0.01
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
        length = passives.rppd_length_um(point.rz_kohm * 1e3, DRAW.res, DRAW.temp_c, width)
        line = f"XRz n1 nz {match[1]} rppd w={width:g}u l={round(length / 0.01) * 0.01:.2f}u b=0"
    return text[:match.start()] + line + text[match.end():]


def point_conditions(text: str, point: Point) -> str:
    """The design's conditions.spice with the point's load."""
    text, count = _LOAD.subn(f".param cload_pf={point.cl_pf:g}", text)
    if count != 1:
        raise NgspiceError("conditions.spice has no single '.param cload_pf' line")
    return text


def point_bench(text: str, files: DesignFiles, point: Point, cell: str = CELL) -> str:
    text = corner_deck(text, files, cell, point.corner)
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


def routh_verdict(values: dict[str, float], corner: str = DRAW.name, plain: bool = False) -> routh.Verdict:
    """The verdict band on the study's values (plain: the sign test)."""
    return check.judged(corner, values, ss.two_stage_coefficients, lambda v: v["gm1"] / v["Cc"],
                        plain=plain)


def model_damping(values: dict[str, float]) -> float:
    """Greatest Re(p)/|p| over the roots of the Routh model (its least damped root)."""
    a = ss.two_stage_coefficients(values)
    return max(routh.damping_ratios(routh.scaled(a, values["gm1"] / values["Cc"])))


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


_SUBCKT = re.compile(r"(?im)^\.subckt\s+(\w+)\s")
# what a failed run, an unreadable figure or a broken list raises
RUN_ERRORS = (NgspiceError, pz.PoleError, KeyError, ValueError, OSError)


def subckt_name(text: str) -> str:
    names = _SUBCKT.findall(text)
    if len(names) != 1:
        raise NgspiceError(f"the netlist holds {len(names)} subcircuits, expected one")
    return names[0]


def run_point(point: Point, benches: Path, base: DesignFiles, out: Path,
              passives, transient: bool = True, redraw: bool = True) -> dict:
    """The point's row. A failed or unreadable run leaves the point undecided with its reason.

    redraw False keeps the netlist's own Cc and Rz (the point's values then only name it)."""
    row = {"point": asdict(point), "name": point.name}
    try:
        return _run_point(row, point, benches, base, out, passives, transient, redraw)
    except RUN_ERRORS as error:
        return failed(row, error)


def failed(row: dict, error: Exception) -> dict:
    """The row of a point whose run failed: undecided, with the reason."""
    reason = str(error) if isinstance(error, (NgspiceError, pz.PoleError)) else \
        f"{type(error).__name__}: {error}"
    return row | {"error": reason, "verdict": "undecided", "agreement": "undecided"}


def _run_point(row, point, benches, base, out, passives, transient, redraw=True) -> dict:
    folder = out / point.name
    folder.mkdir(parents=True, exist_ok=True)
    source = base.netlist.read_text()
    cell = subckt_name(source)
    netlist_text = point_netlist(source, point, passives) if redraw else source
    netlist = folder / f"{cell}.spice"
    netlist.write_text(netlist_text)
    conditions = folder / "conditions.spice"
    conditions.write_text(point_conditions(base.conditions.read_text(), point))
    files = DesignFiles(netlist, base.bias, conditions)
    row["runs"] = 0

    def run(bench, want=(), may_fail=()):
        run_folder = folder / bench
        run_folder.mkdir(exist_ok=True)
        deck = run_folder / f"{bench}.sp"
        deck.write_text(point_bench((benches / f"{bench}.sp").read_text(), files, point, cell))
        row["runs"] += 1
        figures = run_deck(deck, run_folder, want=want, may_fail=may_fail, timeout_s=600)
        return figures, (run_folder / "run.log").read_text(errors="replace")

    # transistor level: operating point, ac and (partial) pz
    figures, log = run("pz", want=("cc_f", "rz_ohm", "ac_re_0"))
    values = op_values(figures, point.cl_pf * 1e-12)
    row["values"] = values
    found = routh_verdict(values, point.corner.name)
    sign = routh_verdict(values, point.corner.name, plain=True)
    row["routh"] = {"state": found.state, "reason": found.reason, "plain": sign.state,
                    "damping": model_damping(values)}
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

    # the sizing model's nodal matrix on the same printed values, tail node included
    try:
        row["nodal"] = {"damping": nodal.damping(figures, point.cl_pf * 1e-12,
                                                 row["loop"]["ugf_mhz"] * 1e6)}
    except ModelError as error:
        row["nodal"] = {"error": str(error)}

    # linearised deck: complete pole list
    lin_folder = folder / "linear"
    lin_folder.mkdir(exist_ok=True)
    deck = lin_folder / "linear.sp"
    deck.write_text(pz.linear_deck(f"linear: {point.name}, written by cutline stability",
                                   linear_devices(netlist_text), figures,
                                   linear_passives(netlist_text, figures["cc_f"]),
                                   point.cl_pf * 1e-12, point.corner))
    try:
        row["runs"] += 1
        lin_figures = run_deck(deck, lin_folder, want=("ac_re_0",), timeout_s=600)
        poles = pz.read_poles((lin_folder / "run.log").read_text(errors="replace"), "linear.sp")
        mismatch = pz.response_mismatch(figures, lin_figures)
        ugf_hz = row["loop"]["ugf_mhz"] * 1e6
        pole_verdict = pz.verdict(poles, ugf_hz)
        if mismatch > RESPONSE_TOLERANCE:
            pole_verdict = routh.Verdict("undecided", f"linear ac off by {mismatch:.2g}")
        row["pz"] = {"state": pole_verdict.state, "reason": pole_verdict.reason,
                     "count": poles.count, "mismatch": mismatch,
                     "poles": [[p.real, p.imag] for p in poles.poles],
                     "damping": (pz.dominant_damping(poles, ugf_hz)
                                 if pole_verdict.state != "undecided" else None)}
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
    """A marginal Routh verdict, like an undecided one, is never counted as agreement."""
    if routh_state in ("undecided", "marginal") or verdict == "undecided":
        return "undecided"
    return "agree" if routh_state == verdict else "disagree"


def run_study(points: list[Point], benches: Path, base: DesignFiles, out: Path,
              passives, jobs: int = 2, progress=None, transient: bool = True) -> list[dict]:
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for k, row in enumerate(pool.map(
                lambda point: run_point(point, benches, base, out, passives, transient), points), 1):
            rows.append(row)
            if progress:
                progress(k, len(points), row)
    (out / "study.json").write_text(json.dumps(rows, indent=1))
    return rows


# report

def counts(rows: list[dict]) -> dict[str, int]:
    found = {"points": len(rows), "runs": sum(r.get("runs", 0) for r in rows)}
    for key in ("stable", "unstable", "undecided", "marginal"):
        found[f"pz_{key}"] = sum(r.get("pz", {}).get("state") == key for r in rows)
        found[f"verdict_{key}"] = sum(r["verdict"] == key for r in rows)
        found[f"routh_{key}"] = sum(r.get("routh", {}).get("state") == key for r in rows)
    for key in ("agree", "disagree", "undecided"):
        found[key] = sum(r["agreement"] == key for r in rows)
    found["failed"] = sum("error" in r for r in rows)
    return found


def damping_errors(rows: list[dict]) -> list[float]:
    """Model minus .pz, Re(p)/|p| of the least damped root, at every point .pz decides."""
    return [r["routh"]["damping"] - r["pz"]["damping"] for r in rows
            if r.get("pz", {}).get("state") in ("stable", "unstable")
            and r["pz"].get("damping") is not None and "damping" in r.get("routh", {})]


def nodal_errors(rows: list[dict]) -> list[float]:
    """The nodal matrix minus .pz, Re(p)/|p| of the least damped root, where .pz decides."""
    return [r["nodal"]["damping"] - r["pz"]["damping"] for r in rows
            if r.get("pz", {}).get("state") in ("stable", "unstable")
            and r["pz"].get("damping") is not None
            and r.get("nodal", {}).get("damping") is not None]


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
    head = ("| corner | Cc (pF) | CL (pF) | Rz (kOhm) | Routh | .pz | least damped pole (rad/s) "
            "| Re/abs(p): Routh, nodal, .pz | poles | transistor .pz | step | PM (deg) | study | agreement |")
    lines = [head, "|" + "---|" * 14]
    for r in rows:
        p = r["point"]
        where = f"| {p['corner']['name']} | {p['cc_pf']:g} | {p['cl_pf']:g} | {p['rz_kohm']:g} "
        if "error" in r:
            lines.append(where + f"| {r.get('routh', {}).get('state', '-')} | - | - | - | - | - | - "
                         f"| - | undecided ({r['error']}) | undecided |")
            continue
        transistor = r.get("pz_transistor", {})
        listed = ("error" if "error" in transistor else
                  f"{transistor['count']}{' partial' if transistor['partial'] else ''}"
                  f"{', ' + str(transistor['right_half']) + ' RHP' if transistor['right_half'] else ''}")
        pm = r.get("loop", {}).get("pm_deg", math.nan)
        state = r["pz"]["state"]
        pole_cell = state if state != "undecided" else f"undecided ({r['pz']['reason']})"
        damped = r["pz"].get("damping")
        own = r.get("nodal", {}).get("damping")
        ratios = (f"{r['routh']['damping']:+.2e}, " + ("-" if own is None else f"{own:+.2e}") + ", "
                  + ("-" if damped is None else f"{damped:+.2e}"))
        lines.append(
            where + f"| {r['routh']['state']} | {pole_cell} | {_least_damped(r)} | {ratios} "
            f"| {r['pz'].get('count', '-')} | {listed} | {r['step']['state']} "
            f"| {pm:.1f} | {r['verdict']} | {r['agreement']} |")
    return "\n".join(lines) + "\n"


PENDING = "stability:pz_agreement"


def pending_rows(rows: list[dict], label: str) -> list[str]:
    """One signoff/pending row for each point that disagrees or is undecided, keyed by the
    study's label (the grid's name) and the point's name."""
    out = []
    for r in rows:
        if r["agreement"] == "agree":
            continue
        if "error" in r:
            why = f"undecided: {r['error']}"
        else:
            routh_state = r["routh"]["state"]
            if routh_state == "marginal":
                routh_state += f" ({r['routh']['reason']})"
            why = (f"{r['agreement']}: Routh {routh_state}, .pz {r['pz']['state']}"
                   f" ({r['pz']['reason']}), step {r['step']['state']} ({r['step']['reason']})")
            own = r.get("nodal", {}).get("damping")
            if r["agreement"] == "disagree" and own is not None:
                why += (f"; least damped Re/|p|: Routh {r['routh']['damping']:+.3f}, the nodal matrix "
                        f"on the same values {own:+.3f}, .pz {r['pz'].get('damping', math.nan):+.3f}")
        out.append(f"{PENDING}:{label}:{r['name']}  {why}")
    return out


def check_pending(rows: list[dict], pending_text: str, label: str) -> list[str]:
    """Problems between the study's points and the rows signoff/pending keeps under its label
    at the study's corners (a grid run at another corner keeps rows of its own)."""
    listed = {}
    prefix = f"{PENDING}:{label}:"
    for line in pending_text.split("\n"):
        fields = line.split(None, 1)
        if fields and fields[0].startswith(prefix):
            listed[fields[0][len(prefix):]] = line
    names = {r["name"] for r in rows}
    problems = []
    for r in rows:
        if r["agreement"] != "agree" and r["name"] not in listed:
            problems.append(f"{r['name']} is {r['agreement']} and has no {prefix} row")
        if r["agreement"] == "agree" and r["name"] in listed:
            problems.append(f"{r['name']} agrees, but signoff/pending still lists it")
    corners = {r["point"]["corner"]["name"] for r in rows}
    problems += [f"{name} is listed under {prefix} but is not a point of the study"
                 for name in sorted(set(listed) - names)
                 if any(name.endswith(f"_{corner}") for corner in corners)]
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
            # the picture spans the grid's points and half a decade around them
            span = {k: [r["point"][k] for r in rows] for k in ("cc_pf", "cl_pf")}
            cc = np.logspace(np.log10(min(span["cc_pf"]) / 3), np.log10(max(span["cc_pf"]) * 3), 60)
            cl = np.logspace(np.log10(min(span["cl_pf"]) / 3), np.log10(max(span["cl_pf"]) * 3), 60)
            grid_state = np.zeros((cl.size, cc.size))
            own = base["values"]["C2"] - base["point"]["cl_pf"] * 1e-12
            for i, load in enumerate(cl):
                for j, comp in enumerate(cc):
                    values = dict(base["values"], Cc=comp * 1e-12, C2=own + load * 1e-12, Rz=rz * 1e3)
                    state = routh_verdict(values).state
                    grid_state[i, j] = {"stable": 0, "unstable": 1}.get(state, 0.5)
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
    corner = rows[0]["point"]["corner"]["name"] if rows else DRAW.name
    figure.suptitle(f"two_stage at {corner}: study verdict (o stable, x unstable, square undecided, "
                    "ringed: Routh disagrees), Routh band (red unstable, grey marginal, line at its edges)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
