"""The Routh check a sizing gets at every corner before anything is simulated."""
from __future__ import annotations

import math

from cutline.models import folded_cascode as fc
from cutline.stability import routh
from cutline.stability import smallsignal as ss


def two_stage_nodes(cap, gm, gds, cload: float, cc: float, rz: float,
                    body_on_source: bool = False) -> dict[str, float]:
    """The Routh model's parameters, summed per node from each device's values.

    cap(device, *parts) is the sum of the named capacitances of a device, gm(device) and
    gds(device) its conductances, all in SI units; the study reads them from ngspice and the
    sizing model from its tables. body_on_source is a pair in its own well on tail.
    """
    # M1's gate on out: only the part to its source, which follows out at half the signal, is
    # halved; the parts to its drain and to a body on the rail stand whole
    to_source = ("cgs", "cgsol", "cgb") if body_on_source else ("cgs", "cgsol")
    to_rest = ("cgd", "cgdol") if body_on_source else ("cgd", "cgdol", "cgb")
    return {
        "gm1": 0.5 * (gm("XM1") + gm("XM2")), "gm3": gm("XM3"), "gm6": gm("XM6"),
        "g1": gds("XM2") + gds("XM4"), "g2": gds("XM6") + gds("XM7"),
        # Each gate-drain overlap outside M6 stands whole on both of its nodes; only the
        # intrinsic gate charge of M1, whose source follows out at half the signal, is halved.
        "C1": cap("XM6", "cgg", "cgsol") - cap("XM6", "cgd") + cap("XM2", "cdd", "cjd", "cgdol")
        + cap("XM4", "cdd", "cjd", "cgdol"),
        "C2": cload + cap("XM6", "cdd", "cjd") + cap("XM7", "cdd", "cjd", "cgdol")
        + 0.5 * cap("XM1", *to_source) + cap("XM1", *to_rest),
        "C3": cap("XM3", "cgg", "cgsol", "cgdol") + cap("XM4", "cgg", "cgsol", "cgdol")
        + cap("XM1", "cdd", "cjd", "cgdol") + cap("XM3", "cdd", "cjd"),
        "Cgd6": cap("XM6", "cgd", "cgdol"), "Cdg6": cap("XM6", "cdg", "cgdol"),
        "Cdg1": 0.5 * (cap("XM1", "cdg") + cap("XM2", "cdg")),
        "Cc": cc, "Rz": rz,
    }


def two_stage_values(result, cload: float) -> dict[str, float]:
    """Small-signal parameters of two_stage at one corner, from the model's operating point."""
    ops = result.ops
    return two_stage_nodes(lambda name, *parts: ops[name].cap(*parts), lambda name: ops[name].gm,
                           lambda name: ops[name].gds, cload, result.figures["cc_pf"] * 1e-12,
                           result.figures["rz_kohm"] * 1e3,
                           body_on_source=ops["XM1"].device.kind == "sg13_lv_pmos")


def judged(corner: str, values: dict[str, float], coefficients, omega_of, sigma=None,
           plain: bool = False) -> routh.Verdict:
    """The verdict on positive, finite values, scaled by omega_of(values), named by corner.

    The verdict band (routh.band) unless plain asks for the sign test or sigma for the test
    shifted by sigma.
    """
    bad = [k for k, v in values.items() if not math.isfinite(v) or (v <= 0 and k != "Rz")]
    if bad:
        return routh.Verdict("undecided", f"{corner}: {', '.join(bad)} not positive")
    numbers = coefficients(values)
    omega = omega_of(values)
    if sigma is not None:
        found = routh.damping(numbers, sigma, omega)
    elif plain:
        found = routh.verdict(numbers, omega)
    else:
        found = routh.band(numbers, omega)
    return routh.Verdict(found.state, f"{corner}: {found.reason}", found.sign_changes)


def two_stage(result, cload: float, sigma: float | None = None, plain: bool = False) -> routh.Verdict:
    """Stable, unstable, marginal or undecided, with the reason, for one corner of the model."""
    if not result.ops or "cc_pf" not in result.figures:
        return routh.Verdict("undecided", f"{result.corner}: the model has no operating point")
    return judged(result.corner, two_stage_values(result, cload), ss.two_stage_coefficients,
                  lambda v: v["gm1"] / v["Cc"], sigma, plain)


def folded_cascode_values(result, cload: float) -> dict[str, float]:
    """Small-signal parameters of folded_cascode at one corner, from the model's operating point.

    Each matched pair is read on its output side (XM2, XM4, XM6, XM8, XM10), and gm9 on the
    diode side (XM9).
    """
    ops = result.ops

    def cap(name, *parts):
        return ops[name].cap(*parts)

    def drain(name):
        return cap(name, "cdd", "cjd", "cgdol")

    def source(name):
        return cap(name, "cgg", "cgsol", "cdd") - cap(name, "cgd", "cdg")

    def gate(name):
        return cap(name, "cgg", "cgsol", "cgdol")

    def body(name):
        return ops[name].gm * (1 + ops[name].point.gmb_gm)

    # XM2's source follows out at half the signal while its drain f2 hardly moves, so only the
    # gate-source part of its gate capacitance is halved.
    pair_gate = 0.5 * cap("XM2", "cgg", "cgsol", "cgd") + cap("XM2", "cgdol")

    return {
        "gm1": ops["XM1"].gm, "gm5": body("XM6"), "gds5": ops["XM6"].gds,
        "gm7": body("XM8"), "gds7": ops["XM8"].gds, "gm9": ops["XM9"].gm,
        "gf": ops["XM2"].gds + ops["XM4"].gds, "gs": ops["XM10"].gds,
        # pair and source drains, cascode source
        "Cf": drain("XM2") + drain("XM4") + source("XM6"),
        # cascode drains, both mirror gates
        "Cd1": drain("XM5") + drain("XM7") + gate("XM9") + gate("XM10"),
        # mirror drain, cascode source
        "Cs": drain("XM10") + source("XM8"),
        # load, both cascode drains, pair gate on inn
        "Cout": cload + drain("XM6") + drain("XM8") + pair_gate,
    }


def folded_cascode(result, cload: float, sigma: float | None = None,
                   plain: bool = False) -> routh.Verdict:
    """Stable, unstable, marginal or undecided, with the reason, for one corner of the model."""
    if not result.ops:
        return routh.Verdict("undecided", f"{result.corner}: the model has no operating point")
    # the folded cascode has no Cc, so gm1 / Cout sets the scale
    return judged(result.corner, folded_cascode_values(result, cload),
                  ss.folded_cascode_coefficients, lambda v: v["gm1"] / v["Cout"], sigma, plain)


def corners(prediction, cload: float, sigma: float | None = None,
            plain: bool = False) -> dict[str, routh.Verdict]:
    check = folded_cascode if isinstance(prediction.sizing, fc.Sizing) else two_stage
    return {name: check(result, cload, sigma, plain) for name, result in prediction.corners.items()}


def worst(verdicts: dict[str, routh.Verdict]) -> routh.Verdict:
    """One verdict over the corners: unstable at any corner wins, then marginal, then undecided,
    and stable only when every corner is."""
    if not verdicts:
        return routh.Verdict("undecided", "no corner was checked")
    for state in ("unstable", "marginal", "undecided"):
        named = [v.reason for v in verdicts.values() if v.state == state]
        if named:
            return routh.Verdict(state, "; ".join(named))
    return routh.Verdict("stable", f"stable at {', '.join(verdicts)}")


def sizing(prediction, cload: float, sigma: float | None = None) -> routh.Verdict:
    """The check a candidate gets before any simulation: the verdict band at every corner, so
    that a marginal corner makes the candidate infeasible."""
    return worst(corners(prediction, cload, sigma))
