"""Pelgrom coefficients: the two-point extraction, the refused files and the kit's card."""
import json
import math
import re

import numpy as np
import pytest

from cutline import kit
from cutline.tables import mismatch
from cutline.tables.mismatch import MismatchRun
from cutline.tables.sweep import TableError

SMALL = MismatchRun(sizes_um=((1.0, 1.0), (4.0, 4.0)), samples=4)


def synthetic(run, dvt, dbeta, g=(12.0, 3.0), current=(1e-6, 1e-4)):
    """wrdata columns after the sweep column: per size nominal ID, nominal gm, then samples."""
    columns = []
    for s in range(len(run.sizes_um)):
        point = []
        for k in range(2):
            nominal = current[k]
            samples = nominal * np.exp(dbeta[s] - g[k] * dvt[s])
            point.append(np.concatenate([[nominal, g[k] * nominal], samples]))
        columns.append(np.array(point))
    return np.concatenate(columns, axis=1)


def test_two_point_extraction_recovers_known_shifts():
    dvt = [np.array([-4e-3, 4e-3, 0, 2e-3]), np.array([-1e-3, 1e-3, 0, 5e-4])]
    dbeta = [np.array([0.01, -0.01, 0, 0]), np.array([0.002, -0.002, 0, 0])]
    sizes = mismatch.extract(synthetic(SMALL, dvt, dbeta), SMALL)
    for s, size in enumerate(sizes):
        assert size["sigma_vt_mv"] == pytest.approx(np.std(dvt[s], ddof=1) * 1e3, rel=1e-9)
        assert size["sigma_beta_pct"] == pytest.approx(np.std(dbeta[s], ddof=1) * 100, rel=1e-9)


def test_gm_id_that_does_not_fall_is_refused():
    dvt = [np.zeros(4) + 1e-3 * np.arange(4)] * 2
    with pytest.raises(TableError, match="does not fall"):
        mismatch.extract(synthetic(SMALL, dvt, [np.zeros(4)] * 2, g=(3.0, 12.0)), SMALL)


@pytest.mark.parametrize("order", [1, -1])
def test_pelgrom_fit_in_both_orders(order):
    # sigma of one device 4 mV at 1 um2 and 1 mV at 16 um2: the pair's A is 4 sqrt(2) mV um
    sizes = [{"w_um": 1.0, "l_um": 1.0, "sigma_vt_mv": 4.0, "sigma_beta_pct": 0.5},
             {"w_um": 4.0, "l_um": 4.0, "sigma_vt_mv": 1.0, "sigma_beta_pct": 0.125}][::order]
    fit = mismatch.pelgrom(sizes)
    assert fit["a_vt_mv_um"] == pytest.approx(4 * math.sqrt(2))
    assert fit["a_beta_pct_um"] == pytest.approx(0.5 * math.sqrt(2))


def test_sample_file_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "samples.txt"
    data = synthetic(SMALL, [np.zeros(4)] * 2, [np.zeros(4)] * 2)
    rows = [" ".join(f"{v:.6e}" for v in [0.5 + 0.5 * k, *data[k][:-1]]) for k in range(2)]
    path.write_text("names\n" + "\n".join(rows) + "\n")
    with pytest.raises(TableError, match="expected"):
        mismatch.read_samples(path, SMALL)
    path.write_text("names\n0.5 1e-6 nan\n")
    with pytest.raises(TableError):
        mismatch.read_samples(path, SMALL)


def test_missing_garbled_and_stale_files_fail(root, tmp_path):
    with pytest.raises(TableError, match="no mismatch table"):
        mismatch.load(tmp_path / "mismatch.json")
    path = tmp_path / "mismatch.json"
    path.write_text("{ not json")
    with pytest.raises(TableError, match="not readable"):
        mismatch.load(path)
    built = json.loads((root / "build" / "tables" / "mismatch.json").read_text())
    built["header"]["deck_sha256"] = "0" * 64
    path.write_text(json.dumps(built))
    with pytest.raises(TableError, match="stale"):
        mismatch.load(path)
    built = json.loads((root / "build" / "tables" / "mismatch.json").read_text())
    del built["sg13_lv_pmos"]["a_vt_mv_um"]
    path.write_text(json.dumps(built))
    with pytest.raises(TableError, match="sg13_lv_pmos"):
        mismatch.load(path)


def card(name):
    text = (kit.models_dir() / "sg13g2_moslv_mismatch.lib").read_text()
    return float(re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M)[1])


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_a_vt_against_the_kit_card(root, device):
    # hand figure: the card's delvto spread is one device's sigma in V um, so a pair has
    # sqrt(2) times it; 10 % catches a lost sqrt(2) (41 %) and a factor of 2
    data = mismatch.load(root / "build" / "tables" / "mismatch.json")
    hand = math.sqrt(2) * card(f"sg13g2_{device[5:]}_delvto_mm") * 1e3
    assert data[device]["a_vt_mv_um"] == pytest.approx(hand, rel=0.10)
    for size in data[device]["sizes"]:
        assert size["a_vt_mv_um"] == pytest.approx(hand, rel=0.15)
