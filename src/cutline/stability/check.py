"""The Routh check a sizing gets at every corner before anything is simulated."""
from __future__ import annotations

import math

from cutline.stability import routh
from cutline.stability import smallsignal as ss


def two_stage_values(result, cload: float) -> dict[str, float]:
    """Small-signal parameters of two_stage at one corner, from the model's operating point."""
    ops = result.ops

    def cap(name, *parts):
        op = ops[name]
        return sum(getattr(op.point, f"{part}_id") for part in parts) * op.id

    return {
        "gm1": ops["XM1"].gm, "gm3": ops["XM3"].gm, "gm6": ops["XM6"].gm,
        "g1": ops["XM2"].gds + ops["XM4"].gds, "g2": ops["XM6"].gds + ops["XM7"].gds,
        "C1": cap("XM6", "cgg", "cgsol") - cap("XM6", "cgd") + cap("XM2", "cdd", "cjd")
        + cap("XM4", "cdd", "cjd"),
        "C2": cload + cap("XM6", "cdd", "cjd") + cap("XM7", "cdd", "cjd", "cgdol")
        + 0.5 * cap("XM1", "cgg", "cgsol", "cgdol"),
        "C3": cap("XM3", "cgg", "cgsol", "cgdol") + cap("XM4", "cgg", "cgsol")
        + cap("XM1", "cdd", "cjd", "cgdol") + cap("XM3", "cdd", "cjd"),
        "Cgd6": cap("XM6", "cgd", "cgdol"),
        "Cc": result.figures["cc_pf"] * 1e-12,
        "Rz": result.figures["rz_kohm"] * 1e3,
    }


def two_stage(result, cload: float, sigma: float | None = None) -> routh.Verdict:
    """Stable, unstable or undecided, with the reason, for one corner of the model."""
    if not result.ops or "cc_pf" not in result.figures:
        return routh.Verdict("undecided", f"{result.corner}: the model has no operating point")
    values = two_stage_values(result, cload)
    bad = [k for k, v in values.items() if not math.isfinite(v) or (v <= 0 and k != "Rz")]
    if bad:
        return routh.Verdict("undecided", f"{result.corner}: {', '.join(bad)} not positive")
    coefficients = ss.two_stage_coefficients(values)
    omega = values["gm1"] / values["Cc"]
    found = routh.verdict(coefficients, omega) if sigma is None else \
        routh.damping(coefficients, sigma, omega)
    return routh.Verdict(found.state, f"{result.corner}: {found.reason}", found.sign_changes)


def corners(prediction, cload: float, sigma: float | None = None) -> dict[str, routh.Verdict]:
    return {name: two_stage(result, cload, sigma) for name, result in prediction.corners.items()}
