"""Finger geometry, the four-terminal stamp, poles and zeros, and the model beside ngspice's elements."""
import json
import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cutline.conditions import DesignFiles
from cutline.models import two_stage as ts
from cutline.models.common import Device, ModelError, Op, pencil_roots, poles_zeros, stamp
from cutline.ngspice import NgspiceError
from cutline.spec import load_spec
from cutline.stability import elements, nodal
from cutline.tables import geometry, mismatch
from cutline.tables.lookup import Point, Tables
from cutline.tables.passives import Passives
from cutline.tables.sweep import TableError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"


# finger geometry

def synthetic(run, rule):
    return {f"{name}_{q}": rule(q, finger, ng) for name, finger, ng in geometry.instances(run)
            for q in geometry.QUANTITIES}


def linear(q, finger, ng):
    # odd and even finger counts on separate lines, as the kit's area and perimeter formulas go
    odd = ng % 2 == 1
    return 1e-15 * ((2.0 if odd else 1.5) * finger * ng + (0.7 if odd else 0.1) * finger + 0.3 * ng + 0.2)


def test_fit_recovers_each_parity_and_the_reference_factor_is_one(tmp_path):
    run = geometry.RUN
    data = {"sg13_lv_nmos": geometry.fit(run, synthetic(run, linear))}
    found = geometry.Geometry.__new__(geometry.Geometry)
    found.path, found.run, found.data = tmp_path / "g.json", run, data
    for ng in (1, 3, 4, 7, 40):
        assert found.capacitance("sg13_lv_nmos", "cjd", 2.5, ng) == pytest.approx(linear("cjd", 2.5, ng), rel=1e-9)
    assert found.factor("sg13_lv_nmos", "cgsol", 5.0, 1) == pytest.approx(1.0)
    # per width, even finger counts share their drains and carry less
    assert found.factor("sg13_lv_nmos", "cjd", 5.0, 2) < found.factor("sg13_lv_nmos", "cjd", 5.0, 3)


def test_fit_refuses_a_capacitance_that_is_not_linear():
    run = geometry.RUN
    bent = synthetic(run, lambda q, f, n: linear(q, f, n) * (1 + 0.01 * math.sqrt(n)))
    with pytest.raises(TableError, match="not linear"):
        geometry.fit(run, bent)


def test_fit_refuses_a_value_that_is_not_positive():
    run = geometry.RUN
    figures = synthetic(run, linear)
    figures[f"{geometry.instances(run)[3][0]}_cjs"] = 0.0
    with pytest.raises(TableError, match="cjs is not positive"):
        geometry.fit(run, figures)


def test_geometry_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(TableError, match="no geometry table"):
        geometry.Geometry(tmp_path / "geometry.json")
    (tmp_path / "geometry.json").write_text("{not json")
    with pytest.raises(TableError, match="not readable"):
        geometry.Geometry(tmp_path / "geometry.json")
    (tmp_path / "geometry.json").write_text(json.dumps({"header": {"run": "other"}}))
    with pytest.raises(TableError, match="stale"):
        geometry.Geometry(tmp_path / "geometry.json")


def test_geometry_refuses_a_bad_device_or_finger():
    found = geometry.Geometry(TABLES / "geometry.json")
    with pytest.raises(TableError, match="no device"):
        found.factor("nokit_nmos", "cjd", 1.0, 1)
    with pytest.raises(TableError, match="ng 2.5"):
        found.factor("sg13_lv_nmos", "cjd", 1.0, 2.5)


# one device's charges and stamp

def point(**charges) -> Point:
    fields = dict.fromkeys((f for f in Point.__dataclass_fields__), 0.0) | {"device": "", "process": ""}
    return Point(**(fields | {"gm_id": 10.0, "gm_gds": 50.0, "gmb_gm": 0.2} | charges))


def test_cap_derives_the_body_terms_and_scales_only_overlaps_and_junctions():
    p = point(cgg_id=10.0, cgd_id=1.0, cgs_id=7.0, cdd_id=4.0, cdg_id=3.0, cds_id=0.5,
              cbg_id=2.0, cbd_id=0.25, cbs_id=0.75, cgsol_id=1.0, cjd_id=2.0)
    op = Op(Device("XM1", "sg13_lv_nmos", 1.0, 2, 1.0), 2.0, 0.5, 0.0, p,
            {"cgsol": 0.5, "cjd": 0.25, "cgg": 9.0})
    assert op.cap("cgb") == pytest.approx(2 * 2.0)
    assert op.cap("cdb") == pytest.approx(2 * 0.5)
    assert op.cap("cbb") == pytest.approx(2 * 3.0)
    assert op.cap("cgsol", "cjd") == pytest.approx(2 * (0.5 + 0.5))
    # a factor under any other name is not geometry and is not applied
    assert op.cap("cgg") == pytest.approx(20.0)


@pytest.mark.parametrize("tied", (False, True))
def test_stamp_conserves_current_on_every_terminal(tied):
    p = point(cgg_id=10.0, cgd_id=1.0, cgs_id=7.0, cdd_id=4.0, cdg_id=3.0, cds_id=0.5,
              cbg_id=2.0, cbd_id=0.25, cbs_id=0.75, cgsol_id=1.0, cgdol_id=0.8, cjd_id=2.0, cjs_id=1.5)
    op = Op(Device("XM1", "sg13_lv_nmos", 1.0, 1, 1.0), 1e-6, 0.5, 0.0, p, {})
    index = {"d": 0, "g": 1, "s": 2}
    y = np.zeros((3, 3), dtype=complex)
    stamp(y, np.zeros(3, dtype=complex), {}, index, ("d", "g", "s"), op, 2j, body_on_source=tied)
    # no terminal current leaves the device: the columns sum to zero
    assert np.allclose(y.sum(axis=0), 0) == tied
    # all three at one voltage with the body on the source: nothing flows
    if tied:
        assert np.allclose(y.sum(axis=1), 0)
    else:
        # the body on ground: a volt on all three drives the body's charge and both junctions
        body = 2j * 1e-6 * (p.cbg_id + p.cbd_id + p.cbs_id + p.cjd_id + p.cjs_id)
        assert y.sum() == pytest.approx(body)


# poles and zeros of a nodal matrix, against the hand figures of an RC lead network

def test_poles_and_zeros_of_a_lead_network():
    # in -- R1 || C1 -- out -- R2 -- ground, driven by a voltage through R1 || C1
    r1, c1, r2 = 1e3, 1e-9, 3e3
    g = np.array([[1 / r1 + 1 / r2]])
    c = np.array([[c1]])
    found_poles, found_zeros = poles_zeros(g, c, np.array([1 / r1]), np.array([c1]), 0)
    assert found_poles == pytest.approx([-1 / (c1 * r1 * r2 / (r1 + r2))], rel=1e-9)
    assert found_zeros == pytest.approx([-1 / (r1 * c1)], rel=1e-9)


def test_a_singular_matrix_at_dc_has_no_poles():
    with pytest.raises(ModelError, match="singular"):
        pencil_roots(np.zeros((2, 2)), np.eye(2))


# the nodal matrix on printed values

def test_nodal_refuses_a_missing_or_dead_value():
    with pytest.raises(ModelError, match="no printed value xm1_gm"):
        nodal.printed_op({}, "XM1")
    figures = {f"xm1_{q}": 1e-15 for q in nodal.CONDUCTANCES + nodal.CHARGES} | {"xm1_gm": 0.0}
    with pytest.raises(ModelError, match="must be positive"):
        nodal.printed_op(figures, "XM1")


@pytest.mark.parametrize("order", (1, -1))
def test_nodal_damping_takes_the_least_damped_dominant_pole(monkeypatch, order):
    found = [complex(-1e8, 0), complex(-1e7, 5e8), complex(-1e7, -5e8), complex(3e9, 0)][::order]
    monkeypatch.setattr(nodal, "poles", lambda figures, cload: found)
    # 3e9 rad/s lies above 10 x 2 pi x 30 MHz and is left out
    assert nodal.damping({}, 2e-12, 30e6) == pytest.approx(-1e7 / abs(complex(-1e7, 5e8)))
    assert nodal.damping({}, 2e-12, math.nan) is None


# the model beside ngspice

@pytest.fixture(scope="module")
def built():
    spec = load_spec(ROOT / "specs" / "two_stage.yaml")
    return SimpleNamespace(spec=spec, corners={c.name: c for c in spec.judged}, tables=Tables(TABLES),
                           passives=Passives(TABLES / "passives.json"),
                           mismatch=mismatch.load(TABLES / "mismatch.json"))


def compared(built, netlist, corner, tmp_path):
    return elements.compare(ts.from_netlist(netlist), built.spec, built.tables, built.passives,
                            built.mismatch, built.corners[corner], DesignFiles.beside(netlist),
                            ROOT, tmp_path)


@pytest.mark.parametrize("netlist, corner", (
    ("designs/two_stage/two_stage.spice", "ff_m40"),
    # the pair at L 4 um, between two tables, found the charges' interpolation
    ("tests/cases/hand/two_stage.spice", "ss_m40"),
))
def test_model_elements_and_loop_against_ngspice(built, tmp_path, netlist, corner):
    found = compared(built, ROOT / netlist, corner, tmp_path)
    for device, values in found["devices"].items():
        for q in ("gm", "cgg", "cgs", "cgb", "cgsol", "cgdol", "cjd", "cjs"):
            model, sim = values[q]
            if device in ("XM1", "XM2", "XM3", "XM4", "XM6") or q in ("gm", "cgsol", "cgdol", "cjd", "cjs"):
                assert model == pytest.approx(sim, rel=0.05), (device, q)
    bench, model = found["loops"]["loop bench"], found["loops"]["model"]
    assert model["ugf_mhz"] == pytest.approx(bench["ugf_mhz"], rel=0.05)
    assert abs(model["pm_deg"] - bench["pm_deg"]) < 1.5
    assert abs(model["gm_db"] - bench["gm_db"]) < 1.0
    assert "poles" in found["roots"]["model"]
    assert "## " + corner in elements.report(found)


def test_a_failed_run_fails_the_comparison(built, tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise NgspiceError("pz.sp: ngspice exit code 1")

    monkeypatch.setattr(elements, "run_deck", broken)
    with pytest.raises(NgspiceError, match="exit code"):
        compared(built, ROOT / "designs" / "two_stage" / "two_stage.spice", "tt_27", tmp_path)


def test_printed_values_must_be_whole():
    with pytest.raises(NgspiceError, match="printed no xm1_gmb"):
        elements.measured({"xm1_gm": 1.0}, "XM1")


def cli(*args):
    return subprocess.run([sys.executable, "-m", "cutline", "elements", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_refuses_an_unknown_corner_another_topology_and_a_missing_netlist(tmp_path):
    done = cli("specs/two_stage.yaml", "--corner", "nokit_27", "--out", str(tmp_path))
    assert done.returncode == 1 and "no corner nokit_27" in done.stderr
    done = cli("specs/folded_cascode.yaml", "--out", str(tmp_path))
    assert done.returncode == 1 and "only two_stage" in done.stderr
    done = cli("specs/two_stage.yaml", "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path))
    assert done.returncode == 1 and "none.spice" in done.stderr
