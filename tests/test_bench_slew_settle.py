"""slew.sp and settle.sp on behavioural buffers of known slew rates and settling times."""

import math
import re
from pathlib import Path

import pytest

from conftest import case_parameters
from cutline.conditions import DesignFiles, conditions_text, corner_deck, read_conditions
from cutline.layout.netlist import value as number
from cutline.ngspice import NgspiceError, read_figures, run_deck
from cutline.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "two_stage"
CASES = ROOT / "tests" / "cases" / "benches"
SPEC = load_spec(ROOT / "specs" / "two_stage.yaml")
CORNER = {c.name: c for c in SPEC.judged}["tt_27"]
SLEW_FIGURES = ("sr_rise_vus", "sr_fall_vus", "sr_vus", "rise_overshoot_mv", "fall_undershoot_mv")
SETTLE_FIGURES = ("ts_rise_ns", "ts_fall_ns", "ts_ns")
STEP_V = 0.15       # slew step of the default spec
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


def first_crossing(y, level, dt=1e-11):
    t = 0.0
    while y(t + dt) < level:
        t += dt
    lo, hi = t, t + dt
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if y(mid) < level else (lo, mid)
    return (lo + hi) / 2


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

@pytest.mark.parametrize("bench", ["slew", "settle"])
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


# slew

@pytest.mark.parametrize("case, slower", [("slew_rise_slow", "rise"), ("slew_fall_slow", "fall"),
                                          ("slew_9v9", "rise"), ("slew_10v1", "fall")])
def test_slew_reads_each_edge_and_the_slower(tmp_path, case, slower):
    p = parameters(case)
    got = run("slew", case, tmp_path, want=SLEW_FIGURES)
    print(case, {k: got[k] for k in SLEW_FIGURES}, "hand", p["rise_vus"], p["fall_vus"])
    assert p["rise_vus"] != p["fall_vus"]
    assert got["sr_rise_vus"] == pytest.approx(p["rise_vus"], rel=1e-3)
    assert got["sr_fall_vus"] == pytest.approx(p["fall_vus"], rel=1e-3)
    assert got["sr_vus"] == got[f"sr_{slower}_vus"] == min(got["sr_rise_vus"], got["sr_fall_vus"])
    # the clamped current settles without overshoot
    assert abs(got["rise_overshoot_mv"]) < 0.01 and abs(got["fall_undershoot_mv"]) < 0.01


@pytest.mark.parametrize("case, rate, under", [("slew_9v9", 9.9, True), ("slew_10v1", 10.1, False)])
def test_slew_either_side_of_the_stretch_limit(tmp_path, case, rate, under):
    got = run("slew", case, tmp_path, want=("sr_vus",))
    assert got["sr_vus"] == pytest.approx(rate, rel=0.01)
    assert (got["sr_vus"] < 10) == under


def test_slew_of_a_linear_buffer_with_offset(tmp_path):
    # The 5 mV offset moves the output's levels off the input's, so levels taken from the input
    # would read another rate.
    zeta, wn, y = second_order("settle_second_order")
    rise = first_crossing(y, 0.9) - first_crossing(y, 0.1)
    overshoot_mv = STEP_V * 1e3 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    got = run("slew", "settle_second_order", tmp_path, want=SLEW_FIGURES)
    print({k: got[k] for k in SLEW_FIGURES}, "hand", 0.8 * STEP_V / rise / 1e6, overshoot_mv)
    assert got["sr_rise_vus"] == pytest.approx(0.8 * STEP_V / rise / 1e6, rel=2e-3)
    assert got["sr_fall_vus"] == pytest.approx(0.8 * STEP_V / rise / 1e6, rel=2e-3)
    assert got["rise_overshoot_mv"] == pytest.approx(overshoot_mv, abs=0.05)
    assert got["fall_undershoot_mv"] == pytest.approx(overshoot_mv, abs=0.05)
    assert got["out_start"] == pytest.approx(0.605, abs=1e-4)


def test_unfinished_rising_edge_fails_both(tmp_path):
    # At 0.05 V/us the output is 95 mV up when the input falls again, under 90 % of the step.
    with pytest.raises(NgspiceError, match="failed"):
        run("slew", "slew_rise_unfinished", tmp_path, want=("sr_vus",))
    for name in SLEW_FIGURES:
        assert f"{name} = failed" in log(tmp_path)


def test_unfinished_falling_edge_leaves_the_rising_one(tmp_path):
    may_fail = ("sr_fall_vus", "fall_undershoot_mv", "sr_vus")
    got = run("slew", "slew_fall_unfinished", tmp_path, want=("sr_rise_vus",), may_fail=may_fail)
    assert got["sr_rise_vus"] == pytest.approx(14, rel=1e-3)
    assert not set(may_fail) & set(got)
    with pytest.raises(NgspiceError, match="sr_fall_vus, sr_vus"):
        run("slew", "slew_fall_unfinished", tmp_path / "again", want=("sr_vus",),
            may_fail=("fall_undershoot_mv",))


def test_garbled_or_missing_slew_figure_fails(tmp_path):
    run("slew", "slew_9v9", tmp_path, want=("sr_vus",))
    out = log(tmp_path)
    assert re.search(r"(?m)^sr_vus = 9\.9", out)
    with pytest.raises(NgspiceError, match="holds no number"):
        read_figures(re.sub(r"(?m)^sr_vus = \S+", "sr_vus = 9.9e+00x", out), want=("sr_vus",))
    with pytest.raises(NgspiceError, match="printed no sr_vus"):
        read_figures(re.sub(r"(?m)^sr_vus = .*$", "", out), want=("sr_vus",))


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


def test_half_gain_fails_slew_too(tmp_path):
    with pytest.raises(NgspiceError, match="failed"):
        run("slew", "settle_half_gain", tmp_path, want=("sr_vus",))
    for name in SLEW_FIGURES:
        assert f"{name} = failed" in log(tmp_path)
