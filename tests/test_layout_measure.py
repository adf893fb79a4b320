"""measure.py and picture.py on the laid-out committed design, and the inputs they refuse."""
import math
import re

import pytest

from cutline.layout.netlist import finger_nm, read
from layout_run import DESIGN, layout
from measure_run import edited, figures, measure, picture

NAMES = [
    "box_w_um", "box_h_um", "box_um2", "activ_um2", "ring_activ_um2", "gate_um2", "dummy_gate_um2",
    "mim_um2", "rz_um2", "rings_um2", "empty_um2", "ratio_box_over_activ_mim",
    *(f"{group}_{side}_{axis}_um" for group in ("pair", "mirror") for side in "ab" for axis in "xy"),
    "pair_dx_um", "pair_dy_um", "mirror_dx_um", "mirror_dy_um",
    "pair_a_fingers", "pair_b_fingers", "mirror_a_fingers", "mirror_b_fingers",
]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("measure") / "two_stage.gds"
    run = layout(DESIGN, gds)
    assert run.returncode == 0, run.stderr
    return gds, run.stdout


@pytest.fixture(scope="module")
def measured(drawn):
    run = measure(drawn[0], DESIGN)
    assert run.returncode == 0, run.stderr
    return figures(run.stdout)


@pytest.fixture(scope="module")
def devices():
    return read(DESIGN, "two_stage")


def test_every_figure_is_printed(measured):
    assert sorted(measured) == sorted(NAMES)
    assert all(math.isfinite(value) for value in measured.values())
    assert all(measured[name] > 0 for name in NAMES if name.endswith("um2"))


def test_box_is_the_layout_box(drawn, measured):
    width, height, area = map(float, re.search(r"two_stage: (\S+) x (\S+) um = (\S+) um2", drawn[1]).groups())
    assert measured["box_um2"] == pytest.approx(area, abs=1)
    assert measured["box_w_um"] == pytest.approx(width, abs=0.01)
    assert measured["box_h_um"] == pytest.approx(height, abs=0.01)


def test_gate_area_is_the_netlist_sum(measured, devices):
    mos = [d for d in devices.values() if d.model.endswith(("nmos", "pmos"))]
    total = sum(d.params["w"] * d.params["l"] for d in mos) * 1e12
    assert measured["gate_um2"] == pytest.approx(total + measured["dummy_gate_um2"], rel=0.02)

    # at least one dummy finger of XM1's size at each end of the pair
    finger, _ = finger_nm(devices["XM1"])
    pair_dummies = 2 * finger * 1e-3 * devices["XM1"].params["l"] * 1e6
    assert measured["dummy_gate_um2"] >= pair_dummies * 0.98


def test_mim_area_is_the_capacitor(measured, devices):
    cc = devices["XCc"]
    assert measured["mim_um2"] == pytest.approx(cc.params["w"] * cc.params["l"] * 1e12, rel=0.01)


def test_finger_counts_are_the_netlist_ng(measured, devices):
    for name, device in (("pair_a", "XM1"), ("pair_b", "XM2"), ("mirror_a", "XM3"), ("mirror_b", "XM4")):
        assert measured[f"{name}_fingers"] == devices[device].params["ng"], name


def test_pair_and_mirror_share_centroids(measured):
    # Read from the extracted fingers: with ng = 4 the pair (inn inn inp inp inp inp inn inn in one
    # row, or two crossed rows inn inp inp inn over inp inn inn inp) and the mirror (mir mir n1 n1
    # n1 n1 mir mir, or mir n1 n1 mir mir n1 n1 mir) are both drawn common centroid.
    for name in ("pair_dx_um", "pair_dy_um", "mirror_dx_um", "mirror_dy_um"):
        assert abs(measured[name]) < 0.01, name


def test_centroids_sit_where_the_floorplan_puts_the_groups(measured, devices):
    # a second calculation: the plan's x of each group's centre and y of its band, nm
    from cutline.layout import plan as p
    sizes = {name: (*finger_nm(d)[:1], round(d.nm("l")), finger_nm(d)[1])
             for name, d in devices.items() if name.startswith("XM")}
    plan = p.floorplan(sizes, round(devices["XCc"].nm("w")), round(devices["XRz"].nm("l")))
    band = next(b for b in plan.bands if b.pair)
    x0 = plan.nmos_x0 + p.BAR_P + p.ROW_MARGIN + (p.row_width(band.bias) + p.LIFT_GAP if band.bias else 0)
    y0 = p.BAR_P + sum(b.height + p.BAR_P for b in plan.bands[:plan.bands.index(band)])
    mirror = next(i for i in plan.pmos_rows[0] if isinstance(i, p.Matched))
    mirror_y = plan.nw_y0 + p.NW_OVER + p.BAR_N + p.GAP_BAR + p.STRAP_OFF + p.STRAP_POLY + mirror.wf / 2
    expected = {"pair_a_x_um": x0 + band.pair.width / 2, "pair_a_y_um": y0 + p.pair_h(band.pair) / 2,
                "mirror_a_x_um": plan.pmos_x0 + p.BAR_N + p.ROW_MARGIN + mirror.width / 2,
                "mirror_a_y_um": mirror_y}
    for name, nm in expected.items():
        assert measured[name] == pytest.approx((nm - plan.left) / 1000, abs=0.01), name


@pytest.mark.parametrize("case, reason", [
    ("missing", "no GDS"), ("garbled", "does not read as a layout"), ("no cell", "has no cell two_stage"),
    ("no inp label", "no net labelled inp"), ("inp and inn swapped", "reaches neither"),
    ("no netlist", "missing.spice"),
])
def test_refusal(case, reason, drawn, tmp_path):
    gds, netlist = drawn[0], DESIGN
    if case == "missing":
        gds = tmp_path / "missing.gds"
    elif case == "garbled":
        gds = tmp_path / "garbled.gds"
        gds.write_bytes(drawn[0].read_bytes()[:3000])
    elif case == "no cell":
        gds = edited(drawn[0], tmp_path / "renamed.gds", cell="two_stage:other")
    elif case == "no inp label":
        gds = edited(drawn[0], tmp_path / "no_inp.gds", texts="inp:")
    elif case == "inp and inn swapped":
        # M1's drain then feeds no diode, so the layout contradicts the netlist
        gds = edited(drawn[0], tmp_path / "swapped.gds", texts="inp:inn,inn:inp")
    else:
        netlist = tmp_path / "missing.spice"
    run = measure(gds, netlist)
    assert run.returncode != 0
    assert run.stdout.strip() == ""
    assert reason in run.stderr


def test_picture(drawn, tmp_path):
    png = tmp_path / "two_stage.png"
    run = picture(drawn[0], png)
    assert run.returncode == 0, run.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 150_000
    assert picture(tmp_path / "missing.gds", tmp_path / "missing.png").returncode != 0
