"""The slew bench: the pair's fingers, the window of each edge and behavioural blocks of known rates."""

import importlib.util
import subprocess
import sys

import pytest

from conftest import ROOT
from cutline import kit
from cutline.conditions import conditions_text
from cutline.spec import load_spec

SCRIPT = ROOT / "benches" / "two_stage" / "slew.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("slew", SCRIPT)
slew = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slew)

LOW_V, HIGH_V = 0.3, 0.9  # the default spec's slew_output_v
HOLD = slew.HOLD_NS * 1e-9


def run_bench(tmp_path, case, replace=(), header=None):
    """slew.py at tt_27 on a case netlist, with the default spec's conditions and 10 uA of bias."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    kit.copy_spiceinit(tmp_path)
    design = tmp_path / "design"
    design.mkdir(exist_ok=True)
    (design / "conditions.spice").write_text(conditions_text(load_spec(ROOT / "specs" / "two_stage.yaml"), "two_stage"))
    (design / "bias.spice").write_text(".param ibias_ua=10\n")
    netlist = tmp_path / "netlist.spice"
    text = (CASES / case).read_text()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    netlist.write_text(text)
    if header is None:
        header = tmp_path / "header.spice"
        header.write_text("\n".join([*kit.lib_lines("tt"), ".temp 27", ".param vdd=1.2", ""]))
    environment = kit.ngspice_env() | {"SPICE_USERINIT_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                                       "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run([sys.executable, str(SCRIPT), "two_stage", str(design)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)


def printed(done):
    assert done.returncode == 0, done.stderr
    out = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = value if value == "failed" else float(value)
    return out


def load_on_out(got):
    """All capacitance on out: what cload keeps, and cfb in series with cin and the gate on inn."""
    cnet, cgate = got["cnet_pf"], got["cgate_pf"]
    return (got["cload_left_pf"] + cnet * (cnet + cgate) / (2 * cnet + cgate)) * 1e-12


# behavioural blocks

@pytest.mark.parametrize("ia", [4e-6, -4e-6])
def test_known_current_into_known_capacitance_in_both_orders(tmp_path, ia):
    done = run_bench(tmp_path, "slew/known_current.spice", replace=[("ia=4u", f"ia={ia * 1e6:g}u")])
    got = printed(done)
    c = load_on_out(got)
    rise, fall = (10e-6 + ia) / c / 1e6, (10e-6 - ia) / c / 1e6
    print(f"ia {ia * 1e6:+g} uA: rise {got['sr_rise_vus']} fall {got['sr_fall_vus']} V/us, hand {rise:.4g} {fall:.4g}, "
          f"C {c * 1e12:.4g} pF, windows {got['rise_window_ns']} {got['fall_window_ns']} ns")
    assert got["sr_rise_vus"] == pytest.approx(rise, rel=0.05)
    assert got["sr_fall_vus"] == pytest.approx(fall, rel=0.05)
    # the two edges differ by 2.3 times, so a swapped edge is far outside 5 %
    assert got["sr_vus"] == min(got["sr_rise_vus"], got["sr_fall_vus"])
    assert got["slew_fraction"] == 0.95 and got["cnet_pf"] > 10 * got["cgate_pf"]


def test_a_pair_that_never_switches_fully_fails(tmp_path):
    got = printed(run_bench(tmp_path, "slew/degenerated.spice"))
    print({k: v for k, v in got.items() if "fraction" in k})
    assert got["sr_rise_vus"] == got["sr_fall_vus"] == got["sr_vus"] == "failed"
    assert got["rise_window_ns"] == got["fall_window_ns"] == "failed"
    assert got["rise_fraction_peak"] < 0.95 and got["fall_fraction_peak"] < 0.95


def test_a_block_without_a_pair_has_no_slew_rate(tmp_path):
    done = run_bench(tmp_path, "one_pole.spice")
    got = printed(done)
    assert got["sr_rise_vus"] == got["sr_fall_vus"] == got["sr_vus"] == "failed"
    assert "no MOS pair" in done.stderr


def test_a_failed_ngspice_run_fails_the_bench(tmp_path):
    done = run_bench(tmp_path, "slew/known_current.spice", header=tmp_path / "no_header.spice")
    assert done.returncode != 0 and done.stdout == ""


# the window of an edge, on drawn waveforms

def ramp(rate_vus, share_in_ramp, start=HOLD, low=LOW_V, high=HIGH_V):
    """An edge from low to high at rate_vus, then flat, sampled every 0.1 ns over one hold."""
    times, out, share = [], [], []
    span = (high - low) / (rate_vus * 1e6) if rate_vus else 0
    t = start - 2e-9
    while t <= start + HOLD:
        x = min(max((t - start) / span, 0.0), 1.0) if span else 1.0
        times.append(t)
        out.append(low + (high - low) * x)
        share.append(share_in_ramp if 0 < x < 1 else 0.5)
        t += 1e-10
    return times, out, share


@pytest.mark.parametrize("share, window", [(0.951, True), (0.949, False)])
def test_the_fraction_just_either_side_of_0_95(share, window):
    times, out, shares = ramp(20, share)
    found = slew.edge(times, out, shares, HOLD, 2 * HOLD, HIGH_V - LOW_V)
    assert ("sr" in found) == window
    if window:
        assert found["sr"] == pytest.approx(20, rel=1e-3)
        assert found["window_ns"] == pytest.approx(0.8 * 0.6 / 20e6 * 1e9, rel=0.02)
    else:
        assert "at most 0.949" in found["reason"]


@pytest.mark.parametrize("covered, window", [(0.11, True), (0.09, False)])
def test_a_window_must_cover_a_tenth_of_the_swing(covered, window):
    times, out, shares = ramp(20, 1.0)
    swing = HIGH_V - LOW_V
    shares = [s if (0.2 * swing <= v - LOW_V <= (0.2 + covered) * swing) and 0.5 != s else 0.5
              for v, s in zip(out, shares)]
    found = slew.edge(times, out, shares, HOLD, 2 * HOLD, swing)
    assert ("sr" in found) == window


def waves(rise_vus, fall_vus, top=HIGH_V):
    """Both edges: low to top at rise_vus from one hold, back to low at fall_vus from two, every 0.1 ns."""
    times, out, share = [], [], []
    level = LOW_V
    for k in range(round(2.1 * HOLD / 1e-10)):
        t = 0.9 * HOLD + k * 1e-10
        if HOLD <= t < 2 * HOLD:
            level = min(LOW_V + rise_vus * 1e6 * (t - HOLD), top)
            moving = level < top
        elif t >= 2 * HOLD:
            level = max(top - fall_vus * 1e6 * (t - 2 * HOLD), LOW_V)
            moving = level > LOW_V
        else:
            moving = False
        times.append(t)
        out.append(level)
        share.append(1.0 if moving else 0.5)
    return times, out, share


@pytest.mark.parametrize("rise, fall", [(20, 12), (12, 20)])
def test_the_slower_edge_in_either_order(rise, fall):
    lines, reasons = slew.figures(*waves(rise, fall), LOW_V, HIGH_V)
    got = dict(line.split(" = ") for line in lines)
    assert not reasons
    assert float(got["sr_rise_vus"]) == pytest.approx(rise, rel=1e-3)
    assert float(got["sr_fall_vus"]) == pytest.approx(fall, rel=1e-3)
    assert float(got["sr_vus"]) == pytest.approx(min(rise, fall), rel=1e-3)


def test_an_edge_that_stops_short_fails():
    # the output stops at 0.8 V, 83 % of the 0.6 V step, and falls 0.5 V from there
    lines, reasons = slew.figures(*waves(20, 20, top=0.8), LOW_V, HIGH_V)
    got = dict(line.split(" = ") for line in lines)
    assert got["sr_rise_vus"] == got["sr_fall_vus"] == got["sr_vus"] == "failed"
    assert reasons[0].startswith("rise: the output moved 0.5 V")


def test_a_fall_that_stops_short_leaves_the_rise():
    times, out, share = waves(20, 20)
    out = [max(v, 0.4) if t >= 2 * HOLD else v for t, v in zip(times, out)]
    lines, reasons = slew.figures(times, out, share, LOW_V, HIGH_V)
    got = dict(line.split(" = ") for line in lines)
    assert float(got["sr_rise_vus"]) == pytest.approx(20, rel=1e-3)
    assert got["sr_fall_vus"] == got["sr_vus"] == "failed"
    assert len(reasons) == 1 and reasons[0].startswith("fall: ")


@pytest.mark.parametrize("text, says", [
    ("time v(out) v(inn) i\n0 0.3 0.6 1e-6 x\n", "columns"),
    ("time v(out) v(inn) i\n" + "0 0.3 0.6 abc\n" * 200, "no number"),
    ("time v(out) v(inn) i\n" + "0 0.3 nan 1e-6\n" * 200, "not finite"),
    ("time v(out) v(inn) i\n0 0.3 0.6 1e-6\n", "time points")])
def test_garbled_waveforms_fail(tmp_path, text, says):
    path = tmp_path / "slew.txt"
    path.write_text(text)
    with pytest.raises(slew.BenchError, match=says):
        slew.read_waves(path, 1)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(slew.BenchError, match="no waveforms"):
        slew.read_waves(tmp_path / "slew.txt", 1)


def test_conditions_without_the_output_step_fail(tmp_path):
    path = tmp_path / "conditions.spice"
    path.write_text(".param cload_pf=2\n.param slew_lo_v=0.3\n")
    with pytest.raises(slew.BenchError, match="slew_hi_v"):
        slew.read_params(path, ("slew_lo_v", "slew_hi_v"))
