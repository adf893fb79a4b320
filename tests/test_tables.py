"""Device tables: range edges, refused tables and a second simulation."""
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from cutline import kit
from cutline.ngspice import run_deck
from cutline.tables import sweep
from cutline.tables.lookup import RangeError, Table, Tables, narrowest
from cutline.tables.sweep import TINY, TableError

NMOS = "sg13_lv_nmos"
TINY_NAME = "sg13_lv_nmos_tt_27.npz"


@pytest.fixture(scope="session")
def tiny_folder():
    # The tests write their own tiny table, real ngspice runs on a coarse grid, once a pytest run.
    folder = Path(__file__).parent / "cases" / "tables"
    sweep.build(TINY, folder, jobs=2)
    return folder


@pytest.fixture
def tiny(tiny_folder):
    return Tables(tiny_folder, TINY).table(NMOS, "tt", 27)


@pytest.fixture
def copy(tiny_folder, tmp_path):
    shutil.copy(tiny_folder / TINY_NAME, tmp_path / TINY_NAME)
    return tmp_path / TINY_NAME


def rewrite(path, header_change=None, drop=None):
    with np.load(path) as data:
        arrays = {k: data[k] for k in data.files}
    header = json.loads(str(arrays.pop("header")))
    if header_change:
        header_change(header)
    if drop:
        arrays.pop(drop)
    np.savez_compressed(path, header=np.array(json.dumps(header)), **arrays)


# the committed tiny table

def test_tiny_table_is_current(tiny):
    assert tiny.values["id_w"].shape == (2, 2, 3, 25)


def test_tiny_table_builds_the_same_twice(tiny_folder, tmp_path):
    sweep.build(TINY, tmp_path, jobs=1)
    with np.load(tmp_path / TINY_NAME) as new, np.load(tiny_folder / TINY_NAME) as old:
        assert str(new["header"]) == str(old["header"])
        for name in sweep.QUANTITIES:
            assert np.allclose(new[name], old[name], rtol=1e-9, atol=0), name


# range edges: each just inside passes, just past raises

@pytest.mark.parametrize("name, edge, inward", [
    ("l_um", 0.5, +1), ("l_um", 1.0, -1),
    ("vds", 0.3, +1), ("vds", 0.9, -1),
    ("vsb", 0.0, +1), ("vsb", 0.2, -1),
])
def test_axis_edges(tiny, name, edge, inward):
    point = {"l_um": 0.7, "vds": 0.6, "vsb": 0.1}
    step = 1e-6
    point[name] = edge + inward * step
    assert tiny.at(**point, gm_id=10).gm_id == 10
    point[name] = edge - inward * step
    with pytest.raises(RangeError, match="outside the swept range"):
        tiny.at(**point, gm_id=10)


@pytest.mark.parametrize("where", [
    {"l_um": 0.5, "vds": 0.3, "vsb": 0.0},      # one grid node
    {"l_um": 0.7, "vds": 0.5, "vsb": 0.1},      # between eight nodes
])
def test_gm_id_edges(tiny, where):
    low, high = tiny.gm_id_range(**where)
    assert 1 < low < high < 40
    for value in (low * (1 + 1e-6), high * (1 - 1e-6)):
        assert tiny.at(**where, gm_id=value).gm_id == value
    for value in (low * (1 - 1e-6), high * (1 + 1e-6)):
        with pytest.raises(RangeError, match="gm/ID"):
            tiny.at(**where, gm_id=value)


def test_id_w_edges(tiny):
    where = {"l_um": 0.5, "vds": 0.3, "vsb": 0.0}
    assert tiny.start[0, 0, 0] == 0
    curve = tiny.values["id_w"][0, 0, 0]
    low, high = curve[0], curve[-1]
    assert tiny.at(**where, id_w=low * (1 + 1e-6)).vgs == pytest.approx(0, abs=1e-3)
    assert tiny.at(**where, id_w=high * (1 - 1e-6)).vgs == pytest.approx(1.2, abs=1e-3)
    for value in (low * (1 - 1e-6), high * (1 + 1e-6), 0.0, -1.0):
        with pytest.raises(RangeError, match="ID/W"):
            tiny.at(**where, id_w=value)


def test_gm_id_and_id_w_agree(tiny):
    where = {"l_um": 0.7, "vds": 0.6, "vsb": 0.1}
    point = tiny.at(**where, gm_id=12)
    again = tiny.at(**where, id_w=point.id_w)
    assert again.gm_id == pytest.approx(12, rel=1e-2)
    assert again.vgs == pytest.approx(point.vgs, abs=2e-3)


def test_one_key_only(tiny):
    with pytest.raises(TableError, match="exactly one"):
        tiny.at(0.7, 0.6, 0.1)
    with pytest.raises(TableError, match="exactly one"):
        tiny.at(0.7, 0.6, 0.1, gm_id=10, id_w=1)
    with pytest.raises(TableError, match="exactly one"):
        tiny.at(0.7, 0.6, 0.1, gm_id=10, vgs=0.5)


def test_vgs_edges_and_agreement(tiny):
    where = {"l_um": 0.7, "vds": 0.6, "vsb": 0.1}
    point = tiny.at(**where, gm_id=12)
    again = tiny.at(**where, vgs=point.vgs)
    assert again.gm_id == pytest.approx(12, rel=1e-2)
    assert tiny.at(**where, vgs=1.2 - 1e-6).vgs == pytest.approx(1.2)
    for value in (1.2 + 1e-6, -1e-6):
        with pytest.raises(RangeError, match="VGS"):
            tiny.at(**where, vgs=value)


def test_not_a_number_is_outside(tiny):
    with pytest.raises(RangeError):
        tiny.at(math.nan, 0.6, 0.1, gm_id=10)


@pytest.mark.parametrize("ranges, shared", [
    ([(1, 5), (2, 4)], (2, 4)), ([(2, 4), (1, 5)], (2, 4)),
    ([(1, 4), (2, 5)], (2, 4)), ([(2, 5), (1, 4)], (2, 4)),
])
def test_narrowest_in_both_orders(ranges, shared):
    assert narrowest(ranges) == shared


def test_ranges_that_share_nothing():
    with pytest.raises(RangeError, match="share no value"):
        narrowest([(1, 2), (3, 4)])


# refused tables

def test_missing_table_names_the_file(tmp_path):
    with pytest.raises(TableError, match=re.escape(str(tmp_path / TINY_NAME)) + ".*no such table"):
        Tables(tmp_path, TINY).table(NMOS, "tt", 27)


def test_garbled_table(copy):
    copy.write_bytes(copy.read_bytes()[:5000])
    with pytest.raises(TableError, match="not a readable table"):
        Table(copy, TINY, NMOS, "tt", 27)


def test_table_without_a_quantity(copy):
    rewrite(copy, drop="gm")
    with pytest.raises(TableError, match="not a readable table"):
        Table(copy, TINY, NMOS, "tt", 27)


@pytest.mark.parametrize("key, value", [
    ("deck_sha256", "0" * 64), ("ngspice", "ngspice-44"),
    ("kit", {"changelog": "nokit", "models_sha256": "0"}),
])
def test_stale_header(copy, key, value):
    rewrite(copy, header_change=lambda header: header.__setitem__(key, value))
    with pytest.raises(TableError, match=f"stale table.*{key}"):
        Table(copy, TINY, NMOS, "tt", 27)


def test_grid_change_makes_it_stale(tiny_folder):
    import dataclasses
    finer = dataclasses.replace(TINY, vgs=(0.0, 1.2, 0.025))
    with pytest.raises(TableError, match="stale table.*deck_sha256"):
        Tables(tiny_folder, finer).table(NMOS, "tt", 27)


@pytest.mark.parametrize("device, process, temp, message", [
    ("nokit", "tt", 27, "no such device"),
    (NMOS, "nokit", 27, "no such process"),
    (NMOS, "tt", 30, "not a swept temperature"),
    (NMOS, "ss", 27, "not in the tiny grid"),
])
def test_unknown_names(tiny_folder, device, process, temp, message):
    with pytest.raises(TableError, match=message):
        Tables(tiny_folder, TINY).table(device, process, temp)


# the sweep output reader

def sweep_file(folder, rows):
    header = "v-sweep v(d) " + " ".join(sweep.QUANTITIES)
    (folder / "vsb0.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def good_rows(grid):
    rows = []
    for vds in grid.axis("vds"):
        for vgs in grid.axis("vgs"):
            values = [1e-6 * (1 + vgs)] * len(sweep.QUANTITIES)
            values[1] = 1e-5 * (1 + vgs * vds)
            rows.append(" ".join(f"{v:.6e}" for v in [vgs, vds, *values]))
    return rows


def test_sweep_reader_takes_a_good_file(tmp_path):
    sweep_file(tmp_path, good_rows(TINY))
    assert sweep.read_sweep(tmp_path, TINY, 0)["ids"].shape == (3, 25)


def test_sweep_reader_refuses_garbled_short_and_constant(tmp_path):
    rows = good_rows(TINY)
    for bad in (rows[:-1], rows[:10] + [rows[10].replace("e", "x", 1)] + rows[11:], []):
        sweep_file(tmp_path, bad)
        with pytest.raises(TableError):
            sweep.read_sweep(tmp_path, TINY, 0)
    flat = [" ".join(r.split()[:2] + ["1e-6"] * len(sweep.QUANTITIES)) for r in rows]
    sweep_file(tmp_path, flat)
    with pytest.raises(TableError, match="constant"):
        sweep.read_sweep(tmp_path, TINY, 0)
    (tmp_path / "vsb0.txt").unlink()
    with pytest.raises(TableError):
        sweep.read_sweep(tmp_path, TINY, 0)


# second simulation: a 20 um, four-finger device against the 5 um one-finger table

OP_DECK = """* direct op of {device}
.lib cornerMOSlv.lib mos_tt
.temp 27
Vg g 0 {vg}
Vd d 0 {vd}
Vb b 0 {vb}
xm1 d g 0 b {device} w=20u l={l}u ng=4
.control
op
let id = abs(@n.xm1.n{device}[ids])
let gm_id = @n.xm1.n{device}[gm] / id
let id_w = id / 20e-6
let gm_gds = @n.xm1.n{device}[gm] / @n.xm1.n{device}[gds]
let cgg_id = @n.xm1.n{device}[cgg] / id
print gm_id id_w gm_gds cgg_id
.endc
.end
"""


@pytest.mark.parametrize("device, l_um", [
    (NMOS, 1.0), (NMOS, 1.2), ("sg13_lv_pmos", 1.0), ("sg13_lv_pmos", 1.2)])
def test_lookup_against_direct_op(root, tmp_path, device, l_um):
    vgs, vds, vsb = 0.473, 0.6, 0.2
    sign = -1 if device.endswith("pmos") else 1
    deck = tmp_path / "op.sp"
    deck.write_text(OP_DECK.format(device=device, vg=sign * vgs, vd=sign * vds, vb=-sign * vsb,
                                   l=l_um))
    op = run_deck(deck, tmp_path / "run", want=["gm_id", "id_w", "gm_gds", "cgg_id"], timeout_s=120)
    point = Tables(root / "build" / "tables").at(device, "tt", 27, l_um=l_um, vds=vds, vsb=vsb,
                                                 gm_id=op["gm_id"])
    assert point.vgs == pytest.approx(vgs, abs=2e-3)
    for name in ("id_w", "gm_gds", "cgg_id"):
        # shown by pytest -s, for doc/tables.md
        print(f"{device} L {l_um:g} um gm/ID {op['gm_id']:.3f}: {name} error "
              f"{100 * (getattr(point, name) / op[name] - 1):+.3f} %")
        assert getattr(point, name) == pytest.approx(op[name], rel=0.02), name


# the built tables at the plan's gm/gds figures (gm/ID 15, VDS 0.6 V, tt_27)

@pytest.mark.parametrize("device, l_um, plan", [
    (NMOS, 0.5, 26), (NMOS, 2, 41), (NMOS, 5, 53),
    ("sg13_lv_pmos", 0.5, 118), ("sg13_lv_pmos", 2, 316), ("sg13_lv_pmos", 5, 577)])
def test_intrinsic_gain_near_the_plan(root, device, l_um, plan):
    point = Tables(root / "build" / "tables").at(device, "tt", 27, l_um=l_um, vds=0.6, vsb=0,
                                                 gm_id=15)
    assert point.gm_gds == pytest.approx(plan, rel=0.05)


def test_every_table_built(root):
    tables = Tables(root / "build" / "tables")
    for device, process, temp in sweep.FULL.tables():
        assert tables.table(device, process, temp).values["id_w"].shape == (12, 4, 14, 141)


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_full_tables_cover_1v32(root, device):
    # a missing or stale table raises TableError here, so the test fails rather than skips
    table = Tables(root / "build" / "tables").table(device, "ff", 125)
    assert (table.vgs[-1], table.vds[-1]) == (pytest.approx(1.4), pytest.approx(1.4))

    by_vgs = table.at(1.0, 1.32, 0.0, vgs=1.32)
    assert by_vgs.vgs == 1.32 and by_vgs.id_w > 0
    by_gm_id = table.at(1.0, 1.32, 0.0, gm_id=by_vgs.gm_id)
    assert by_gm_id.vgs == pytest.approx(1.32, abs=2e-3)
    assert table.at(1.0, 1.32, 0.0, gm_id=10).vds == 1.32

    with pytest.raises(RangeError, match="VDS 1.45 is outside the swept range 0.1 to 1.4"):
        table.at(1.0, 1.45, 0.0, gm_id=10)
    with pytest.raises(RangeError, match="VGS 1.45 V is outside the swept range"):
        table.at(1.0, 1.32, 0.0, vgs=1.45)


def test_kit_has_the_devices_and_sections():
    text = (kit.models_dir() / "cornerMOSlv.lib").read_text()
    for process in sweep.PROCESSES:
        assert re.search(rf"^\.LIB mos_{process}\s*$", text, re.M | re.I)
        assert re.search(rf"^\.LIB mos_{process}_mismatch\s*$", text, re.M | re.I)


def test_plots_are_written(root, tmp_path):
    from cutline.tables import plots
    written = plots.write_all(root / "build" / "tables", tmp_path)
    assert [p.name for p in written] == ["sg13_lv_nmos.png", "sg13_lv_pmos.png"]
    assert all(p.stat().st_size > 10000 for p in written)


def bare_table(curve, start=0):
    table = object.__new__(Table)
    table.values = {"gm_id": np.array(curve, dtype=float).reshape(1, 1, 1, -1)}
    table.start = np.full((1, 1, 1), start)
    return table


@pytest.mark.parametrize("curve, top", [
    ([5, 30, 20, 25, 24, 10, 3], 3),     # a spike under threshold above the real peak
    ([5, 20, 30, 25, 24, 10, 3], 2),     # the same values with the peak where it belongs
])
def test_peak_is_found_from_the_top(curve, top):
    assert bare_table(curve)._falling(0, 0, 0) == (top, len(curve), 3.0, float(curve[top]))


def test_peak_search_stays_above_the_bad_points():
    assert bare_table([40, 35, 30, 20], start=2)._falling(0, 0, 0) == (2, 4, 20.0, 30.0)
