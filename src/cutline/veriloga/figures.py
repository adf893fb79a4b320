"""The tt_27 figures of a block's last signoff run."""
from __future__ import annotations

import csv
import hashlib
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

CORNER = "tt_27"
# values.csv row -> its unit and the name the model takes it by
ROWS = {
    "dc_gain": ("dB", "dc_gain_db"),
    "ugf": ("MHz", "ugf_mhz"),
    "phase_margin": ("deg", "pm_deg"),
    "gain_margin": ("dB", "gm_db"),
    "supply_current": ("uA", "supply_ua"),
    "swing_low": ("V", "swing_low_v"),
    "swing_high": ("V", "swing_high_v"),
}
OFFSET = "offset_3sigma"
SLEW = {"slew_rise": "slew_rise_vus", "slew_fall": "slew_fall_vus"}
SLEW_BOTH = "slew_rate"
# a report figure and its values.csv entry are the same number written twice
SAME = 1e-9


class ReportError(ValueError):
    """A signoff run that is missing, garbled, failed or made on another design."""


@dataclass(frozen=True)
class Signed:
    cell: str
    folder: Path
    report_sha256: str
    netlist_sha256: str
    figures: dict
    bias_ua: float


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_report(path: Path) -> dict:
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) \
            or not isinstance(report.get("inputs"), dict):
        raise ReportError(f"{path}: no figures or inputs")
    return report


def read_values(path: Path) -> dict[str, list[tuple[str, float, str]]]:
    """{row: [(where, value, unit)]} of a values.csv."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    rows = {}
    reader = csv.DictReader(text.splitlines())
    if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or ()):
        raise ReportError(f"{path}: no row, where, value and unit columns")
    for line in reader:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise ReportError(f"{path}: {line['row']} at {line['where']} holds no number "
                              f"({line['value']!r})") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: {line['row']} at {line['where']} is {value}")
        rows.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return rows


def design_inputs(report: dict, path: Path, design: Path, cell: str) -> str:
    """The committed netlist's digest, which every copy of it the run read must carry, and the
    same for bias.spice."""
    digests = {}
    for name in (f"{cell}.spice", "bias.spice"):
        named = [digest for key, digest in report["inputs"].items()
                 if re.search(rf"(^|/)designs/{re.escape(cell)}/{re.escape(name)}$", key)]
        if not named:
            raise ReportError(f"{path}: the run read no designs/{cell}/{name}")
        digests[name] = sha256(design / name)
        if any(digest != digests[name] for digest in named):
            raise ReportError(f"{path}: the run signed off another designs/{cell}/{name} than the "
                              "committed one")
    return digests[f"{cell}.spice"]


def tied(report: dict, path: Path, row: str, values: list) -> None:
    """The report's figure of a row must be one of the row's values, so both files are one run's."""
    figure = report["figures"].get(f"spec.{row}")
    if isinstance(figure, bool) or not isinstance(figure, (int, float)):
        raise ReportError(f"{path}: no figure spec.{row}")
    if not any(abs(value - figure) <= SAME * max(abs(figure), 1.0) for _, value, _ in values):
        raise ReportError(f"{path}: spec.{row} is {figure:g}, which values.csv does not hold, so the two "
                          "files are not of one run")


def at_corner(rows: dict, path: Path, row: str, unit: str, count: int = 1) -> list[float]:
    found = [(value, found_unit) for where, value, found_unit in rows.get(row, ())
             if where == CORNER or where.startswith(f"{CORNER},")]
    if len(found) != count:
        raise ReportError(f"{path}: {len(found)} values of {row} at {CORNER}, expected {count}")
    if any(found_unit != unit for _, found_unit in found):
        raise ReportError(f"{path}: {row} is in {found[0][1]}, expected {unit}")
    return [value for value, _ in found]


def read_bias(path: Path) -> float:
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    match = re.search(r"(?m)^\.param\s+ibias_ua\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not match:
        raise ReportError(f"{path}: no .param ibias_ua")
    bias = float(match[1])
    if not bias > 0:
        # The model's ibias pin sinks the current, so a block that sources it is not modelled.
        raise ReportError(f"{path}: ibias_ua {bias:g}, and the macromodel takes only a bias current "
                          "fed into the block")
    return bias


def signed(folder, design, cell: str) -> Signed:
    """The tt_27 figures of the signoff run in folder (report.json and spec/values.csv), made on
    the committed design in the design folder."""
    folder, design = Path(folder), Path(design)
    path = folder / "report.json"
    report = read_report(path)
    if report.get("name") != cell:
        raise ReportError(f"{path}: a report of {report.get('name')!r}, not {cell}")
    if report.get("verdict") != "PASS":
        raise ReportError(f"{path}: verdict {report.get('verdict')!r}; only a PASS is signed off")
    netlist = design_inputs(report, path, design, cell)
    values_path = folder / "spec" / "values.csv"
    rows = read_values(values_path)

    figures = {}
    for row, (unit, name) in ROWS.items():
        tied(report, path, row, rows.get(row, []))
        figures[name] = at_corner(rows, values_path, row, unit)[0]

    # The offset row holds mean - 3 sigma and mean + 3 sigma of the samples, so their middle is
    # the mean.
    tied(report, path, OFFSET, rows.get(OFFSET, []))
    low, high = sorted(at_corner(rows, values_path, OFFSET, "mV", count=2))
    figures["offset_mv"] = (low + high) / 2
    # the larger of the two in size, which the mean's last digits follow
    figures["offset_end_mv"] = max(abs(low), abs(high))

    if all(row in rows for row in SLEW):
        for row, name in SLEW.items():
            tied(report, path, row, rows[row])
            figures[name] = at_corner(rows, values_path, row, "V/us")[0]
    else:
        tied(report, path, SLEW_BOTH, rows.get(SLEW_BOTH, []))
        both = at_corner(rows, values_path, SLEW_BOTH, "V/us")[0]
        figures |= {name: both for name in SLEW.values()}

    bias = read_bias(design / "bias.spice")
    if figures["supply_ua"] <= bias:
        raise ReportError(f"{values_path}: supply_current {figures['supply_ua']:g} uA at {CORNER} is no more "
                          f"than the {bias:g} uA of bias")
    for name in ("ugf_mhz", "slew_rise_vus", "slew_fall_vus"):
        if figures[name] <= 0:
            raise ReportError(f"{values_path}: {name} {figures[name]:g} at {CORNER} is not positive")
    return Signed(cell, folder, sha256(path), netlist, figures, bias)
