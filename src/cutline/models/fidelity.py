"""The model beside ngspice: the benches run on a sized netlist at every corner."""
from __future__ import annotations

import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cutline.conditions import DesignFiles, corner_deck
from cutline.ngspice import NgspiceError, run_deck

# bench -> figures compared; the offset bench runs once per mismatch sample
BENCHES = {
    "loop": ("dc_gain_db", "ugf_mhz", "pm_deg", "gm_db"),
    "supply": ("idd_ua",),
    "range": ("vin_lo_v", "vin_hi_v"),
    "noise": ("en_1k_nv", "en_1meg_nv"),
}
MAY_FAIL: dict[str, tuple[str, ...]] = {}
SAMPLES = 40


def simulate(benches: Path, files: DesignFiles, cell: str, corners, out: Path,
             jobs: int = 2, samples: int = SAMPLES, range_bench: Path | None = None) -> dict:
    """Figures per corner: the loop, supply and range benches, and offset over the samples."""
    out = Path(out)
    tasks = []
    for corner in corners:
        for bench in BENCHES:
            path = (range_bench if bench == "range" and range_bench else benches / f"{bench}.sp")
            tasks.append((corner, bench, path, 1, False))
        for seed in range(1, samples + 1):
            tasks.append((corner, "offset", benches / "offset.sp", seed, True))

    def run(task):
        corner, bench, path, seed, mismatch = task
        folder = out / corner.name / (bench if bench != "offset" else f"offset_{seed}")
        deck = folder / f"{bench}.sp"
        may_fail = MAY_FAIL.get(bench, ())
        want = [k for k in BENCHES.get(bench, ("vos_mv",)) if k not in may_fail]
        try:
            folder.mkdir(parents=True, exist_ok=True)
            deck.write_text(corner_deck(path.read_text(), files, cell, corner, mismatch))
            return task, run_deck(deck, folder, want=want, may_fail=may_fail, seed=seed, timeout_s=600)
        except (NgspiceError, OSError) as error:
            return task, str(error)

    # A failed run gives no figure and is listed with its reason; a sample that failed is
    # left out of the offset statistic, and the count of samples used is kept beside it.
    results = {c.name: {"failed": []} for c in corners}
    offsets = {c.name: [] for c in corners}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for (corner, bench, _, seed, _), figures in pool.map(run, tasks):
            entry = results[corner.name]
            if isinstance(figures, str):
                entry["failed"].append(f"{bench}" + (f" seed {seed}" if bench == "offset" else "")
                                       + f": {figures}")
            elif bench == "offset":
                offsets[corner.name].append(figures["vos_mv"])
            else:
                entry.update({k: figures[k] for k in BENCHES[bench] if k in figures})
    for name, values in offsets.items():
        results[name]["vos_samples"] = len(values)
        if len(values) >= 2:
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            results[name].update(vos_mean_mv=mean, vos_sigma_mv=sigma, vos_mv=abs(mean) + 3 * sigma)
    return results


# figure: (model key, simulated key, unit, how the error is given)
COMPARED = (
    ("DC gain", "dc_gain_db", "dB", "difference"),
    ("UGF", "ugf_mhz", "MHz", "ratio"),
    ("phase margin", "pm_deg", "deg", "difference"),
    ("gain margin", "gm_db", "dB", "difference"),
    ("supply current", "idd_ua", "uA", "ratio"),
    ("offset, mean + 3 sigma", "vos_mv", "mV", "ratio"),
    ("input range, low end", "vin_lo_v", "V", "difference"),
    ("input range, high end", "vin_hi_v", "V", "difference"),
    ("input noise at 1 kHz", "en_1k_nv", "nV/rtHz", "ratio"),
    ("input noise at 1 MHz", "en_1meg_nv", "nV/rtHz", "ratio"),
)


def error(model: float, sim: float, how: str, unit: str = "") -> str:
    if how == "ratio":
        return f"{100 * (model / sim - 1):+.1f} %" if sim else "n/a"
    return f"{model - sim:+.3f}" if unit == "V" else f"{model - sim:+.2f}"


def table(prediction, simulated: dict) -> str:
    """Markdown: a row a figure, a column a corner, each cell model / ngspice (error)."""
    names = list(prediction.corners)
    lines = ["| figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for label, key, unit, how in COMPARED:
        cells = []
        for name in names:
            model = prediction.corners[name].figures.get(key, math.nan)
            sim = simulated[name].get(key)
            if sim is None:
                cells.append(f"{model:.4g} / failed")
            else:
                cells.append(f"{model:.4g} / {sim:.4g} ({error(model, sim, how, unit)})")
        lines.append(f"| {label} ({unit}) | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def failures(simulated: dict) -> list[str]:
    return [f"{name}: {reason}" for name, entry in simulated.items() for reason in entry["failed"]]
