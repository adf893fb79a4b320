"""Offset samples, the chi-square interval of sigma and the long run's deck."""
import json
import math

import pytest

from cutline.conditions import DesignFiles, corner_deck
from cutline.datasheet.offset import (chi2_quantile, check_ends, read_summary, seeds, sigma_interval,
                                      signoff_samples, statistics_of)
from cutline.datasheet.report import DatasheetError
from cutline.spec import Corner


# chi-square

@pytest.mark.parametrize("p, k, table", [(0.025, 39, 23.654), (0.975, 39, 58.120), (0.5, 1, 0.4549),
                                         (0.95, 2, 5.9915), (0.025, 399, 345.55)])
def test_chi2_quantile_against_the_table(p, k, table):
    assert chi2_quantile(p, k) == pytest.approx(table, abs=2e-3)


def test_sigma_interval_of_40_samples():
    lo, hi = sigma_interval(1.0, 40)
    assert lo == pytest.approx(0.8192, abs=1e-4)
    assert hi == pytest.approx(1.2840, abs=1e-4)


def test_sigma_interval_needs_two_samples():
    with pytest.raises(DatasheetError):
        sigma_interval(1.0, 1)


def test_chi2_quantile_refuses_p_at_its_ends():
    for p in (0.0, 1.0):
        with pytest.raises(ValueError):
            chi2_quantile(p, 10)


def test_statistics_are_three_sample_sigmas_about_the_mean():
    found = statistics_of([1.0, 2.0, 3.0, 4.0])
    sigma = math.sqrt(5 / 3)
    assert found["mean_mv"] == 2.5
    assert found["sigma_mv"] == pytest.approx(sigma)
    assert found["low_mv"] == pytest.approx(2.5 - 3 * sigma)
    assert found["worst_mv"] == pytest.approx(2.5 + 3 * sigma)


def test_seed_list_is_fixed():
    assert seeds(400) == list(range(1, 401))
    with pytest.raises(DatasheetError):
        seeds(1)


# signoff's printouts

def sample(folder, corner, n, text):
    run = folder / f"{corner}_sample_{n}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_signoff_samples_read_by_corner(tmp_path):
    for n, value in enumerate((0.5, -1.25), 1):
        sample(tmp_path, "tt_27", n, f"No. of Data Rows : 1\nvos_mv = {value:e}\n")
    sample(tmp_path, "ff_125", 1, "vos_mv = 2.0\n")
    assert signoff_samples(tmp_path) == {"tt_27": {1: 0.5, 2: -1.25}, "ff_125": {1: 2.0}}


@pytest.mark.parametrize("text", ["vos_mv = failed\n", "no figure\n", "vos_mv = 1\nvos_mv = 2\n"])
def test_garbled_printout_fails(tmp_path, text):
    sample(tmp_path, "tt_27", 1, text)
    with pytest.raises(DatasheetError):
        signoff_samples(tmp_path)


def test_missing_sample_fails(tmp_path):
    sample(tmp_path, "tt_27", 1, "vos_mv = 1\n")
    sample(tmp_path, "tt_27", 3, "vos_mv = 1\n")
    with pytest.raises(DatasheetError, match="not 1 to 2"):
        signoff_samples(tmp_path)


def test_missing_offset_folder_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such folder"):
        signoff_samples(tmp_path / "offset")


def test_ends_against_values_csv():
    samples = {"tt_27": {1: 1.0, 2: 2.0, 3: 3.0}}
    found = statistics_of([1.0, 2.0, 3.0])
    check_ends(samples, {"tt_27": (found["low_mv"], found["high_mv"])})
    with pytest.raises(DatasheetError, match="values.csv holds"):
        check_ends(samples, {"tt_27": (found["low_mv"], found["high_mv"] + 1e-3)})
    with pytest.raises(DatasheetError):
        check_ends(samples, {"ff_125": (found["low_mv"], found["high_mv"])})


# the long run

def test_long_run_deck_draws_the_passives_mismatch_too(root):
    corner = Corner("tt_27", "tt", 27, 1.2)
    text = (root / "benches" / "two_stage" / "offset.sp").read_text()
    deck = corner_deck(text, DesignFiles.beside("/x/two_stage.spice"), "two_stage", corner, mismatch=True,
                       passive_mismatch=True)
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in deck
    assert ".lib cornerRES.lib res_typ_mismatch" in deck
    assert ".lib cornerCAP.lib cap_typ_mismatch" in deck
    search = corner_deck(text, DesignFiles.beside("/x/two_stage.spice"), "two_stage", corner, mismatch=True)
    assert ".lib cornerRES.lib res_typ\n" in search


def test_summary_missing_is_none_and_garbled_fails(tmp_path):
    assert read_summary(tmp_path / "summary.json") is None
    (tmp_path / "summary.json").write_text(json.dumps({"cell": "two_stage", "statistics": {"mean_mv": "x"}}))
    with pytest.raises(DatasheetError):
        read_summary(tmp_path / "summary.json")
    (tmp_path / "summary.json").write_text("{")
    with pytest.raises(DatasheetError):
        read_summary(tmp_path / "summary.json")
