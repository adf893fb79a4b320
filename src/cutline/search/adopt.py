"""make adopt: the sized design of build/size/STUDY/ into designs/CELL/, after checks."""
from __future__ import annotations

import hashlib
import json
import math
import shutil
from pathlib import Path

from cutline.conditions import conditions_text
from cutline.spec import SpecError, load_spec

# key -> type of sizing.json; a file without any of them is refused
KEYS = {"written_by": str, "cell": str, "spec": str, "spec_read_sha256": str, "seed": int, "trials": int,
        "study": str, "trial": int, "variables": dict, "objective_box_estimate_um2": float,
        "measured_box_um2": float, "figures": dict, "margins": dict, "netlist_sha256": str,
        "bias_sha256": str, "conditions_sha256": str}
FILES = (("bias.spice", "bias_sha256"), ("conditions.spice", "conditions_sha256"))
ROWS = ("dc_gain", "ugf", "phase_margin", "supply_current", "offset_3sigma", "area")


class AdoptError(Exception):
    """A sized design that is not copied, with the reason."""


def read_sizing(folder: Path, cell: str, spec_path: Path, same_spec: bool = True) -> dict:
    """A checked sizing.json; same_spec=False takes a design sized from another version of the spec."""
    path = folder / "sizing.json"
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        why = folder / "no_design.txt"
        if not path.exists() and why.is_file():
            raise AdoptError(f"{folder}: the search kept no design: {why.read_text().strip()}") from None
        if not path.exists() and not folder.is_dir():
            raise AdoptError(f"{folder}: no such study; run `make size` with the same spec, START and "
                             "trials first") from None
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
    try:
        spec = load_spec(spec_path)
    except SpecError as error:
        raise AdoptError(str(error)) from None
    if same_spec and data["spec_read_sha256"] != spec.digest():
        raise AdoptError(f"{path}: sized from another version of {spec_path}")
    for row in ROWS:
        entry = data["margins"].get(row)
        if not isinstance(entry, dict) or not isinstance(entry.get("margin"), (int, float)) \
                or not math.isfinite(entry["margin"]):
            raise AdoptError(f"{path}: margins.{row}: no worst-corner margin")
        if entry["margin"] < 0:
            raise AdoptError(f"{path}: margins.{row}: {entry['margin']:g} misses the limit")
    for name, key in ((f"{cell}.spice", "netlist_sha256"), *FILES):
        try:
            found = hashlib.sha256((folder / name).read_bytes()).hexdigest()
        except OSError as error:
            raise AdoptError(f"{folder / name}: {error.strerror}") from None
        if found != data[key]:
            raise AdoptError(f"{folder / name}: differs from the file sizing.json names")
    if same_spec and (folder / "conditions.spice").read_text() != conditions_text(spec, cell):
        raise AdoptError(f"{folder / 'conditions.spice'}: differs from what {spec_path} writes")
    return data


def adopt(folder: Path, designs: Path, cell: str, spec_path: Path) -> list[Path]:
    """Copy the four files, after every check has passed."""
    folder, target = Path(folder), Path(designs) / cell
    read_sizing(folder, cell, spec_path)
    target.mkdir(parents=True, exist_ok=True)
    copied = []
    for name in (f"{cell}.spice", "bias.spice", "conditions.spice", "sizing.json"):
        shutil.copyfile(folder / name, target / name)
        copied.append(target / name)
    return copied
