"""The model-guided search against plain Optuna over raw widths and lengths, seed by seed."""
from __future__ import annotations

import dataclasses
import json
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cutline.conditions import DesignFiles
from cutline.models import two_stage
from cutline.search import study

ARMS = ("guided", "plain")
_ROUTH = re.compile(r"^Routh check (\w+): (\w+):")


def arm_inputs(inputs: study.Inputs, arm: str, seed: int, name: str, out: Path) -> study.Inputs:
    spec = dataclasses.replace(inputs.spec, search=dataclasses.replace(inputs.spec.search, seed=seed))
    return dataclasses.replace(inputs, spec=spec, out=out / name, plain=arm == "plain")


def runs_of(frozen) -> int:
    """The ngspice runs a told trial took; a trial that does not say fails the comparison."""
    runs = frozen.user_attrs.get("runs")
    if not isinstance(runs, int) or runs < 0:
        raise study.SearchError(f"trial {frozen.number} does not say how many ngspice runs it took")
    return runs


def first_feasible(frozens, batch: int) -> dict:
    """The first trial feasible at every judged corner, and the ngspice runs spent up to the end of
    its batch (a batch's runs go out together)."""
    ordered = sorted(frozens, key=lambda t: t.number)
    spent = [runs_of(t) for t in ordered]
    for k, frozen in enumerate(ordered):
        if study.feasible(frozen):
            end = (k // batch + 1) * batch
            return {"trial": frozen.number, "runs": sum(spent[:end])}
    return {"trial": None, "runs": sum(spent)}


def routh_stopped(frozens) -> list[tuple[int, str, str]]:
    """(trial, state, first corner named) of every trial the Routh check stopped."""
    out = []
    for frozen in frozens:
        why = (frozen.user_attrs.get("misses") or {}).get("routh")
        if not why:
            continue
        match = _ROUTH.match(why)
        if not match:
            raise study.SearchError(f"trial {frozen.number}: cannot read the Routh miss '{why}'")
        out.append((frozen.number, match[1], match[2]))
    return out


def pz_of_stopped(inputs: study.Inputs, frozens, out: Path, jobs: int) -> list[dict]:
    """The linearised .pz at the first corner the Routh check named, on the trial's own netlist."""
    from cutline.stability import study as stab
    corners = {c.name: c for c in inputs.spec.judged}
    stopped = routh_stopped(frozens)
    by_number = {t.number: t for t in frozens}

    def one(entry):
        number, state, corner = entry
        params = by_number[number].params
        folder = out / f"{number:04d}"
        sizing = two_stage.size(study.design_vars(params), inputs.tables, inputs.passives, inputs.cond,
                                inputs.design_corner)
        netlist, bias = study.write_design(sizing, folder, f"trial {number} of {inputs.out.name}",
                                           inputs.cell)
        point = stab.Point(float(params["cc_pf"]), inputs.spec.load_pf, 0.0, corners[corner])
        row = stab.run_point(point, inputs.benches, DesignFiles(netlist, bias, inputs.conditions),
                             folder, inputs.passives, transient=False, redraw=False)
        pole = row.get("pz", {}).get("state", "undecided")
        return {"trial": number, "routh": state, "corner": corner, "pz": pole,
                "reason": row.get("error") or row.get("pz", {}).get("reason", "")}

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, stopped))


def summary(frozens, batch: int) -> dict:
    complete = list(frozens)
    good = [t for t in complete if study.feasible(t)]
    first = first_feasible(complete, batch)
    least = min(good, key=lambda t: (t.value, t.number)) if good else None
    return {"complete": len(complete), "feasible": len(good),
            "feasible_fraction": len(good) / len(complete) if complete else 0.0,
            "first_feasible_trial": first["trial"], "runs_to_first_feasible": first["runs"],
            "runs": sum(runs_of(t) for t in complete),
            "least_box_estimate_um2": least.value if least else None,
            "least_trial": least.number if least else None}


def compare(inputs: study.Inputs, trials: int, seeds, jobs: int, out: Path, log=print) -> dict:
    """Both arms at every seed, on one spec, budget and batch; the result as a dict."""
    results = []
    for seed in seeds:
        for arm in ARMS:
            spec = inputs.spec
            name = study.study_name(inputs.cell, dataclasses.replace(
                spec, search=dataclasses.replace(spec.search, seed=seed)), inputs.tables.folder,
                inputs.benches, trials) + f"-{arm}-s{seed}"
            arm_in = arm_inputs(inputs, arm, seed, name, out)
            started = time.monotonic()
            log(f"compare: {arm}, seed {seed}: study {name}")
            found = study.search(arm_in, trials, jobs, name, log=log)
            frozens = study.complete(found["study"])
            entry = {"arm": arm, "seed": seed, "study": name,
                     "seconds": round(time.monotonic() - started, 1)} | summary(frozens, spec.search.batch)
            if arm == "guided":
                checks = pz_of_stopped(arm_in, frozens, out / name / "routh_pz", jobs)
                entry["routh_stopped"] = len(checks)
                entry["routh_stopped_pz"] = {k: sum(c["pz"] == k for c in checks)
                                             for k in ("stable", "unstable", "undecided")}
                entry["routh_checks"] = checks
            results.append(entry)
            (out / "compare.json").write_text(json.dumps(results, indent=1) + "\n")
            log(f"compare: {arm}, seed {seed}: {entry['feasible']} of {entry['complete']} feasible, "
                f"first at trial {entry['first_feasible_trial']} after {entry['runs_to_first_feasible']} "
                f"runs, least box estimate {entry['least_box_estimate_um2']}")
    return {"results": results}


def table(results: list[dict]) -> str:
    """Markdown, a row an arm and seed."""
    lines = ["| seed | search | ngspice runs to the first all-corner feasible design | its trial "
             "| feasible fraction | least box estimate (um2) | ngspice runs in all | stopped by Routh "
             "(.pz stable / unstable / undecided) |", "|" + "---|" * 8]
    for r in results:
        runs = r["runs_to_first_feasible"] if r["first_feasible_trial"] is not None else \
            f"none in {r['runs']}"
        least = f"{r['least_box_estimate_um2']:.0f} (trial {r['least_trial']})" \
            if r["least_box_estimate_um2"] is not None else "none"
        routh = "-" if r["arm"] == "plain" else \
            f"{r['routh_stopped']} ({r['routh_stopped_pz']['stable']} / " \
            f"{r['routh_stopped_pz']['unstable']} / {r['routh_stopped_pz']['undecided']})"
        lines.append(f"| {r['seed']} | {r['arm']} | {runs} | {r['first_feasible_trial']} "
                     f"| {r['feasible']}/{r['complete']} ({100 * r['feasible_fraction']:.1f} %) | {least} "
                     f"| {r['runs']} | {routh} |")
    return "\n".join(lines) + "\n"
