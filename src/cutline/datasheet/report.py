"""signoff's report of one run, its per-corner values and the design files it read."""
from __future__ import annotations

import csv
import hashlib
import json
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SPREAD = rf"(?:; (\d+) values from ({NUMBER}) to ({NUMBER})(?:, (\d+) outside)?)?"
_ITEM = re.compile(rf"^({NUMBER}) (\S+) \((at least|at most) ({NUMBER})\) at (.+?){_SPREAD}$")
_NOTE = re.compile(rf"^stretch row (\w+), (met|missed|measured): ({NUMBER}) (\S+) "
                   rf"\((?:(at least|at most) ({NUMBER})|no limit)\) at (.+?){_SPREAD}$")
_SENSE = {"at least": "min", "at most": "max"}
_PARAM = re.compile(rf"(?m)^\s*\.param\s+(\w+)\s*=\s*({NUMBER})\s*$")


class DatasheetError(Exception):
    """A report, a value or a design file that a datasheet cannot be written from."""


@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    sense: str | None            # min, max, or None for a figure without a limit
    limit: float | None
    worst: float
    where: str                   # a corner, or the place signoff names
    kind: str                    # binding, centre, stretch or measured
    signoff_status: str          # pass, fail, met, missed or measured
    least: float | None = None
    greatest: float | None = None
    count: int | None = None
    outside: int = 0

    @property
    def margin(self) -> float | None:
        return margin(self.worst, self.sense, self.limit)

    @property
    def status(self) -> str:
        if self.sense is None:
            return "measured"
        return "met" if self.margin >= 0 else "missed"

    @property
    def corner(self) -> str:
        return self.where.split(",")[0].strip()


@dataclass
class Report:
    cell: str
    verdict: str
    version: str
    rows: dict[str, Row]
    figures: dict[str, float]
    inputs: dict[str, str]
    values: dict[str, dict[str, float]] = field(default_factory=dict)
    offsets: dict[str, tuple[float, float]] = field(default_factory=dict)
    folder: Path | None = None

    def row(self, name: str) -> Row:
        if name not in self.rows:
            raise DatasheetError(f"the report has no row {name}")
        return self.rows[name]


def margin(value: float, sense: str | None, limit: float | None) -> float | None:
    if sense is None:
        return None
    return value - limit if sense == "min" else limit - value


def worst_corner(values: dict[str, float], sense: str) -> tuple[str, float]:
    """The corner with the least value (min), the greatest (max) or the greatest magnitude (abs),
    with its signed value; the first such corner when two tie."""
    if not values:
        raise DatasheetError("no corner to pick a worst from")
    if sense not in ("min", "max", "abs"):
        raise DatasheetError(f"sense {sense!r}: expected min, max or abs")
    key = {"min": lambda c: -values[c], "max": lambda c: values[c], "abs": lambda c: abs(values[c])}[sense]
    best = None
    for corner in values:
        if best is None or key(corner) > key(best):
            best = corner
    return best, values[best]


# report.json

def read_report(folder, cell: str, binding=()) -> Report:
    """report.json and spec/values.csv of one signoff run folder (build/signoff/CELL); binding
    names the spec's binding rows, and any other gating row is the project's own."""
    folder = Path(folder)
    path = folder / "report.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; `make signoff` writes it") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: not a readable report ({error})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a report (a JSON object)")
    for key, kind in (("name", str), ("verdict", str), ("figures", dict), ("checks", dict), ("inputs", dict)):
        if not isinstance(data.get(key), kind):
            raise DatasheetError(f"{path}: no {key}")
    if data["name"] != cell:
        raise DatasheetError(f"{path} is the report of {data['name']}, not {cell}")
    if data["verdict"] != "PASS":
        raise DatasheetError(f"{path}: verdict {data['verdict']}; a datasheet is written only from "
                             "a run that ended SIGNOFF PASS")
    spec = data["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: no spec check")
    figures = {}
    for name, value in data["figures"].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{path}: figure {name} is {value!r}, not a number")
        figures[name] = float(value)

    rows = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or not all(isinstance(item.get(k), str) for k in ("name", "status", "text")):
            raise DatasheetError(f"{path}: a spec item without name, status and text: {item!r}")
        if item["name"] == "corners":
            continue
        kind = "binding" if item["name"] in binding or not binding else "centre"
        rows[item["name"]] = item_row(item["name"], item["text"], item["status"], kind, figures, path)
    for note in spec.get("notes") or []:
        if isinstance(note, str) and note.startswith("stretch row "):
            row = note_row(note, figures, path)
            rows[row.name] = row
    if missing := [name for name in binding if name not in rows]:
        raise DatasheetError(f"{path}: no row {', '.join(missing)} of the spec")
    for row in rows.values():
        if row.kind in ("binding", "centre") and (row.status == "met") != (row.signoff_status == "pass"):
            raise DatasheetError(f"{path}: row {row.name} reads {row.signoff_status} in the report "
                                 f"but its worst {row.worst:g} has margin {row.margin:g}")

    inputs = {str(k): str(v) for k, v in data["inputs"].items()}
    report = Report(cell, data["verdict"], str(data.get("version", "")), rows, figures, inputs, folder=folder)
    report.values, report.offsets = read_values(folder / "spec" / "values.csv")
    check_worsts(report)
    return report


def item_row(name, text, status, kind, figures, path) -> Row:
    match = _ITEM.match(text)
    if not match:
        raise DatasheetError(f"{path}: row {name} reads {text!r}, which is not 'VALUE UNIT (at least|at "
                             "most LIMIT) at WHERE'")
    value, unit, sense, limit, where, count, least, greatest, outside = match.groups()
    return Row(name, unit, _SENSE[sense], float(limit), exact(name, value, figures, path), where, kind,
               status, *spread(count, least, greatest, outside))


def note_row(note, figures, path) -> Row:
    match = _NOTE.match(note)
    if not match:
        raise DatasheetError(f"{path}: the note {note!r} is not a stretch row's")
    name, status, value, unit, sense, limit, where, count, least, greatest, outside = match.groups()
    kind = "stretch" if sense else "measured"
    return Row(name, unit, _SENSE.get(sense), float(limit) if limit else None,
               exact(name, value, figures, path), where, kind, status, *spread(count, least, greatest, outside))


def spread(count, least, greatest, outside):
    if count is None:
        return None, None, None, 0
    return float(least), float(greatest), int(count), int(outside or 0)


def exact(name, printed, figures, path) -> float:
    """The figure in full from figures, held to the text's printed digits."""
    value = figures.get(f"spec.{name}")
    if value is None:
        raise DatasheetError(f"{path}: no figure spec.{name}")
    if not math.isclose(value, float(printed), rel_tol=1e-3, abs_tol=1e-9):
        raise DatasheetError(f"{path}: row {name} prints {printed} where figure spec.{name} is {value:g}")
    return value


# values.csv

def read_values(path) -> tuple[dict, dict]:
    """Each row's value by corner, and the offset row's two ends (mean +- 3 sigma) by corner."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            lines = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; signoff writes it beside report.json") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path}: {error}") from None
    values, ends = {}, {}
    for number, line in enumerate(lines, 2):
        if None in line or any(line.get(k) is None for k in ("row", "where", "value")):
            raise DatasheetError(f"{path}:{number}: not a row,where,value,unit,netlist line")
        try:
            value = float(line["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {line['value']!r} is not finite")
        row, where = line["row"], line["where"]
        if row == "offset_3sigma":
            ends.setdefault(where.split(",")[0].strip(), []).append(value)
            continue
        if where in values.setdefault(row, {}):
            raise DatasheetError(f"{path}:{number}: {row} at {where} twice")
        values[row][where] = value
    for corner, pair in ends.items():
        if len(pair) != 2:
            raise DatasheetError(f"{path}: offset_3sigma at {corner} has {len(pair)} values, not its two ends")
    return values, {c: (min(p), max(p)) for c, p in ends.items()}


def check_worsts(report: Report):
    """Each gating row's worst against the pick from values.csv, at the same corner."""
    for row in report.rows.values():
        by_corner = report.values.get(row.name)
        if row.sense is None or not by_corner or len(by_corner) < 2:
            continue
        corner, value = worst_corner(by_corner, row.sense)
        if corner != row.corner and not math.isclose(by_corner.get(row.corner, math.nan), value, rel_tol=1e-9):
            raise DatasheetError(f"row {row.name}: the report's worst is at {row.corner}, values.csv's at "
                                 f"{corner} ({value:g})")
        if not math.isclose(value, row.worst, rel_tol=1e-6, abs_tol=1e-12):
            raise DatasheetError(f"row {row.name}: the report's worst {row.worst:g} differs from values.csv's "
                                 f"{value:g} at {corner}")


def offset_worst(report: Report) -> tuple[str, float]:
    """The corner and signed end of mean +- 3 sigma farthest from zero."""
    if not report.offsets:
        raise DatasheetError("values.csv has no offset_3sigma values")
    farthest = {c: lo if abs(lo) > abs(hi) else hi for c, (lo, hi) in report.offsets.items()}
    return worst_corner(farthest, "abs")


def extremes(report: Report, name: str) -> tuple[tuple[str, float], tuple[str, float]]:
    values = report.values.get(name)
    if not values:
        raise DatasheetError(f"values.csv has no values of {name}")
    return worst_corner(values, "min"), worst_corner(values, "max")


# the design files the run read

def input_path(key: str) -> str:
    return os.path.normpath(key)


def recorded(report: Report, relative: str) -> str:
    """The sha256 the report records of a design file, by its path in the project."""
    found = {input_path(k): v for k, v in report.inputs.items()}
    if relative not in found:
        raise DatasheetError(f"the report does not record {relative} among its inputs")
    return found[relative]


def read_checked(report: Report, root: Path, relative: str) -> str:
    """A design file's text, refused when it is not the file the sign-off run read."""
    path = Path(root) / relative
    try:
        data = path.read_bytes()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if hashlib.sha256(data).hexdigest() != recorded(report, relative):
        raise DatasheetError(f"{relative} changed since the sign-off run; run `make signoff` again")
    return data.decode(errors="replace")


def bias_current(text: str, where: str = "bias.spice") -> float:
    found = [float(v) for k, v in _PARAM.findall(text) if k == "ibias_ua"]
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} '.param ibias_ua' lines, expected one")
    if found[0] == 0 or not math.isfinite(found[0]):
        raise DatasheetError(f"{where}: ibias_ua is {found[0]:g}, which feeds no bias")
    return found[0]


def bias_direction(ibias_ua: float) -> str:
    if ibias_ua > 0:
        return f"{ibias_ua:g} uA flows from vdd into ibias (an external source from vdd)"
    return f"{-ibias_ua:g} uA flows out of ibias to ground (an external sink to ground)"


def ports(text: str, cell: str) -> list[str]:
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not match:
        raise DatasheetError(f"the netlist has no .subckt {cell}")
    return [p for p in match[1].split() if "=" not in p]


# the run's commit

@dataclass(frozen=True)
class Run:
    commit: str
    date: str
    command: str
    source: str          # where the commit and date came from
    checked: int = 0     # inputs held to their copies in the commit


def run_of(report: Report, root: Path, commit: str | None, date: str | None, command: str) -> Run:
    """The commit, date and command of the sign-off run: the report's own when it records them,
    else the given ones, with the commit held to the report's input hashes."""
    if report.inputs.get("commit") and report.inputs.get("date"):
        return Run(report.inputs["commit"], report.inputs["date"], command, "recorded in report.json's inputs")
    if not commit or not date:
        raise DatasheetError("report.json's inputs record no commit or date of the run; give them "
                             "(make datasheet RUN_COMMIT=... RUN_DATE=YYYY-MM-DD)")
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", date):
        raise DatasheetError(f"run date {date!r} is not YYYY-MM-DD")
    full = (git(root, "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}") or "").strip()
    if not full:
        raise DatasheetError(f"{commit} is not a commit of this repository")
    committed = (git(root, "log", "-1", "--format=%cs", full) or "").strip()
    if date < committed:
        raise DatasheetError(f"the run date {date} is before {commit} was committed ({committed})")
    tracked = sorted(p for p in map(input_path, report.inputs) if not p.startswith(("build/", "..", "/")))
    if not tracked:
        raise DatasheetError("the report records no input in the repository to check the commit with")
    for relative in tracked:
        text = git(root, "show", f"{full}:{relative}", binary=True)
        if text is None:
            raise DatasheetError(f"{relative}, an input of the run, is not in {commit}")
        if hashlib.sha256(text).hexdigest() != recorded(report, relative):
            raise DatasheetError(f"{relative} in {commit} is not the file the run read")
    return Run(commit, date, command, "given to make datasheet, because report.json's inputs record none",
               len(tracked))


def git(root, *args, binary=False):
    done = subprocess.run(["git", *args], cwd=root, capture_output=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        return None
    return done.stdout if binary else done.stdout.decode()


def checkout(root) -> tuple[str, bool]:
    """HEAD's short commit and whether the tree differs from it outside datasheets/."""
    head = (git(root, "rev-parse", "--short", "HEAD") or "").strip()
    if not head:
        raise DatasheetError(f"{root} is not a git checkout")
    status = git(root, "status", "--porcelain", "--untracked-files=no", "--", ".", ":!datasheets") or ""
    return head, bool(status.strip())
