"""The operating-point second check of swing.sp and noise.sp."""

import math
import re
import shutil
from pathlib import Path

import pytest

from cutline.benchcheck.swing_noise import (BOLTZMANN, OPERATING_POINT, checks, headroom_ratio, noise_second_nv,
                                            pair_mean, swing_second)
from cutline.conditions import DesignFiles, corner_deck
from cutline.ngspice import NgspiceError, run_deck
from cutline.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "two_stage"
DESIGN = ROOT / "designs" / "two_stage"
SPEC = ROOT / "specs" / "two_stage.yaml"
CASES = ROOT / "tests" / "cases" / "benches"
KINDS = {"swing_lo": "vout_lo_v", "swing_hi": "vout_hi_v", "noise": "en_1meg_nv"}
VDD = 1.2  # tt_27


def agrees(ratio):
    # measured at 1.27 for noise, so a factor of 2 either way falls outside
    return 2 / 3 <= ratio <= 1.5


def swing_agrees(ratio):
    # measured at 0.71 for the low end and 0.80 for the high headroom, so a factor of 2
    # either way falls outside for both
    return 0.5 <= ratio <= 1.25


def own_root(tmp_path, swing=None, noise=None, netlist=None):
    """A project root with the committed design and benches, or the ones given."""
    root = tmp_path / "root"
    (root / "specs").mkdir(parents=True)
    shutil.copy(SPEC, root / "specs" / "two_stage.yaml")
    shutil.copytree(DESIGN, root / "designs" / "two_stage")
    if netlist:
        shutil.copy(netlist, root / "designs" / "two_stage" / "two_stage.spice")
    (root / OPERATING_POINT).parent.mkdir(parents=True)
    shutil.copy(ROOT / OPERATING_POINT, root / OPERATING_POINT)
    (root / "benches" / "two_stage" / "swing.sp").write_text(swing or (BENCHES / "swing.sp").read_text())
    (root / "benches" / "two_stage" / "noise.sp").write_text(noise or (BENCHES / "noise.sp").read_text())
    return root


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    found = {row["kind"]: row for row in checks(ROOT, tmp_path_factory.mktemp("checks"))}
    for row in found.values():
        print(row)
    return found


# the committed design at tt_27

def test_rows_name_their_figures(rows):
    assert list(rows) == list(KINDS)
    for kind, row in rows.items():
        assert row["figure"] == KINDS[kind]
        assert row["corner"] == "tt_27"
        assert row["how"] and "\n" not in row["how"]
        assert math.isfinite(row["bench"]) and math.isfinite(row["second"])
        if kind == "swing_hi":
            assert row["ratio"] == pytest.approx((VDD - row["bench"]) / (VDD - row["second"]))
        else:
            assert row["ratio"] == pytest.approx(row["bench"] / row["second"])


def test_noise_agrees_with_the_pair_and_mirror(rows):
    assert agrees(rows["noise"]["ratio"]), rows["noise"]


def test_swing_reaches_past_the_saturation_edges(rows):
    # The gain holds within 1 % a little way into triode, because the loop gain at vcm is some
    # 700, so each end lies between its saturation edge and its rail. A swapped sense puts an
    # end on the wrong side.
    low, high = rows["swing_lo"], rows["swing_hi"]
    assert 0 < low["bench"] < low["second"]
    assert high["second"] < high["bench"] < VDD


@pytest.mark.parametrize("kind", ["swing_lo", "swing_hi"])
def test_swing_ends_agree_with_vdssat(rows, kind):
    ratio = rows[kind]["ratio"]
    print(kind, f"ratio {ratio:.3f}")
    assert swing_agrees(ratio), rows[kind]
    assert not swing_agrees(2 * ratio) and not swing_agrees(ratio / 2)


@pytest.mark.xfail(strict=True, reason="at tt_27 swing.sp reads vin_lo_v = 0.027 V (0.021 to 0.215 V over the 35 "
                   "judged corners), while range.sp puts the tail's exit from saturation at 0.458 V: with the tail in "
                   "triode the buffer's gain rises above 1 only to 1.0064 (at 0.116 V), and it first leaves the 1 % "
                   "band where it falls steeply below 30 mV")
def test_input_low_end_meets_the_tail_saturation_edge(tmp_path):
    corner = {c.name: c for c in load_spec(SPEC).judged}["tt_27"]
    files = DesignFiles.beside(DESIGN / "two_stage.spice")
    figures = {}
    for bench, want in (("swing.sp", ("vin_lo_v",)), ("range.sp", ("vin_lo_v",))):
        folder = tmp_path / bench
        folder.mkdir()
        (folder / bench).write_text(corner_deck((BENCHES / bench).read_text(), files, "two_stage", corner))
        figures[bench] = run_deck(folder / bench, folder, want=want, timeout_s=120)["vin_lo_v"]
    print(figures)
    assert figures["swing.sp"] == pytest.approx(figures["range.sp"], abs=0.1)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="no corner"):
        checks(ROOT, tmp_path, "tt_99")


# benches broken on purpose, which the second check must flag

SWING_TEXT = (BENCHES / "swing.sp").read_text()
NOISE_TEXT = (BENCHES / "noise.sp").read_text()


def test_doubled_noise_is_flagged(tmp_path):
    noise = NOISE_TEXT.replace("inoise_spectrum[k] * 1e9", "inoise_spectrum[k] * 2e9")
    assert noise != NOISE_TEXT
    found = {row["kind"]: row for row in checks(own_root(tmp_path, noise=noise), tmp_path / "out")}
    assert not agrees(found["noise"]["ratio"]), found["noise"]


def test_wide_gain_band_is_flagged(tmp_path):
    # at 5 % the ends reach 51 mV and 1.145 V, deep in triode
    swing = SWING_TEXT.replace("let swing_gain_error_pct = 1\n", "let swing_gain_error_pct = 5\n")
    assert swing != SWING_TEXT
    found = {row["kind"]: row for row in checks(own_root(tmp_path, swing=swing), tmp_path / "out")}
    print(found["swing_lo"]["ratio"], found["swing_hi"]["ratio"])
    assert not swing_agrees(found["swing_lo"]["ratio"]) and not swing_agrees(found["swing_hi"]["ratio"])


def test_swapped_swing_ends_are_flagged(tmp_path):
    swing = SWING_TEXT.replace("vout_lo_v", "swapped").replace("vout_hi_v", "vout_lo_v").replace("swapped", "vout_hi_v")
    assert "swapped" not in SWING_TEXT and swing != SWING_TEXT
    found = {row["kind"]: row for row in checks(own_root(tmp_path, swing=swing), tmp_path / "out")}
    assert not found["swing_lo"]["bench"] < found["swing_lo"]["second"]
    assert not found["swing_hi"]["second"] < found["swing_hi"]["bench"]


def test_failed_noise_figure_raises(tmp_path):
    noise = NOISE_TEXT.replace("dec 20 10 100meg", "dec 20 10 100k")
    with pytest.raises(NgspiceError, match="en_1meg_nv failed"):
        checks(own_root(tmp_path, noise=noise), tmp_path / "out")


def test_cell_without_the_devices_raises(tmp_path):
    # a behavioural two_stage runs both benches, but the .op deck finds no XM6
    with pytest.raises(NgspiceError, match="no such device"):
        checks(own_root(tmp_path, netlist=CASES / "swing_lo_near.spice"), tmp_path / "out")


def test_buffer_off_the_common_mode_raises(tmp_path):
    # XM2 at an eighth of its width puts the buffer's output more than 50 mV off vcm. swing.sp
    # now fails first, because the buffer's gain at vcm lies outside the 1 % band there, so the
    # check's own "not at vcm" guard is not reached by this case.
    netlist = tmp_path / "skewed.spice"
    text = (DESIGN / "two_stage.spice").read_text()
    netlist.write_text(re.sub(r"(?m)^(XM2\s.*\bw=)([\d.]+)u", lambda m: f"{m[1]}{float(m[2]) / 8:g}u", text))
    assert netlist.read_text() != text
    with pytest.raises(NgspiceError, match="not at vcm|the measure vin_hi_v, vin_lo_v failed"):
        checks(own_root(tmp_path, netlist=netlist), tmp_path / "out")


# helpers

def test_swing_second_takes_each_device_to_its_own_end():
    assert swing_second(1.2, 0.1, 0.2) == pytest.approx((0.2, 1.1))
    assert swing_second(1.2, 0.2, 0.1) == pytest.approx((0.1, 1.0))
    assert swing_second(1.08, 0.126, 0.201) == pytest.approx((0.201, 0.954))


def test_headroom_ratio_by_hand():
    assert headroom_ratio(1.2, 1.1, 1.074) == pytest.approx(0.1 / 0.126)
    assert headroom_ratio(1.08, 0.954, 1.017) == pytest.approx(0.126 / 0.063)
    assert headroom_ratio(1.2, 1.2, 1.0) == 0


@pytest.mark.parametrize("supply, bench, second", [(1.2, 1.1, 1.2), (1.2, 1.1, 1.3), (0.0, 1.1, 1.0),
                                                   (1.2, math.nan, 1.0), (1.2, "1.1", 1.0), (1.2, 1.1, None)])
def test_garbled_headroom_fails(supply, bench, second):
    with pytest.raises(ValueError):
        headroom_ratio(supply, bench, second)


@pytest.mark.parametrize("supply, m6, m7", [(1.2, 0.7, 0.5), (1.2, -0.1, 0.2), (1.2, 0.1, 0.0), (math.nan, 0.1, 0.2),
                                            (1.2, "0.1", 0.2), (1.2, 0.1, None), (1.2, True, 0.2),
                                            (1.2, 0.1, math.inf)])
def test_garbled_swing_operating_point_fails(supply, m6, m7):
    with pytest.raises(ValueError):
        swing_second(supply, m6, m7)


def test_pair_mean_is_the_same_in_both_orders():
    assert pair_mean(1.0e-4, 1.05e-4) == pytest.approx(1.025e-4)
    assert pair_mean(1.05e-4, 1.0e-4) == pytest.approx(1.025e-4)


@pytest.mark.parametrize("first, second", [(1.0e-4, 1.2e-4), (1.2e-4, 1.0e-4), (1e-4, 0.0), (-1e-4, -1e-4),
                                           (1e-4, math.nan), ("1e-4", 1e-4), (None, 1e-4)])
def test_unmatched_or_garbled_pair_fails(first, second):
    with pytest.raises(ValueError):
        pair_mean(first, second)


def test_noise_second_by_hand():
    kt = BOLTZMANN * 300.15
    assert noise_second_nv(1e-4, 1e-4, 27.0) == pytest.approx(math.sqrt(16 * kt / 3e-4 * 2) * 1e9)
    # the pair's gm and the mirror's are not interchangeable
    assert noise_second_nv(1e-4, 2e-4, 27.0) == pytest.approx(math.sqrt(16 * kt / 3e-4 * 3) * 1e9)
    assert noise_second_nv(2e-4, 1e-4, 27.0) == pytest.approx(math.sqrt(16 * kt / 6e-4 * 1.5) * 1e9)
    assert noise_second_nv(1e-4, 1e-4, 125.0) == pytest.approx(
        noise_second_nv(1e-4, 1e-4, 27.0) * math.sqrt(398.15 / 300.15))


@pytest.mark.parametrize("pair, mirror, temp", [(0.0, 1e-4, 27.0), (1e-4, -1e-4, 27.0), (math.nan, 1e-4, 27.0),
                                                (1e-4, 1e-4, -300.0), (1e-4, 1e-4, "27"), (1e-4, 1e-4, math.inf)])
def test_garbled_noise_operating_point_fails(pair, mirror, temp):
    with pytest.raises(ValueError):
        noise_second_nv(pair, mirror, temp)
