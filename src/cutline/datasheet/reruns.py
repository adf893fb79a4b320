"""signoff's own decks run again with ngspice writing the vectors that signoff did not keep."""
from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

from cutline.datasheet.report import DatasheetError, Report
from cutline.ngspice import NgspiceError, run_deck

# bench -> vectors written, the file and the printed figures held to the report's rows
BENCHES = {
    "loop": (("tdb", "tph"), "loop.txt", {"dc_gain_db": "dc_gain", "ugf_mhz": "ugf", "pm_deg": "phase_margin",
                                          "gm_db": "gain_margin"}),
    "noise": (("inoise_spectrum",), "noise.txt", {"en_1k_nv": "noise_1k", "en_1meg_nv": "noise_1m"}),
}
_ENDC = re.compile(r"(?im)^\.endc\s*$")


def with_writes(text: str, vectors, file: str) -> str:
    """The deck with a wrdata of the vectors as the last line of its control section."""
    if len(_ENDC.findall(text)) != 1:
        raise DatasheetError("the deck has no single .endc line")
    lines = f"set wr_singlescale\nset wr_vecnames\nwrdata {file} {' '.join(vectors)}\n"
    return _ENDC.sub(lambda m: lines + m[0], text, count=1)


def read_columns(path) -> dict[str, list[float]]:
    """wrdata's columns by name; the first is the scale."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(names):
            raise DatasheetError(f"{path}:{number}: {len(row)} columns where the header names {len(names)}")
        try:
            for name, value in zip(names, row):
                columns[name].append(float(value))
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a row of numbers") from None
    return columns


def rerun(report: Report, bench: str, corner: str, out: Path) -> tuple[dict[str, list[float]], dict]:
    """signoff's deck of bench at corner, run again in out/bench/corner; its vectors and figures.
    Each printed figure must equal the report's value at that corner."""
    vectors, file, checked = BENCHES[bench]
    source = report.folder / "spec" / bench / corner
    deck, cells = source / "run.sp", source / "cells.spice"
    if not deck.is_file() or not cells.is_file():
        raise DatasheetError(f"{source}: no run.sp and cells.spice of signoff's run")
    folder = Path(out) / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(cells, folder / "cells.spice")
    (folder / "bench.sp").write_text(with_writes(deck.read_text(), vectors, file))
    try:
        figures = run_deck(folder / "bench.sp", folder, want=list(checked), may_fail=list(checked))
    except NgspiceError as error:
        raise DatasheetError(f"{bench} at {corner}, run again: {error}") from None
    for name, row in checked.items():
        theirs = report.values.get(row, {}).get(corner)
        if theirs is None or name not in figures:
            continue
        if not math.isclose(figures[name], theirs, rel_tol=1e-4, abs_tol=1e-9):
            raise DatasheetError(f"{bench} at {corner}, run again, prints {name} = {figures[name]:.6g} where "
                                 f"the sign-off run has {theirs:.6g}; the kit or ngspice is not the run's")
    columns = read_columns(folder / file)
    missing = [v for v in vectors if v not in columns]
    if missing:
        raise DatasheetError(f"{folder / file}: no column {', '.join(missing)}")
    return columns, figures


def slew_edges(report: Report, corner: str) -> tuple[dict[str, list[float]], dict[str, float]]:
    """The waveforms and printed figures that signoff's slew command kept at corner."""
    folder = report.folder / "spec" / "slew" / corner
    columns = read_columns(folder / "slew.txt")
    if "v(out)" not in columns:
        raise DatasheetError(f"{folder / 'slew.txt'}: no v(out) column")
    figures = {}
    try:
        text = (folder / "command.log").read_text()
    except OSError as error:
        raise DatasheetError(f"{folder / 'command.log'}: {error.strerror}") from None
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{folder / 'command.log'}: {name} = {value} is not a number") from None
    for name in ("sr_rise_vus", "sr_fall_vus", "rise_from_v", "rise_to_v", "fall_from_v", "fall_to_v"):
        if name not in figures:
            raise DatasheetError(f"{folder / 'command.log'}: no {name}")
    return columns, figures
