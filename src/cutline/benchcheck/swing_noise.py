"""Second check of the swing and noise benches, from the two_stage's operating point."""
from __future__ import annotations

import math
from pathlib import Path

from cutline.conditions import read_conditions
from cutline.ngspice import NgspiceError
from cutline.benchcheck.common import CELL, committed, number, positive, run_at

BENCHES = Path("benches") / CELL
SWING = BENCHES / "swing.sp"
NOISE = BENCHES / "noise.sp"
OPERATING_POINT = BENCHES / "check" / "swing_noise_op.sp"
BOLTZMANN = 1.380649e-23  # J/K
POINT = ("supply_v", "out_v", "m6_vdsat_v", "m7_vdsat_v", "m1_gm_s", "m2_gm_s", "m3_gm_s", "m4_gm_s")

# The buffer's output must sit this close to vcm for its operating point to stand for the
# output's common mode.
OUTPUT_OFF_CM_V = 0.05
# The two devices of a pair or a mirror must agree this well before one mean stands for both.
PAIR_SPREAD = 0.1




def pair_mean(first, second, what: str = "gm") -> float:
    """The mean of two matched devices' values, which must agree within PAIR_SPREAD."""
    first, second = positive(first, what), positive(second, what)
    if abs(first - second) > PAIR_SPREAD * max(first, second):
        raise ValueError(f"{what} {first:g} and {second:g} differ by more than {PAIR_SPREAD:.0%}")
    return (first + second) / 2


def swing_second(supply_v, m6_vdsat_v, m7_vdsat_v) -> tuple[float, float]:
    """The output's low and high ends where XM7 (the sink) and XM6 (the PMOS) leave saturation."""
    supply_v = positive(supply_v, "supply")
    m6_vdsat_v, m7_vdsat_v = positive(m6_vdsat_v, "VDSsat of XM6"), positive(m7_vdsat_v, "VDSsat of XM7")
    if m6_vdsat_v + m7_vdsat_v >= supply_v:
        raise ValueError(f"VDSsat of XM6 and XM7 ({m6_vdsat_v:g} V, {m7_vdsat_v:g} V) leave no swing "
                         f"in {supply_v:g} V")
    return m7_vdsat_v, supply_v - m6_vdsat_v


def headroom_ratio(supply_v, bench_high_v, second_high_v) -> float:
    """(vdd - bench) / (vdd - second) for the output's high end."""
    supply_v = positive(supply_v, "supply")
    bench_high_v, second_high_v = number(bench_high_v, "vout_hi_v"), number(second_high_v, "second high end")
    if second_high_v >= supply_v:
        raise ValueError(f"the second high end {second_high_v:g} V leaves no headroom in {supply_v:g} V")
    return (supply_v - bench_high_v) / (supply_v - second_high_v)


def noise_second_nv(gm_pair, gm_mirror, temp_c) -> float:
    """sqrt(16kT/(3 gm1) (1 + gm3/gm1)) in nV/rtHz, thermal noise of the pair and the mirror."""
    gm_pair, gm_mirror = positive(gm_pair, "gm of the pair"), positive(gm_mirror, "gm of the mirror")
    kelvin = number(temp_c, "temperature") + 273.15
    if kelvin <= 0:
        raise ValueError(f"temperature {temp_c!r} C is below absolute zero")
    return math.sqrt(16 * BOLTZMANN * kelvin / (3 * gm_pair) * (1 + gm_mirror / gm_pair)) * 1e9



def checks(root: Path, out: Path, corner_name: str = "tt_27") -> list[dict]:
    """The swing and noise figures of the committed schematic beside hand figures from its .op."""
    root = Path(root)
    corner, files, folder = committed(root, out, corner_name)

    swing = run_at(root / SWING, files, corner, folder / "swing", ("vout_lo_v", "vout_hi_v"))
    noise = run_at(root / NOISE, files, corner, folder / "noise", ("en_1meg_nv",))
    point = run_at(root / OPERATING_POINT, files, corner, folder / "op", POINT)

    # operating point at the output's common mode
    vcm_v = read_conditions(files.conditions)["vcm_v"]
    if abs(point["out_v"] - vcm_v) > OUTPUT_OFF_CM_V:
        raise NgspiceError(f"the buffer's output sits at {point['out_v']:g} V, not at vcm {vcm_v:g} V")
    low, high = swing_second(point["supply_v"], point["m6_vdsat_v"], point["m7_vdsat_v"])
    gm_pair = pair_mean(point["m1_gm_s"], point["m2_gm_s"], "gm of XM1 and XM2")
    gm_mirror = pair_mean(point["m3_gm_s"], point["m4_gm_s"], "gm of XM3 and XM4")
    en = noise_second_nv(gm_pair, gm_mirror, corner.temp_c)

    # The high end is judged by its headroom to vdd, which is what VDSsat of XM6 predicts.
    supply = point["supply_v"]
    rows = [("swing_lo", "vout_lo_v", swing["vout_lo_v"], low, swing["vout_lo_v"] / low,
             "VDSsat of XM7 in the buffer at vcm"),
            ("swing_hi", "vout_hi_v", swing["vout_hi_v"], high, headroom_ratio(supply, swing["vout_hi_v"], high),
             "vdd - VDSsat of XM6 in the buffer at vcm, ratio of the headrooms to vdd"),
            ("noise", "en_1meg_nv", noise["en_1meg_nv"], en, noise["en_1meg_nv"] / en,
             "sqrt(16kT/(3 gm1) (1 + gm3/gm1)) with the mean gm of XM1/XM2 and of XM3/XM4 in the buffer at vcm")]
    return [{"kind": kind, "figure": figure, "corner": corner_name, "bench": bench, "second": second,
             "ratio": ratio, "how": how} for kind, figure, bench, second, ratio, how in rows]
