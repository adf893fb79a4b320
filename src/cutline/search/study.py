"""Least-area two_stage: Optuna's TPE over the model's design variables, judged by ngspice."""
from __future__ import annotations

import contextlib
import hashlib
import json
import math
import multiprocessing
import statistics
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cutline.conditions import FILE as CONDITIONS, DesignFiles, corner_deck, write_conditions
from cutline.models import two_stage
from cutline.models.common import Conditions, ModelError, worst
from cutline.ngspice import NgspiceError
from cutline.search.batch import Outcome, Pool, Run
from cutline.stability import check
from cutline.tables.sweep import TableError

# design variables of two_stage: (low, high, step) for the default spec; space() draws the bias
# current, Cc and the lengths of another spec from its rows and load. The pair is NMOS, the only
# pair the op bench and the layout script draw.
FLOATS = {
    "ibias_ua": (4.0, 16.0, 0.5),
    "cc_pf": (0.3, 1.2, 0.01),
    "rz_gm6": (1.0, 12.0, 0.1),
    "gm_id.pair": (10.0, 20.0, 0.1),
    "gm_id.mirror": (6.0, 14.0, 0.1),
    "gm_id.second": (8.0, 18.0, 0.1),
    "gm_id.bias": (6.0, 14.0, 0.1),
    "l_um.pair": (1.0, 5.0, 0.01),
    "l_um.mirror": (0.5, 3.0, 0.01),
    "l_um.second": (0.3, 1.5, 0.01),
    "l_um.bias": (1.0, 5.0, 0.01),
    "finger_um.pair": (1.0, 8.0, 0.5),
    "finger_um.mirror": (1.0, 8.0, 0.5),
    "finger_um.second": (1.0, 8.0, 0.5),
    "finger_um.bias": (1.0, 8.0, 0.5),
}
INTEGERS = {"ratio_tail": (1, 6), "ratio_second": (4, 16)}
# the least bias current drawn, and the bias range as a span of the budget's top
IBIAS_FLOOR_UA = 0.5
IBIAS_SPAN = 8.0
# Cc over the load
CC_PER_LOAD = (0.15, 0.6)
# The base lengths hold a gain row of 61 dB (60 dB and its guard band). A higher row lengthens
# every group by 10^(dB over 61 / 40), near what two gain stages with gm/gds rising about in
# proportion to L need, up to the tables' longest device.
GAIN_BASE_DB = 61.0
L_MAX_UM = 8.0

# benches of every trial, and what each must print
BENCHES = {
    "op": tuple(f"m{k}_{q}" for k in range(1, 8) for q in ("vds_v", "vdsat_v")),
    "supply": ("idd_ua",),
    "loop": ("dc_gain_db", "ugf_mhz", "pm_deg"),
}
MAY_FAIL = {"loop": ("gm_db",)}
# rows judged by the model in every trial and simulated only for the laid-out candidates
MODELLED = {"offset_3sigma": "vos_mv", "area": "box_estimate_um2"}
SATURATION_SCALE_MV = 50.0
CANDIDATES = 3
# an infeasible trial without a box estimate
NO_AREA = 1e9


class SearchError(Exception):
    """A search that cannot run, with the reason."""


@dataclass
class Inputs:
    """What every trial reads."""
    spec: object
    cell: str
    tables: object
    passives: object
    mismatch: dict
    benches: Path               # benches/TOPOLOGY
    out: Path                   # build/size/STUDY

    @property
    def cond(self) -> Conditions:
        return Conditions.from_spec(self.spec).at(self.design_corner)

    @property
    def design_corner(self):
        return self.spec.design_corner

    @property
    def conditions(self) -> Path:
        """The study's conditions.spice, written from the spec on first use."""
        path = self.out / CONDITIONS
        if not path.is_file():
            write_conditions(self.spec, self.cell, self.out)
        return path

    @property
    def space(self) -> dict:
        return space(self.spec)


# rows

@dataclass(frozen=True)
class Limit:
    row: str
    bench: str
    figure: str
    sense: str              # min or max
    limit: float
    guard: float

    @property
    def guarded(self) -> float:
        return self.limit + self.guard if self.sense == "min" else self.limit - self.guard

    @property
    def scale(self) -> float:
        """A constraint's unit: the guard band, so a miss by one guard band reads 1."""
        return self.guard if self.guard > 0 else 0.01 * abs(self.limit)

    def margin(self, value: float, guarded: bool = True) -> float:
        """Positive when value meets the limit, in the row's unit."""
        bound = self.guarded if guarded else self.limit
        return value - bound if self.sense == "min" else bound - value


def limits(spec) -> list[Limit]:
    """The binding rows, each with its guard band, in the spec's order."""
    out = []
    for row in spec.binding:
        bench, figure = row.figure.split(".", 1)
        if row.name in MODELLED:
            bench, figure = "model", MODELLED[row.name]
        elif bench not in BENCHES or figure not in BENCHES[bench]:
            raise SearchError(f"row {row.name}: the search runs no bench that prints {row.figure}")
        sense, value = ("min", row.min) if row.min is not None else ("max", row.max)
        out.append(Limit(row.name, bench, figure, sense, float(value),
                         float(spec.search.guard_band.get(row.name, 0.0))))
    return out


# the space

def nice_step(span: float) -> float:
    """The largest of 1, 2 or 5 times a power of ten that cuts span into 80 steps or more."""
    raw = span / 80
    decade = 10 ** math.floor(math.log10(raw))
    return round(max(k * decade for k in (1, 2, 5) if k * decade <= raw * (1 + 1e-9)), 12)


def on_steps(low: float, high: float, step: float) -> tuple[float, float, float]:
    """low and high on a grid of step, with high reached from low in whole steps."""
    low = round(round(low / step) * step, 6)
    count = max(1, math.floor((high - low) / step + 1e-9))
    return low, round(low + count * step, 6), step


def guarded(spec, name: str) -> float | None:
    """A binding row's limit moved in by its guard band, or None without such a row."""
    try:
        row = spec.row(name)
    except KeyError:
        return None
    guard = spec.search.guard_band.get(name, 0.0)
    return row.min + guard if row.min is not None else row.max - guard


def ibias_top(spec) -> float:
    """The bias current that spends the supply-current budget at the least mirror ratios."""
    budget = guarded(spec, "supply_current")
    return budget / (1 + INTEGERS["ratio_tail"][0] + INTEGERS["ratio_second"][0])


def space(spec) -> dict[str, tuple]:
    """(low, high, step) of each float variable and (low, high) of each integer one."""
    out = dict(FLOATS)
    top = ibias_top(spec)
    if top < IBIAS_FLOOR_UA:
        raise SearchError(f"supply_current: the guarded budget of {guarded(spec, 'supply_current'):g} uA "
                          f"is under the space's least supply current, "
                          f"{IBIAS_FLOOR_UA * (1 + INTEGERS['ratio_tail'][0] + INTEGERS['ratio_second'][0]):g} uA "
                          f"(bias {IBIAS_FLOOR_UA:g} uA at mirror ratios {INTEGERS['ratio_tail'][0]} "
                          f"and {INTEGERS['ratio_second'][0]})")
    low = max(IBIAS_FLOOR_UA, top / IBIAS_SPAN)
    out["ibias_ua"] = on_steps(low, top, nice_step(top - low)) if top > low else (low, low, 0.01)
    cc_low, cc_high = (k * spec.load_pf for k in CC_PER_LOAD)
    out["cc_pf"] = on_steps(cc_low, cc_high, nice_step(cc_high - cc_low))
    gain = guarded(spec, "dc_gain") or GAIN_BASE_DB
    stretch = 10 ** (max(0.0, gain - GAIN_BASE_DB) / 40)
    for group in two_stage.GROUPS:
        low, high, step = FLOATS[f"l_um.{group}"]
        out[f"l_um.{group}"] = on_steps(low, min(L_MAX_UM, high * stretch), step)
    return out | {name: INTEGERS[name] for name in INTEGERS}


def distributions(spec) -> dict:
    from optuna.distributions import FloatDistribution, IntDistribution
    found = {}
    for name, bounds in space(spec).items():
        if name in INTEGERS:
            found[name] = IntDistribution(*bounds)
        else:
            low, high, step = bounds
            found[name] = FloatDistribution(low, high, step=step)
    return found


def design_vars(params: dict) -> two_stage.Vars:
    def group(prefix):
        return {g: float(params[f"{prefix}.{g}"]) for g in two_stage.GROUPS}

    return two_stage.Vars(pair="nmos", ibias_ua=float(params["ibias_ua"]),
                          ratio_tail=int(params["ratio_tail"]),
                          ratio_second=int(params["ratio_second"]),
                          cc_pf=float(params["cc_pf"]), rz_gm6=float(params["rz_gm6"]),
                          gm_id=group("gm_id"), l_um=group("l_um"), finger_um=group("finger_um"))


# one trial

@dataclass
class Trial:
    number: int
    params: dict
    sizing: object = None
    prediction: object = None
    reason: str = ""                        # why it is infeasible
    figures: dict = field(default_factory=dict)    # corner -> simulated figures
    failed: list = field(default_factory=list)     # failed runs with their reasons
    constraints: dict = field(default_factory=dict)   # name -> value, met when <= 0
    margins: dict = field(default_factory=dict)    # row -> worst corner, value, margins
    objective: float = NO_AREA
    stability: str = ""
    misses: dict = field(default_factory=dict)     # what stopped it (a row, model, routh) -> why

    @property
    def feasible(self) -> bool:
        return not self.reason

    def infeasible(self, reason: str, what: str):
        """Keep every miss; the reason is the first one."""
        if not self.reason:
            self.reason = reason
        self.misses.setdefault(what, reason)


def model_step(trial: Trial, inputs: Inputs, rows: list[Limit]):
    """Size at the design corner, predict every corner, the Routh check and the modelled rows."""
    try:
        v = design_vars(trial.params)
        sizing = two_stage.size(v, inputs.tables, inputs.passives, inputs.cond, inputs.design_corner)
        prediction = two_stage.predict(sizing, inputs.spec, inputs.tables, inputs.passives,
                                       inputs.mismatch)
    except (ModelError, TableError, ArithmeticError, ValueError, np.linalg.LinAlgError) as error:
        trial.infeasible(f"model: {type(error).__name__}: {error}", "model")
        return
    trial.sizing, trial.prediction = sizing, prediction
    trial.objective = prediction.area["box_estimate_um2"]
    verdict = check.sizing(prediction, inputs.cond.load_f)
    trial.stability = verdict.state
    if verdict.state != "stable":
        trial.infeasible(f"Routh check {verdict.state}: {verdict.reason}", "routh")
        return
    # Offset and box have no bench in a trial, so the model's figures decide them. The simulated
    # rows are screened by the model too, which saves the runs of a design the model calls short.
    for row in rows:
        try:
            corner, value = model_value(trial, row)
        except SearchError as error:
            trial.infeasible(f"model: {error}", "model")
            return
        if row.margin(value) < 0:
            trial.infeasible(f"{row.row} {value:.4g} by the model ({corner}) misses "
                             f"{row.guarded:g} (limit {row.limit:g}, guard band {row.guard:g})", row.row)


def model_value(trial: Trial, row: Limit) -> tuple[str, float]:
    """The model's worst corner of a row, or its box estimate."""
    if trial.prediction is None:
        raise SearchError("no model prediction")
    if row.figure == "box_estimate_um2":
        return "layout", trial.prediction.area[row.figure]
    values = {k: c.figures[row.figure] for k, c in trial.prediction.corners.items()
              if row.figure in c.figures}
    if len(values) != len(trial.prediction.corners):
        raise SearchError(f"the model gives no {row.figure} at every corner")
    return worst(values, row.sense)


def folder_of(inputs: Inputs, number: int) -> Path:
    return inputs.out / "runs" / f"{number:04d}"


def write_design(sizing, folder: Path, title: str) -> tuple[Path, Path]:
    folder.mkdir(parents=True, exist_ok=True)
    netlist, bias = folder / "two_stage.spice", folder / "bias.spice"
    netlist.write_text(two_stage.netlist_text(sizing, title))
    bias.write_text(two_stage.bias_text(sizing, title))
    return netlist, bias


def runs_of(trial: Trial, inputs: Inputs) -> list[Run]:
    folder = folder_of(inputs, trial.number)
    netlist, bias = write_design(trial.sizing, folder, f"trial {trial.number} of {inputs.out.name}")
    files = DesignFiles(netlist, bias, inputs.conditions)
    out = []
    for corner in inputs.spec.corners:
        for bench, want in BENCHES.items():
            text = (inputs.benches / f"{bench}.sp").read_text()
            deck = corner_deck(text, files, "two_stage", corner)
            out.append(Run((trial.number, corner.name, bench), deck, folder / corner.name / bench,
                           bench, want, MAY_FAIL.get(bench, ())))
    return out


def judge(trial: Trial, outcomes: list[Outcome], inputs: Inputs, rows: list[Limit]):
    """Figures, margins and the constraint vector (each entry <= 0 when met)."""
    for outcome in outcomes:
        _, corner, bench = outcome.key
        if outcome.ok:
            trial.figures.setdefault(corner, {}).update(outcome.figures)
        else:
            trial.failed.append(f"{corner} {bench}: {outcome.reason}")
    if trial.failed:
        trial.infeasible(f"{len(trial.failed)} failed runs, first {trial.failed[0]}", "runs")
    corners = [c.name for c in inputs.spec.corners]

    # every device in saturation at the input common mode
    sat = {}
    for corner in corners:
        f = trial.figures.get(corner, {})
        if all(f"m{k}_vds_v" in f for k in range(1, 8)):
            sat[corner] = min(f[f"m{k}_vds_v"] - f[f"m{k}_vdsat_v"] for k in range(1, 8)) * 1e3
    constraints = {}
    for row in rows:
        if row.bench == "model":
            corner, value = model_value(trial, row) if trial.prediction else (None, None)
        else:
            values = {c: trial.figures[c][row.figure] for c in corners
                      if row.figure in trial.figures.get(c, {})}
            corner, value = worst(values, row.sense) if len(values) == len(corners) else (None, None)
        if value is None:
            constraints[row.row] = 1.0
            trial.infeasible(f"{row.row}: no {row.figure} at every corner", row.row)
            continue
        margin = row.margin(value)
        trial.margins[row.row] = {"corner": corner, "value": value, "margin": row.margin(value, False),
                                  "guarded_margin": margin, "by": row.bench}
        constraints[row.row] = -margin / row.scale
        if margin < 0:
            trial.infeasible(f"{row.row} {value:.4g} at {corner} misses {row.guarded:g} "
                             f"(limit {row.limit:g}, guard band {row.guard:g})", row.row)
    if len(sat) == len(corners):
        corner, value = worst(sat, "min")
        trial.margins["saturation"] = {"corner": corner, "value": value, "margin": value,
                                       "guarded_margin": value, "by": "op"}
        constraints["saturation"] = -value / SATURATION_SCALE_MV
        if value < 0:
            trial.infeasible(f"saturation: a device is {-value:.0f} mV short of VDSsat at {corner}",
                             "saturation")
    else:
        constraints["saturation"] = 1.0
        trial.infeasible("saturation: no VDS and VDSsat of every device at every corner", "saturation")
    constraints["stability"] = 0.0 if trial.stability == "stable" else 1.0
    trial.constraints = constraints


def unjudged(trial: Trial, rows: list[Limit]):
    """The constraint vector of a trial stopped before simulation."""
    values = {}
    for row in rows:
        try:
            corner, value = model_value(trial, row)
            values[row.row] = -row.margin(value) / row.scale
        except SearchError:
            values[row.row] = 1.0
    values["saturation"] = 1.0
    if trial.prediction is not None:
        found = [min(op.vds - op.vdsat for name, op in c.ops.items() if name != "XM8")
                 for c in trial.prediction.corners.values() if c.ops]
        if len(found) == len(trial.prediction.corners):
            values["saturation"] = -min(found) * 1e3 / SATURATION_SCALE_MV
    values["stability"] = 0.0 if trial.stability == "stable" else 1.0
    trial.constraints = values


# the model step in forked workers, which share the loaded tables
_MODEL_INPUTS = None


def _model_in_worker(trial: Trial) -> Trial:
    model_step(trial, _MODEL_INPUTS, limits(_MODEL_INPUTS.spec))
    return trial


@contextlib.contextmanager
def model_workers(inputs: Inputs, jobs: int):
    """A process pool for the model step, or None for one job."""
    global _MODEL_INPUTS
    if jobs < 2:
        yield None
        return
    # load every table first, so the workers inherit them instead of each reading its own
    for corner in inputs.spec.corners:
        for kind in (two_stage.NMOS, two_stage.PMOS):
            inputs.tables.table(kind, corner.process, corner.temp_c)
    _MODEL_INPUTS = inputs
    try:
        context = multiprocessing.get_context("fork")
        with ProcessPoolExecutor(max_workers=jobs, mp_context=context) as workers:
            yield workers
    finally:
        _MODEL_INPUTS = None


def evaluate(trials: list[Trial], inputs: Inputs, pool: Pool, rows: list[Limit], workers=None):
    """Model, Routh check and ngspice for one batch; the runs of every trial go out together."""
    if workers is None:
        for trial in trials:
            model_step(trial, inputs, rows)
    else:
        trials[:] = list(workers.map(_model_in_worker, trials))
    runs = []
    for trial in trials:
        if trial.feasible:
            try:
                runs += runs_of(trial, inputs)
            except (NgspiceError, OSError) as error:
                trial.infeasible(f"bench: {error}", "runs")
    outcomes = pool.run(runs)
    for trial in trials:
        mine = [o for o in outcomes if o.key[0] == trial.number]
        if mine:
            judge(trial, mine, inputs, rows)
        else:
            unjudged(trial, rows)


# the study

def digest(*parts: bytes) -> str:
    h = hashlib.sha256()
    for part in parts:
        h.update(hashlib.sha256(part).digest())
    return h.hexdigest()[:12]


def study_name(cell: str, spec, tables_folder: Path, benches: Path, trials: int) -> str:
    """The cell, the budget and a hash of the spec as read, the table headers, the model and the benches."""
    source = Path(__file__).resolve().parents[1]
    parts = [spec.canonical().encode()]
    for path in sorted(Path(tables_folder).glob("sg13_lv_*.npz")):
        with np.load(path, allow_pickle=False) as data:
            parts.append(str(data["header"]).encode())
    parts += [(Path(tables_folder) / name).read_bytes() for name in ("mismatch.json", "passives.json")]
    for module in ("models/two_stage.py", "models/common.py", "models/fidelity.py",
                   "stability/check.py", "stability/smallsignal.py", "stability/routh.py",
                   "search/study.py", "search/batch.py", "ngspice.py", "conditions.py"):
        parts.append((source / module).read_bytes())
    parts += [(benches / f"{bench}.sp").read_bytes() for bench in (*BENCHES, "offset")]
    return f"{cell}-t{trials}-{digest(*parts)}"


def open_study(inputs: Inputs, name: str, seed: int):
    import optuna
    from optuna.trial import TrialState

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, constant_liar=True,
                                         n_startup_trials=16)
    inputs.out.mkdir(parents=True, exist_ok=True)
    study = optuna.create_study(storage=f"sqlite:///{inputs.out / 'study.db'}", sampler=sampler,
                                study_name=name, direction="minimize", load_if_exists=True)
    # a trial left RUNNING by a stopped run has no worker
    for frozen in study.get_trials(deepcopy=False, states=(TrialState.RUNNING,)):
        study.tell(frozen.number, state=TrialState.FAIL)
    return study


def complete(study) -> list:
    from optuna.trial import TrialState
    return study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,))


def search(inputs: Inputs, trials: int, jobs: int, name: str, log=print, start=None) -> dict:
    """Ask and tell in the spec's batches until the study holds trials complete trials.

    start, the variables of a design to try first, is taken only by a study with no trial yet.
    """
    spec = inputs.spec
    rows = limits(spec)
    study = open_study(inputs, name, spec.search.seed)
    space = distributions(spec)
    if start is not None and not study.get_trials(deepcopy=False):
        study.enqueue_trial(start)
    done = len(complete(study))
    if done:
        log(f"size: resumed {name} with {done} complete trials")
    with Pool(jobs) as pool, model_workers(inputs, jobs) as workers:
        while done < trials:
            batch = min(spec.search.batch, trials - done)
            asked = [study.ask(space) for _ in range(batch)]
            batch_trials = [Trial(t.number, dict(t.params)) for t in asked]
            evaluate(batch_trials, inputs, pool, rows, workers)
            for asked_trial, trial in zip(asked, batch_trials):
                record(asked_trial, trial)
                study.tell(asked_trial, trial.objective)
            done = len(complete(study))
            best = least_estimate(complete(study))
            least = f"least box estimate {best.value:.0f} um2 (trial {best.number})" if best else \
                "no feasible trial yet"
            log(f"size: {done}/{trials} trials, {sum(feasible(t) for t in complete(study))} "
                f"feasible, {least}, {pool.count} ngspice runs ({pool.failed} failed)")
        runs = pool.count
    return {"study": study, "runs": runs}


def record(asked, trial: Trial):
    for key, value in trial.constraints.items():
        asked.set_constraint(key, float(value))
    asked.set_user_attr("reason", trial.reason)
    asked.set_user_attr("misses", trial.misses)
    asked.set_user_attr("margins", trial.margins)
    asked.set_user_attr("figures", trial.figures)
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


# the candidates laid out

@dataclass
class Candidate:
    number: int
    estimate: float
    netlist: Path
    bias: Path
    box: float | None = None
    box_wh: tuple = ()
    offset: dict = field(default_factory=dict)   # corner -> vos statistics
    reason: str = ""


def least_box(candidates: list[Candidate]) -> Candidate | None:
    """The kept design: least measured box among those with no reason, then the lower trial."""
    good = [c for c in candidates if not c.reason and c.box is not None]
    return min(good, key=lambda c: (c.box, c.number)) if good else None


def offset_runs(candidate: Candidate, inputs: Inputs, folder: Path, samples: int) -> list[Run]:
    text = (inputs.benches / "offset.sp").read_text()
    out = []
    for corner in inputs.spec.corners:
        deck = corner_deck(text, DesignFiles(candidate.netlist, candidate.bias, inputs.conditions),
                           "two_stage", corner, mismatch=True)
        for seed in range(1, samples + 1):
            out.append(Run((candidate.number, corner.name, seed), deck,
                           folder / "offset" / corner.name / f"{seed:03d}", "offset", ("vos_mv",),
                           seed=seed))
    return out


def offset_statistics(values: list[float]) -> dict:
    """|mean| + 3 sigma of the samples, the form the model predicts."""
    if len(values) < 2:
        raise SearchError("under two offset samples")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return {"mean_mv": mean, "sigma_mv": sigma, "vos_mv": abs(mean) + 3 * sigma, "samples": len(values)}


def judge_offset(candidate: Candidate, outcomes: list[Outcome], row: Limit, corners):
    by_corner = {c: [] for c in corners}
    for outcome in outcomes:
        if not outcome.ok:
            candidate.reason = candidate.reason or f"offset run failed: {outcome.reason}"
            continue
        by_corner[outcome.key[1]].append(outcome.figures["vos_mv"])
    if candidate.reason:
        return
    candidate.offset = {c: offset_statistics(v) for c, v in by_corner.items()}
    corner, value = worst({c: s["vos_mv"] for c, s in candidate.offset.items()}, "max")
    if row.margin(value) < 0:
        candidate.reason = (f"simulated offset {value:.3g} mV at {corner} misses {row.guarded:g} mV "
                            f"(limit {row.limit:g}, guard band {row.guard:g})")


def lay_out(candidate: Candidate, root: Path, folder: Path, area_limit: float):
    import re
    import subprocess

    gds = folder / "two_stage.gds"
    command = [str(root / "scripts" / "klayout-run"), "-r", str(root / "src/cutline/layout/two_stage.py"),
               "-rd", f"netlist={candidate.netlist}", "-rd", f"gds={gds}"]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "layout.log").write_text(done.stdout + done.stderr)
    match = re.search(r"(?m)^two_stage: ([0-9.]+) x ([0-9.]+) um = ", done.stdout)
    if done.returncode != 0 or not match or not gds.is_file():
        tail = (done.stderr or done.stdout).strip().split("\n")[-1:]
        candidate.reason = f"layout failed (exit {done.returncode}): {' '.join(tail)}"
        return
    width, height = float(match[1]), float(match[2])
    candidate.box, candidate.box_wh = width * height, (width, height)
    if candidate.box > area_limit:
        candidate.reason = f"measured box {candidate.box:.0f} um2 is over {area_limit:g} um2"


def pick(study, inputs: Inputs, pool: Pool, root: Path, count: int = CANDIDATES, log=print):
    """Lay out and simulate the offset of the best few; keep the least measured box."""
    rows = {r.row: r for r in limits(inputs.spec)}
    samples = inputs.spec.row("offset_3sigma").samples or 40
    corners = [c.name for c in inputs.spec.corners]
    candidates = []
    for frozen in ranked(complete(study))[:count]:
        folder = inputs.out / "candidates" / f"{frozen.number:04d}"
        sizing = two_stage.size(design_vars(frozen.params), inputs.tables, inputs.passives,
                                inputs.cond, inputs.design_corner)
        netlist, bias = write_design(sizing, folder, f"trial {frozen.number} of {inputs.out.name}")
        candidates.append(Candidate(frozen.number, frozen.value, netlist, bias))
    runs = [r for c in candidates for r in offset_runs(c, inputs, inputs.out / "candidates" /
                                                      f"{c.number:04d}", samples)]
    outcomes = pool.run(runs)
    for candidate in candidates:
        judge_offset(candidate, [o for o in outcomes if o.key[0] == candidate.number],
                     rows["offset_3sigma"], corners)
        lay_out(candidate, root, inputs.out / "candidates" / f"{candidate.number:04d}",
                rows["area"].limit)
        box = f"{candidate.box:.0f} um2" if candidate.box is not None else "none"
        log(f"size: candidate trial {candidate.number}: box estimate {candidate.estimate:.0f} um2, "
            f"measured {box}" + (f", dropped: {candidate.reason}" if candidate.reason else ""))
    return candidates, least_box(candidates), len(runs)


# what make size writes

def sizing_json(inputs: Inputs, name: str, trials: int, study, kept: Candidate, candidates,
                runs: int) -> dict:
    frozen = next(t for t in complete(study) if t.number == kept.number)
    rows = limits(inputs.spec)
    margins = dict(frozen.user_attrs["margins"])
    offset_corner, offset = worst({c: s["vos_mv"] for c, s in kept.offset.items()}, "max")
    offset_row = next(r for r in rows if r.row == "offset_3sigma")
    margins["offset_3sigma"] = {"corner": offset_corner, "value": offset,
                                "margin": offset_row.margin(offset, False),
                                "guarded_margin": offset_row.margin(offset), "by": "ngspice, 40 samples"}
    area_row = next(r for r in rows if r.row == "area")
    margins["area"] = {"corner": "layout", "value": kept.box, "margin": area_row.margin(kept.box, False),
                       "guarded_margin": area_row.margin(frozen.value), "by": "layout box",
                       "box_estimate": frozen.value}
    figures = {c: dict(f) for c, f in frozen.user_attrs["figures"].items()}
    for corner, stats in kept.offset.items():
        figures.setdefault(corner, {})["offset"] = stats
    return {
        "written_by": "cutline size",
        "cell": inputs.cell,
        "spec": str(inputs.spec.path),
        "spec_read_sha256": inputs.spec.digest(),
        "seed": inputs.spec.search.seed,
        "trials": trials,
        "batch": inputs.spec.search.batch,
        "study": name,
        "trial": kept.number,
        "variables": frozen.params,
        "objective_box_estimate_um2": frozen.value,
        "measured_box_um2": kept.box,
        "measured_box_wh_um": list(kept.box_wh),
        "area": frozen.user_attrs["area"],
        "figures": figures,
        "margins": margins,
        "candidates": [{"trial": c.number, "box_estimate_um2": c.estimate, "measured_box_um2": c.box,
                        "dropped": c.reason} for c in candidates],
        "ngspice_runs": runs,
        "feasible_trials": len(ranked(complete(study))),
        "netlist_sha256": hashlib.sha256(kept.netlist.read_bytes()).hexdigest(),
        "bias_sha256": hashlib.sha256(kept.bias.read_bytes()).hexdigest(),
        "conditions_sha256": hashlib.sha256(inputs.conditions.read_bytes()).hexdigest(),
        "space": {k: list(v) for k, v in inputs.space.items()},
    }


def write_result(inputs: Inputs, name: str, trials: int, study, kept: Candidate, candidates,
                 runs: int) -> Path:
    """CELL.spice, bias.spice and sizing.json of the kept design, in the study's folder.

    conditions.spice, written from the spec when the study started, is beside them.
    """
    run = (f"sized by cutline size from {inputs.spec.path}, seed {inputs.spec.search.seed}, "
           f"{trials} trials, study {name}, trial {kept.number}")
    netlist, bias = inputs.out / f"{inputs.cell}.spice", inputs.out / "bias.spice"

    # the files laid out and simulated, under a title that names this run
    def body(path):
        return path.read_text().split("\n", 1)[1]

    netlist.write_text(f"* two_stage: {run}\n" + body(kept.netlist))
    bias.write_text(f"* bias current of two_stage: {run}\n" + body(kept.bias))
    kept = Candidate(kept.number, kept.estimate, netlist, bias, kept.box, kept.box_wh, kept.offset)
    data = sizing_json(inputs, name, trials, study, kept, candidates, runs)
    path = inputs.out / "sizing.json"
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return path
