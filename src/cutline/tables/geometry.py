"""Overlap and junction capacitances of a multi-finger device against the tables' one finger."""
from __future__ import annotations

import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from cutline.ngspice import NgspiceError, run_deck
from cutline.tables.sweep import (DEVICES, comparable, deck_hash, json_current, kit_version,
                                  ngspice_version, read_json, TableError, write_json)

# The kit's subcircuit works out AS, AD, PS and PD from w and ng, one formula for an odd finger
# count and another for an even one, and PSP adds an edge term per finger. Each capacitance below
# is linear in W, the finger width, ng and 1 within one parity, so a fit per parity holds to the
# printed digits (4e-10 at worst with ngspice 45) and no kit formula is copied here.
QUANTITIES = ("cgsol", "cgdol", "cjd", "cjs")
FEATURES = ("w", "finger", "ng", "one")
FIT_TOLERANCE = 1e-3


@dataclass(frozen=True)
class GeometryRun:
    process: str = "tt"
    temp_c: float = 27.0
    l_um: float = 1.0
    vgs: float = 0.45               # magnitudes, a PMOS is driven with negative voltages
    vds: float = 0.6
    vsb: float = 0.2
    fingers_um: tuple[float, ...] = (0.3, 1.0, 3.0, 10.0)
    counts: tuple[int, ...] = (1, 2, 3, 4, 5, 6, 9, 10, 19, 20)
    reference: tuple[float, int] = (5.0, 1)    # the tables' finger width and count


RUN = GeometryRun()


def instances(run: GeometryRun):
    return [(f"x{k}", finger, ng) for k, (finger, ng) in
            enumerate((f, n) for f in run.fingers_um for n in run.counts)]


def deck_text(run: GeometryRun, device: str) -> str:
    sign = -1 if device.endswith("pmos") else 1
    lines = [f"* {device}: overlap and junction capacitances against finger width and count",
             f".lib cornerMOSlv.lib mos_{run.process}", f".temp {run.temp_c:g}",
             f"Vg g 0 {sign * (run.vgs + run.vsb):g}", f"Vd d 0 {sign * (run.vds + run.vsb):g}",
             f"Vs s 0 {sign * run.vsb:g}"]
    for name, finger, ng in instances(run):
        lines.append(f"{name} d g s 0 {device} w={finger * ng:g}u l={run.l_um:g}u ng={ng}")
    lines += [".control", "set numdgt=10", "op"]
    for name, _, _ in instances(run):
        for q in QUANTITIES:
            lines += [f"let {name}_{q} = @n.{name}.n{device}[{q}]", f"print {name}_{q}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def features(finger_um: float, ng: int) -> np.ndarray:
    return np.array([finger_um * ng, finger_um, ng, 1.0])


def fit(run: GeometryRun, figures: dict) -> dict:
    """Per quantity and parity, the coefficients on W, finger, ng and 1 (F, lengths in um)."""
    out = {}
    for q in QUANTITIES:
        out[q] = {}
        for parity in ("odd", "even"):
            chosen = [(finger, ng) for _, finger, ng in instances(run) if (ng % 2 == 1) == (parity == "odd")]
            a = np.array([features(f, n) for f, n in chosen])
            y = np.array([figures[f"{name}_{q}"] for name, f, n in instances(run)
                          if (n % 2 == 1) == (parity == "odd")])
            if not np.all(np.isfinite(y)) or np.any(y <= 0):
                raise TableError(f"geometry fit: {q} is not positive at every instance")
            x, *_ = np.linalg.lstsq(a, y, rcond=None)
            worst = float(np.max(np.abs(a @ x / y - 1)))
            if worst > FIT_TOLERANCE:
                raise TableError(f"geometry fit: {q} of {parity} finger counts is off by {worst:.2g}, "
                                 "so the kit's geometry is not linear in W, finger width and ng")
            out[q][parity] = {"coefficients": [float(v) for v in x], "worst": worst}
    return out


def expected_header(run: GeometryRun = RUN) -> dict:
    return {"run": asdict(run), "ngspice": ngspice_version(), "kit": kit_version(),
            "deck_sha256": deck_hash([deck_text(run, d) for d in DEVICES]),
            "written_by": "cutline tables"}


def build(out="build/tables", run: GeometryRun = RUN, log=sys.stderr) -> bool:
    out = Path(out)
    path = out / "geometry.json"
    header = comparable(expected_header(run))
    if json_current(path, header):
        print("geometry: up to date", file=log, flush=True)
        return False
    result = {"header": header}
    for device in DEVICES:
        folder = out / "runs" / f"geometry_{device}"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "geometry.sp"
        deck.write_text(deck_text(run, device))
        want = [f"{name}_{q}" for name, _, _ in instances(run) for q in QUANTITIES]
        try:
            figures = run_deck(deck, folder, want=want, timeout_s=120)
        except NgspiceError as error:
            raise TableError(f"{folder}: {error}") from None
        result[device] = fit(run, figures)
    write_json(path, result)
    print(f"geometry: {len(DEVICES)} decks", file=log, flush=True)
    return True


class Geometry:
    """Factors that take a capacitance of the tables' finger to a device of any finger and count."""

    def __init__(self, path="build/tables/geometry.json", run: GeometryRun = RUN):
        self.path, self.run = Path(path), run
        self.data = read_json(self.path, comparable(expected_header(run)), "geometry table")

    def capacitance(self, device: str, quantity: str, finger_um: float, ng: int) -> float:
        """The fitted capacitance (F) of the whole device."""
        if device not in self.data:
            raise TableError(f"{self.path}: no device {device}")
        if not (finger_um > 0 and int(ng) == ng and ng >= 1):
            raise TableError(f"geometry of {device}: finger {finger_um!r} um, ng {ng!r}")
        entry = self.data[device][quantity]["odd" if ng % 2 == 1 else "even"]
        return float(np.dot(entry["coefficients"], features(finger_um, int(ng))))

    def factor(self, device: str, quantity: str, finger_um: float, ng: int) -> float:
        """The device's capacitance per width over that of the reference finger."""
        finger, count = self.run.reference
        own = self.capacitance(device, quantity, finger_um, ng) / (finger_um * ng)
        return own / (self.capacitance(device, quantity, finger, count) / (finger * count))
