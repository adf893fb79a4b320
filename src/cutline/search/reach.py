"""Before the first trial: the tables cover every corner, and the space can reach every row."""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field

import numpy as np

from cutline.models import two_stage
from cutline.models.common import ModelError
from cutline.search import judge, rules, screen
from cutline.search.space import INTEGERS
from cutline.tables.sweep import TableError

# random designs of the space, beside the directed ones below
PROBES = 32


@dataclass
class Reach:
    probes: int
    best: dict = field(default_factory=dict)      # rule -> (value, corner, probe name, guarded margin)
    errors: Counter = field(default_factory=Counter)
    refused: list = field(default_factory=list)   # a line for each row out of reach
    unsolved: dict = field(default_factory=dict)  # rule -> (probe, an operating point not solved)

    @property
    def ok(self) -> bool:
        return not self.refused


def covered(spec, tables) -> list[str]:
    """A line for each corner the tables do not cover: a missing table or a supply past the sweep."""
    out = []
    for corner in spec.judged:
        for kind in (two_stage.NMOS, two_stage.PMOS):
            try:
                table = tables.table(kind, corner.process, corner.temp_c)
            except TableError as error:
                out.append(f"corners.{corner.name}: {error}")
                continue
            top = min(table.vds[-1], table.vgs[-1])
            if corner.vdd_v > top + 1e-9:
                out.append(f"corners.{corner.name}: a supply of {corner.vdd_v:g} V is past the tables "
                           f"of {kind} (VDS swept to {table.vds[-1]:g} V, VGS to {table.vgs[-1]:g} V)")
    return out


def middle(space: dict) -> dict:
    out = {}
    for name, bounds in space.items():
        if name in INTEGERS:
            out[name] = (bounds[0] + bounds[1]) // 2
        else:
            low, high, step = bounds
            out[name] = round(low + step * round((high - low) / step / 2), 6)
    return out


def directed(space: dict) -> dict[str, dict]:
    """Designs at the edges that favour one row each."""
    def edge(name, top):
        bounds = space[name]
        return bounds[1] if top else bounds[0]

    base = middle(space)
    groups = two_stage.GROUPS
    points = {
        "least current": {"ibias_ua": edge("ibias_ua", False), "ratio_tail": edge("ratio_tail", False),
                          "ratio_second": edge("ratio_second", False)},
        "longest": {f"l_um.{g}": edge(f"l_um.{g}", True) for g in groups}
        | {"gm_id.pair": edge("gm_id.pair", True), "gm_id.second": edge("gm_id.second", True)},
        "fastest": {"ibias_ua": edge("ibias_ua", True), "ratio_tail": edge("ratio_tail", True),
                    "ratio_second": edge("ratio_second", True), "cc_pf": edge("cc_pf", False),
                    "gm_id.pair": edge("gm_id.pair", True), "l_um.pair": edge("l_um.pair", False)},
        "steadiest": {"cc_pf": edge("cc_pf", True), "ratio_second": edge("ratio_second", True),
                      "ratio_tail": edge("ratio_tail", False)},
        "quietest": {"l_um.pair": edge("l_um.pair", True), "gm_id.pair": edge("gm_id.pair", True),
                     "l_um.mirror": edge("l_um.mirror", True), "gm_id.mirror": edge("gm_id.mirror", False)},
        "most headroom": {"gm_id.mirror": edge("gm_id.mirror", True), "gm_id.bias": edge("gm_id.bias", True),
                          "gm_id.pair": 14.0 if space["gm_id.pair"][0] <= 14.0 <= space["gm_id.pair"][1]
                          else base["gm_id.pair"]},
        "smallest": {f"l_um.{g}": edge(f"l_um.{g}", False) for g in groups}
        | {"cc_pf": edge("cc_pf", False), "ibias_ua": edge("ibias_ua", False)},
    }
    return {name: base | change for name, change in points.items()}


def drawn(space: dict, seed: int, count: int) -> dict[str, dict]:
    """count designs drawn evenly over every variable's steps, from a fixed seed."""
    rng = np.random.default_rng(seed)
    out = {}
    for k in range(count):
        params = {}
        for name, bounds in space.items():
            if name in INTEGERS:
                params[name] = int(rng.integers(bounds[0], bounds[1] + 1))
            else:
                low, high, step = bounds
                params[name] = round(low + step * int(rng.integers(0, round((high - low) / step) + 1)), 6)
        out[f"random {k}"] = params
    return out


def better(sense: str, value: float, held) -> bool:
    """Whether value beats the held (value, ...) for a row of sense min (more is better) or max."""
    if held is None:
        return True
    return value > held[0] if sense == "min" else value < held[0]


def reach(inputs, jobs: int = 1, count: int = PROBES) -> Reach:
    """The model's best figure of each binding row over designs of the space, and the rows it misses."""
    found = Reach(probes=0)
    found.refused = covered(inputs.spec, inputs.tables)
    if found.refused:
        return found
    space = inputs.space
    points = directed(space) | drawn(space, inputs.spec.search.seed, count)
    found.probes = len(points)
    rows = rules.rules(inputs.spec)
    crossings = rules.crossing_names(inputs.spec)
    # every judged corner of every probe, whatever the model finds first
    trials = [rules.Trial(k, params, everywhere=True) for k, params in enumerate(points.values())]
    # the search's own model step, in its forked workers; a Routh verdict does not matter here
    with judge.model_workers(inputs, jobs) as workers:
        if workers is None:
            for trial in trials:
                screen.model_step(trial, inputs, rows)
        else:
            trials = list(workers.map(judge._model_in_worker, trials, [rows] * len(trials)))

    for name, trial in zip(points, trials):
        if trial.prediction is None:
            error = trial.misses.get("model", trial.reason).removeprefix("model: ")
            found.errors[error.split(" at ")[0][:120]] += 1
            continue
        for row in rows:
            try:
                corner, value = screen.model_value(trial, row, crossings)
            except (rules.SearchError, ModelError):
                # an operating point that could not be solved, for the refusal
                unsolved = [v for c in trial.prediction.corners.values() for v in c.violations
                            if "outside" in v or "did not settle" in v]
                if unsolved:
                    found.unsolved.setdefault(row.row, (name, unsolved[0]))
                continue
            # each corner against its own guard band, so the best is the largest guarded margin
            margin = row.margin(value, True, corner.split(",")[0] in crossings)
            held = found.best.get(row.row)
            if better("min", margin, None if held is None else (held[3],)):
                found.best[row.row] = (value, corner, name, margin)
    for row in rows:
        if row.row not in found.best:
            common = found.errors.most_common(1)
            why = f", most often {common[0][0]}" if common else ""
            if row.row in found.unsolved:
                name, text = found.unsolved[row.row]
                why = f"; design '{name}' at {text}"
            found.refused.append(f"{row.row}: the model gave no figure for any of the {found.probes} "
                                 f"designs probed{why}")
            continue
        value, corner, name, margin = found.best[row.row]
        crossing = corner.split(",")[0] in crossings
        if margin < 0:
            where = "the layout box estimate" if corner == "layout" else f"worst corner {corner}"
            found.refused.append(
                f"{row.row}: the model's best over {found.probes} designs of the space is {value:.4g} "
                f"({where}, design '{name}'), which misses {row.target(crossing)}")
    return found


def summary(found: Reach, spec) -> str:
    """A line a row: the best figure the probe found beside the guarded limit."""
    rows = {r.row: r for r in rules.rules(spec)}
    parts = []
    for name, (value, corner, _, _) in found.best.items():
        row = rows[name]
        sign = ">=" if row.sense == "min" else "<="
        parts.append(f"{name} {value:.4g} ({sign} {row.guarded:g})")
    return ", ".join(parts)
