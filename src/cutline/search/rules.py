"""The rows a trial is held to, and how a worst corner is found."""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from cutline.models.common import ModelError
from cutline.tables.sweep import TableError


# headroom is held by every device but the bias diode, at the common mode and both step ends
ROOM_DEVICES = tuple(f"m{k}" for k in range(1, 8))
ROOM_INPUTS = ("cm", "lo", "hi")
# benches of every trial, and what each must print
BENCHES = {
    "op": tuple(f"{m}_room_{point}_mv" for m in ROOM_DEVICES for point in ROOM_INPUTS),
    "supply": ("idd_ua",),
    "loop": ("dc_gain_db", "ugf_mhz", "pm_deg", "gm_db"),
}
# A loop whose phase never reaches -180 deg by 10 GHz prints its attenuation there as gm_db, a
# bound the gain-margin rule reads as the figure.
MAY_FAIL: dict[str, tuple[str, ...]] = {}
# rows judged by the model in every trial and simulated only for the laid-out candidates
MODELLED = {"offset_3sigma": "vos_mv", "area": "box_estimate_um2"}
# an infeasible trial without a box estimate
NO_AREA = 1e9
MODEL_ERRORS = (ModelError, TableError, ArithmeticError, ValueError, np.linalg.LinAlgError)


class SearchError(Exception):
    """A search that cannot run, with the reason."""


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


def guarded(spec, name: str) -> float | None:
    """A binding row's limit moved in by its guard band, or None without such a row."""
    return next((r.guarded for r in limits(spec) if r.row == name), None)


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


def applies(row: Limit, corner: str, crossings: set) -> bool:
    return corner not in crossings or row.crossing_guard is not None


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
