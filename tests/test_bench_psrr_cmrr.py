"""The psrr.sp and cmrr.sp figures on behavioural two_stage cells of known gains."""

import math
import re
from pathlib import Path

import pytest

from conftest import case_parameters
from cutline.conditions import DesignFiles, conditions_text, corner_deck
from cutline.layout.netlist import value as number
from cutline.ngspice import NgspiceError, read_figures, run_deck
from cutline.signoff_files import bench_text
from cutline.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "two_stage"
PSRR = BENCHES / "psrr.sp"
CMRR = BENCHES / "cmrr.sp"
CASES = ROOT / "tests" / "cases" / "benches"
SPEC = load_spec(ROOT / "specs" / "two_stage.yaml")
PSRR_FIGURES = ("psrr_1k_db", "psrr_vss_1k_db", "psrr_100k_db", "psrr_vss_100k_db")


def parameters(case):
    return case_parameters(CASES / f"{case}.spice")


def expected(case):
    """The case's figures from its parameters, leaving out any whose gain is zero."""
    # out = A (inp - inn) + acm (inp + inn)/2 + add v(vdd) + ass v(vss), A = ad/(1 + jf/fp).
    # In the buffer the signal gain is (A + acm/2)/D and a rail's is add/D or ass/D, with
    # D = 1 + A - acm/2, so D drops out of each PSRR.
    p = parameters(case)

    def a(f):
        return p["ad"] / (1 + 1j * f / p["fp"])

    figures = {}
    for tag, f in (("1k", 1e3), ("100k", 1e5)):
        signal = abs(a(f) + p["acm"] / 2)
        for name, leak in ((f"psrr_{tag}_db", p["add"]), (f"psrr_vss_{tag}_db", p["ass"])):
            if signal and leak:
                figures[name] = 20 * math.log10(signal / abs(leak))
    if p["acm"] and p["ad"]:
        figures["cmrr_1k_db"] = 20 * math.log10(abs(a(1e3) / p["acm"]))
    return figures


def measure(bench, case, tmp_path, want=(), may_fail=()):
    """Run the bench at tt_27 with the case in place of the netlist."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    conditions = tmp_path / "conditions.spice"
    conditions.write_text(conditions_text(SPEC, "two_stage"))
    bias = tmp_path / "bias.spice"
    bias.write_text(".param ibias_ua=10\n")
    case_path = case if isinstance(case, Path) else CASES / f"{case}.spice"
    files = DesignFiles(case_path, bias, conditions)
    corner = {c.name: c for c in SPEC.judged}["tt_27"]
    deck = tmp_path / bench.name
    deck.write_text(corner_deck(bench.read_text(), files, "two_stage", corner))
    return run_deck(deck, tmp_path / "run", want=want, may_fail=may_fail, timeout_s=120)


def printed(tmp_path, name):
    """What the run printed for name, number or failed."""
    log = (tmp_path / "run" / "run.log").read_text()
    return re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)


# bench shape

@pytest.mark.parametrize("bench", [PSRR, CMRR])
def test_bench_keeps_the_shape_signoff_rewrites(bench, tmp_path):
    text = bench.read_text()
    assert text.startswith(f"* {bench.stem}: ")
    assert len(re.findall(r"(?im)^\.param\s+vdd\s*=", text)) == 1
    own = bench_text(text, "buf_a", "two_stage", tmp_path / bench.name, ROOT)
    assert len(re.findall(r"(?im)^xdut\s.*\sbuf_a$", own)) == 1
    # extracted netlists hold other device names, so the benches read top-level nodes only
    assert "@" not in text


# figures against the hand values

@pytest.mark.parametrize("case", ["psrr_59p9", "psrr_60p1", "psrr_vdd_worse", "psrr_vss_worse",
                                  "psrr_pole", "cmrr_66", "cmrr_low_gain"])
def test_figures_match_the_hand_values(tmp_path, case):
    hand = expected(case)
    got = measure(PSRR, case, tmp_path / "psrr", want=PSRR_FIGURES)
    got |= measure(CMRR, case, tmp_path / "cmrr", want=("cmrr_1k_db",))
    print(case, "measured", got, "hand", {k: round(v, 4) for k, v in hand.items()})
    assert set(got) == set(hand)
    for name, value in hand.items():
        assert got[name] == pytest.approx(value, abs=0.01), name


@pytest.mark.parametrize("case, target, passes", [("psrr_59p9", 59.9, False), ("psrr_60p1", 60.1, True)])
def test_psrr_either_side_of_the_60_db_stretch_limit(tmp_path, case, target, passes):
    limit = SPEC.row("psrr_1k").min
    assert limit == 60
    assert expected(case)["psrr_1k_db"] == pytest.approx(target, abs=1e-4)
    got = measure(PSRR, case, tmp_path, want=("psrr_1k_db",))["psrr_1k_db"]
    assert (got >= limit) == passes
    assert got == pytest.approx(target, abs=0.05)


@pytest.mark.parametrize("case, worse", [("psrr_vdd_worse", "psrr_1k_db"), ("psrr_vss_worse", "psrr_vss_1k_db")])
def test_rails_are_not_swapped(tmp_path, case, worse):
    got = measure(PSRR, case, tmp_path, want=PSRR_FIGURES)
    better = ({"psrr_1k_db", "psrr_vss_1k_db"} - {worse}).pop()
    assert got[worse] == pytest.approx(45.0, abs=0.01)
    assert got[better] == pytest.approx(70.0, abs=0.01)


def test_rejection_falls_with_the_open_loop_gain(tmp_path):
    got = measure(PSRR, "psrr_pole", tmp_path, want=PSRR_FIGURES)
    assert got["psrr_1k_db"] - got["psrr_100k_db"] == pytest.approx(20.0, abs=0.05)
    assert got["psrr_vss_1k_db"] - got["psrr_vss_100k_db"] == pytest.approx(20.0, abs=0.05)


def test_cmrr_is_exact_at_low_differential_gain(tmp_path):
    # Run 1 alone reads (1 + ad - acm/2)/acm, which is 40.79 dB here. The bench divides by run 2
    # and must read ad/acm, 40 dB.
    p = parameters("cmrr_low_gain")
    single_run = 20 * math.log10((1 + p["ad"] - p["acm"] / 2) / p["acm"])
    assert single_run - 40 > 0.7
    got = measure(CMRR, "cmrr_low_gain", tmp_path, want=("cmrr_1k_db",))
    assert got["cmrr_1k_db"] == pytest.approx(40.0, abs=0.01)


# figures that cannot be made

def test_no_supply_path_prints_no_psrr(tmp_path):
    with pytest.raises(NgspiceError, match="psrr_1k_db"):
        measure(PSRR, "psrr_no_leak", tmp_path, want=PSRR_FIGURES)
    assert printed(tmp_path, "psrr_1k_db") == ["failed"]
    assert printed(tmp_path, "psrr_100k_db") == ["failed"]


def test_no_supply_path_leaves_the_vss_figures(tmp_path):
    got = measure(PSRR, "psrr_no_leak", tmp_path, want=("psrr_vss_1k_db", "psrr_vss_100k_db"),
                  may_fail=("psrr_1k_db", "psrr_100k_db"))
    assert set(got) == {"psrr_vss_1k_db", "psrr_vss_100k_db"}
    assert got["psrr_vss_1k_db"] == pytest.approx(expected("psrr_no_leak")["psrr_vss_1k_db"], abs=0.01)


def test_no_common_mode_gain_prints_no_cmrr(tmp_path):
    with pytest.raises(NgspiceError, match="cmrr_1k_db"):
        measure(CMRR, "cmrr_no_common", tmp_path, want=("cmrr_1k_db",))
    assert printed(tmp_path, "cmrr_1k_db") == ["failed"]


@pytest.mark.parametrize("bench, names", [(PSRR, PSRR_FIGURES), (CMRR, ("cmrr_1k_db",))])
def test_dead_block_prints_no_figure(tmp_path, bench, names):
    with pytest.raises(NgspiceError, match="failed"):
        measure(bench, "psrr_dead", tmp_path, want=names)
    for name in names:
        assert printed(tmp_path, name) == ["failed"]


def test_figure_the_bench_never_prints_fails(tmp_path):
    with pytest.raises(NgspiceError, match="printed no cmrr_1k_db"):
        measure(PSRR, "psrr_59p9", tmp_path, want=("psrr_1k_db", "cmrr_1k_db"))


def test_crash_fails(tmp_path):
    case = tmp_path / "wrong_cell.spice"
    case.write_text((CASES / "psrr_59p9.spice").read_text().replace("two_stage", "other_cell"))
    with pytest.raises(NgspiceError):
        measure(PSRR, case, tmp_path, want=("psrr_1k_db",))


@pytest.mark.parametrize("garbled", ["5.99e+01,3.1e-02", "59.9.1", "nan", ""])
def test_garbled_figure_fails(tmp_path, garbled):
    measure(PSRR, "psrr_59p9", tmp_path, want=("psrr_1k_db",))
    log = (tmp_path / "run" / "run.log").read_text().split("\n* stderr\n")[0]
    assert printed(tmp_path, "psrr_1k_db")
    log = re.sub(r"(?m)^(psrr_1k_db = )\S+", lambda m: m[1] + garbled, log)
    with pytest.raises(NgspiceError):
        read_figures(log, want=("psrr_1k_db",))


# known misses

@pytest.mark.xfail(strict=True, reason="psrr.sp reads |Adm + Acm/2|/|Avdd|, which hardly moves when Adm changes sign, so a buffer "
                   "with swapped inputs reads a healthy 60 dB. loop.sp's pm_deg flags the swap instead.")
def test_swapped_inputs_print_no_psrr(tmp_path):
    measure(PSRR, "psrr_swapped", tmp_path, may_fail=PSRR_FIGURES)
    assert printed(tmp_path, "psrr_1k_db") == ["failed"]
