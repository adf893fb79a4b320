"""Device tables of sg13_lv_nmos and sg13_lv_pmos from ngspice DC sweeps."""
from __future__ import annotations

import hashlib
import json
import os
import subprocess
import sys
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from cutline import kit
from cutline.ngspice import NgspiceError, run_deck

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# PSP operating-point values saved at every sweep point
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "cbg", "cbd", "cbs",
              "cgsol", "cgdol", "cjd", "cjs", "vth", "vdss", "sid", "sfl")
# files whose change makes every table stale
MODEL_FILES = ("models/cornerMOSlv.lib", "models/sg13g2_moslv_parm.lib",
               "models/sg13g2_moslv_mod.lib", "osdi/psp103.osdi")


class TableError(Exception):
    """A table that cannot be built, read or trusted."""


@dataclass(frozen=True)
class Grid:
    name: str
    devices: tuple[str, ...]
    processes: tuple[str, ...]
    temps_c: tuple[float, ...]
    lengths_um: tuple[float, ...]
    vgs: tuple[float, float, float]    # start, stop, step in V (magnitudes)
    vds: tuple[float, float, float]
    vsb: tuple[float, ...]
    finger_um: float                   # reference finger width, one finger

    def axis(self, name: str) -> np.ndarray:
        start, stop, step = getattr(self, name)
        count = int(round((stop - start) / step)) + 1
        return np.round(start + step * np.arange(count), 6)

    def tables(self):
        for device in self.devices:
            for process in self.processes:
                for temp in self.temps_c:
                    yield device, process, temp


# VGS and VDS run to 1.4 V so that lookups at a 1.32 V supply stay inside the grid
FULL = Grid(
    name="full", devices=DEVICES, processes=PROCESSES, temps_c=(-40, 27, 125),
    lengths_um=(0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0, 8.0),
    vgs=(0.0, 1.4, 0.01), vds=(0.1, 1.4, 0.1), vsb=(0.0, 0.2, 0.4, 0.6), finger_um=5.0)

# the tests' own table: real ngspice runs, a few points
TINY = Grid(
    name="tiny", devices=("sg13_lv_nmos",), processes=("tt",), temps_c=(27,),
    lengths_um=(0.5, 1.0), vgs=(0.0, 1.2, 0.05), vds=(0.3, 0.9, 0.3), vsb=(0.0, 0.2),
    finger_um=5.0)

GRIDS = {grid.name: grid for grid in (FULL, TINY)}


def table_name(device: str, process: str, temp_c: float) -> str:
    return f"{device}_{process}_{temp_name(temp_c)}"


def temp_name(temp_c: float) -> str:
    return f"m{-temp_c:g}" if temp_c < 0 else f"{temp_c:g}"


def check_names(grid: Grid, device: str, process: str, temp_c: float):
    if device not in DEVICES:
        raise TableError(f"{device}: no such device in kit {kit.KIT} (known: {', '.join(DEVICES)})")
    if process not in PROCESSES:
        raise TableError(f"{process}: no such process corner (known: {', '.join(PROCESSES)})")
    if device not in grid.devices or process not in grid.processes:
        raise TableError(f"{device} {process}: not in the {grid.name} grid")
    if temp_c not in grid.temps_c:
        known = ", ".join(f"{t:g}" for t in grid.temps_c)
        raise TableError(f"{temp_c:g} C: not a swept temperature (swept: {known})")


# decks

def deck_text(grid: Grid, device: str, process: str, temp_c: float, length_um: float) -> str:
    """One sweep deck: VGS inside VDS, one DC sweep per VSB, PMOS driven with negative voltages."""
    sign = -1 if device.endswith("pmos") else 1
    vgs0, vgs1, vgs_step = grid.vgs
    vds0, vds1, vds_step = grid.vds
    vectors = " ".join(f"@n.xm1.n{device}[{q}]" for q in QUANTITIES)
    lines = [
        f"* {device} {process} {temp_c:g} C, L = {length_um:g} um",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp_c:g}",
        "Vg g 0 0",
        "Vd d 0 0",
        "Vb b 0 0",
        f"xm1 d g 0 b {device} w={grid.finger_um:g}u l={length_um:g}u ng=1",
        ".control",
    ]
    for k, vsb in enumerate(grid.vsb):
        # The save must follow the alter: on these OSDI models a save issued before a reset or
        # alterparam leaves the device vectors constant while the node voltages look right.
        lines += [
            f"alter vb dc={-sign * vsb:g}",
            f"save v(d) {vectors}",
            f"dc vg {sign * vgs0:g} {sign * vgs1:g} {sign * vgs_step:g} "
            f"vd {sign * vds0:g} {sign * vds1:g} {sign * vds_step:g}",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata vsb{k}.txt v(d) {vectors}",
            f"let rows{k} = length(v(d))",
            f"print rows{k}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def table_decks(grid: Grid, device: str, process: str, temp_c: float) -> list[str]:
    return [deck_text(grid, device, process, temp_c, length) for length in grid.lengths_um]


def deck_hash(decks: list[str]) -> str:
    digest = hashlib.sha256()
    for text in decks:
        digest.update(text.encode())
        digest.update(b"\0")
    return digest.hexdigest()


# header

@lru_cache(maxsize=None)
def ngspice_version() -> str:
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60,
                             stdin=subprocess.DEVNULL).stdout
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TableError(f"ngspice -v: {error}") from None
    for word in out.split():
        if word.startswith("ngspice-"):
            return word
    raise TableError("ngspice -v printed no version")


@lru_cache(maxsize=None)
def kit_version(root: str | None = None) -> dict:
    path = kit.kit_dir(root=root)
    changelog = path / "CHANGELOG.md"
    if not changelog.is_file():
        raise TableError(f"{changelog}: missing, so the kit version is unknown")
    heading = next((line[3:].strip() for line in changelog.read_text(errors="replace").split("\n")
                    if line.startswith("## ")), None)
    if heading is None:
        raise TableError(f"{changelog}: no version heading")
    digest = hashlib.sha256()
    for name in MODEL_FILES:
        digest.update((path / "libs.tech" / "ngspice" / name).read_bytes())
    return {"changelog": heading, "models_sha256": digest.hexdigest()}


def expected_header(grid: Grid, device: str, process: str, temp_c: float) -> dict:
    check_names(grid, device, process, temp_c)
    return {
        "device": device, "process": process, "temp_c": temp_c,
        "grid": asdict(grid) | {"devices": [device], "processes": [process], "temps_c": [temp_c]},
        "quantities": list(QUANTITIES),
        "ngspice": ngspice_version(), "kit": kit_version(),
        "deck_sha256": deck_hash(table_decks(grid, device, process, temp_c)),
        "written_by": "cutline tables",
    }


def comparable(header: dict) -> dict:
    """The header as JSON would give it back, so a fresh one compares equal with a read one."""
    return json.loads(json.dumps(header))


def json_current(path: Path, header: dict) -> bool:
    """True when the JSON table at path carries exactly this header."""
    try:
        return json.loads(path.read_text()).get("header") == header
    except (OSError, ValueError, AttributeError):
        return False


def read_json(path: Path, header: dict, what: str) -> dict:
    """A JSON table, refused when missing, unreadable or written by another deck."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no {what} (make tables builds it)")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: not readable ({error})") from None
    if not isinstance(data, dict) or data.get("header") != header:
        raise TableError(f"{path}: stale or garbled header (make tables rebuilds it)")
    return data


def write_json(path: Path, data: dict):
    # beside, then renamed, so a killed build leaves no half-written table
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(partial, path)


# runs

def read_sweep(folder: Path, grid: Grid, k: int) -> dict[str, np.ndarray]:
    """One wrdata file as arrays of shape (VDS, VGS)."""
    path = folder / f"vsb{k}.txt"
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: {error}") from None
    shape = (len(grid.axis("vds")), len(grid.axis("vgs")))
    columns = 2 + len(QUANTITIES)
    if data.shape != (shape[0] * shape[1], columns):
        raise TableError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected {shape[0] * shape[1]} of {columns}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: holds a value that is not a finite number")
    sweep = {"vgs": np.abs(data[:, 0]).reshape(shape), "vds": np.abs(data[:, 1]).reshape(shape)}
    for i, name in enumerate(QUANTITIES):
        sweep[name] = data[:, 2 + i].reshape(shape)
    if not (np.allclose(sweep["vgs"][0], grid.axis("vgs"), atol=1e-6)
            and np.allclose(sweep["vds"][:, 0], grid.axis("vds"), atol=1e-6)):
        raise TableError(f"{path}: the swept voltages differ from the grid")
    # a device vector that holds one value over the whole sweep is the save-after-reset hazard
    if np.ptp(sweep["ids"]) == 0 or np.ptp(sweep["gm"]) == 0:
        raise TableError(f"{path}: ids or gm is constant over the sweep")
    return sweep


def run_one(grid: Grid, deck: str, folder: Path) -> list[dict[str, np.ndarray]]:
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("vsb*.txt"):
        old.unlink()
    path = folder / "sweep.sp"
    path.write_text(deck)
    rows = len(grid.axis("vds")) * len(grid.axis("vgs"))
    want = [f"rows{k}" for k in range(len(grid.vsb))]
    try:
        figures = run_deck(path, folder, want=want, timeout_s=600)
    except NgspiceError as error:
        raise TableError(f"{folder}: {error}") from None
    for name in want:
        if figures[name] != rows:
            raise TableError(f"{folder}: {name} = {figures[name]:g}, expected {rows}")
    return [read_sweep(folder, grid, k) for k in range(len(grid.vsb))]


def assemble(grid: Grid, sweeps: list[list[dict]]) -> dict[str, np.ndarray]:
    """Arrays of shape (L, VSB, VDS, VGS) from the sweeps of every length."""
    arrays = {name: np.array([[s[name] for s in per_length] for per_length in sweeps])
              for name in QUANTITIES}
    arrays["l_um"] = np.array(grid.lengths_um, dtype=float)
    arrays["vsb"] = np.array(grid.vsb, dtype=float)
    arrays["vds"] = grid.axis("vds")
    arrays["vgs"] = grid.axis("vgs")
    return arrays


def write_table(path: Path, header: dict, arrays: dict[str, np.ndarray]):
    # write beside, then rename, so a killed build never leaves half a table under the real name
    partial = path.with_name(path.name + ".partial.npz")
    np.savez_compressed(partial, header=np.array(json.dumps(header)), **arrays)
    os.replace(partial, path)


def read_header(path: Path) -> dict | None:
    """The header of an existing table, or None when there is none to read."""
    try:
        with np.load(path, allow_pickle=False) as data:
            return json.loads(str(data["header"]))
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile):
        return None


def build(grid: Grid = FULL, out="build/tables", jobs: int = 2, log=sys.stderr) -> dict:
    """Build every table of grid that is missing or stale. Returns counts."""
    out = Path(out)
    runs = out / "runs"
    started = time.monotonic()
    todo, current = [], 0
    for device, process, temp in grid.tables():
        header = comparable(expected_header(grid, device, process, temp))
        path = out / f"{table_name(device, process, temp)}.npz"
        if read_header(path) == header:
            current += 1
        else:
            todo.append((device, process, temp, header, path))
    decks_total = len(todo) * len(grid.lengths_um)
    print(f"tables: {current} up to date, {len(todo)} to build ({decks_total} decks, "
          f"{jobs} jobs)", file=log, flush=True)

    done, failed = 0, []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = []
        for device, process, temp, header, path in todo:
            name = table_name(device, process, temp)
            decks = table_decks(grid, device, process, temp)
            futures.append((name, header, path, [
                pool.submit(run_one, grid, deck, runs / f"{name}_l{length:g}")
                for deck, length in zip(decks, grid.lengths_um)]))
        for name, header, path, parts in futures:
            sweeps, errors = [], []
            for part in parts:
                try:
                    sweeps.append(part.result())
                except TableError as error:
                    errors.append(str(error))
            done += len(parts)
            if errors:
                failed.append(f"{name}: {errors[0]}")
            else:
                write_table(path, header, assemble(grid, sweeps))
                # the table holds every value, so only the decks and logs stay in runs/
                for length in grid.lengths_um:
                    for text in (runs / f"{name}_l{length:g}").glob("vsb*.txt"):
                        text.unlink()
            state = "FAILED" if errors else "written"
            print(f"tables: {done}/{decks_total} decks, {name} {state}, "
                  f"{time.monotonic() - started:.0f} s", file=log, flush=True)
    if failed:
        raise TableError(f"{len(failed)} table(s) failed: " + "; ".join(failed))
    return {"up_to_date": current, "built": len(todo), "decks": decks_total,
            "seconds": time.monotonic() - started, "jobs": jobs}
