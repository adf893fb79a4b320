"""Small-signal circuits in unity-gain feedback and their characteristic polynomials."""
from __future__ import annotations

from functools import lru_cache

import numpy as np
import sympy as sp

s = sp.Symbol("s")
TWO_STAGE = sp.symbols("gm1 gm3 gm6 g1 g2 C1 C2 C3 Cc Rz Cgd6 Cdg1 Cdg6", positive=True)
TWO_STAGE_NAMES = tuple(str(x) for x in TWO_STAGE)


def two_stage_matrix(with_rz: bool = True) -> sp.Matrix:
    """Nodal matrix of two_stage as a unity-gain buffer, input at AC ground.

    Rows are the currents leaving nodes mir, n1, nz and out; inn is out, and the pair is taken
    as a differential pair about its tail (each device gm1, half the signal each). With Rz the
    n1 and nz rows are multiplied by Rz, so every entry is a polynomial in s.

    Cgd6 couples out into the gate of M6 and Cdg6 the gate into its drain current. They differ
    because PSP's charges are not reciprocal. Cdg1 is the pair's own transcapacitance: the drain
    current of a long device follows its gate as gm1 - s Cdg1. On the committed pair (4 um) that
    is a zero near 9e8 rad/s, close to the closed-loop poles, and without it the model finds
    stable a third of the grid points that ngspice finds unstable.
    """
    gm1, gm3, gm6, g1, g2, c1, c2, c3, cc, rz, cgd6, cdg1, cdg6 = TWO_STAGE
    pair = (gm1 - s * cdg1) / 2
    if with_rz:
        return sp.Matrix([
            [gm3 + s * c3, 0, 0, pair],
            [rz * gm3, rz * (g1 + s * c1 + s * cgd6) + 1, -1, -rz * (s * cgd6 + pair)],
            [0, -1, 1 + s * cc * rz, -s * cc * rz],
            [0, gm6 - s * cdg6, -s * cc, g2 + s * (c2 + cc + cgd6)],
        ])
    # Rz = 0: nz is n1, so Cc joins n1 and out
    return sp.Matrix([
        [gm3 + s * c3, 0, pair],
        [gm3, g1 + s * (c1 + cgd6 + cc), -s * (cgd6 + cc) - pair],
        [0, gm6 - s * (cdg6 + cc), g2 + s * (c2 + cc + cgd6)],
    ])


@lru_cache(maxsize=None)
def two_stage_polynomial(with_rz: bool = True) -> tuple:
    """Coefficients of the closed-loop characteristic polynomial, highest power first."""
    det = sp.expand(two_stage_matrix(with_rz).det(method="berkowitz"))
    poly = sp.Poly(det, s)
    return tuple(sp.factor_terms(c) for c in poly.all_coeffs())


@lru_cache(maxsize=None)
def _two_stage_numeric(with_rz: bool):
    return sp.lambdify(TWO_STAGE, list(two_stage_polynomial(with_rz)), "math")


def two_stage_coefficients(values: dict, with_rz: bool | None = None) -> list[float]:
    """Numeric coefficients at the parameter values (SI units), highest power first."""
    missing = [name for name in TWO_STAGE_NAMES if name not in values and name != "Rz"]
    if missing:
        raise KeyError(f"small-signal parameters missing: {', '.join(missing)}")
    if with_rz is None:
        with_rz = values.get("Rz", 0.0) > 0
    numbers = [float(values.get(name, 0.0)) for name in TWO_STAGE_NAMES]
    return [float(c) for c in _two_stage_numeric(with_rz)(*numbers)]


FOLDED_CASCODE = sp.symbols("gm1 gm5 gds5 gm7 gds7 gm9 gf gs Cf Cd1 Cs Cout", positive=True)
FOLDED_CASCODE_NAMES = tuple(str(x) for x in FOLDED_CASCODE)


def folded_cascode_matrix() -> sp.Matrix:
    """Nodal matrix of folded_cascode as a unity-gain buffer, input at AC ground.

    Rows are the currents leaving f1, f2, d1, s1, s2 and out. The pair is taken as in
    two_stage_matrix, each half gm1 on half the signal. Each matched pair of devices shares its
    symbols (gm5 and gds5 for XM5 and XM6, gm7 and gds7 for XM7 and XM8, gm9 for XM9 and XM10),
    and gm5 and gm7 include the body effect because those sources move. gf is the pair's and the
    current source's gds on a folding node, gs the mirror's gds on s1 or s2. The pair's gds is
    taken to AC ground rather than to the tail, and gate-drain and drain-source coupling are
    lumped onto the nodes. The largest of those is the cascodes' source-to-drain
    transcapacitance (cdg - cdd of XM6 and XM8), and lumping it leaves the phase margin 3 to 5
    degrees above the model's own loop gain.

    gm1 appears only where the pair sees out, so gm1 = 0 is the loop broken at inn, and
    det = det(gm1 = 0) (1 + T) gives the loop gain T.
    """
    gm1, gm5, gds5, gm7, gds7, gm9, gf, gs, cf, cd1, cs, cout = FOLDED_CASCODE
    fold = gf + gm5 + gds5 + s * cf
    source = gm7 + gds7 + gs + s * cs
    return sp.Matrix([
        [fold, 0, -gds5, 0, 0, -gm1 / 2],
        [0, fold, 0, 0, 0, gm1 / 2 - gds5],
        [-(gm5 + gds5), 0, gds5 + gds7 + s * cd1, -(gm7 + gds7), 0, 0],
        [0, 0, gm9 - gds7, source, 0, 0],
        [0, 0, gm9, 0, source, -gds7],
        [0, -(gm5 + gds5), 0, 0, -(gm7 + gds7), gds5 + gds7 + s * cout],
    ])


@lru_cache(maxsize=None)
def folded_cascode_polynomial() -> tuple:
    """Coefficients of the closed-loop characteristic polynomial, highest power first.

    It comes out at sixth order, one pole per node, led by Cd1 Cf^2 Cout Cs^2. Every term of
    every coefficient is positive, so a failure can only show in the later Routh rows.
    """
    # Take Berkowitz and factor_terms, which keep this to 3 s or so. Bareiss did not finish in
    # three minutes, and a full factor adds another 10 s.
    poly = sp.Poly(folded_cascode_matrix().det(method="berkowitz"), s)
    return tuple(sp.factor_terms(c) for c in poly.all_coeffs())


@lru_cache(maxsize=None)
def _folded_cascode_numeric():
    return sp.lambdify(FOLDED_CASCODE, list(folded_cascode_polynomial()), "math")


def folded_cascode_coefficients(values: dict) -> list[float]:
    """Numeric coefficients at the parameter values (SI units), highest power first."""
    missing = [name for name in FOLDED_CASCODE_NAMES if name not in values]
    if missing:
        raise KeyError(f"small-signal parameters missing: {', '.join(missing)}")
    numbers = [float(values[name]) for name in FOLDED_CASCODE_NAMES]
    return [float(c) for c in _folded_cascode_numeric()(*numbers)]


def folded_cascode_loop_gain(values: dict, f_hz) -> np.ndarray:
    """Loop gain at f_hz, broken at inn, signed like the model's (positive at DC)."""
    closed = folded_cascode_coefficients(values)
    opened = folded_cascode_coefficients(dict(values, gm1=0.0))
    jw = 2j * np.pi * np.asarray(f_hz, dtype=float)
    return np.polyval(closed, jw) / np.polyval(opened, jw) - 1
