"""Two poles and a right-half-plane zero that give a loop's DC gain, UGF, phase and gain margin."""
from __future__ import annotations

import math
from dataclasses import dataclass

# bounds of the searches, as ratios to the UGF (poles, zero) or of the zero to the second pole
SPAN = 1e6
RATIOS = (1e-4, 1e4)
STEPS = 200


class FitError(ValueError):
    """Figures that no such loop gives."""


@dataclass(frozen=True)
class Loop:
    gain_db: float
    pole1_hz: float
    pole2_hz: float
    zero_hz: float

    def response(self, f_hz: float) -> complex:
        s = 1j * f_hz
        return (10 ** (self.gain_db / 20) * (1 - s / self.zero_hz)
                / ((1 + s / self.pole1_hz) * (1 + s / self.pole2_hz)))

    def phase_deg(self, f_hz: float) -> float:
        return -math.degrees(math.atan(f_hz / self.pole1_hz) + math.atan(f_hz / self.pole2_hz)
                             + math.atan(f_hz / self.zero_hz))

    def figures(self) -> dict:
        """UGF, phase margin and gain margin of the loop, as the loop bench names them."""
        top = SPAN * max(self.pole2_hz, self.zero_hz)
        ugf = root(lambda f: abs(self.response(f)) - 1, self.pole1_hz, top)
        crossing = root(lambda f: self.phase_deg(f) + 180, ugf, top)
        return {"dc_gain_db": self.gain_db, "ugf_mhz": ugf / 1e6, "pm_deg": 180 + self.phase_deg(ugf),
                "gm_db": -20 * math.log10(abs(self.response(crossing)))}


def root(function, low: float, high: float) -> float:
    """Where a function that changes sign once between two positive bounds crosses zero, found by
    halving on a log scale."""
    at_low, at_high = function(low), function(high)
    if at_low == 0:
        return low
    if (at_low > 0) == (at_high > 0):
        raise FitError(f"no crossing between {low:.4g} and {high:.4g}")
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (at_low > 0):
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-14:
            break
    return math.sqrt(low * high)


def with_ratio(gain: float, ugf_hz: float, pm_deg: float, ratio: float) -> Loop:
    """The loop through the UGF and phase margin whose zero lies ratio times above its second pole."""
    gain_db = 20 * math.log10(gain)
    pole1 = ugf_hz / gain
    for _ in range(100):
        def margin(pole2):
            return 180 + Loop(gain_db, pole1, pole2, ratio * pole2).phase_deg(ugf_hz) - pm_deg

        try:
            pole2 = root(margin, ugf_hz / SPAN, ugf_hz * SPAN)
        except FitError:
            raise FitError(f"no second pole gives {pm_deg:g} deg of phase margin") from None
        rest = abs((1 - 1j * ugf_hz / (ratio * pole2)) / (1 + 1j * ugf_hz / pole2))
        if gain * rest <= 1:
            raise FitError(f"the loop falls below 0 dB before {ugf_hz / 1e6:g} MHz")
        previous, pole1 = pole1, ugf_hz / math.sqrt((gain * rest) ** 2 - 1)
        if abs(pole1 - previous) <= 1e-13 * pole1:
            break
    return Loop(gain_db, pole1, pole2, ratio * pole2)


def fit(dc_gain_db: float, ugf_mhz: float, pm_deg: float, gm_db: float) -> Loop:
    """The dominant pole from the DC gain and UGF, then the second pole and the zero that give the
    phase margin at the UGF and the gain margin where the phase reaches -180 deg."""
    for name, value in (("dc_gain_db", dc_gain_db), ("ugf_mhz", ugf_mhz), ("pm_deg", pm_deg),
                        ("gm_db", gm_db)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{name} {value!r} is not a finite number")
    if dc_gain_db <= 0 or ugf_mhz <= 0 or gm_db <= 0:
        raise FitError("the DC gain, UGF and gain margin must be positive")
    if not 0 < pm_deg < 90:
        raise FitError(f"a phase margin of {pm_deg:g} deg is not between 0 and 90 deg")
    gain, ugf_hz = 10 ** (dc_gain_db / 20), ugf_mhz * 1e6

    def margin(ratio):
        return with_ratio(gain, ugf_hz, pm_deg, ratio).figures()["gm_db"] - gm_db

    # The gain margin grows with the zero's distance above the second pole.
    low, high = (margin(ratio) + gm_db for ratio in RATIOS)
    if not low <= gm_db <= high:
        raise FitError(f"a gain margin of {gm_db:g} dB lies outside the {low:.3g} to {high:.3g} dB that two "
                       f"poles and a zero give with {pm_deg:g} deg of phase margin")
    return with_ratio(gain, ugf_hz, pm_deg, root(margin, *RATIOS))
