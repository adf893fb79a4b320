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
from cutline.search import judge, phase_one, rules, space, study

ARMS = ("guided", "plain")
_ROUTH = re.compile(r"^Routh check (\w+): (\w+):")


def arm_inputs(inputs: space.Inputs, arm: str, seed: int, name: str, out: Path) -> space.Inputs:
    spec = dataclasses.replace(inputs.spec, search=dataclasses.replace(inputs.spec.search, seed=seed))
    return dataclasses.replace(inputs, spec=spec, out=out / name, plain=arm == "plain")


def runs_of(frozen) -> int:
    """The ngspice runs a told trial took; a trial that does not say fails the comparison."""
    runs = frozen.user_attrs.get("runs")
    if not isinstance(runs, int) or runs < 0:
        raise rules.SearchError(f"trial {frozen.number} does not say how many ngspice runs it took")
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
            raise rules.SearchError(f"trial {frozen.number}: cannot read the Routh miss '{why}'")
        out.append((frozen.number, match[1], match[2]))
    return out


def pz_of_stopped(inputs: space.Inputs, frozens, out: Path, jobs: int) -> list[dict]:
    """The linearised .pz at the first corner the Routh check named, on the trial's own netlist."""
    from cutline.stability import study as stab
    corners = {c.name: c for c in inputs.spec.judged}
    stopped = routh_stopped(frozens)
    by_number = {t.number: t for t in frozens}

    def one(entry):
        number, state, corner = entry
        params = by_number[number].params
        folder = out / f"{number:04d}"
        sizing = two_stage.size(space.design_vars(params), inputs.tables, inputs.passives, inputs.cond,
                                inputs.design_corner)
        netlist, bias = judge.write_design(sizing, folder, f"trial {number} of {inputs.out.name}",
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


def begin(inputs: space.Inputs, seed: int, jobs: int, out: Path, log=print) -> dict:
    """The guided arm's start from nothing: phase one's pick, or the reason there is none."""
    spec = dataclasses.replace(inputs.spec, search=dataclasses.replace(inputs.spec.search, seed=seed))
    name = study.study_name(inputs.cell, spec, inputs.tables.folder, inputs.benches,
                            spec.search.phase_one.trials, phase="p1") + f"-s{seed}"
    first = dataclasses.replace(inputs, spec=spec, out=out / name)
    first.out.mkdir(parents=True, exist_ok=True)
    try:
        pick = phase_one.start(first, name, jobs, log=log)
    except phase_one.NoStart as error:
        return {"phase_one": name, "pick": None, "reason": str(error).split("\n")[0],
                "bench_runs": error.runs}
    return {"phase_one": name, "pick": pick, "bench_runs": pick["bench_runs"]}


def compare(inputs: space.Inputs, trials: int, seeds, jobs: int, out: Path, log=print) -> dict:
    """Both arms at every seed, on one spec, budget and batch; the result as a dict. The guided arm
    begins from nothing as `cutline size` does: phase one, its least boxes benched, then the
    search from the least that passed; its runs count the benched ones."""
    results = []
    for seed in seeds:
        for arm in ARMS:
            spec = inputs.spec
            seeded = dataclasses.replace(spec, search=dataclasses.replace(spec.search, seed=seed))
            started = time.monotonic()
            start, tag, first = None, "", None
            if arm == "guided":
                first = begin(inputs, seed, jobs, out, log)
                if first["pick"] is None:
                    log(f"compare: guided, seed {seed}: {first['reason']}")
                    entry = {"arm": arm, "seed": seed, "study": first["phase_one"],
                             "seconds": round(time.monotonic() - started, 1), "phase_one": first,
                             "complete": 0, "feasible": 0, "feasible_fraction": 0.0,
                             "first_feasible_trial": None, "runs_to_first_feasible": first["bench_runs"],
                             "runs": first["bench_runs"], "least_box_estimate_um2": None,
                             "least_trial": None, "routh_stopped": 0,
                             "routh_stopped_pz": {"stable": 0, "unstable": 0, "undecided": 0},
                             "routh_checks": []}
                    results.append(entry)
                    (out / "compare.json").write_text(json.dumps(results, indent=1) + "\n")
                    continue
                start, tag = first["pick"]["variables"], f"p1t{first['pick']['trial']}"
            name = study.study_name(inputs.cell, seeded, inputs.tables.folder, inputs.benches, trials,
                                    start, tag=tag) + f"-{arm}-s{seed}"
            arm_in = arm_inputs(inputs, arm, seed, name, out)
            log(f"compare: {arm}, seed {seed}: study {name}")
            found = study.search(arm_in, trials, jobs, name, log=log, start=start)
            frozens = study.complete(found["study"])
            entry = {"arm": arm, "seed": seed, "study": name,
                     "seconds": round(time.monotonic() - started, 1)} | summary(frozens, spec.search.batch)
            if first is not None:
                entry["phase_one"] = {k: v for k, v in first.items() if k != "pick"} | {
                    "trials": first["pick"]["trials"], "model_feasible": first["pick"]["model_feasible"],
                    "trial": first["pick"]["trial"],
                    "passed": sum(e["passed"] for e in first["pick"]["benched"]),
                    "benched": len(first["pick"]["benched"])}
                entry["runs_to_first_feasible"] += first["bench_runs"]
                entry["runs"] += first["bench_runs"]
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
             "(.pz stable / unstable / undecided) | phase one |", "|" + "---|" * 9]
    for r in results:
        runs = r["runs_to_first_feasible"] if r["first_feasible_trial"] is not None else \
            f"none in {r['runs']}"
        least = f"{r['least_box_estimate_um2']:.0f} (trial {r['least_trial']})" \
            if r["least_box_estimate_um2"] is not None else "none"
        routh = "-" if r["arm"] == "plain" else \
            f"{r['routh_stopped']} ({r['routh_stopped_pz']['stable']} / " \
            f"{r['routh_stopped_pz']['unstable']} / {r['routh_stopped_pz']['undecided']})"
        first = r.get("phase_one")
        if first is None:
            begun = "-"
        elif "trials" in first:
            begun = (f"{first['trials']} trials, {first['model_feasible']} met every rule, "
                     f"{first['passed']} of {first['benched']} benched passed, trial {first['trial']}")
        else:
            begun = f"no start: {first['reason']}"
        lines.append(f"| {r['seed']} | {r['arm']} | {runs} | {r['first_feasible_trial']} "
                     f"| {r['feasible']}/{r['complete']} ({100 * r['feasible_fraction']:.1f} %) | {least} "
                     f"| {r['runs']} | {routh} | {begun} |")
    return "\n".join(lines) + "\n"
