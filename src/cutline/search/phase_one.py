"""Phase one of a search from nothing: Optuna on the model alone until a count of designs meet
every rule, then the least boxes simulated at every judged corner. Phase two begins at the least
of them that passes."""
from __future__ import annotations

import dataclasses
import json
import math
from pathlib import Path

from cutline.search import judge, study
from cutline.search.batch import Pool
from cutline.search.rules import MISSING_BANDS, Limit, SearchError, Trial, crossing_names, rules
from cutline.search.screen import model_step
from cutline.search.space import Inputs, distributions

PICK = "pick.json"
NO_START = "no_start.txt"
# a feasible trial's value is its box over this, less 1, so that it sorts under every miss
AREA_SCALE_UM2 = 1e6
# TPE asks the first trials (the directed probes among them), then CMA-ES goes on from the best
# of those, two batches a generation. TPE alone closed in too slowly on the narrow region where
# gain, UGF and the margins meet: three seeds of it, 430 trials each, had no design meeting every
# rule at the spec's corners.
TPE_TRIALS = 32
CMA_POPULATION = 16


class NoStart(SearchError):
    """Phase one found no design to begin from; runs are the ngspice runs it spent."""

    def __init__(self, text: str, runs: int = 0):
        super().__init__(text)
        self.runs = runs


def held(spec) -> list[Limit]:
    """Every rule, each held past its guarded limit by the spec's phase_one.hold."""
    hold = spec.search.phase_one.hold
    out = []
    for row in rules(spec):
        extra = hold.get(row.row, 0.0)
        crossing = None if row.crossing_guard is None else row.crossing_guard + extra
        out.append(dataclasses.replace(row, guard=row.guard + extra, crossing_guard=crossing))
    return out


def misses(trial: Trial, crossings=frozenset()) -> float:
    """The summed misses in guard bands. A Routh check that failed, no model at all, or crossings
    left unpredicted because the spec's corners missed, each count MISSING_BANDS more."""
    total = sum(max(0.0, x) for name, x in trial.constraints.items() if name != "stability")
    if trial.constraints.get("stability", 1.0) > 0:
        total += MISSING_BANDS
    predicted = set(trial.prediction.corners) if trial.prediction is not None else set()
    if crossings and not set(crossings) <= predicted:
        total += MISSING_BANDS
    return total


def value(trial: Trial, crossings=frozenset()) -> float:
    """What Optuna minimises: the summed misses, or for a design that meets every rule by the
    model, its box estimate scaled under 0."""
    missed = misses(trial, crossings)
    if missed > 0:
        return missed
    if trial.reason:
        return MISSING_BANDS
    return trial.objective / AREA_SCALE_UM2 - 1.0


def model_feasible(frozen) -> bool:
    return frozen.value is not None and frozen.value < 0


_INPUTS = None
_ROWS = None


def _in_worker(trial: Trial) -> Trial:
    return model_only(trial, _INPUTS, _ROWS)


def model_only(trial: Trial, inputs: Inputs, rows: list[Limit]) -> Trial:
    # the crossings cost four times the spec's corners, so they wait for a trial that meets those
    model_step(trial, inputs, rows, staged=True)
    judge.unjudged(trial, inputs, rows)
    return trial


def run(inputs: Inputs, name: str, jobs: int, trials: int | None = None, log=print) -> dict:
    """Ask and tell batches on the model alone until phase_one.feasible designs meet every rule
    or the trial count is spent; resumes a stopped run as the simulated search does."""
    global _INPUTS, _ROWS
    from optuna.trial import TrialState

    spec = inputs.spec
    settings = spec.search.phase_one
    cap = trials or settings.trials
    rows = held(spec)
    space = distributions(spec)
    crossings = crossing_names(spec)
    found, stale = study.open_study(inputs, name, spec.search.seed)
    # the edges the check before the trials probed, so the sampler knows the corners of the space
    if not found.get_trials(deepcopy=False):
        from cutline.search.reach import directed
        for params in directed(inputs.space).values():
            found.enqueue_trial(params)
    if stale:
        log(f"phase one: resumed {name}: trials {', '.join(map(str, stale))} are asked again")
    _INPUTS, _ROWS = inputs, rows
    try:
        with judge.model_workers(inputs, jobs) as workers:
            batches = 0
            while True:
                done = study.complete(found)
                good = sum(model_feasible(t) for t in done)
                waiting = found.get_trials(deepcopy=False, states=(TrialState.WAITING,))
                batch = len(waiting) if waiting else min(spec.search.batch, cap - len(done))
                if good >= settings.feasible or batch <= 0:
                    break
                found.sampler = sampler(found, spec.search.seed, done)
                asked = [found.ask(space) for _ in range(batch)]
                batch_trials = [Trial(a.number, dict(a.params)) for a in asked]
                if workers is None:
                    batch_trials = [model_only(t, inputs, rows) for t in batch_trials]
                else:
                    batch_trials = list(workers.map(_in_worker, batch_trials))
                for one, trial in zip(asked, batch_trials):
                    one.set_user_attr("misses", trial.misses)
                    one.set_user_attr("reason", trial.reason)
                    one.set_user_attr("constraints", trial.constraints)
                    one.set_user_attr("box_estimate_um2", trial.objective)
                    found.tell(one, value(trial, crossings))
                batches += 1
                if batches % 25 == 0:
                    log(f"phase one: {len(done) + batch} trials, {good} meet every rule by the model")
    finally:
        _INPUTS = _ROWS = None
    done = study.complete(found)
    good = sorted((t for t in done if model_feasible(t)), key=lambda t: (t.value, t.number))
    log(f"phase one: {len(done)} trials on the model, {len(good)} meet every rule"
        + (f", least box estimate {good[0].user_attrs['box_estimate_um2']:.0f} um2 (trial "
           f"{good[0].number})" if good else ""))
    return {"study": found, "feasible": good, "trials": len(done)}


def sampler(found, seed: int, done):
    """TPE for the first TPE_TRIALS, then CMA-ES from the best of them, seeded from the spec."""
    import warnings

    import optuna

    if len(done) < TPE_TRIALS:
        return study.sampler_for(seed, 0, len(done))
    first = [t for t in done if t.number < TPE_TRIALS and t.value is not None]
    best = min(first, key=lambda t: (t.value, t.number))
    # x0 is deprecated in Optuna 4.9 and kept to 6.0; with_margin is marked experimental
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        return optuna.samplers.CmaEsSampler(x0=dict(best.params), seed=seed * 1_000_003 + TPE_TRIALS,
                                            popsize=CMA_POPULATION, with_margin=True,
                                            n_startup_trials=0, warn_independent_sampling=False)


def closest(frozens) -> str:
    """The trial with the least summed misses, and each of its misses."""
    if not frozens:
        return "no trial was told"
    best = min(frozens, key=lambda t: (t.value, t.number))
    lines = [f"closest trial {best.number} (misses summed {best.value:.3g} guard bands by the model):"]
    lines += [f"  {why}" for why in (best.user_attrs.get("misses") or {"unknown": "no reason kept"}).values()]
    return "\n".join(lines)


def bench(inputs: Inputs, frozens, jobs: int, folder: Path) -> tuple[list[Trial], int]:
    """The given trials simulated at every judged corner and judged by every rule unheld."""
    trials = [Trial(t.number, dict(t.params), everywhere=True) for t in frozens]
    with Pool(jobs) as pool:
        judge.evaluate(trials, inputs, pool, rules(inputs.spec),
                       folder=lambda trial: folder / f"{trial.number:04d}")
        runs = pool.count
    return trials, runs


def start(inputs: Inputs, name: str, jobs: int, log=print) -> dict:
    """Phase one and its benches, or the pick a run before stored; raises SearchError with the
    closest design when nothing can be begun from."""
    folder = inputs.out
    stored = read_pick(folder)
    if stored is not None:
        log(f"phase one: {name} picked trial {stored['trial']} before (read from {folder / PICK})")
        return stored
    settings = inputs.spec.search.phase_one
    found = run(inputs, name, jobs, log=log)
    if not found["feasible"]:
        text = (f"phase one: no design met every rule by the model in {found['trials']} trials of "
                f"{name}\n{closest(study.complete(found['study']))}")
        (folder / NO_START).write_text(text + "\n")
        raise NoStart(text)
    least = found["feasible"][:settings.benched]
    log(f"phase one: simulating trials {', '.join(str(t.number) for t in least)} at all "
        f"{len(inputs.spec.judged)} judged corners")
    trials, runs = bench(inputs, least, jobs, folder / "bench")
    entries = []
    for frozen, trial in zip(least, trials):
        entries.append({"trial": trial.number, "box_estimate_um2": frozen.user_attrs["box_estimate_um2"],
                        "passed": trial.feasible, "misses": trial.misses, "runs": trial.runs})
        log(f"phase one: trial {trial.number}, box estimate {entries[-1]['box_estimate_um2']:.0f} um2: "
            + ("passed at every judged corner" if trial.feasible else f"missed: {trial.reason}"))
    passed = [e for e in entries if e["passed"]]
    if not passed:
        near = min(trials, key=lambda t: (sum(max(0.0, x) for x in t.constraints.values()), t.number))
        text = (f"phase one: none of the {len(trials)} least box estimates of {name} passed at every "
                f"judged corner ({runs} ngspice runs)\nclosest trial {near.number}:\n"
                + "\n".join(f"  {why}" for why in near.misses.values()))
        (folder / NO_START).write_text(text + "\n")
        raise NoStart(text, runs)
    chosen = min(passed, key=lambda e: (e["box_estimate_um2"], e["trial"]))
    params = next(t.params for t in least if t.number == chosen["trial"])
    data = {"written_by": "cutline size, phase one", "study": name, "spec": str(inputs.spec.path),
            "spec_read_sha256": inputs.spec.digest(), "seed": inputs.spec.search.seed,
            "trials": found["trials"], "model_feasible": len(found["feasible"]),
            "hold": inputs.spec.search.phase_one.hold, "trial": chosen["trial"],
            "box_estimate_um2": chosen["box_estimate_um2"], "variables": params,
            "bench_runs": runs, "benched": entries}
    (folder / PICK).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    (folder / NO_START).unlink(missing_ok=True)
    log(f"phase one: phase two begins at trial {chosen['trial']} (wrote {folder / PICK})")
    return data


PICK_KEYS = {"study": str, "trial": int, "variables": dict, "bench_runs": int, "benched": list}


def read_pick(folder: Path) -> dict | None:
    """A stored pick, None when phase one has not picked; a garbled one raises SearchError."""
    path = folder / PICK
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise SearchError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise SearchError(f"{path}: not a JSON object")
    for key, kind in PICK_KEYS.items():
        if not isinstance(data.get(key), kind) or isinstance(data.get(key), bool):
            raise SearchError(f"{path}: {key}: {data.get(key)!r} is not a {kind.__name__}")
    if data["study"] != folder.name:
        raise SearchError(f"{path}: written for study {data['study']}, not {folder.name}")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in data["variables"].values()):
        raise SearchError(f"{path}: variables: not every value is a finite number")
    return data
