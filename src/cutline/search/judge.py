"""A batch of trials: the model's step in forked workers, then the benches, then each rule's worst
corner."""
from __future__ import annotations

import contextlib
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from cutline.conditions import DesignFiles, corner_deck
from cutline.models import two_stage
from cutline.ngspice import NgspiceError
from cutline.search.batch import Outcome, Pool, Run
from cutline.search.rules import (BENCHES, MAY_FAIL, Limit, Trial, applies, assess, crossing_names,
                                  missing_constraint)
from cutline.search.screen import model_step, model_values
from cutline.search.space import Inputs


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


def _model_in_worker(trial: Trial, rows: list[Limit]) -> Trial:
    model_step(trial, _MODEL_INPUTS, rows)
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
        trials[:] = list(workers.map(_model_in_worker, trials, [rows] * len(trials)))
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
