"""Small-signal circuits in unity-gain feedback and their characteristic polynomials."""
from __future__ import annotations

from functools import lru_cache

import sympy as sp

s = sp.Symbol("s")
TWO_STAGE = sp.symbols("gm1 gm3 gm6 g1 g2 C1 C2 C3 Cc Rz Cgd6", positive=True)
TWO_STAGE_NAMES = tuple(str(x) for x in TWO_STAGE)


def two_stage_matrix(with_rz: bool = True) -> sp.Matrix:
    """Nodal matrix of two_stage as a unity-gain buffer, input at AC ground.

    Rows are the currents leaving nodes mir, n1, nz and out; inn is out, and the pair is taken
    as a differential pair about its tail (each device gm1, half the signal each). With Rz the
    n1 and nz rows are multiplied by Rz, so every entry is a polynomial in s.
    """
    gm1, gm3, gm6, g1, g2, c1, c2, c3, cc, rz, cgd6 = TWO_STAGE
    if with_rz:
        return sp.Matrix([
            [gm3 + s * c3, 0, 0, gm1 / 2],
            [rz * gm3, rz * (g1 + s * c1 + s * cgd6) + 1, -1, -rz * (s * cgd6 + gm1 / 2)],
            [0, -1, 1 + s * cc * rz, -s * cc * rz],
            [0, gm6 - s * cgd6, -s * cc, g2 + s * (c2 + cc + cgd6)],
        ])
    # Rz = 0: nz is n1, so Cc joins n1 and out
    return sp.Matrix([
        [gm3 + s * c3, 0, gm1 / 2],
        [gm3, g1 + s * (c1 + cgd6 + cc), -s * (cgd6 + cc) - gm1 / 2],
        [0, gm6 - s * (cgd6 + cc), g2 + s * (c2 + cc + cgd6)],
    ])


@lru_cache(maxsize=None)
def two_stage_polynomial(with_rz: bool = True) -> tuple:
    """Coefficients of the closed-loop characteristic polynomial, highest power first."""
    det = sp.expand(two_stage_matrix(with_rz).det())
    poly = sp.Poly(det, s)
    return tuple(sp.factor(c) for c in poly.all_coeffs())


def two_stage_coefficients(values: dict, with_rz: bool | None = None) -> list[float]:
    """Numeric coefficients at the parameter values (SI units), highest power first."""
    missing = [name for name in TWO_STAGE_NAMES if name not in values and name != "Rz"]
    if missing:
        raise KeyError(f"small-signal parameters missing: {', '.join(missing)}")
    if with_rz is None:
        with_rz = values.get("Rz", 0.0) > 0
    subs = {symbol: float(values.get(str(symbol), 0.0)) for symbol in TWO_STAGE}
    return [float(c.subs(subs)) for c in two_stage_polynomial(with_rz)]
