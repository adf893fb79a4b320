"""The sizing model's nodal matrix of two_stage on the values ngspice printed at an operating point."""
from __future__ import annotations

import dataclasses
import math
from types import SimpleNamespace

from cutline.models import two_stage as ts
from cutline.models.common import Device, ModelError, Op, poles_zeros
from cutline.stability import pz
from cutline.tables.lookup import Point

# pz.sp's names of what the nodal matrix takes from each device
CONDUCTANCES = ("gm", "gmb", "gds")
CHARGES = ("cgg", "cgs", "cgd", "cdd", "cdg", "cds", "cbg", "cbd", "cbs", "cgsol", "cgdol", "cjd", "cjs")
_FIELDS = tuple(f.name for f in dataclasses.fields(Point))


def printed_op(figures: dict, device: str) -> Op:
    """A device of one ampere whose values per ampere are ngspice's own."""
    try:
        v = {q: float(figures[f"{device.lower()}_{q}"]) for q in CONDUCTANCES + CHARGES}
    except KeyError as error:
        raise ModelError(f"no printed value {error.args[0]}") from None
    if not (v["gm"] > 0 and v["gds"] > 0):
        raise ModelError(f"{device}: gm {v['gm']:g} S and gds {v['gds']:g} S must be positive")
    fields = dict.fromkeys(_FIELDS, 0.0) | {"device": "", "process": ""}
    fields |= {"gm_id": v["gm"], "gm_gds": v["gm"] / v["gds"], "gmb_gm": v["gmb"] / v["gm"]}
    fields |= {f"{q}_id": v[q] for q in CHARGES}
    return Op(Device(device, "", 1.0, 1, 1.0), 1.0, 0.0, 0.0, Point(**fields), {})


def poles_zeros_of(figures: dict, cload: float) -> tuple[list[complex], list[complex]]:
    """Closed-loop poles and zeros of the NMOS-pair buffer with every device as ngspice printed it."""
    ops = {name: printed_op(figures, name) for name in ts.TERMINALS}
    found, zeros = poles_zeros(*ts.closed_loop(SimpleNamespace(pair="nmos"), ops, figures["rz_ohm"],
                                               figures["cc_f"], cload))
    return [complex(p) for p in found], [complex(z) for z in zeros]


def poles(figures: dict, cload: float) -> list[complex]:
    """Closed-loop poles of the NMOS-pair buffer with every device as ngspice printed it."""
    return poles_zeros_of(figures, cload)[0]


def damping(figures: dict, cload: float, ugf_hz: float) -> float | None:
    """Greatest Re(p)/|p| over the poles below 10 x 2 pi x UGF; None when there is none."""
    if not (ugf_hz > 0 and math.isfinite(ugf_hz)):
        return None
    limit = pz.DOMINANT_UGF * 2 * math.pi * ugf_hz
    return max((p.real / abs(p) for p in poles(figures, cload) if abs(p) < limit), default=None)
