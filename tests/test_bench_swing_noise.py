"""swing.sp and noise.sp on behavioural two_stage cells of known limits and noise."""

import math
import re
from pathlib import Path

import pytest

from conftest import case_parameters
from cutline.conditions import DesignFiles, conditions_text, corner_deck
from cutline.layout.netlist import value as number
from cutline.ngspice import NgspiceError, read_figures, run_deck
from cutline.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "two_stage"
CASES = ROOT / "tests" / "cases" / "benches"
SPEC = ROOT / "specs" / "two_stage.yaml"
SWING_FIGURES = ("swing_gain_error_pct", "vout_lo_v", "vout_hi_v", "vin_lo_v", "vin_hi_v")
NOISE_FIGURES = ("en_1k_nv", "en_1meg_nv")
BOLTZMANN = 1.380649e-23
GAIN_BAND = 0.01  # swing.sp's band on the incremental gain
STEP_V = 0.001  # swing.sp's sweep step
LIMIT_NV = 30.0  # noise_1m stretch row


def parameters(case):
    return case_parameters(CASES / f"{case}.spice")


def corner(name):
    return {c.name: c for c in load_spec(SPEC).judged}[name]


def run(tmp_path, bench, case, corner_name="tt_27", text=None, want=(), may_fail=()):
    """The bench at a corner with the case in place of the netlist."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    conditions = tmp_path / "conditions.spice"
    conditions.write_text(conditions_text(load_spec(SPEC), "two_stage"))
    bias = tmp_path / "bias.spice"
    bias.write_text(".param ibias_ua=10\n")
    files = DesignFiles(CASES / f"{case}.spice", bias, conditions)
    deck = tmp_path / bench
    deck.write_text(corner_deck(text or (BENCHES / bench).read_text(), files, "two_stage", corner(corner_name)))
    return run_deck(deck, tmp_path / "run", want=want, may_fail=may_fail, timeout_s=120)


def rising_root(f, target, low, high):
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if f(middle) < target else (low, middle)
    return (low + high) / 2


def swing_hand(case, vdd=1.2, band=GAIN_BAND):
    """The case's figures on the bench's sweep grid, from its limits and curves."""
    p = parameters(case)
    gain, curve, rail = p["gain"], p["curve"], p["rail_curve"]
    last = round(vdd / STEP_V)

    def grid_end(crossing, side):
        # the last grid point inside the band, or the sweep's end when the crossing lies past it
        steps = crossing / STEP_V
        if -1 < steps < last + 1:
            assert 0.2 < steps % 1 < 0.8, f"{case}: the band's edge at {crossing:.6f} V lies on the grid"
        k = math.floor(steps) if side > 0 else math.ceil(steps)
        return min(max(k, 0), last) * STEP_V

    # With the bench's equal resistors and a rail error e(y) at the output y, the sweep s of the
    # inverting amplifier is s = y + 2 e(y) + 2 y / gain, so its incremental gain is
    # 1 / (1 + 2 e'(y) + 2 / gain). Past a limit e'(y) = 2 rail_curve u, u the distance past it.
    def sweep(y):
        error = rail * (max(y - p["vout_hi"], 0) ** 2 - max(p["vout_lo"] - y, 0) ** 2)
        return y + 2 * error + 2 * y / gain

    past = (1 / (1 - band) - 1 - 2 / gain) / (4 * rail)
    low = grid_end(sweep(p["vout_lo"] - past), -1)
    high = grid_end(sweep(p["vout_hi"] + past), +1)
    figures = {"vout_lo_v": rising_root(sweep, low, -1, 2), "vout_hi_v": rising_root(sweep, high, -1, 2)}

    # The buffer's gain is (1 - e'(x)) gain / (1 + gain) at its input x, where e'(x) = 2 curve u.
    past = (1 - (1 - band) * (1 + gain) / gain) / (2 * curve)
    figures["vin_lo_v"] = grid_end(p["vin_lo"] - past, -1)
    figures["vin_hi_v"] = grid_end(p["vin_hi"] + past, +1)
    # the buffer's output must stay clear of the rail error over that range
    assert p["vout_lo"] + 0.005 < figures["vin_lo_v"] and figures["vin_hi_v"] < p["vout_hi"] - 0.005, case
    return figures


def assert_hand(got, hand, names=None, what=""):
    for name in names or hand:
        tolerance = 1e-9 if name.startswith("vin") else 2e-6
        assert got[name] == pytest.approx(hand[name], abs=tolerance), (what, name)


# swing

@pytest.mark.parametrize("case", ["swing_lo_near", "swing_hi_near"])
def test_swing_reads_the_cases_limits(tmp_path, case):
    got, hand = run(tmp_path, "swing.sp", case, want=SWING_FIGURES), swing_hand(case)
    print(case, got, hand)
    assert got["swing_gain_error_pct"] == GAIN_BAND * 100
    assert_hand(got, hand, what=case)


def test_band_is_on_the_gain(tmp_path):
    # At 2 % every end moves out to where the case's gain is 2 % low, so the 1 % figures
    # cannot come from a band on anything else.
    text = (BENCHES / "swing.sp").read_text()
    wider = text.replace("let swing_gain_error_pct = 1\n", "let swing_gain_error_pct = 2\n")
    assert wider != text
    got = run(tmp_path, "swing.sp", "swing_hi_near", text=wider, want=SWING_FIGURES)
    hand, narrow = swing_hand("swing_hi_near", band=0.02), swing_hand("swing_hi_near")
    print(got, hand)
    assert_hand(got, hand, what="2 %")
    assert all(abs(hand[name] - narrow[name]) > 0.02 for name in hand)


def test_unequal_ends_in_both_orders(tmp_path):
    # swing_lo_near clips nearer ground than vdd with its input range nearer vdd, and
    # swing_hi_near the other way round, so a bench that swapped its ends fails one of them
    near_low = run(tmp_path / "a", "swing.sp", "swing_lo_near", want=SWING_FIGURES)
    near_high = run(tmp_path / "b", "swing.sp", "swing_hi_near", want=SWING_FIGURES)
    vdd = 1.2
    assert near_low["vout_lo_v"] < vdd - near_low["vout_hi_v"]
    assert near_high["vout_lo_v"] > vdd - near_high["vout_hi_v"]
    assert near_low["vin_lo_v"] > vdd - near_low["vin_hi_v"]
    assert near_high["vin_lo_v"] < vdd - near_high["vin_hi_v"]


@pytest.mark.parametrize("corner_name, vdd", [("tt_27", 1.2), ("ss_125_1v08", 1.08)])
def test_a_side_that_never_leaves_the_band_reads_the_rail(tmp_path, corner_name, vdd):
    # The sweep spans the supply, so a side whose gain stays in the band is printed at the
    # sweep's end, which is the rail itself.
    low = run(tmp_path / "lo", "swing.sp", "swing_open_lo", corner_name, want=SWING_FIGURES)
    high = run(tmp_path / "hi", "swing.sp", "swing_open_hi", corner_name, want=SWING_FIGURES)
    print(corner_name, low, high)
    assert low["vout_lo_v"] == pytest.approx(0.0, abs=1e-4)
    assert low["vin_lo_v"] == pytest.approx(0.0, abs=1e-9)
    assert high["vout_hi_v"] == pytest.approx(vdd, abs=1e-4)
    assert high["vin_hi_v"] == pytest.approx(vdd, abs=1e-9)
    # every figure, the open ends and the cases' own other ends
    assert_hand(low, swing_hand("swing_open_lo", vdd), what="swing_open_lo")
    assert_hand(high, swing_hand("swing_open_hi", vdd), what="swing_open_hi")


def test_lower_supply_keeps_the_clipped_limits(tmp_path):
    got = run(tmp_path, "swing.sp", "swing_lo_near", "ss_125_1v08", want=SWING_FIGURES)
    assert_hand(got, swing_hand("swing_lo_near", 1.08))


def test_a_band_never_entered_fails_both_ends(tmp_path):
    # the one-pole block's gain of 38 leaves the inverting gain 1/(1 + 2/38) = 0.95 and the
    # buffer's 38/39 = 0.974, both outside the 1 % band at the common mode
    with pytest.raises(NgspiceError, match="failed"):
        run(tmp_path, "swing.sp", "../one_pole", want=SWING_FIGURES)
    log = (tmp_path / "run" / "run.log").read_text()
    for name in SWING_FIGURES[1:]:
        assert f"{name} = failed" in log
    assert not re.search(r"(?m)^vout_lo_v = \d", log)


@pytest.mark.parametrize("network, entered", [("100meg", True), ("100k", False)])
def test_the_network_does_not_load_a_high_impedance_output(tmp_path, network, entered):
    text = (BENCHES / "swing.sp").read_text()
    assert "Rin drive inn 100meg\nRfb out inn 100meg\n" in text
    text = text.replace("Rin drive inn 100meg\nRfb out inn 100meg\n", f"Rin drive inn {network}\nRfb out inn {network}\n")
    names = ("vout_lo_v", "vout_hi_v")
    if entered:
        got = run(tmp_path, "swing.sp", "swing_high_impedance", text=text, want=names, may_fail=("vin_lo_v", "vin_hi_v"))
        # linear everywhere, so both ends read the sweep's ends
        assert got["vout_lo_v"] < 0.01 and got["vout_hi_v"] > 1.19
    else:
        with pytest.raises(NgspiceError, match="failed"):
            run(tmp_path, "swing.sp", "swing_high_impedance", text=text, want=names, may_fail=("vin_lo_v", "vin_hi_v"))


def test_missing_case_fails(tmp_path):
    conditions = tmp_path / "conditions.spice"
    conditions.write_text(conditions_text(load_spec(SPEC), "two_stage"))
    files = DesignFiles(CASES / "swing_absent.spice", ROOT / "designs" / "two_stage" / "bias.spice", conditions)
    deck = tmp_path / "swing.sp"
    deck.write_text(corner_deck((BENCHES / "swing.sp").read_text(), files, "two_stage", corner("tt_27")))
    with pytest.raises(NgspiceError):
        run_deck(deck, tmp_path / "run", want=SWING_FIGURES, timeout_s=120)


def test_garbled_or_missing_figure_fails(tmp_path):
    run(tmp_path, "swing.sp", "swing_lo_near", want=SWING_FIGURES)
    log = (tmp_path / "run" / "run.log").read_text().split("\n* stderr\n")[0]
    hand = swing_hand("swing_lo_near")["vout_lo_v"]
    assert read_figures(log, want=SWING_FIGURES)["vout_lo_v"] == pytest.approx(hand, abs=2e-6)
    line = next(line for line in log.split("\n") if line.startswith("vout_lo_v ="))
    with pytest.raises(NgspiceError, match="holds no number"):
        read_figures(log.replace(line, "vout_lo_v = 1.0e-01V"), want=SWING_FIGURES)
    with pytest.raises(NgspiceError, match="printed no vout_lo_v"):
        read_figures(log.replace(line, ""), want=SWING_FIGURES)
    with pytest.raises(NgspiceError, match="vout_lo_v failed"):
        read_figures(log.replace(line, "vout_lo_v = failed"), want=SWING_FIGURES)
    band = next(line for line in log.split("\n") if line.startswith("swing_gain_error_pct ="))
    with pytest.raises(NgspiceError, match="printed no swing_gain_error_pct"):
        read_figures(log.replace(band, ""), want=SWING_FIGURES)


# the committed benches, as sign-off will read them

@pytest.mark.parametrize("bench", ["swing.sp", "noise.sp"])
def test_bench_probes_no_device_and_keeps_its_header(bench):
    text = (BENCHES / bench).read_text()
    control = text[text.index(".control"):]
    assert "@" not in control and not re.search(r"(?i)v\(\s*x", control), "a device path holds on the schematic alone"
    assert len(re.findall(r"(?im)^xdut\s", text)) == 1
    assert len(re.findall(r"(?im)^\.param\s+vdd\s*=", text)) == 1
    assert "not signed off" not in text.split("\n")[0] and "schematic" not in text.split("\n")[0]


def test_every_instance_takes_the_design_cell():
    conditions = ROOT / "designs" / "two_stage" / "conditions.spice"
    files = DesignFiles(CASES / "swing_lo_near.spice", ROOT / "designs" / "two_stage" / "bias.spice", conditions)
    text = corner_deck((BENCHES / "swing.sp").read_text(), files, "own_cell", corner("tt_27"))
    instances = re.findall(r"(?im)^x\w*\s.*\s(\w+)\s*$", text)
    assert len(instances) == 2 and set(instances) == {"own_cell"}


# noise

def noise_hand(case, temp_c=27.0):
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * parameters(case)["rnoise"]) * 1e9


@pytest.mark.parametrize("case, above", [("noise_30p3", True), ("noise_29p7", False)])
def test_noise_either_side_of_the_limit(tmp_path, case, above):
    got, hand = run(tmp_path, "noise.sp", case, want=NOISE_FIGURES), noise_hand(case)
    print(case, got, f"hand {hand:.4f}")
    assert (hand > LIMIT_NV) == above
    for name in NOISE_FIGURES:
        assert got[name] == pytest.approx(hand, rel=0.01), name
        assert got[name] == pytest.approx(hand, rel=1e-3), name
        assert (got[name] > LIMIT_NV) == above, name


def test_noise_follows_the_corner_temperature(tmp_path):
    got = run(tmp_path, "noise.sp", "noise_30p3", "tt_125", want=NOISE_FIGURES)
    assert got["en_1meg_nv"] == pytest.approx(noise_hand("noise_30p3", 125.0), rel=1e-3)


NOISE_TEXT = (BENCHES / "noise.sp").read_text()
SWEEP = "dec 20 10 100meg"


def test_noise_sweep_short_of_1_mhz_prints_failed(tmp_path):
    text = NOISE_TEXT.replace(SWEEP, "dec 20 10 100k")
    assert text != NOISE_TEXT
    with pytest.raises(NgspiceError, match="en_1meg_nv failed"):
        run(tmp_path / "a", "noise.sp", "noise_30p3", text=text, want=NOISE_FIGURES)
    assert "en_1meg_nv = failed" in (tmp_path / "a" / "run" / "run.log").read_text()
    got = run(tmp_path / "b", "noise.sp", "noise_30p3", text=text, want=("en_1k_nv",), may_fail=("en_1meg_nv",))
    assert set(got) == {"en_1k_nv"}


def test_noise_sweep_off_both_points_prints_failed(tmp_path):
    # from 15 Hz, 20 points a decade miss both 1 kHz and 1 MHz by about 6 %
    text = NOISE_TEXT.replace(SWEEP, "dec 20 15 100meg")
    with pytest.raises(NgspiceError, match="en_1k_nv, en_1meg_nv failed"):
        run(tmp_path, "noise.sp", "noise_30p3", text=text, want=NOISE_FIGURES)
    log = (tmp_path / "run" / "run.log").read_text()
    assert "en_1k_nv = failed" in log and "en_1meg_nv = failed" in log
