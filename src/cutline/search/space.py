"""The design variables of two_stage, drawn from the spec, and what every trial reads."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from cutline.conditions import FILE as CONDITIONS, write_conditions
from cutline.models import two_stage
from cutline.models.common import Conditions
from cutline.search.rules import SearchError, guarded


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
