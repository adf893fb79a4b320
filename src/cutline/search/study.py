"""Least-area two_stage: Optuna's TPE over the model's design variables, judged by ngspice."""
from __future__ import annotations

import contextlib
import dataclasses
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
from cutline.models.common import Conditions, ModelError, Prediction, worst
from cutline.ngspice import NgspiceError
from cutline.search.batch import Outcome, Pool, Run
from cutline.stability import check
from cutline.tables.sweep import TableError

# design variables of two_stage: (low, high, step) for the default spec; space() draws the bias
# current, Cc and the lengths of another spec from its rows and load. The pair is NMOS, the only
# pair the op bench and the layout script draw. The mirror and bias groups reach gm/ID 22 and 20,
# because the headroom at the top of the step at 1.08 V needs a low VSG3 and VDSsat5. The
# second stage's gm/ID, Rz x gm6 and the least second-stage ratio were widened after a 1000-trial
# study under the design centre ended with its closest trials on those edges. Fingers start at
# 4 um: the tables are of 5 um fingers, and a 2.5 um pair finger put the model's tail headroom
# 11 mV above the op bench's (narrow-width threshold shift, doc/search.md).
FLOATS = {
    "ibias_ua": (4.0, 16.0, 0.5),
    "cc_pf": (0.3, 1.2, 0.01),
    "rz_gm6": (1.0, 20.0, 0.1),
    "gm_id.pair": (10.0, 20.0, 0.1),
    "gm_id.mirror": (6.0, 22.0, 0.1),
    "gm_id.second": (8.0, 22.0, 0.1),
    "gm_id.bias": (6.0, 20.0, 0.1),
    "l_um.pair": (1.0, 5.0, 0.01),
    "l_um.mirror": (0.5, 3.0, 0.01),
    "l_um.second": (0.3, 1.5, 0.01),
    "l_um.bias": (1.0, 5.0, 0.01),
    "finger_um.pair": (4.0, 8.0, 0.5),
    "finger_um.mirror": (4.0, 8.0, 0.5),
    "finger_um.second": (4.0, 8.0, 0.5),
    "finger_um.bias": (4.0, 8.0, 0.5),
}
INTEGERS = {"ratio_tail": (1, 6), "ratio_second": (2, 16)}
# the least bias current drawn, and the bias range as a span of the budget's top
IBIAS_FLOOR_UA = 0.5
IBIAS_SPAN = 8.0
# Cc over the load, and the least top of the Cc range: a light load with a slow UGF row takes a
# Cc above 0.6 times the load for its phase margin at the cold fast crossings (specs/amp_lp.yaml)
CC_PER_LOAD = (0.15, 0.6)
CC_TOP_PF = 1.2
# The base lengths hold a gain row of 61 dB (60 dB and its guard band). A higher row lengthens
# every group by 10^(dB over 61 / 40), near what two gain stages with gm/gds rising about in
# proportion to L need, up to the tables' longest device.
GAIN_BASE_DB = 61.0
L_MAX_UM = 8.0

# headroom is held by every device but the bias diode, at the common mode and both step ends
ROOM_DEVICES = tuple(f"m{k}" for k in range(1, 8))
ROOM_INPUTS = ("cm", "lo", "hi")
# benches of every trial, and what each must print
BENCHES = {
    "op": tuple(f"{m}_room_{point}_mv" for m in ROOM_DEVICES for point in ROOM_INPUTS),
    "supply": ("idd_ua",),
    "loop": ("dc_gain_db", "ugf_mhz", "pm_deg"),
}
# A loop whose phase never reaches -180 deg by 10 GHz prints gm_db failed; the gain-margin rule
# then has no figure and the trial is infeasible.
MAY_FAIL = {"loop": ("gm_db",)}
# rows judged by the model in every trial and simulated only for the laid-out candidates
MODELLED = {"offset_3sigma": "vos_mv", "area": "box_estimate_um2"}
CANDIDATES = 3
# written into the study's folder by a search that kept no design, with the reason
NO_DESIGN = "no_design.txt"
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
    plain: bool = False         # raw widths and lengths, no model screen (search/plain.py)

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
    """A binding row or a design-centre rule, with its guard bands."""
    row: str
    bench: str
    figure: str
    sense: str              # min or max
    limit: float
    guard: float
    crossing_guard: float | None = None     # None: not judged at the crossings

    def bound(self, guarded: bool = True, crossing: bool = False) -> float:
        if not guarded:
            return self.limit
        guard = self.crossing_guard if crossing else self.guard
        if guard is None:
            raise SearchError(f"{self.row} is not judged at the crossings")
        return self.limit + guard if self.sense == "min" else self.limit - guard

    @property
    def guarded(self) -> float:
        return self.bound()

    @property
    def scale(self) -> float:
        """A constraint's unit: the guard band, so a miss by one guard band reads 1."""
        return self.guard if self.guard > 0 else 0.01 * abs(self.limit)

    def margin(self, value: float, guarded: bool = True, crossing: bool = False) -> float:
        """Positive when value meets the limit, in the row's unit."""
        bound = self.bound(guarded, crossing)
        return value - bound if self.sense == "min" else bound - value

    def target(self, crossing: bool = False) -> str:
        guard = self.crossing_guard if crossing else self.guard
        return f"{self.bound(True, crossing):g} (limit {self.limit:g}, guard band {guard:g})"


def limits(spec) -> list[Limit]:
    """The binding rows, each with its guard bands, in the spec's order."""
    out = []
    crossing = spec.search.centre.crossing_guard_band
    for row in spec.binding:
        bench, figure = row.figure.split(".", 1)
        if row.name in MODELLED:
            bench, figure = "model", MODELLED[row.name]
        elif bench not in BENCHES or figure not in BENCHES[bench]:
            raise SearchError(f"row {row.name}: the search runs no bench that prints {row.figure}")
        sense, value = ("min", row.min) if row.min is not None else ("max", row.max)
        out.append(Limit(row.name, bench, figure, sense, float(value),
                         float(spec.search.guard_band.get(row.name, 0.0)), crossing.get(row.name)))
    return out


def centre_rules(spec) -> list[Limit]:
    """Headroom and gain margin, judged at every corner and crossing."""
    centre = spec.search.centre
    return [Limit("headroom", "op", "room_mv", "min", centre.headroom_mv,
                  centre.guard_band["headroom"], centre.guard_band["headroom"]),
            Limit("gain_margin", "loop", "gm_db", "min", centre.gain_margin_db,
                  centre.guard_band["gain_margin"], centre.guard_band["gain_margin"])]


def rules(spec) -> list[Limit]:
    return limits(spec) + centre_rules(spec)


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
    return next((r.guarded for r in limits(spec) if r.row == name), None)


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
    cc_low, cc_high = CC_PER_LOAD[0] * spec.load_pf, max(CC_PER_LOAD[1] * spec.load_pf, CC_TOP_PF)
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


def start_params(v: two_stage.Vars) -> dict:
    """Search parameters of design variables, for a trial to begin with."""
    if v.pair != "nmos":
        raise SearchError("the search draws an NMOS pair only")
    out = {"ibias_ua": v.ibias_ua, "ratio_tail": int(v.ratio_tail),
           "ratio_second": int(v.ratio_second), "cc_pf": v.cc_pf, "rz_gm6": v.rz_gm6}
    for prefix, values in (("gm_id", v.gm_id), ("l_um", v.l_um), ("finger_um", v.finger_um)):
        out.update({f"{prefix}.{g}": values[g] for g in two_stage.GROUPS})
    return out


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
    margins: dict = field(default_factory=dict)    # rule -> worst corner, value, margins
    objective: float = NO_AREA
    stability: str = ""
    misses: dict = field(default_factory=dict)     # what stopped it (a rule, model, routh) -> why
    # simulated at every judged corner whatever the model says (CI's trial 0, the candidates)
    everywhere: bool = False
    simulated: list = field(default_factory=list)  # corners its benches ran at
    # what the search adds to the model's figures: figure -> {corner or band: offset}
    offsets: dict = field(default_factory=dict)
    runs: int = 0                                  # ngspice runs it took

    @property
    def feasible(self) -> bool:
        return not self.reason

    def infeasible(self, reason: str, what: str):
        """Keep every miss; the reason is the first one."""
        if not self.reason:
            self.reason = reason
        self.misses.setdefault(what, reason)


def crossing_names(spec) -> set[str]:
    return {c.name for c in spec.search.centre.crossings}


# The model's figures that a bench also prints, which the search corrects by what the benches
# printed before. The first two_stage studies under the design centre found the model reading UGF
# 1.3 to 9.7 MHz under the loop bench (most at -40 C), phase margin up to 8 deg and gain margin 2
# to 4 dB over it (doc/search.md), and amp_lp's first 23 simulated trials found UGF within 0.1 MHz
# and phase margin 0.4 to 1.6 deg under it: no one offset serves every block.
OFFSET_FIGURES = ("ugf_mhz", "pm_deg", "gm_db", "dc_gain_db")
# a corner's own mean once it has this many simulated trials, else the mean of its temperature band
OFFSET_SAMPLES = 4


def band(temp_c: float) -> str:
    return "cold" if temp_c <= -40 else "room" if temp_c <= 27 else "hot"


def learned_offsets(history) -> dict:
    """figure -> {corner or band: mean of bench - model}, from (corner, temp_c, figure, bench,
    model) of the trials simulated so far; a corner or band with fewer than OFFSET_SAMPLES
    figures is left out, and the model is then read as it is."""
    by_corner, by_band = {}, {}
    for corner, temp_c, figure, bench, model in history:
        by_corner.setdefault(figure, {}).setdefault(corner, []).append(bench - model)
        by_band.setdefault(figure, {}).setdefault(band(temp_c), []).append(bench - model)
    out = {}
    for figure in OFFSET_FIGURES:
        # fsum rounds once, so the mean does not hang on the order the trials were told in
        found = {key: math.fsum(v) / len(v) for key, v in by_band.get(figure, {}).items()
                 if len(v) >= OFFSET_SAMPLES}
        found |= {key: math.fsum(v) / len(v) for key, v in by_corner.get(figure, {}).items()
                  if len(v) >= OFFSET_SAMPLES}
        if found:
            out[figure] = found
    return out


def offset_of(offsets: dict, figure: str, corner: str, temp_c: float | None) -> float:
    """The offset of a figure at a corner: the corner's own, else its band's, else 0."""
    found = offsets.get(figure)
    if not found:
        return 0.0
    if corner in found:
        return found[corner]
    if temp_c is None:
        raise SearchError(f"no temperature for the model's {figure} at {corner}")
    return found.get(band(temp_c), 0.0)


def history_of(frozens) -> list:
    """(corner, temp_c, figure, bench, model) of every simulated corner of the trials told."""
    out = []
    for t in sorted(frozens, key=lambda t: t.number):
        raw = t.user_attrs.get("model_raw") or {}
        figures = t.user_attrs.get("figures") or {}
        for corner, entry in sorted(raw.items()):
            for figure in OFFSET_FIGURES:
                bench, model = figures.get(corner, {}).get(figure), entry.get(figure)
                if bench is not None and model is not None:
                    out.append((corner, entry["temp_c"], figure, bench, model))
    return out


MODEL_ERRORS = (ModelError, TableError, ArithmeticError, ValueError, np.linalg.LinAlgError)


def model_step(trial: Trial, inputs: Inputs, rows: list[Limit]):
    """Size at the design corner, then the Routh check and every rule by the model.

    The crossings are predicted for every trial that the model could size and the Routh check
    passed at the spec's corners, whatever its other misses, so that the sum of misses that
    guides the sampler counts the crossings in every trial alike.
    """
    spec = inputs.spec
    if inputs.plain:
        from cutline.search import plain
        plain.step(trial, inputs)
        return
    try:
        v = design_vars(trial.params)
        sizing = two_stage.size(v, inputs.tables, inputs.passives, inputs.cond, inputs.design_corner)
        prediction = two_stage.predict(sizing, spec, inputs.tables, inputs.passives, inputs.mismatch)
    except MODEL_ERRORS as error:
        trial.infeasible(f"model: {type(error).__name__}: {error}", "model")
        return
    trial.sizing, trial.prediction = sizing, prediction
    trial.objective = prediction.area["box_estimate_um2"]
    screen(trial, inputs, rows, spec.corners)
    crossings = spec.search.centre.crossings
    if not crossings or trial.stability != "stable":
        return
    try:
        more = two_stage.predict(sizing, spec, inputs.tables, inputs.passives, inputs.mismatch,
                                 corners=crossings)
    except MODEL_ERRORS as error:
        trial.infeasible(f"model at the crossings: {type(error).__name__}: {error}", "model")
        return
    prediction.corners.update(more.corners)
    screen(trial, inputs, rows, crossings)


def screen(trial: Trial, inputs: Inputs, rows: list[Limit], corners):
    """The Routh check and every rule by the model at corners; each miss is kept."""
    names = [c.name for c in corners]
    part = Prediction(trial.sizing, {k: trial.prediction.corners[k] for k in names},
                      trial.prediction.area)
    verdict = check.sizing(part, inputs.cond.load_f)
    if verdict.state != "stable":
        trial.stability = verdict.state
        trial.infeasible(f"Routh check {verdict.state}: {verdict.reason}", "routh")
        return
    trial.stability = trial.stability or "stable"
    # Offset and box have no bench in a trial, so the model's figures decide them. The simulated
    # rules are screened by the model too, with its offsets, which saves the runs of a design the
    # model calls short.
    crossings = crossing_names(inputs.spec)
    for row in rows:
        if row.figure == "box_estimate_um2" and names[0] in crossings:
            continue
        values, where = model_values(trial, row, names, crossings)
        if not values:
            continue
        found = assess(row, values, crossings)
        if isinstance(found, str):
            trial.infeasible(f"model: {found}", row.row)
            continue
        corner, value, margin = found
        if margin < 0:
            at = where.get(corner, corner)
            note = offset_note(trial, row, corner)
            trial.infeasible(f"{row.row} {value:.4g} by the model{note} ({at}) misses "
                             f"{row.target(corner in crossings)}", row.row)


def offset_note(trial: Trial, row: Limit, corner: str) -> str:
    result = trial.prediction.corners.get(corner)
    offset = offset_of(trial.offsets, row.figure, corner, getattr(result, "temp_c", None))
    return f" with its offset {offset:+.3g}" if offset else ""


def applies(row: Limit, corner: str, crossings: set) -> bool:
    return corner not in crossings or row.crossing_guard is not None


def model_values(trial: Trial, row: Limit, corners, crossings) -> tuple[dict, dict]:
    """The model's figure of a rule at each corner it applies to (None where it has none), and
    for headroom, the device and input at each corner."""
    if trial.prediction is None:
        raise SearchError("no model prediction")
    if row.figure == "box_estimate_um2":
        return {"layout": trial.prediction.area[row.figure]}, {}
    values, where = {}, {}
    for name in corners:
        if not applies(row, name, crossings):
            continue
        result = trial.prediction.corners.get(name)
        if result is None:
            values[name] = None
        elif row.figure == "room_mv":
            if set(result.rooms) != set(ROOM_INPUTS):
                values[name] = None
                continue
            point, device, mv = result.least_room(skip=("XM8",))
            values[name] = mv
            where[name] = f"{name}, {device} at {result.inputs[point]:g} V"
        else:
            value = result.figures.get(row.figure)
            if value is not None and row.figure in trial.offsets:
                value += offset_of(trial.offsets, row.figure, name, result.temp_c)
            values[name] = value
    return values, where


def assess(row: Limit, values: dict, crossings: set):
    """(corner, value, guarded margin) of the corner with the least guarded margin, each corner
    judged with its own guard band; a text naming the corners without a figure."""
    if not values:
        return f"{row.row}: no corner to judge"
    missing = [c for c, v in values.items() if v is None]
    if missing:
        return f"{row.row}: no {row.figure} at {', '.join(missing)}"
    margins = {c: row.margin(v, True, c in crossings) for c, v in values.items()}
    corner = min(margins, key=margins.get)
    return corner, values[corner], margins[corner]


# what a rule without a figure at some corner (an operating point the model could not solve, a
# run that printed none) reads as, in guard bands: never less than a real miss of that many
MISSING_BANDS = 10.0


def missing_constraint(row: Limit, values: dict, crossings: set) -> float:
    """The constraint of a rule that lacks a figure at some corner: MISSING_BANDS more than the
    worst of the figures it has, so that the sampler never takes it for a near miss."""
    known = [row.margin(v, True, c in crossings) for c, v in values.items() if v is not None]
    worst = max([0.0] + [-m / row.scale for m in known])
    return MISSING_BANDS + worst


def model_value(trial: Trial, row: Limit, crossings=frozenset()) -> tuple[str, float]:
    """The model's worst corner of a rule over every corner it predicted, or its box estimate."""
    values, where = model_values(trial, row, list(trial.prediction.corners if trial.prediction
                                                  else ()), crossings)
    found = assess(row, values, crossings)
    if isinstance(found, str):
        raise SearchError(found)
    return where.get(found[0], found[0]), found[1]


def folder_of(inputs: Inputs, number: int) -> Path:
    return inputs.out / "runs" / f"{number:04d}"


def write_design(sizing, folder: Path, title: str, cell: str = "two_stage") -> tuple[Path, Path]:
    folder.mkdir(parents=True, exist_ok=True)
    netlist, bias = folder / f"{cell}.spice", folder / "bias.spice"
    netlist.write_text(two_stage.netlist_text(sizing, title, cell))
    bias.write_text(two_stage.bias_text(sizing, title, cell))
    return netlist, bias


def runs_of(trial: Trial, inputs: Inputs, folder: Path | None = None) -> list[Run]:
    folder = folder or folder_of(inputs, trial.number)
    netlist, bias = write_design(trial.sizing, folder, f"trial {trial.number} of {inputs.out.name}",
                                 inputs.cell)
    files = DesignFiles(netlist, bias, inputs.conditions)
    corners = inputs.spec.judged if trial.everywhere else inputs.spec.simulated
    trial.simulated = [c.name for c in corners]
    out = []
    for corner in corners:
        for bench, want in BENCHES.items():
            text = (inputs.benches / f"{bench}.sp").read_text()
            deck = corner_deck(text, files, inputs.cell, corner)
            out.append(Run((trial.number, corner.name, bench), deck, folder / corner.name / bench,
                           bench, want, MAY_FAIL.get(bench, ())))
    return out


def simulated_value(trial: Trial, row: Limit, corner: str, spec):
    """A rule's simulated figure at a corner, None when a bench did not print it; for headroom,
    the least over every device and input, and where."""
    f = trial.figures.get(corner, {})
    if row.figure != "room_mv":
        return f.get(row.figure), None
    names = BENCHES["op"]
    if not all(name in f for name in names):
        return None, None
    least = min(names, key=lambda name: (f[name], name))
    device, point = least.removesuffix("_mv").split("_room_")
    volts = {"cm": spec.vcm_v, "lo": spec.slew_step_v[0], "hi": spec.slew_step_v[1]}[point]
    return f[least], f"{corner}, X{device.upper()} at {volts:g} V"


def judge(trial: Trial, outcomes: list[Outcome], inputs: Inputs, rows: list[Limit]):
    """Figures, margins and the constraint vector (each entry <= 0 when met).

    A corner the benches ran at is judged by its figures, a crossing they did not run at by the
    model's.
    """
    for outcome in outcomes:
        _, corner, bench = outcome.key
        if outcome.ok:
            trial.figures.setdefault(corner, {}).update(outcome.figures)
        else:
            trial.failed.append(f"{corner} {bench}: {outcome.reason}")
    # a trial simulated everywhere ran its benches whatever the model's screen said: the benches
    # judge their rules, so the screen's misses of those rules give way
    for row in rows:
        if row.bench != "model":
            trial.misses.pop(row.row, None)
    trial.reason = next(iter(trial.misses.values()), "")
    if trial.failed:
        trial.infeasible(f"{len(trial.failed)} failed runs, first {trial.failed[0]}", "runs")
    spec = inputs.spec
    crossings = crossing_names(spec)
    simulated = set(trial.simulated or {o.key[1] for o in outcomes})
    corners = [c.name for c in spec.judged]
    constraints = {}
    for row in rows:
        if row.bench == "model":
            values, where = model_values(trial, row, [c.name for c in spec.corners], crossings) \
                if trial.prediction else ({}, {})
            by = {c: "model" for c in values}
        else:
            values, where, by = {}, {}, {}
            for corner in corners:
                if not applies(row, corner, crossings):
                    continue
                if corner in simulated:
                    values[corner], at = simulated_value(trial, row, corner, spec)
                    by[corner] = row.bench
                else:
                    found, at = model_values(trial, row, [corner], crossings) if trial.prediction \
                        else ({corner: None}, {})
                    values[corner], at = found.get(corner), at.get(corner)
                    by[corner] = "model"
                if at:
                    where[corner] = at
        found = assess(row, values, crossings)
        if isinstance(found, str):
            constraints[row.row] = missing_constraint(row, values, crossings)
            trial.infeasible(found, row.row)
            continue
        corner, value, margin = found
        trial.margins[row.row] = {"corner": corner, "value": value,
                                  "margin": row.margin(value, False), "guarded_margin": margin,
                                  "by": by.get(corner, "model")}
        if corner in where:
            trial.margins[row.row]["where"] = where[corner]
        constraints[row.row] = -margin / row.scale
        if margin < 0:
            trial.infeasible(f"{row.row} {value:.4g} at {where.get(corner, corner)} misses "
                             f"{row.target(corner in crossings)}", row.row)
    # a raw trial of the plain search has no Routh check; its loop bench judges it
    constraints["stability"] = 0.0 if trial.stability in ("stable", "not checked") else 1.0
    trial.constraints = constraints


def unjudged(trial: Trial, inputs: Inputs, rows: list[Limit]):
    """The constraint vector of a trial stopped before simulation, from the model's corners."""
    crossings = crossing_names(inputs.spec)
    values = {}
    for row in rows:
        found, figures = "no model prediction", {}
        if trial.prediction is not None:
            figures = model_values(trial, row, list(trial.prediction.corners), crossings)[0]
            found = assess(row, figures, crossings)
        values[row.row] = (missing_constraint(row, figures, crossings) if isinstance(found, str)
                           else -found[2] / row.scale)
    values["stability"] = 0.0 if trial.stability == "stable" else 1.0
    trial.constraints = values


# the model step in forked workers, which share the loaded tables
_MODEL_INPUTS = None


def _model_in_worker(trial: Trial) -> Trial:
    model_step(trial, _MODEL_INPUTS, rules(_MODEL_INPUTS.spec))
    return trial


@contextlib.contextmanager
def model_workers(inputs: Inputs, jobs: int):
    """A process pool for the model step, or None for one job."""
    global _MODEL_INPUTS
    if jobs < 2:
        yield None
        return
    # load every table first, so the workers inherit them instead of each reading its own
    for corner in inputs.spec.judged:
        for kind in (two_stage.NMOS, two_stage.PMOS):
            inputs.tables.table(kind, corner.process, corner.temp_c)
    _MODEL_INPUTS = inputs
    try:
        context = multiprocessing.get_context("fork")
        with ProcessPoolExecutor(max_workers=jobs, mp_context=context) as workers:
            yield workers
    finally:
        _MODEL_INPUTS = None


def evaluate(trials: list[Trial], inputs: Inputs, pool: Pool, rows: list[Limit], workers=None,
             folder=None):
    """Model, Routh check and ngspice for one batch; the runs of every trial go out together."""
    if workers is None:
        for trial in trials:
            model_step(trial, inputs, rows)
    else:
        trials[:] = list(workers.map(_model_in_worker, trials))
    runs = []
    for trial in trials:
        if trial.sizing is not None and (trial.feasible or trial.everywhere):
            try:
                runs += runs_of(trial, inputs, folder(trial) if folder else None)
            except (NgspiceError, OSError) as error:
                trial.infeasible(f"bench: {error}", "runs")
    outcomes = pool.run(runs)
    for trial in trials:
        mine = [o for o in outcomes if o.key[0] == trial.number]
        trial.runs = len(mine)
        if mine:
            judge(trial, mine, inputs, rows)
        else:
            unjudged(trial, inputs, rows)


# the study

def digest(*parts: bytes) -> str:
    h = hashlib.sha256()
    for part in parts:
        h.update(hashlib.sha256(part).digest())
    return h.hexdigest()[:12]


def study_name(cell: str, spec, tables_folder: Path, benches: Path, trials: int,
               start: dict | None = None, source: Path | None = None) -> str:
    """The cell, the budget and a hash of the spec as read, the table headers, the model, the
    benches and the design the search begins with; source is the package's folder (a test
    gives a copy)."""
    source = Path(source) if source else Path(__file__).resolve().parents[1]
    parts = [spec.canonical().encode()]
    if start is not None:
        parts.append(json.dumps(start, sort_keys=True).encode())
    for path in sorted(Path(tables_folder).glob("sg13_lv_*.npz")):
        with np.load(path, allow_pickle=False) as data:
            parts.append(str(data["header"]).encode())
    parts += [(Path(tables_folder) / name).read_bytes() for name in ("mismatch.json", "passives.json")]
    for module in ("models/two_stage.py", "models/common.py", "models/fidelity.py",
                   "stability/check.py", "stability/smallsignal.py", "stability/routh.py",
                   "search/study.py", "search/batch.py", "search/plain.py", "ngspice.py",
                   "conditions.py"):
        parts.append((source / module).read_bytes())
    parts += [(benches / f"{bench}.sp").read_bytes() for bench in (*BENCHES, "offset")]
    return f"{cell}-t{trials}-{digest(*parts)}"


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


# tries at creating the study: workers that start together on an empty database race to create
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
        from cutline.search import plain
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
    with Pool(jobs) as pool, model_workers(inputs, jobs) as workers:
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
        evaluate(batch_trials, inputs, pool, rows, workers)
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
    trial: Trial | None = None                   # judged by ngspice at every judged corner


def least_box(candidates: list[Candidate]) -> Candidate | None:
    """The kept design: least measured box among those with no reason, then the lower trial."""
    good = [c for c in candidates if not c.reason and c.box is not None]
    return min(good, key=lambda c: (c.box, c.number)) if good else None


def offset_runs(candidate: Candidate, inputs: Inputs, folder: Path, samples: int) -> list[Run]:
    text = (inputs.benches / "offset.sp").read_text()
    out = []
    for corner in inputs.spec.corners:
        deck = corner_deck(text, DesignFiles(candidate.netlist, candidate.bias, inputs.conditions),
                           inputs.cell, corner, mismatch=True)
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


def lay_out(candidate: Candidate, root: Path, folder: Path, area_limit: float,
            cell: str = "two_stage"):
    import re
    import subprocess

    gds = folder / f"{cell}.gds"
    command = [str(root / "scripts" / "klayout-run"), "-r", str(root / "src/cutline/layout/two_stage.py"),
               "-rd", f"netlist={candidate.netlist}", "-rd", f"gds={gds}", "-rd", f"cell={cell}"]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "layout.log").write_text(done.stdout + done.stderr)
    match = re.search(rf"(?m)^{re.escape(cell)}: ([0-9.]+) x ([0-9.]+) um = ", done.stdout)
    if done.returncode != 0 or not match or not gds.is_file():
        tail = (done.stderr or done.stdout).strip().split("\n")[-1:]
        candidate.reason = f"layout failed (exit {done.returncode}): {' '.join(tail)}"
        return
    width, height = float(match[1]), float(match[2])
    candidate.box, candidate.box_wh = width * height, (width, height)
    if candidate.box > area_limit:
        candidate.reason = f"measured box {candidate.box:.0f} um2 is over {area_limit:g} um2"


def pick(study, inputs: Inputs, pool: Pool, root: Path, count: int = CANDIDATES, log=print,
         include=()):
    """Simulate the best few at every judged corner, lay them out and simulate their offset;
    keep the least measured box. include names trials that are candidates whatever their rank."""
    rows = {r.row: r for r in limits(inputs.spec)}
    samples = inputs.spec.row("offset_3sigma").samples or 40
    corners = [c.name for c in inputs.spec.corners]
    before = pool.count
    frozens = ranked(complete(study))
    chosen = frozens[:count] + [t for t in frozens[count:] if t.number in include]
    candidates = []
    for frozen in chosen:
        folder = inputs.out / "candidates" / f"{frozen.number:04d}"
        trial = Trial(frozen.number, dict(frozen.params), everywhere=True)
        sizing = two_stage.size(design_vars(frozen.params), inputs.tables, inputs.passives,
                                inputs.cond, inputs.design_corner)
        netlist, bias = write_design(sizing, folder, f"trial {frozen.number} of {inputs.out.name}",
                                     inputs.cell)
        candidates.append(Candidate(frozen.number, frozen.value, netlist, bias, trial=trial))
    # every judged corner, crossings the trials left to the model included
    evaluate([c.trial for c in candidates], inputs, pool, rules(inputs.spec),
             folder=lambda trial: inputs.out / "candidates" / f"{trial.number:04d}" / "corners")
    for candidate in candidates:
        if not candidate.trial.feasible:
            candidate.reason = f"at every judged corner: {candidate.trial.reason}"
    good = [c for c in candidates if not c.reason]
    runs = [r for c in good for r in offset_runs(c, inputs, inputs.out / "candidates" /
                                                 f"{c.number:04d}", samples)]
    outcomes = pool.run(runs)
    for candidate in candidates:
        if candidate in good:
            judge_offset(candidate, [o for o in outcomes if o.key[0] == candidate.number],
                         rows["offset_3sigma"], corners)
            lay_out(candidate, root, inputs.out / "candidates" / f"{candidate.number:04d}",
                    rows["area"].limit, inputs.cell)
        box = f"{candidate.box:.0f} um2" if candidate.box is not None else "none"
        log(f"size: candidate trial {candidate.number}: box estimate {candidate.estimate:.0f} um2, "
            f"measured {box}" + (f", dropped: {candidate.reason}" if candidate.reason else ""))
    return candidates, least_box(candidates), pool.count - before


# what make size writes

def sizing_json(inputs: Inputs, name: str, trials: int, study, kept: Candidate, candidates,
                runs: int) -> dict:
    frozen = next(t for t in complete(study) if t.number == kept.number)
    rows = limits(inputs.spec)
    margins = dict(kept.trial.margins)
    offset_corner, offset = worst({c: s["vos_mv"] for c, s in kept.offset.items()}, "max")
    offset_row = next(r for r in rows if r.row == "offset_3sigma")
    margins["offset_3sigma"] = {"corner": offset_corner, "value": offset,
                                "margin": offset_row.margin(offset, False),
                                "guarded_margin": offset_row.margin(offset), "by": "ngspice, 40 samples"}
    area_row = next(r for r in rows if r.row == "area")
    margins["area"] = {"corner": "layout", "value": kept.box, "margin": area_row.margin(kept.box, False),
                       "guarded_margin": area_row.margin(frozen.value), "by": "layout box",
                       "box_estimate": frozen.value}
    figures = {c: dict(f) for c, f in kept.trial.figures.items()}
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
        # a study of one worker repeats from its seed; several workers interleave their asks
        "workers": workers_of(study),
        "repeatable": len(workers_of(study)) <= 1,
        "asked_again": sorted(t.user_attrs["asked_again_for"] for t in complete(study)
                              if "asked_again_for" in t.user_attrs),
        "feasible_trials": len(ranked(complete(study))),
        # bench - model learned from every trial the benches ran, as the next trial would read it
        "model_offsets": learned_offsets(history_of(complete(study))),
        "netlist_sha256": hashlib.sha256(kept.netlist.read_bytes()).hexdigest(),
        "bias_sha256": hashlib.sha256(kept.bias.read_bytes()).hexdigest(),
        "conditions_sha256": hashlib.sha256(inputs.conditions.read_bytes()).hexdigest(),
        "space": {k: list(v) for k, v in inputs.space.items()},
        "judged_corners": [c.name for c in inputs.spec.judged],
        "simulated_each_trial": [c.name for c in inputs.spec.simulated],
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

    netlist.write_text(f"* {inputs.cell}: {run}\n" + body(kept.netlist))
    bias.write_text(f"* bias current of {inputs.cell}: {run}\n" + body(kept.bias))
    kept = dataclasses.replace(kept, netlist=netlist, bias=bias)
    data = sizing_json(inputs, name, trials, study, kept, candidates, runs)
    path = inputs.out / "sizing.json"
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    (inputs.out / NO_DESIGN).unlink(missing_ok=True)
    return path
