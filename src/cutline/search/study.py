"""Least-area two_stage: Optuna's TPE over the model's design variables, judged by ngspice, asked
and told in batches in a storage that a stopped run resumes."""
from __future__ import annotations

import hashlib
import json
import math
from pathlib import Path

import numpy as np

from cutline.search import plain
from cutline.search.batch import Pool
from cutline.search import judge
from cutline.search.rules import BENCHES, SearchError, Trial, rules
from cutline.search.screen import OFFSET_FIGURES, history_of, learned_offsets
from cutline.search.space import Inputs, distributions


# the study

# the search's own code, which every study name hashes
SEARCH_MODULES = ("rules", "space", "screen", "judge", "study", "batch", "plain", "phase_one")


def digest(*parts: bytes) -> str:
    h = hashlib.sha256()
    for part in parts:
        h.update(hashlib.sha256(part).digest())
    return h.hexdigest()[:12]


def study_name(cell: str, spec, tables_folder: Path, benches: Path, trials: int,
               start: dict | None = None, source: Path | None = None, phase: str = "",
               tag: str = "") -> str:
    """The cell, the phase, the budget and a hash of the spec as read, the table headers, the
    model, the benches and the design the search begins with, then tag; source is the package's
    folder (a test gives a copy)."""
    source = Path(source) if source else Path(__file__).resolve().parents[1]
    parts = [spec.canonical().encode()]
    if start is not None:
        parts.append(json.dumps(start, sort_keys=True).encode())
    for path in sorted(Path(tables_folder).glob("sg13_lv_*.npz")):
        with np.load(path, allow_pickle=False) as data:
            parts.append(str(data["header"]).encode())
    parts += [(Path(tables_folder) / name).read_bytes() for name in ("mismatch.json", "passives.json")]
    for module in ("models/two_stage.py", "models/common.py", "models/fidelity.py", "layout/plan.py",
                   "stability/check.py", "stability/smallsignal.py", "stability/routh.py",
                   *(f"search/{name}.py" for name in SEARCH_MODULES), "ngspice.py", "conditions.py"):
        parts.append((source / module).read_bytes())
    parts += [(benches / f"{bench}.sp").read_bytes() for bench in (*BENCHES, "offset")]
    return "-".join(x for x in (cell, phase, f"t{trials}", digest(*parts), tag) if x)


class StorageError(SearchError):
    """A storage URL that cannot be opened or reached, with the reason."""


# user attributes a trial asked again keeps from the trial it replaces
CARRIED = ("everywhere", "offsets")


def default_storage(inputs: Inputs) -> str:
    return f"sqlite:///{inputs.out / 'study.db'}"


def sampler_for(seed: int, worker: int, told: int):
    """TPE seeded by the spec's seed, the worker and the number of complete trials, so that a
    batch asks the same whether the run went on or was stopped and started again."""
    import optuna
    return optuna.samplers.TPESampler(seed=(seed + worker) * 1_000_003 + told, multivariate=True,
                                      constant_liar=True, n_startup_trials=16)


def open_study(inputs: Inputs, name: str, seed: int, storage: str | None = None, worker: int = 0):
    """The study in its storage; trials this worker left RUNNING become FAIL and are asked again.

    Worker k is one process at a time, so a trial it left RUNNING has no live worker. A trial is
    asked before its worker is written, so a RUNNING trial without a worker is stale only in the
    default storage, which no other worker shares; in a storage given by URL it may be a live
    worker's newest trial, and is left alone.
    """
    import optuna
    from optuna.trial import TrialState

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    inputs.out.mkdir(parents=True, exist_ok=True)
    url = storage or default_storage(inputs)
    try:
        if url.startswith("postgresql"):
            import psycopg  # noqa: F401  (the driver SQLAlchemy loads for this URL)
        study = create(url, name, sampler_for(seed, worker, 0))
        unowned = None if storage else worker
        stale = [t for t in study.get_trials(deepcopy=False, states=(TrialState.RUNNING,))
                 if t.user_attrs.get("worker", unowned) == worker]
        for frozen in stale:
            study.tell(frozen.number, state=TrialState.FAIL)
            attrs = {k: frozen.user_attrs[k] for k in CARRIED if k in frozen.user_attrs}
            study.enqueue_trial(dict(frozen.params), user_attrs=attrs | {"asked_again_for": frozen.number},
                                skip_if_exists=False)
    except ImportError as error:
        raise StorageError(f"storage {redacted(url)}: {error}") from None
    except Exception as error:
        # a URL Optuna cannot parse raises ValueError, a database that cannot be reached the driver's
        if not (isinstance(error, ValueError) or storage_error(error)):
            raise
        raise StorageError(f"storage {redacted(url)}: {reason(error)}") from None
    return study, [t.number for t in stale]


def reason(error: Exception) -> str:
    """The error's type and the first line of its text."""
    text = str(error).splitlines()[0] if str(error) else "no reason given"
    return f"{type(error).__name__}: {text}"


# Optuna's tables, and the one that loses sees a duplicate key or table
CREATE_TRIES = 3


def create(url: str, name: str, sampler):
    import optuna
    import sqlalchemy.exc
    for attempt in range(1, CREATE_TRIES + 1):
        try:
            return optuna.create_study(storage=url, sampler=sampler, study_name=name,
                                       direction="minimize", load_if_exists=True)
        except (sqlalchemy.exc.IntegrityError, sqlalchemy.exc.ProgrammingError):
            if attempt == CREATE_TRIES:
                raise


def redacted(url: str) -> str:
    """The URL without its password."""
    import re
    return re.sub(r"(//[^:/@]+:)[^@]*@", r"\1***@", url)


def complete(study) -> list:
    from optuna.trial import TrialState
    return study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,))


def search(inputs: Inputs, trials: int, jobs: int, name: str, log=print, start=None,
           storage: str | None = None, worker: int = 0) -> dict:
    """Ask and tell in the spec's batches until the study holds trials complete trials.

    start, the variables of a design to try first, is asked by worker 0 unless a trial of the
    study already has them, and is simulated at every judged corner whatever the model says. Trials left RUNNING by a
    stopped run of this worker are asked again first, as one batch, so a stopped and resumed
    run asks and tells what an uninterrupted one does. With several workers on one storage, each
    asks while the study holds fewer than trials complete, running or waiting trials, and a trial
    asked past that count (two workers asking at once) is told FAIL unrun.
    """
    spec = inputs.spec
    rows = rules(spec)
    study, stale = open_study(inputs, name, spec.search.seed, storage, worker)
    if inputs.plain:
        space = plain.distributions(spec)
    else:
        space = distributions(spec)
    if stale:
        log(f"size: resumed {name}: trials {', '.join(map(str, stale))} were left running by "
            f"worker {worker}; they are failed and asked again")
    # worker 0 asks for the start design once, whenever it joins
    if start is not None and worker == 0:
        study.enqueue_trial(start, user_attrs={"everywhere": True}, skip_if_exists=True)
    done = len(complete(study))
    if done:
        log(f"size: resumed {name} with {done} complete trials")
    with Pool(jobs) as pool, judge.model_workers(inputs, jobs) as workers:
        try:
            loop(study, inputs, trials, rows, space, pool, workers, worker, log)
        except Exception as error:
            if not storage_error(error):
                raise
            raise StorageError(f"storage {redacted(storage or default_storage(inputs))} lost "
                               f"after {pool.count} ngspice runs of this worker: {reason(error)}; "
                               "every trial told before stays in the study") from None
        runs = pool.count
    return {"study": study, "runs": runs, "resumed": bool(stale) or done > 0}


def storage_error(error: Exception) -> bool:
    """An error of the database behind Optuna's storage."""
    import optuna
    try:
        import sqlalchemy.exc
        kinds = (sqlalchemy.exc.SQLAlchemyError, optuna.exceptions.StorageInternalError)
    except ImportError:
        kinds = (optuna.exceptions.StorageInternalError,)
    return isinstance(error, kinds)


def loop(study, inputs: Inputs, trials: int, rows, space, pool: Pool, workers, worker: int, log):
    """Batches until the study holds trials complete, running or waiting trials."""
    from optuna.trial import TrialState

    spec = inputs.spec
    live = (TrialState.COMPLETE, TrialState.RUNNING, TrialState.WAITING)
    while True:
        waiting = study.get_trials(deepcopy=False, states=(TrialState.WAITING,))
        again = [t for t in waiting if "asked_again_for" in t.user_attrs]
        held = len(study.get_trials(deepcopy=False, states=live)) - len(waiting)
        # a batch that a stop cut short is finished on its own, so the batches that follow
        # begin where they would have
        batch = min(spec.search.batch, len(again) if again else trials - held)
        if batch <= 0:
            break
        told = len(complete(study))
        study.sampler = sampler_for(spec.search.seed, worker, told)
        # the model read with what the benches printed against it so far
        offsets = learned_offsets(history_of(complete(study)))
        asked, batch_trials = [], []
        for _ in range(batch):
            one = study.ask(space)
            one.set_user_attr("worker", worker)
            ahead = sum(t.number < one.number for t in study.get_trials(deepcopy=False, states=live))
            if ahead >= trials:
                study.tell(one, state=TrialState.FAIL)
                continue
            mine = one.user_attrs.get("offsets", offsets)
            one.set_user_attr("offsets", mine)
            trial = Trial(one.number, dict(one.params), offsets=mine,
                          everywhere=bool(one.user_attrs.get("everywhere")))
            asked.append(one)
            batch_trials.append(trial)
        if not asked:
            break
        before = pool.count
        judge.evaluate(batch_trials, inputs, pool, rows, workers)
        for asked_trial, trial in zip(asked, batch_trials):
            record(asked_trial, trial)
            study.tell(asked_trial, trial.objective)
        done = len(complete(study))
        best = least_estimate(complete(study))
        least = f"least box estimate {best.value:.0f} um2 (trial {best.number})" if best else \
            "no feasible trial yet"
        log(f"size: {done}/{trials} trials, {sum(feasible(t) for t in complete(study))} "
            f"feasible, {least}, {pool.count} ngspice runs ({pool.failed} failed), "
            f"{pool.count - before} in this batch")


def workers_of(study) -> list[int]:
    """The workers that told complete trials."""
    return sorted({int(t.user_attrs.get("worker", 0)) for t in complete(study)})


def record(asked, trial: Trial):
    asked.set_user_attr("runs", trial.runs)
    for key, value in trial.constraints.items():
        asked.set_constraint(key, float(value))
    # the model's own figures where a bench ran, from which later trials learn the offsets
    if trial.prediction is not None and trial.figures:
        raw = {}
        for corner in trial.figures:
            result = trial.prediction.corners.get(corner)
            if result is not None:
                raw[corner] = {f: result.figures[f] for f in OFFSET_FIGURES if f in result.figures}
                raw[corner]["temp_c"] = result.temp_c
        asked.set_user_attr("model_raw", raw)
    asked.set_user_attr("reason", trial.reason)
    asked.set_user_attr("misses", trial.misses)
    asked.set_user_attr("margins", trial.margins)
    asked.set_user_attr("figures", trial.figures)
    asked.set_user_attr("simulated", trial.simulated)
    if trial.prediction is not None:
        asked.set_user_attr("area", trial.prediction.area)


def feasible(frozen) -> bool:
    return (not frozen.user_attrs.get("reason") and bool(frozen.constraints)
            and all(x <= 0 for x in frozen.constraints.values()))


def ranked(frozens) -> list:
    """Feasible trials by box estimate, then by trial number."""
    return sorted((t for t in frozens if feasible(t)), key=lambda t: (t.value, t.number))


def least_estimate(frozens):
    found = ranked(frozens)
    return found[0] if found else None


def shortfall(frozens) -> str:
    """What stopped the trials, each with its count, and the closest trial with every miss."""
    frozens = [t for t in frozens if not feasible(t)]
    if not frozens:
        return "no trial was stopped"
    counts = {}
    for t in frozens:
        for what in t.user_attrs.get("misses") or {"unknown": ""}:
            counts[what] = counts.get(what, 0) + 1
    order = sorted(counts.items(), key=lambda item: (-item[1], item[0]))

    # closest: the least sum of misses, each in guard bands of its row
    def distance(t):
        return sum(max(0.0, x) for x in (t.constraints or {"none": math.inf}).values())

    closest = min(frozens, key=lambda t: (distance(t), t.number))
    misses = closest.user_attrs.get("misses") or {"unknown": closest.user_attrs.get("reason", "")}
    lines = [f"stopped {len(frozens)} trials: " + ", ".join(f"{what} {n}" for what, n in order),
             f"closest trial {closest.number} (misses summed {distance(closest):.3g} guard bands):"]
    lines += [f"  {why}" for why in misses.values()]
    return "\n".join(lines)
