"""The model's step of a trial: sizes, the Routh check, and every rule read from the model with
the offsets the benches taught it."""
from __future__ import annotations

import math

from cutline.models import two_stage
from cutline.models.common import Prediction
from cutline.search import plain
from cutline.search.rules import (MODEL_ERRORS, ROOM_INPUTS, Limit, SearchError, Trial, applies,
                                  assess, crossing_names)
from cutline.search.space import Inputs, design_vars
from cutline.stability import check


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


def model_step(trial: Trial, inputs: Inputs, rows: list[Limit], staged: bool = False):
    """Size at the design corner, then the Routh check and every rule by the model.

    The crossings are predicted for every trial that the model could size and the Routh check
    passed at the spec's corners, whatever its other misses, so that the sum of misses that
    guides the sampler counts the crossings in every trial alike. Staged (phase one), the
    crossings are predicted only for a trial that met every rule at the spec's corners.
    """
    spec = inputs.spec
    if inputs.plain:
        plain.step(trial, inputs)
        return
    crossings = spec.search.centre.crossings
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
    if not crossings or trial.stability != "stable" or (staged and trial.reason):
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


def model_value(trial: Trial, row: Limit, crossings=frozenset()) -> tuple[str, float]:
    """The model's worst corner of a rule over every corner it predicted, or its box estimate."""
    values, where = model_values(trial, row, list(trial.prediction.corners if trial.prediction
                                                  else ()), crossings)
    found = assess(row, values, crossings)
    if isinstance(found, str):
        raise SearchError(found)
    return where.get(found[0], found[0]), found[1]
