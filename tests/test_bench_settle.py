"""settle.sp on behavioural buffers of known settling times (the slew bench is tests/test_slew_bench.py)."""

import math
import re
from pathlib import Path

import pytest

from conftest import case_parameters
from cutline.conditions import DesignFiles, conditions_text, corner_deck, read_conditions
from cutline.ngspice import NgspiceError, run_deck
from cutline.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "two_stage"
CASES = ROOT / "tests" / "cases" / "benches"
SPEC = load_spec(ROOT / "specs" / "two_stage.yaml")
CORNER = {c.name: c for c in SPEC.judged}["tt_27"]
SETTLE_FIGURES = ("ts_rise_ns", "ts_fall_ns", "ts_ns")
SMALL_STEP_V = 0.01  # settle.sp's own step
BAND = 1e-3


def parameters(case):
    # a value in braces is an expression, not a number, and is left out
    return case_parameters(CASES / f"{case}.spice", r"(\w+)=([^\s{}]+)(?=\s|$)")


def run(bench, case, tmp_path, want=(), may_fail=()):
    """The bench at tt_27 with the case in place of the netlist, on the default spec's conditions."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    conditions = tmp_path / "conditions.spice"
    conditions.write_text(conditions_text(SPEC, "two_stage"))
    read = read_conditions(conditions)
    assert (read["cload_pf"], read["vcm_v"], read["step_lo_v"], read["step_hi_v"]) == (2, 0.6, 0.6, 0.75)
    bias = tmp_path / "bias.spice"
    bias.write_text(".param ibias_ua=10\n")
    files = DesignFiles(CASES / f"{case}.spice", bias, conditions)
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(corner_deck((BENCHES / f"{bench}.sp").read_text(), files, "two_stage", CORNER))
    return run_deck(deck, tmp_path / "run", want=want, may_fail=may_fail, timeout_s=120)


def log(tmp_path):
    return (tmp_path / "run" / "run.log").read_text()


# second-order buffer, wn^2/(s^2 + 2 zeta wn s + wn^2) with wn = 2 zeta wu

def second_order(case):
    p = parameters(case)
    zeta = p["zeta"]
    wn = 2 * zeta * 2 * math.pi * p["fu"]
    wd = wn * math.sqrt(1 - zeta ** 2)
    return zeta, wn, lambda t: 1 - math.exp(-zeta * wn * t) * (math.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(wd * t))


def last_outside(y, band, end, dt=1e-11):
    t = end
    while abs(y(t) - 1) <= band:
        t -= dt
    lo, hi = t, t + dt
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if abs(y(mid) - 1) > band else (lo, mid)
    return (lo + hi) / 2


# the decks

@pytest.mark.parametrize("bench", ["settle"])
def test_bench_keeps_the_shape_signoff_rewrites(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    assert text.startswith(f"* {bench}: ")
    assert len(re.findall(r"(?im)^xdut\s", text)) == 1
    assert re.search(r"(?m)^Xdut inp out out vdd 0 ibias two_stage$", text)
    assert len(re.findall(r"(?im)^\.param\s+vdd\s*=", text)) == 1
    for name in ("two_stage", "bias", "conditions"):
        assert len(re.findall(rf"(?m)^\.include \.\./\.\./designs/two_stage/{name}\.spice$", text)) == 1
    for section in ("cornerMOSlv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ"):
        assert f"\n.lib {section}\n" in text
    # the extracted netlist has other device names, so only top-level nodes are probed
    assert "@" not in text


# settle

@pytest.mark.parametrize("case", ["settle_first_order", "settle_rise_slow", "settle_fall_slow"])
def test_first_order_settles_in_tau_ln_1000(tmp_path, case):
    p = parameters(case)
    rise, fall = (p[f"tau_{edge}_ns"] * math.log(1 / BAND) for edge in ("rise", "fall"))
    got = run("settle", case, tmp_path, want=SETTLE_FIGURES)
    print(case, {k: got[k] for k in SETTLE_FIGURES}, "hand", rise, fall)
    assert got["ts_rise_ns"] == pytest.approx(rise, rel=1e-3)
    assert got["ts_fall_ns"] == pytest.approx(fall, rel=1e-3)
    assert got["ts_ns"] == max(got["ts_rise_ns"], got["ts_fall_ns"])
    assert got["ts_ns"] == pytest.approx(max(rise, fall), rel=1e-3)


def test_second_order_settling(tmp_path):
    zeta, wn, y = second_order("settle_second_order")
    hand = last_outside(y, BAND, end=20 / (zeta * wn)) * 1e9
    got = run("settle", "settle_second_order", tmp_path, want=SETTLE_FIGURES)
    print({k: got[k] for k in SETTLE_FIGURES}, "hand", hand)
    for name in SETTLE_FIGURES:
        assert got[name] == pytest.approx(hand, rel=2e-3)


@pytest.mark.parametrize("case, reason", [("settle_ringing", "still ringing at the end of each hold"),
                                          ("settle_half_gain", "the output moves 5 mV of 10 mV")])
def test_settle_fails_without_a_final_value(tmp_path, case, reason):
    with pytest.raises(NgspiceError, match="failed"):
        run("settle", case, tmp_path, want=("ts_ns",))
    for name in SETTLE_FIGURES:
        assert f"{name} = failed" in log(tmp_path), reason
