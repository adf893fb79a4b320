"""Pelgrom coefficients of sg13_lv_nmos and sg13_lv_pmos from the kit's mismatch sections."""
from __future__ import annotations

import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from cutline.ngspice import NgspiceError, run_deck
from cutline.tables.sweep import (DEVICES, comparable, deck_hash, json_current, kit_version,
                                  ngspice_version, read_json, TableError, write_json)


@dataclass(frozen=True)
class MismatchRun:
    devices: tuple[str, ...] = DEVICES
    sizes_um: tuple[tuple[float, float], ...] = ((1.0, 0.5), (2.0, 1.0), (4.0, 2.0), (8.0, 4.0))
    samples: int = 500                 # devices drawn per size
    seed: int = 1
    process: str = "tt"
    temp_c: float = 27
    vds: float = 0.6
    # two gate voltages (magnitudes), one near moderate and one in strong inversion
    vgs: tuple[float, float] = (0.5, 1.0)


RUN = MismatchRun()


def instance(size: int, sample: int) -> str:
    return f"x{size}_{sample}"


def deck_text(run: MismatchRun, device: str) -> str:
    """All samples of every size side by side at one gate and drain voltage, sample 0 nominal."""
    sign = -1 if device.endswith("pmos") else 1
    lines = [f"* {device} mismatch samples, {run.process} {run.temp_c:g} C",
             f".lib cornerMOSlv.lib mos_{run.process}_mismatch",
             f".temp {run.temp_c:g}",
             "Vg g 0 0",
             f"Vd d 0 {sign * run.vds:g}"]
    vectors = []
    for s, (w, l) in enumerate(run.sizes_um):
        for i in range(run.samples + 1):
            # mm_ok=0 turns the draws off, so sample 0 is the nominal device
            lines.append(f"{instance(s, i)} d g 0 0 {device} w={w:g}u l={l:g}u ng=1"
                         + (" mm_ok=0" if i == 0 else ""))
            vectors.append(f"@n.{instance(s, i)}.n{device}[ids]")
            if i == 0:
                vectors.append(f"@n.{instance(s, i)}.n{device}[gm]")
    low, high = (sign * v for v in run.vgs)
    # ngspice takes a limited number of names on one save line
    lines.append(".control")
    lines += ["save " + " ".join(vectors[n:n + 50]) for n in range(0, len(vectors), 50)]
    lines += [
              f"dc vg {low:g} {high:g} {high - low:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata samples.txt " + " ".join(vectors),
              f"let rows = length({vectors[0]})",
              "print rows",
              ".endc", ".end", ""]
    return "\n".join(lines)


def expected_header(run: MismatchRun = RUN) -> dict:
    return {"run": asdict(run), "ngspice": ngspice_version(), "kit": kit_version(),
            "deck_sha256": deck_hash([deck_text(run, d) for d in run.devices]),
            "written_by": "cutline tables"}


def read_samples(path: Path, run: MismatchRun) -> np.ndarray:
    """Currents and nominal gm as read, shape (2 points, columns)."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: {error}") from None
    columns = 1 + len(run.sizes_um) * (run.samples + 2)
    if data.shape != (2, columns) or not np.all(np.isfinite(data)):
        raise TableError(f"{path}: {data.shape} values, expected (2, {columns}) finite numbers")
    return data[:, 1:]


def extract(data: np.ndarray, run: MismatchRun) -> list[dict]:
    """Per size, the spread of threshold and current factor of single devices."""
    # ln(ID/ID0) = dbeta/beta - (gm/ID) dVT at each gate voltage, solved from the two points
    sizes = []
    per_size = run.samples + 2
    for s, (w, l) in enumerate(run.sizes_um):
        block = np.abs(data[:, s * per_size:(s + 1) * per_size])
        nominal, gm = block[:, 0], block[:, 1]
        samples = block[:, 2:]
        g = gm / nominal
        if not g[0] > g[1] > 0:
            raise TableError(f"{w:g}/{l:g} um: gm/ID does not fall from the first gate voltage "
                             f"to the second ({g[0]:.3g}, {g[1]:.3g})")
        ratio = np.log(samples / nominal[:, None])
        dvt = (ratio[0] - ratio[1]) / (g[1] - g[0])
        dbeta = ratio[0] + g[0] * dvt
        sizes.append({
            "w_um": w, "l_um": l, "gm_id": [float(g[0]), float(g[1])],
            "sigma_vt_mv": float(np.std(dvt, ddof=1) * 1e3),
            "sigma_beta_pct": float(np.std(dbeta, ddof=1) * 100),
        })
    return sizes


def pelgrom(sizes: list[dict]) -> dict:
    """A_VT (mV um) and A_beta (% um) of a pair, sigma(delta) = A / sqrt(W L)."""
    # a pair's difference has sqrt(2) times the spread of one device
    x = np.array([1 / math.sqrt(s["w_um"] * s["l_um"]) for s in sizes])
    out = {}
    for key, name in (("sigma_vt_mv", "a_vt_mv_um"), ("sigma_beta_pct", "a_beta_pct_um")):
        pair = math.sqrt(2) * np.array([s[key] for s in sizes])
        out[name] = float(np.sum(pair * x) / np.sum(x * x))
        for s, value in zip(sizes, pair / x):
            s[name] = float(value)
    return out


def build(out="build/tables", run: MismatchRun = RUN, log=sys.stderr) -> bool:
    """Write out/mismatch.json unless it is up to date. Returns True when it ran."""
    out = Path(out)
    path = out / "mismatch.json"
    header = comparable(expected_header(run))
    if json_current(path, header):
        print("mismatch: up to date", file=log, flush=True)
        return False
    result = {"header": header, "convention": "sigma of the difference of a pair = A / sqrt(W L)"}
    for device in run.devices:
        folder = out / "runs" / f"mismatch_{device}"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "mismatch.sp"
        deck.write_text(deck_text(run, device))
        try:
            figures = run_deck(deck, folder, want=["rows"], seed=run.seed, timeout_s=900)
        except NgspiceError as error:
            raise TableError(f"{folder}: {error}") from None
        if figures["rows"] != 2:
            raise TableError(f"{folder}: rows = {figures['rows']:g}, expected 2")
        sizes = extract(read_samples(folder / "samples.txt", run), run)
        result[device] = pelgrom(sizes) | {"sizes": sizes}
        print(f"mismatch: {device} A_VT {result[device]['a_vt_mv_um']:.2f} mV um, "
              f"A_beta {result[device]['a_beta_pct_um']:.3f} % um", file=log, flush=True)
    write_json(path, result)
    return True


def load(path="build/tables/mismatch.json", run: MismatchRun = RUN) -> dict:
    """The Pelgrom coefficients, refused when missing, garbled or stale."""
    path = Path(path)
    data = read_json(path, comparable(expected_header(run)), "mismatch table")
    for device in run.devices:
        entry = data.get(device)
        if not isinstance(entry, dict) or not all(
                isinstance(entry.get(k), float) and entry[k] > 0
                for k in ("a_vt_mv_um", "a_beta_pct_um")):
            raise TableError(f"{path}: no Pelgrom coefficients for {device}")
    return data
