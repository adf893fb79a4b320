"""Routh-Hurwitz: the array, symbolic or numeric, and a verdict that can be undecided."""
from __future__ import annotations

import math
from dataclasses import dataclass

import sympy as sp

ZERO = 1e-9     # an entry under this part of the rows it is formed from counts as zero
# the verdict band: stable left of -BAND |p|, unstable right of +BAND |p|, marginal between
BAND = 0.01


@dataclass(frozen=True)
class Verdict:
    state: str          # stable, unstable, undecided, or marginal (the band's, never a pass)
    reason: str
    sign_changes: int | None = None

    @property
    def stable(self) -> bool:
        return self.state == "stable"


def symbolic_array(coefficients) -> list[list]:
    """The Routh array of sympy coefficients, highest power first, each entry simplified."""
    coefficients = [sp.sympify(c) for c in coefficients]
    n = len(coefficients)
    width = (n + 1) // 2
    rows = [coefficients[0::2] + [0] * (width - len(coefficients[0::2])),
            coefficients[1::2] + [0] * (width - len(coefficients[1::2]))]
    for _ in range(n - 2):
        above, top = rows[-1], rows[-2]
        row = [sp.simplify((above[0] * top[k + 1] - top[0] * above[k + 1]) / above[0])
               for k in range(width - 1)] + [0]
        rows.append(row)
    return rows[:n]


def first_column(coefficients) -> list:
    return [row[0] for row in symbolic_array(coefficients)]


def scaled(coefficients, omega: float) -> list[float]:
    """Coefficients of p(omega x) in x, divided by their largest magnitude."""
    n = len(coefficients) - 1
    out = [float(c) * omega ** (n - k) for k, c in enumerate(coefficients)]
    top = max(abs(c) for c in out)
    if not (top > 0 and math.isfinite(top)):
        raise ValueError(f"coefficients {coefficients} give no scale")
    return [c / top for c in out]


def verdict(coefficients, omega: float = 1.0) -> Verdict:
    """Stable, unstable or undecided, from the first column of the scaled array."""
    if len(coefficients) < 2:
        return Verdict("undecided", "a polynomial of order 0 has no roots to judge")
    if any(not math.isfinite(float(c)) for c in coefficients):
        return Verdict("undecided", f"a coefficient is not a finite number: {coefficients}")
    try:
        a = scaled(coefficients, omega)
    except ValueError as error:
        return Verdict("undecided", str(error))
    if abs(a[0]) < ZERO:
        return Verdict("undecided", "the leading coefficient is zero within 1e-9")
    n = len(a)
    width = (n + 1) // 2
    rows = [a[0::2] + [0.0] * (width - len(a[0::2])), a[1::2] + [0.0] * (width - len(a[1::2]))]
    # each entry is judged against the two rows it is formed from
    scale = [max(abs(x) for x in a)] * 2
    for index in range(2, n):
        above, top = rows[-1], rows[-2]
        reference = max(max(abs(x) for x in above), max(abs(x) for x in top))
        if abs(above[0]) < ZERO * scale[-1]:
            return Verdict("undecided", f"row {index} of the Routh array starts with zero "
                                        f"within 1e-9 of the rows above it")
        row = [(above[0] * top[k + 1] - top[0] * above[k + 1]) / above[0]
               for k in range(width - 1)] + [0.0]
        row = [0.0 if abs(x) < ZERO * reference else x for x in row]
        rows.append(row)
        scale.append(reference)
    column = [row[0] for row in rows[:n]]
    if abs(column[-1]) < ZERO * scale[n - 1]:
        return Verdict("undecided", f"row {n} of the Routh array starts with zero within 1e-9 "
                                    "of the rows above it")
    changes = sum(1 for x, y in zip(column, column[1:]) if (x > 0) != (y > 0))
    if changes == 0:
        return Verdict("stable", "no sign change in the first column", 0)
    return Verdict("unstable", f"{changes} sign change(s) in the first column: {changes} root(s) "
                               "in the right half-plane", changes)


def shifted(coefficients, sigma: float) -> list[float]:
    """Coefficients of p(s - sigma): its roots are those of p moved right by sigma."""
    x = sp.Symbol("x")
    n = len(coefficients) - 1
    poly = sum(sp.Float(c) * (x - sp.Float(sigma)) ** (n - k) for k, c in enumerate(coefficients))
    return [float(c) for c in sp.Poly(sp.expand(poly), x).all_coeffs()]


def damping(coefficients, sigma: float, omega: float = 1.0) -> Verdict:
    """Stable here means every root lies left of -sigma."""
    return verdict(shifted(coefficients, sigma), omega)


def sector(coefficients, sin_theta: float) -> list[float]:
    """Coefficients of q(s) = p(e^{j theta} s) p(e^{-j theta} s), highest power first.

    q is real, of twice the degree, and its roots are those of p turned by +theta and by
    -theta. Every root of q lies in the left half-plane exactly when every root r of p lies left
    of -sin(theta) |r|.
    """
    theta = math.asin(sin_theta)
    a = [float(c) for c in reversed(coefficients)]          # a[k] multiplies s^k
    n = len(a) - 1
    q = [sum(a[k] * a[m - k] * math.cos((2 * k - m) * theta)
             for k in range(max(0, m - n), min(m, n) + 1)) for m in range(2 * n + 1)]
    return list(reversed(q))


def band(coefficients, omega: float = 1.0, margin: float = BAND) -> Verdict:
    """Stable when every root r lies left of -margin |r|, unstable when one lies right of
    +margin |r|, marginal between, undecided when the arrays cannot say.

    Stable is the Routh test on the sector polynomial. Its sign changes count 2 for each root
    right of the band and 1 for each root inside it, and no count of roots in half-planes
    through the origin tells one root right of the band beside its mirror image left of it from
    two roots inside it (design review DR22). So a polynomial that fails the sector test is
    told unstable or marginal by the positions of its roots, which must give both Routh counts.
    """
    plain = verdict(coefficients, omega)
    if plain.state == "undecided":
        return plain
    a = scaled(coefficients, omega)
    # q has twice the degree, so its coefficients spread twice as far; s is scaled again by the
    # geometric mean of the roots' magnitudes, which brings those to about 1
    if a[-1] != 0:
        a = scaled(a, abs(a[-1] / a[0]) ** (1 / (len(a) - 1)))
    turned = verdict(sector(a, margin))
    if turned.state == "stable" and plain.state != "stable":
        return Verdict("undecided", "the sector test passes a polynomial the plain test does not")
    if turned.state == "undecided":
        return Verdict("undecided", f"sector test: {turned.reason}")
    if turned.state == "stable":
        return Verdict("stable", f"every root left of -{margin:g} |p| (sector test)", plain.sign_changes)
    ratio = damping_ratios(a)
    right = sum(x > margin for x in ratio)
    inside = sum(abs(x) <= margin for x in ratio)
    if 2 * right + inside != turned.sign_changes or sum(x > 0 for x in ratio) != plain.sign_changes:
        return Verdict("undecided", f"the roots give {right} right of the band and {inside} inside "
                                    f"it, against {turned.sign_changes} sign changes of the sector "
                                    f"test and {plain.sign_changes} of the plain one")
    worst = max(ratio)
    if right:
        return Verdict("unstable", f"{right} root(s) right of +{margin:g} |p|, the least damped at "
                                   f"Re/|p| = {worst:+.3g}", int(right))
    return Verdict("marginal", f"{inside} root(s) within {margin:g} |p| of the imaginary axis, the "
                               f"least damped at Re/|p| = {worst:+.3g}", plain.sign_changes)


def damping_ratios(coefficients) -> list[float]:
    """Re(r) / |r| of every root r, from numpy's companion-matrix roots."""
    import numpy as np
    return [float(r.real / abs(r)) for r in np.roots([float(c) for c in coefficients])]


def hurwitz_conditions(order: int) -> list[str]:
    """The conditions on a_n ... a_0 for every root in the left half-plane, n = 2, 3 or 4."""
    if order == 2:
        return ["a2, a1, a0 > 0"]
    if order == 3:
        return ["a3, a2, a1, a0 > 0", "a2*a1 > a3*a0"]
    if order == 4:
        return ["a4, a3, a2, a1, a0 > 0", "a3*a2 > a4*a1", "a1*(a3*a2 - a4*a1) > a0*a3**2"]
    raise ValueError(f"order {order}: conditions are written for 2 to 4")


def boundary(coefficients, symbol) -> list:
    """Values of symbol where the third-order condition a2*a1 = a3*a0 holds with equality."""
    a3, a2, a1, a0 = coefficients
    return sp.solve(sp.Eq(sp.expand(a2 * a1 - a3 * a0), 0), symbol)
