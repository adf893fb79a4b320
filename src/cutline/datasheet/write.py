"""datasheets/CELL.md and its plots from the last sign-off run of a block."""
from __future__ import annotations

import hashlib
import math
import subprocess
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from cutline.conditions import read_conditions
from cutline.datasheet import offset, plots, reruns
from cutline.datasheet.report import (DatasheetError, Report, Row, Run, bias_current, bias_direction, checkout,
                                      extremes, margin, offset_worst, ports, read_checked, read_report,
                                      recorded, run_of)
from cutline.ngspice import NgspiceError

LABELS = {
    "dc_gain": "DC gain, open loop",
    "ugf": "unity-gain frequency",
    "phase_margin": "phase margin",
    "gain_margin": "gain margin",
    "supply_current": "supply current, bias included",
    "offset_3sigma": "input offset, mean +- 3 sigma of 40 samples",
    "area": "area, bounding box",
    "headroom": "least VDS - VDSsat",
    "dc_gain_ends": "DC gain, input at either end of its range",
    "psrr_1k": "rejection of vdd at 1 kHz",
    "slew_rate": "slew rate, slower edge",
    "noise_1m": "input noise at 1 MHz",
    "psrr_vss_1k": "rejection of vss at 1 kHz",
    "cmrr_1k": "CMRR at 1 kHz",
    "slew_rise": "slew rate, rising edge",
    "slew_fall": "slew rate, falling edge",
    "settling": "settling to 0.1 %",
    "noise_1k": "input noise at 1 kHz",
    "swing_low": "output swing, low end",
    "swing_high": "output swing, high end",
    "input_low": "DC tracking range (1 % gain), low end",
    "input_high": "DC tracking range (1 % gain), high end",
}
PORTS = {
    "inp": ("input", "non-inverting input"),
    "inn": ("input", "inverting input"),
    "out": ("output", "output"),
    "vdd": ("supply", "positive supply"),
    "vss": ("supply", "ground"),
    "ibias": ("input", "bias current"),
}
LOOP_ROWS = ("dc_gain", "ugf", "phase_margin", "gain_margin")
# the project's own gating rows that the search holds; any other own row the search does not judge
CENTRE_ROWS = ("gain_margin", "headroom")
TYPICAL = "tt_27"


@dataclass
class Made:
    """make datasheet's own run: what it ran again and when."""
    commit: str
    date: str
    command: str


def number(value: float) -> str:
    return f"{value:.5g}"


def limit_text(row: Row) -> str:
    return f"at {'least' if row.sense == 'min' else 'most'} {number(row.limit)}"


def label(name: str) -> str:
    return LABELS.get(name, name.replace("_", " "))


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def corner_names(report: Report) -> list[str]:
    """Every corner of the run, in values.csv's order; a place such as the area's is none."""
    seen = []
    for values in report.values.values():
        for corner in values:
            if corner not in seen and not any(c.isspace() for c in corner):
                seen.append(corner)
    return seen


# the sections

def conditions_section(spec, ibias_ua: float, conditions: dict, corners: list[str],
                       report: Report | None = None) -> list[str]:
    known = {c.name: c for c in spec.judged}
    run = [known[c] for c in corners if c in known]
    if len(run) != len(corners):
        unknown = ", ".join(c for c in corners if c not in known)
        raise DatasheetError(f"the run has corners that {spec.path} does not name: {unknown}")
    supplies = sorted({c.vdd_v for c in run})
    temperatures = sorted({c.temp_c for c in run})
    processes = [p for p in ("tt", "ss", "ff", "sf", "fs") if any(c.process == p for c in run)]
    passives = [p for p in ("typ", "wcs", "bcs") if any(c.res == p or c.cap == p for c in run)]
    rows = [
        ["supply, vdd to vss", f"{spec.supply_v:g} V, signed off at {', '.join(f'{v:g}' for v in supplies)} V"],
        ["temperature", ", ".join(f"{t:g}" for t in temperatures) + " C"],
        ["process", f"{', '.join(processes)}, with the resistor and MIM corners {', '.join(passives)} "
                    f"({len(corners)} corners)"],
        ["load, out to vss", f"{conditions['cload_pf']:g} pF"],
        ["input common mode", f"{conditions['vcm_v']:g} V"],
        ["bias current (ibias)", bias_direction(ibias_ua)],
        ["input source", "an ideal voltage source on inp"],
    ]
    rows_at = f"({conditions['vcm_v']:g} V)"
    if report is not None and "dc_gain_ends" in report.rows:
        rows_at = (f"({conditions['vcm_v']:g} V), and the DC gain at the ends of the input range also with the "
                   f"output at {conditions['step_lo_v']:g} V and {conditions['step_hi_v']:g} V")
    bias = ("The bias current is `ibias_ua` of the block's bias.spice, which is signed. A positive value "
            "flows from vdd into the ibias pin, and a negative one flows out of ibias to ground. The "
            "supply current below includes it. Every row is signed off at exactly this current.")
    if report is not None and "ugf" in report.rows and "phase_margin" in report.rows:
        bias += (f" The margins of UGF (at {report.rows['ugf'].corner}) and phase margin (at "
                 f"{report.rows['phase_margin'].corner}) in the table below leave the bias source little "
                 "room, and no other current is signed off.")
    return ["## Operating conditions", "",
            "Every figure of this datasheet was taken under these conditions. Most benches wire the block "
            "as a unity-gain buffer (inn on out). The slew and output swing benches use an inverting gain "
            "of -1, and CMRR is read open loop.", "",
            *table(["condition", "value"], rows), "",
            "A resistance in series with inp lowers the phase margin, and no other source is signed off.", "",
            bias, "",
            f"The open-loop rows are read with the output at the input common mode {rows_at}. With the "
            "output held elsewhere, as in an integrator, the DC gain can be lower and is not signed off.", ""]


def ports_section(names: list[str], ibias_ua: float) -> list[str]:
    rows = []
    for name in names:
        direction, what = PORTS.get(name, ("", ""))
        if name == "ibias":
            what = f"bias current, {bias_direction(ibias_ua)}"
        rows.append([f"`{name}`", direction, what])
    return ["## Ports", "", "The ports are listed in the order of the netlist's .subckt line, which signoff's "
            "LVS held the layout's labels to.", "", *table(["port", "direction", "function"], rows), ""]


def gating_rows(report: Report, worst_offset: tuple[str, float]) -> tuple[list[list[str]], list[str]]:
    rows, notes = [], []
    for row in report.rows.values():
        if row.kind not in ("binding", "centre"):
            continue
        worst, corner = row.worst, row.corner
        if row.name == "offset_3sigma":
            corner, worst = worst_offset
            if corner != row.corner or worst != row.worst:
                notes.append(f"signoff's report gives {number(row.worst)} mV at {row.corner} for the offset "
                             f"row, the greatest signed end of mean +- 3 sigma. The end farthest from zero is "
                             f"{number(worst)} mV at {corner}, and the row above shows that one.")
            shown_margin = margin(abs(worst), row.sense, row.limit)
        else:
            shown_margin = row.margin
        if row.name == "area":
            corner = "layout"
        status = "met" if shown_margin >= 0 else "missed"
        source = "spec" if row.kind == "binding" else "design centre" if row.name in CENTRE_ROWS else "project"
        rows.append([label(row.name), source, f"{limit_text(row)} {row.unit}", number(worst), row.unit, corner,
                     f"{shown_margin:+.4g}", status])
    return rows, notes


def stretch_rows(report: Report) -> list[list[str]]:
    rows = []
    for row in report.rows.values():
        if row.kind != "stretch":
            continue
        outside = f"{row.outside} of {row.count}" if row.count else ""
        rows.append([label(row.name), f"{limit_text(row)} {row.unit}", number(row.worst), row.unit, row.corner,
                     f"{row.margin:+.4g}", row.status, outside])
    return rows


def measured_rows(report: Report) -> list[list[str]]:
    rows = []
    for row in report.rows.values():
        if row.kind != "measured":
            continue
        (low_corner, low), (high_corner, high) = extremes(report, row.name)
        typical = report.values[row.name].get(TYPICAL)
        rows.append([label(row.name), number(typical) if typical is not None else "", f"{number(low)} ({low_corner})",
                     f"{number(high)} ({high_corner})", row.unit])
    return rows


def performance_section(report: Report, corners: list[str], worst_offset, conditions: dict | None = None) -> list[str]:
    gating, notes = gating_rows(report, worst_offset)
    sources = "The spec's binding rows and the design centre's rows (which the search holds and signoff " \
              "checks beside them) all gate sign-off."
    if any(row[1] == "project" for row in gating):
        sources += " So do the project's own rows, which the search does not judge."
    lines = ["## Performance", "",
             f"Each figure is signoff's worst over the {len(corners)} corners on the netlist extracted from "
             "the layout. The margin is the distance from the limit in the row's unit, positive when the row "
             f"is met. The offset row is judged at the spec's {len(report.offsets)} corners alone.", "",
             "### Rows that gate sign-off", "",
             sources, "",
             *table(["row", "from", "limit", "worst", "unit", "corner", "margin", "status"], gating), ""]
    lines += [note + "\n" for note in notes]
    stretch = stretch_rows(report)
    if stretch:
        lines += ["### Stretch rows", "", "A stretch row is measured and printed but gates nothing.", "",
                  *table(["row", "limit", "worst", "unit", "corner", "margin", "status", "corners outside"],
                         stretch), ""]
    if "psrr_1k" not in report.rows:
        lines += ["The spec has no row for the rejection of vdd, so the report carries no such figure.", ""]
    lines += ["### Figures without a limit", "",
              "These figures gate nothing. Each is given at tt_27 and at the corners of its least and greatest "
              "values.", "",
              *table(["figure", "tt_27", "least", "greatest", "unit"], measured_rows(report)), ""]
    if conditions is not None and ("input_low" in report.rows or "input_high" in report.rows):
        lines += [tracking_note(report, conditions), ""]
    return lines


def tracking_note(report: Report, conditions: dict) -> str:
    """What the DC tracking range is not, and where the rows are signed off instead."""
    where = f"with the inputs at {conditions['vcm_v']:g} V"
    if "dc_gain_ends" in report.rows:
        where += f", the DC gain also at {conditions['step_lo_v']:g} V and {conditions['step_hi_v']:g} V"
    return ("The DC tracking range is not an operating range. Toward its ends devices leave saturation (the "
            "tail at the low end), and the loop's gain and bandwidth fall far below the rows, which are "
            f"signed off {where}.")


def offset_section(report: Report, samples: dict, summary: dict | None, picture: str, run: Run,
                   cell: str) -> list[str]:
    row = report.row("offset_3sigma")
    theirs = offset.statistics_of(list(samples[TYPICAL].values()))
    columns = [f"signoff, {theirs['samples']} samples"]
    stats = [theirs]
    if summary:
        ours = summary["statistics"]
        if summary["corner"] != TYPICAL or summary["cell"] != cell:
            raise DatasheetError(f"the long run is of {summary['cell']} at {summary['corner']}, "
                                 f"not {cell} at {TYPICAL}")
        # The long run repeats signoff's first seeds, so its record of them must be this run's.
        recorded_sigma = summary.get("signoff", {}).get("sigma_mv")
        if recorded_sigma is None or not math.isclose(recorded_sigma, theirs["sigma_mv"], rel_tol=1e-9):
            raise DatasheetError("the long run was made beside another sign-off run; run make mc400 again")
        columns.append(f"make mc400, {ours['samples']} samples")
        stats.append(ours)
    rows = [
        ["mean"] + [f"{s['mean_mv']:+.3f}" for s in stats],
        ["sigma"] + [f"{s['sigma_mv']:.3f}" for s in stats],
        ["sigma, 95 % interval"] + [f"{s['sigma_low_mv']:.3f} to {s['sigma_high_mv']:.3f}" for s in stats],
        ["mean - 3 sigma"] + [f"{s['low_mv']:+.3f}" for s in stats],
        ["mean + 3 sigma"] + [f"{s['high_mv']:+.3f}" for s in stats],
    ]
    lines = ["## Offset", "",
             f"signoff ran the offset bench over {theirs['samples']} fixed-seed mismatch samples at each of the "
             f"spec's {len(samples)} corners, on the extracted netlist, and judged mean +- 3 sigma against "
             f"{number(row.limit)} mV. The table gives tt_27 in mV.", "",
             *table(["tt_27 (mV)"] + columns, rows), ""]
    lines += ["The interval is the chi-square interval of a normal sigma from the sample sigma, "
              "s sqrt((n - 1) / q) with q the 0.975 and 0.025 quantiles of chi-square with n - 1 degrees "
              "of freedom.", ""]
    if summary:
        ours = summary["statistics"]
        inside = theirs["sigma_low_mv"] <= ours["sigma_mv"] <= theirs["sigma_high_mv"]
        lines += [f"The long run used seeds {summary['seeds'][0]} to {summary['seeds'][1]} of signoff's own "
                  f"offset deck at tt_27, with the kit's MOS, resistor and MIM mismatch sections, on the "
                  f"extracted netlist of the sign-off run. Seeds 1 to {summary['repeated']} are therefore "
                  f"signoff's own samples, and the run checked each of them against signoff's printout. Its "
                  f"sigma of {ours['sigma_mv']:.3f} mV lies {'inside' if inside else 'outside'} the interval of "
                  f"the {theirs['samples']}-sample sigma. It was made by `{summary['command']}` at commit "
                  f"{summary['commit']} on {summary['date']} ({summary['seconds']:.0f} s on one core).", ""]
    else:
        lines += ["`make mc400` has not been run for this block, so no long run is shown.", ""]
    lines += [f"![Offset histogram]({picture})", "",
              f"Offset of every sample that signoff ran (run at {run.commit}), stacked by corner"
              + (", and the long run at tt_27 beside it." if summary else ".")
              + " Note that every corner draws the same seeds, so the corners' samples move together and "
                "the stack is not a set of independent draws.", ""]
    return lines


def figure_section(heading: str, text: str, picture: str, caption: str) -> list[str]:
    return [f"## {heading}", "", text, "", f"![{heading}]({picture})", "", caption, ""]


def run_section(report: Report, run: Run, made: Made, cell: str) -> list[str]:
    rows = [
        ["report", f"build/signoff/{cell}/report.json, signoff {report.version}, verdict {report.verdict}"],
        ["command", f"`{run.command}`"],
        ["commit", run.commit],
        ["date", run.date],
    ]
    return ["## Sign-off run", "",
            "Every figure and limit in the tables comes from signoff's report of one run, and the plots come "
            "from the same run's folders.", "", *table(["item", "value"], rows), "",
            f"The commit and date were {run.source}."
            + (f" The {run.checked} inputs of the run that are in the repository equal their copies in "
               f"{run.commit}, but that check cannot tell {run.commit} from a later commit in which none of "
               "those files changed." if run.checked else ""), "",
            f"The plots were drawn by `{made.command}` at commit {made.commit} on {made.date}. Where a plot "
            "needs waveforms that signoff did not keep, that command ran signoff's own deck of the corner "
            f"again (spec/BENCH/CORNER/run.sp with the extracted cells.spice beside it) with ngspice writing "
            f"the vectors into build/datasheet/{cell}/, and it stopped unless each run printed the report's "
            "figures again to within 1e-4.", ""]


# the whole datasheet

def loop_corners(report: Report) -> list[tuple[str, str]]:
    """tt_27 and the worst corner of each loop row, with the rows each is worst for."""
    picked = {TYPICAL: []}
    for name in LOOP_ROWS:
        if name in report.rows:
            picked.setdefault(report.rows[name].corner, []).append(label(name).split(",")[0])
    return [(c, f"{c} (least {', '.join(rows)})" if rows else f"{c} (typical)") for c, rows in picked.items()]


def layout_picture(gds: Path, png: Path, root: Path, cell: str):
    png.parent.mkdir(parents=True, exist_ok=True)
    command = [str(root / "scripts" / "klayout-run"), "-r", str(root / "src/cutline/layout/picture.py"),
               "-rd", f"gds={gds}", "-rd", f"png={png}", "-rd", "width=640", "-rd", f"cell={cell}"]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not png.is_file():
        raise DatasheetError(f"the layout picture failed: {(done.stderr or done.stdout).strip()}")


def write(spec, cell: str, root: Path, signoff: Path, out: Path, rerun_folder: Path, long_run: Path,
          run_commit: str | None, run_date: str | None, run_command: str, command: str, log=print) -> Path:
    report = read_report(signoff, cell, [r.name for r in spec.binding])
    run = run_of(report, root, run_commit, run_date, run_command)
    ibias_ua = bias_current(read_checked(report, root, f"designs/{cell}/bias.spice"), "bias.spice")
    read_checked(report, root, f"designs/{cell}/conditions.spice")
    conditions = read_conditions(root / "designs" / cell / "conditions.spice")
    names = ports(read_checked(report, root, f"designs/{cell}/{cell}.spice"), cell)
    gds = root / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file() or hashlib.sha256(gds.read_bytes()).hexdigest() != recorded(report, f"build/gds/{cell}.gds"):
        raise DatasheetError(f"{gds} is not the layout the run read; `make layout SPEC=...` draws it again")
    samples = offset.signoff_samples(signoff / "spec" / "offset")
    offset.check_ends(samples, report.offsets)
    summary = offset.read_summary(long_run / "summary.json")
    head, dirty = checkout(root)
    made = Made(head + (" with uncommitted changes" if dirty else ""),
                datetime.now(timezone.utc).strftime("%Y-%m-%d"), command)
    corners = corner_names(report)

    pictures = out / cell
    tag = f"signoff run at {run.commit}"
    try:
        # loop gain
        loop = [(text, reruns.rerun(report, "loop", corner, rerun_folder)[0]) for corner, text in loop_corners(report)]
        log(f"datasheet {cell}: loop bench run again at {', '.join(c for c, _ in loop_corners(report))}")
        plots.loop(loop, pictures / "loop.png", f"{cell}: loop gain ({tag}, decks run again)")

        # noise
        noise_corners = [TYPICAL]
        for name in ("noise_1m", "noise_1k"):
            if name in report.rows:
                corner = report.rows[name].corner if report.rows[name].sense else extremes(report, name)[1][0]
                if corner not in noise_corners:
                    noise_corners.append(corner)
        noise = [(c, reruns.rerun(report, "noise", c, rerun_folder)[0]) for c in noise_corners]
        log(f"datasheet {cell}: noise bench run again at {', '.join(noise_corners)}")
        noise_row = report.rows.get("noise_1m")
        limit = (1e6, noise_row.limit) if noise_row and noise_row.sense else None
        plots.noise(noise, limit, pictures / "noise.png", f"{cell}: input-referred noise ({tag}, decks run again)")
    except NgspiceError as error:
        raise DatasheetError(str(error)) from None

    # slew edges, offset and layout
    slew_corners = [TYPICAL] + ([report.rows["slew_rate"].corner] if "slew_rate" in report.rows else [])
    edges = [(c, *reruns.slew_edges(report, c)) for c in dict.fromkeys(slew_corners)]
    plots.slew(edges, (conditions["slew_lo_v"], conditions["slew_hi_v"]), pictures / "slew.png",
               f"{cell}: slew bench output, inverting gain of -1 ({tag})")
    long_values = None
    if summary:
        long_values = offset.read_samples(long_run / "samples.csv")
    plots.offset({c: list(v.values()) for c, v in samples.items()}, long_values, pictures / "offset.png",
                 f"{cell}: input offset")
    layout_picture(gds, pictures / "layout.png", root, cell)

    worst_offset = offset_worst(report)
    relative = f"{cell}"
    lines = [f"<!-- Written by `{command}` (src/cutline/datasheet/); not edited by hand. -->", "",
             f"# {cell}", "",
             f"{cell} is a two-stage Miller op-amp with a nulling resistor in the IHP SG13G2 kit at "
             f"{spec.supply_v:g} V. It has an NMOS input pair, a PMOS output stage and an NMOS current sink "
             f"biased from the ibias pin. It was sized for a {conditions['cload_pf']:g} pF load, and signoff "
             f"checked it as a unity-gain buffer at {len(corners)} corners on the netlist extracted from its "
             "layout.", ""]
    lines += run_section(report, run, made, cell)
    lines += conditions_section(spec, ibias_ua, conditions, corners, report)
    lines += ports_section(names, ibias_ua)
    lines += performance_section(report, corners, worst_offset, conditions)
    lines += offset_section(report, samples, summary, f"{relative}/offset.png", run, cell)
    loop_list = ", ".join(text for _, text in loop_corners(report))
    lines += figure_section(
        "Loop gain", "The loop gain is broken at the inverting input of the unity-gain buffer, as in signoff's "
        "loop bench, and is shown where each of its rows is worst.", f"{relative}/loop.png",
        f"Loop gain magnitude and phase at {loop_list}. The decks are signoff's (run at {run.commit}), run "
        f"again by `{made.command}` at {made.commit}.")
    lines += figure_section(
        "Noise", "The input-referred noise density is that of the unity-gain buffer.", f"{relative}/noise.png",
        f"Input-referred noise at {', '.join(noise_corners)}. The decks are signoff's (run at {run.commit}), "
        f"run again by `{made.command}` at {made.commit}"
        + (". The marker is the stretch limit at 1 MHz." if limit else "."))
    lines += figure_section(
        "Slew", f"The slew bench steps an inverting gain of -1 so that the output moves from "
                f"{conditions['slew_lo_v']:g} V to {conditions['slew_hi_v']:g} V and back. The rate is read "
                "over the window in which the input pair carries 0.95 of its tail current.",
        f"{relative}/slew.png",
        f"Output at {', '.join(dict.fromkeys(slew_corners))}, from the waveforms signoff kept (run at "
        f"{run.commit}). The dots are the ends of each window and the dashed line has the rate printed by "
        "the bench.")
    area = report.row("area")
    lines += figure_section(
        "Layout", f"The bounding box of the layout is {number(area.worst)} um2, against a limit of "
                  f"{number(area.limit)} um2.", f"{relative}/layout.png",
        f"build/gds/{cell}.gds, the layout of the sign-off run at {run.commit}, drawn by the project's "
        f"picture script during `{made.command}`.")

    path = out / f"{cell}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")
    return path
