"""make adopt: the sized design of build/size/STUDY/ into designs/CELL/, after checks."""
from __future__ import annotations

import hashlib
import json
import math
import shutil
from pathlib import Path

# key -> type of sizing.json; a file without any of them is refused
KEYS = {"written_by": str, "cell": str, "spec": str, "spec_sha256": str, "seed": int, "trials": int,
        "study": str, "trial": int, "variables": dict, "objective_box_estimate_um2": float,
        "measured_box_um2": float, "figures": dict, "margins": dict, "netlist_sha256": str,
        "bias_sha256": str}
ROWS = ("dc_gain", "ugf", "phase_margin", "supply_current", "offset_3sigma", "area")


class AdoptError(Exception):
    """A sized design that is not copied, with the reason."""


def read_sizing(folder: Path, cell: str, spec_path: Path) -> dict:
    path = folder / "sizing.json"
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise AdoptError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise AdoptError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise AdoptError(f"{path}: not a JSON object")
    for key, kind in KEYS.items():
        value = data.get(key)
        good = isinstance(value, kind) and not isinstance(value, bool)
        if kind is float:
            good = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
        if not good:
            raise AdoptError(f"{path}: {key}: {value!r} is not a {kind.__name__}")
    if data["written_by"] != "cutline size":
        raise AdoptError(f"{path}: written by {data['written_by']!r}, not cutline size")
    if data["cell"] != cell:
        raise AdoptError(f"{path}: cell {data['cell']!r}, expected {cell!r}")
    if data["spec_sha256"] != hashlib.sha256(Path(spec_path).read_bytes()).hexdigest():
        raise AdoptError(f"{path}: sized from another version of {spec_path}")
    for row in ROWS:
        entry = data["margins"].get(row)
        if not isinstance(entry, dict) or not isinstance(entry.get("margin"), (int, float)) \
                or not math.isfinite(entry["margin"]):
            raise AdoptError(f"{path}: margins.{row}: no worst-corner margin")
        if entry["margin"] < 0:
            raise AdoptError(f"{path}: margins.{row}: {entry['margin']:g} misses the limit")
    for name, key in ((f"{cell}.spice", "netlist_sha256"), ("bias.spice", "bias_sha256")):
        try:
            found = hashlib.sha256((folder / name).read_bytes()).hexdigest()
        except OSError as error:
            raise AdoptError(f"{folder / name}: {error.strerror}") from None
        if found != data[key]:
            raise AdoptError(f"{folder / name}: differs from the file sizing.json names")
    return data


def adopt(folder: Path, designs: Path, cell: str, spec_path: Path) -> list[Path]:
    """Copy the three files, after every check has passed."""
    folder, target = Path(folder), Path(designs) / cell
    read_sizing(folder, cell, spec_path)
    target.mkdir(parents=True, exist_ok=True)
    copied = []
    for name in (f"{cell}.spice", "bias.spice", "sizing.json"):
        shutil.copyfile(folder / name, target / name)
        copied.append(target / name)
    return copied
