"""Offset samples: signoff's printouts, the long fixed-seed run at one corner, and the chi-square
interval of a sample sigma."""
from __future__ import annotations

import csv
import json
import math
import re
import statistics
import time
from datetime import datetime, timezone
from pathlib import Path

from cutline.conditions import DesignFiles, corner_deck
from cutline.datasheet.report import NUMBER, DatasheetError, checkout
from cutline.ngspice import NgspiceError, run_deck

_PRINTED = re.compile(rf"(?m)^vos_mv = ({NUMBER})\s*$")
_SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
SUMMARY = "summary.json"


# chi-square

def gamma_p(a: float, x: float) -> float:
    """The regularized lower incomplete gamma function P(a, x)."""
    if a <= 0 or x < 0:
        raise ValueError(f"gamma_p({a}, {x}): needs a > 0 and x >= 0")
    if x == 0:
        return 0.0
    front = math.exp(-x + a * math.log(x) - math.lgamma(a))
    if x < a + 1:
        term = total = 1 / a
        n = a
        while abs(term) > abs(total) * 1e-16:
            n += 1
            term *= x / n
            total += term
        return total * front

    # Lentz's continued fraction of Q = 1 - P
    tiny = 1e-300
    b = x + 1 - a
    c, d = 1 / tiny, 1 / b
    h = d
    for i in range(1, 10_000):
        an = -i * (i - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        h *= d * c
        if abs(d * c - 1) < 1e-16:
            break
    return 1 - front * h


def chi2_quantile(p: float, k: int) -> float:
    if not 0 < p < 1 or k < 1:
        raise ValueError(f"chi2_quantile({p}, {k}): needs 0 < p < 1 and k >= 1")
    lo, hi = 0.0, float(k)
    while gamma_p(k / 2, hi / 2) < p:
        hi *= 2
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if gamma_p(k / 2, mid / 2) < p else (lo, mid)
    return (lo + hi) / 2


def sigma_interval(sigma: float, n: int, confidence: float = 0.95) -> tuple[float, float]:
    """The two-sided chi-square confidence interval of a normal sigma from a sample sigma of n."""
    if n < 2:
        raise DatasheetError(f"{n} sample(s) give no interval of sigma")
    tail = (1 - confidence) / 2
    k = n - 1
    return (sigma * math.sqrt(k / chi2_quantile(1 - tail, k)), sigma * math.sqrt(k / chi2_quantile(tail, k)))


def statistics_of(values: list[float]) -> dict:
    if len(values) < 2:
        raise DatasheetError(f"{len(values)} offset sample(s); a sigma needs two")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    lo, hi = sigma_interval(sigma, len(values))
    return {"samples": len(values), "mean_mv": mean, "sigma_mv": sigma, "low_mv": mean - 3 * sigma,
            "high_mv": mean + 3 * sigma, "worst_mv": abs(mean) + 3 * sigma,
            "sigma_low_mv": lo, "sigma_high_mv": hi}


# signoff's samples

def printed(text: str, where: str) -> float:
    found = _PRINTED.findall(text)
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} 'vos_mv = ' lines, expected one")
    return float(found[0])


def signoff_samples(folder) -> dict[str, dict[int, float]]:
    """Each corner's samples from spec/offset/CORNER_sample_N/run.log of a signoff run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder; signoff's offset bench writes it")
    found = {}
    for run in sorted(folder.iterdir()):
        match = _SAMPLE.match(run.name)
        if not match:
            continue
        log = run / "run.log"
        try:
            text = log.read_text(errors="replace")
        except OSError:
            raise DatasheetError(f"{log}: no printout of this sample") from None
        found.setdefault(match[1], {})[int(match[2])] = printed(text, str(log))
    if not found:
        raise DatasheetError(f"{folder}: no CORNER_sample_N folder")
    for corner, samples in found.items():
        if sorted(samples) != list(range(1, len(samples) + 1)):
            raise DatasheetError(f"{folder}: the samples of {corner} are not 1 to {len(samples)}")
    return found


def check_ends(samples: dict[str, dict[int, float]], ends: dict[str, tuple[float, float]]):
    """The printouts' mean +- 3 sigma against values.csv, corner by corner."""
    if set(samples) != set(ends):
        raise DatasheetError(f"offset samples at {', '.join(sorted(samples))}, values.csv's ends at "
                             f"{', '.join(sorted(ends))}")
    for corner, values in samples.items():
        found = statistics_of(list(values.values()))
        for mine, theirs in zip((found["low_mv"], found["high_mv"]), ends[corner]):
            if not math.isclose(mine, theirs, rel_tol=1e-6, abs_tol=1e-9):
                raise DatasheetError(f"offset at {corner}: the printouts give {mine:.6g} mV where "
                                     f"values.csv holds {theirs:.6g} mV")


# the long run

def seeds(count: int) -> list[int]:
    """The fixed seed list: 1 to count, so the first seeds are signoff's own samples."""
    if count < 2:
        raise DatasheetError(f"--samples {count}: a sigma needs two samples")
    return list(range(1, count + 1))


def long_run(spec, cell: str, corner_name: str, count: int, root: Path, signoff: Path, out: Path,
             command: str, log=print) -> dict:
    """The offset bench on the extracted netlist of signoff's run, at one corner, over a fixed
    list of seeds, one ngspice run (one thread) at a time."""
    corners = {c.name: c for c in spec.corners}
    if corner_name not in corners:
        raise DatasheetError(f"{corner_name}: not a corner of {spec.path} ({', '.join(corners)})")
    offset_folder = signoff / "spec" / "offset"
    theirs = signoff_samples(offset_folder).get(corner_name)
    if not theirs:
        raise DatasheetError(f"{offset_folder}: no sample at {corner_name}")
    netlist = offset_folder / f"{corner_name}_sample_1" / "cells.spice"
    if not netlist.is_file():
        raise DatasheetError(f"{netlist}: no extracted netlist")
    bench = root / "benches" / spec.topology / "offset.sp"
    files = DesignFiles(netlist, root / "designs" / cell / "bias.spice", root / "designs" / cell / "conditions.spice")
    out.mkdir(parents=True, exist_ok=True)
    deck = out / "offset.sp"
    try:
        deck.write_text(corner_deck(bench.read_text(), files, cell, corners[corner_name], mismatch=True,
                                    passive_mismatch=True))
    except (OSError, NgspiceError) as error:
        raise DatasheetError(f"{bench}: {error}") from None

    head, dirty = checkout(root)
    started = time.monotonic()
    values = {}
    for seed in seeds(count):
        try:
            figures = run_deck(deck, out / "runs" / f"{seed:04d}", want=["vos_mv"], seed=seed)
        except NgspiceError as error:
            raise DatasheetError(f"seed {seed}: {error}") from None
        values[seed] = figures["vos_mv"]
        if seed in theirs and not math.isclose(values[seed], theirs[seed], rel_tol=1e-5, abs_tol=1e-6):
            raise DatasheetError(f"seed {seed} gives {values[seed]:.6g} mV where signoff's sample {seed} "
                                 f"at {corner_name} printed {theirs[seed]:.6g} mV; the deck is not signoff's")
        if seed % 50 == 0:
            log(f"mc400 {cell}: {seed} of {count} samples, {time.monotonic() - started:.0f} s")
    elapsed = time.monotonic() - started

    with (out / "samples.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "vos_mv"])
        writer.writerows((seed, f"{value:.7g}") for seed, value in values.items())
    summary = {
        "written_by": "cutline mc400",
        "cell": cell,
        "corner": corner_name,
        "netlist": str(netlist.relative_to(root) if netlist.is_relative_to(root) else netlist),
        "seeds": [1, count],
        "repeated": sum(1 for s in values if s in theirs),
        "commit": head + (" with uncommitted changes" if dirty else ""),
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d"),
        "command": command,
        "seconds": round(elapsed, 1),
        "statistics": statistics_of(list(values.values())),
        "signoff": statistics_of(list(theirs.values())),
    }
    (out / SUMMARY).write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def read_summary(path) -> dict | None:
    """A long run's summary, or None when none was made; a garbled one is an error."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        data = json.loads(path.read_text())
        stats = data["statistics"]
        for key in ("samples", "mean_mv", "sigma_mv", "sigma_low_mv", "sigma_high_mv"):
            float(stats[key])
        for key in ("cell", "corner", "commit", "date", "command"):
            str(data[key])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a summary of make mc400 ({error})") from None
    return data


def read_samples(path) -> list[float]:
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
        return [float(row["vos_mv"]) for row in rows]
    except (OSError, KeyError, TypeError, ValueError, csv.Error) as error:
        raise DatasheetError(f"{path}: not the samples of make mc400 ({error})") from None
