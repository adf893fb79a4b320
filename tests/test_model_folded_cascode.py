"""folded_cascode model: design variables, constraints, netlist round trip and ngspice at tt_27."""
import dataclasses
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from cutline.conditions import DesignFiles, write_conditions
from cutline.models import fidelity
from cutline.models import folded_cascode as fc
from cutline.models import two_stage as ts
from cutline.models.common import Conditions, Device, ModelError
from cutline.ngspice import run_deck
from cutline.spec import compare_with_limits, load_spec
from cutline.tables import mismatch
from cutline.tables.lookup import RangeError, Tables
from cutline.tables.passives import Passives

VARS = Path(__file__).parent / "cases" / "vars" / "folded_cascode.yaml"


@pytest.fixture(scope="module")
def built():
    root = Path(__file__).resolve().parents[1]
    folder = root / "build" / "tables"
    spec = load_spec(root / "specs" / "folded_cascode.yaml")
    return SimpleNamespace(
        root=root, spec=spec, cond=Conditions.from_spec(spec), tables=Tables(folder),
        passives=Passives(folder / "passives.json"),
        mismatch=mismatch.load(folder / "mismatch.json"))


@pytest.fixture(scope="module")
def sized(built):
    return fc.size(fc.read(VARS), built.tables, built.passives, built.cond, corner(built, "tt_27"))


def corner(built, name):
    return next(c for c in built.spec.corners if c.name == name)


def write(tmp_path, text, name="vars.yaml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# spec and design variables

def test_spec_equals_locked_limits(built):
    assert built.spec.topology == "folded_cascode"
    limits = built.root / "signoff" / "folded_cascode.limits.toml"
    assert compare_with_limits(built.spec, limits) == []


def test_vars_read():
    v = fc.read(VARS)
    assert v.ratio_tail == 8 and v.gm_id["pair"] > 0
    assert set(v.l_um) == set(fc.GROUPS + fc.DIODES) and set(v.finger_um) == set(fc.GROUPS)


@pytest.mark.parametrize("line, replacement, key, message", [
    (r"^ibias_ua: .*$", "ibias_ua: 5\nspare: 1", "spare", "unknown key"),
    (r"^gm_id: *\{", "gm_id: {nokit: 10, ", "gm_id.nokit", "unknown key"),
    (r"^vsd_source_v: .*$", "vsd_source_v: 0.9", "vsd_source_v", "0.9 is outside 0.15 to 0.5"),
    (r"^ratio_tail: .*$", "ratio_tail: 8.5", "ratio_tail", "8.5 is not a whole number"),
    (r"^vds_mirror_v: .*$", "", "vds_mirror_v", "missing"),
    (r"^topology: .*$", "topology: two_stage", "topology", "this model is folded_cascode"),
])
def test_bad_vars_are_refused(tmp_path, line, replacement, key, message):
    text, count = re.subn(line, replacement, VARS.read_text(), count=1, flags=re.M)
    assert count == 1
    path = write(tmp_path, text)
    with pytest.raises(ModelError) as error:
        fc.read(path)
    assert str(error.value).startswith(f"{path}: {key}: ")
    assert message in str(error.value)


def test_vars_without_cascode_current_are_refused(tmp_path):
    text = re.sub(r"(?m)^ratio_source: \d+", "ratio_source: 4", VARS.read_text())
    path = write(tmp_path, text)
    with pytest.raises(ModelError, match=re.escape(f"{path}: ratio_source: 4 leaves no cascode")):
        fc.read(path)


GARBLED = "topology: folded_cascode\ngm_id: {pair: [22\n"


def test_garbled_vars_fail(tmp_path):
    path = write(tmp_path, GARBLED)
    with pytest.raises(ModelError,
                       match=re.escape(str(path)) + ": line 3: garbled YAML.*from line 2"):
        fc.read(path)
    with pytest.raises(ModelError, match="expected a table"):
        fc.read(write(tmp_path, "- 1\n- 2\n"))


def test_garbled_vars_name_the_line(tmp_path):
    path = write(tmp_path, GARBLED)
    with pytest.raises(ModelError, match=re.escape(str(path)) + ": line 3"):
        fc.read(path)


# the sizing

def test_sized_fingers_are_on_the_grid(sized):
    for d in sized.devices.values():
        assert abs(d.finger_um * 100 - round(d.finger_um * 100)) < 1e-9, d
        assert d.finger_um >= 0.15 and 0.13 <= d.l_um <= 8
    assert sized.devices["XM1"].ng % 2 == 0
    assert sized.devices["XM11"].ng == 8 * sized.devices["XB1"].ng


def test_netlist_has_no_ideal_element(sized):
    text = fc.netlist_text(sized, "test")
    body = [line for line in text.split("\n") if line and not line.startswith(("*", "."))]
    assert len(body) == len(fc.NODES)
    assert all(line.startswith("X") and " sg13_lv_" in line for line in body)


def test_netlist_round_trip(sized, tmp_path):
    (tmp_path / "folded_cascode.spice").write_text(fc.netlist_text(sized, "test"))
    (tmp_path / "bias.spice").write_text(fc.bias_text(sized, "test"))
    back = fc.from_netlist(tmp_path / "folded_cascode.spice")
    assert back.devices == sized.devices
    assert back.ibias_ua == sized.ibias_ua


@pytest.mark.parametrize("edit, message", [
    (lambda t: re.sub(r"(?m)^XB7 .*\n", "", t), "no instance XB7"),
    (lambda t: t.replace("XM6 out vcp f2 vdd", "XM6 out vcp f2 f2"), "XM6 is on out vcp f2 f2"),
])
def test_netlist_off_the_model_is_refused(sized, tmp_path, edit, message):
    (tmp_path / "folded_cascode.spice").write_text(edit(fc.netlist_text(sized, "test")))
    (tmp_path / "bias.spice").write_text(fc.bias_text(sized, "test"))
    with pytest.raises(ModelError, match=re.escape(message)):
        fc.from_netlist(tmp_path / "folded_cascode.spice")


def test_bias_without_param_or_drawn_out_is_refused(sized, tmp_path):
    (tmp_path / "folded_cascode.spice").write_text(fc.netlist_text(sized, "test"))
    (tmp_path / "bias.spice").write_text("* no parameter\n")
    with pytest.raises(ModelError, match="no .param ibias_ua"):
        fc.from_netlist(tmp_path / "folded_cascode.spice")
    (tmp_path / "bias.spice").write_text(".param ibias_ua=-5\n")
    with pytest.raises(ModelError, match="needs a current into the pin"):
        fc.from_netlist(tmp_path / "folded_cascode.spice")


def test_area_has_the_two_stage_keys(sized, built):
    a = fc.area(sized)
    hand = ts.from_netlist(built.root / "tests" / "cases" / "hand" / "two_stage.spice")
    assert set(ts.area(hand)) <= set(a)
    assert a["mim_um2"] == a["rppd_um2"] == 0 and a["objective_um2"] == a["gate_um2"]
    assert a["box_estimate_um2"] == pytest.approx(ts.ROUTING * a["footprint_um2"])


# constraints: just inside passes, just past is refused with its reason

def edge(built, sized, name, margin, low, high):
    """The input at which the device's VDS - VDSsat - margin changes sign, by bisection."""
    tt = corner(built, "tt_27")

    def inside(vin):
        # At the far ends of the sweep a starved device's VDS leaves the tables, and the lookup
        # raises where it once clamped. That end counts as broken.
        try:
            op = fc.operating_point(sized, built.tables, tt, built.cond, vin)[name]
        except RangeError:
            return False
        return op.vds - op.vdsat - margin >= 0

    assert inside(low) != inside(high)
    for _ in range(30):
        middle = (low + high) / 2
        if inside(middle) == inside(low):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def at_vin(built, sized, vin):
    cond = dataclasses.replace(built.cond, vcm=vin, step=())
    return fc.evaluate(sized, built.tables, built.passives, built.mismatch, corner(built, "tt_27"),
                       cond)


# 2 mV either side of the edge; a low input starves the tail and the NMOS cascode, a high one
# the PMOS cascode
UNDER = r"VDS \d+ mV is under VDSsat \d+ mV"


@pytest.mark.parametrize("name, margin, reason, low, high", [
    ("XM11", 0.05, r"tt_27, vcm {vin} V, tail: XM11 " + UNDER + r" \+ 50 mV", 0.2, 0.6),
    ("XM8", 0.0, r"tt_27, vcm {vin} V: XM8 " + UNDER, 0.2, 0.6),
    ("XM6", 0.0, r"tt_27, vcm {vin} V: XM6 " + UNDER, 1.0, 0.6),
])
def test_constraint_edges(built, sized, name, margin, reason, low, high):
    crossing = edge(built, sized, name, margin, low, high)
    step = 0.002 if high > low else -0.002
    for vin, broken in ((crossing + step, False), (crossing - step, True)):
        result = at_vin(built, sized, vin)
        pattern = reason.format(vin=re.escape(f"{vin:g}"))
        # past the edge the device's VDS may lie under the tables' 0.1 V, which is named too
        past = rf"tt_27, vcm {re.escape(f'{vin:g}')} V: {name}: VDS \S+ is outside the swept range .*"
        found = [v for v in result.violations if re.fullmatch(pattern, v) or re.fullmatch(past, v)]
        assert bool(found) == broken, (vin, result.violations)
        if name == "XM11" and "tail_headroom_mv" in result.figures:
            assert (result.figures["tail_headroom_mv"] < 50) == broken


def test_starved_cascode_is_a_violation(built, sized):
    s = fc.Sizing(dict(sized.devices), sized.ibias_ua)
    for name in ("XM3", "XM4"):
        d = s.devices[name]
        s.devices[name] = Device(name, d.kind, d.finger_um, max(1, d.ng // 3), d.l_um)
    result = fc.evaluate(s, built.tables, built.passives, built.mismatch, corner(built, "tt_27"),
                         built.cond)
    assert any("the cascode branch is starved" in v for v in result.violations), result.violations


def test_lookup_past_the_table_is_a_violation(built, sized):
    s = fc.Sizing(dict(sized.devices), sized.ibias_ua)
    s.devices["XM1"] = Device("XM1", "sg13_lv_nmos", 0.15, 2, 8.0)
    s.devices["XM2"] = Device("XM2", "sg13_lv_nmos", 0.15, 2, 8.0)
    result = fc.evaluate(s, built.tables, built.passives, built.mismatch, corner(built, "tt_27"),
                         built.cond)
    assert result.violations and "outside the swept range" in " ".join(result.violations)


def test_figures_at_tt_27(built, sized):
    result = fc.evaluate(sized, built.tables, built.passives, built.mismatch,
                         corner(built, "tt_27"), built.cond)
    names = ("dc_gain_db", "ugf_mhz", "pm_deg", "idd_ua", "vos_sys_mv", "vos_sigma_mv", "vos_mv",
             "en_1k_nv", "en_1meg_nv", "slew_vus", "out_lo_v", "out_hi_v", "vin_lo_v",
             "vin_hi_v", "tail_headroom_mv")
    assert all(name in result.figures for name in names)
    assert result.violations == []


# second simulation at tt_27

def test_model_against_ngspice_at_tt_27(built, sized, tmp_path):
    tt = corner(built, "tt_27")
    prediction = fc.evaluate(sized, built.tables, built.passives, built.mismatch, tt, built.cond)
    netlist, bias = tmp_path / "folded_cascode.spice", tmp_path / "bias.spice"
    netlist.write_text(fc.netlist_text(sized, "test"))
    bias.write_text(fc.bias_text(sized, "test"))
    range_bench = built.root / "benches" / "folded_cascode" / "range.sp"
    files = DesignFiles(netlist, bias, write_conditions(built.spec, "folded_cascode", tmp_path))
    simulated = fidelity.simulate(built.root / "benches" / "two_stage", files,
                                  "folded_cascode", [tt], tmp_path / "runs", jobs=2, samples=2,
                                  range_bench=range_bench)
    simulated = simulated["tt_27"]
    assert simulated["failed"] == []
    for key in ("dc_gain_db", "ugf_mhz", "idd_ua"):
        assert prediction.figures[key] == pytest.approx(simulated[key], rel=0.30), key


# listed misses (signoff/pending model:folded_cascode:near_edge and :narrow)

@pytest.mark.xfail(strict=True, reason="ngspice has XM7 at VDS 153 mV against VDSsat 157 mV at "
                                       "the 0.7 V step end at ff_125; the model keeps 1 mV")
def test_xm7_out_of_saturation_at_ff_125_step_top(built, sized):
    result = fc.evaluate(sized, built.tables, built.passives, built.mismatch,
                         corner(built, "ff_125"), built.cond)
    assert any(v.startswith("ff_125, step end 0.7 V") and "XM7" in v for v in result.violations)


OP_DECK = """* mirror VGS of folded_cascode
.lib cornerMOSlv.lib mos_ss
.temp -40
.include {netlist}
Vdd vdd 0 1.2
.include {bias}
Ibias vdd ibias DC {{ibias_ua * 1e-6}}
Vinp inp 0 DC 0.6
Xdut inp out out vdd 0 ibias folded_cascode
Cload out 0 2p
.control
op
let xm9_vgs = abs(@n.xdut.xm9.nsg13_lv_nmos[vgs])
print xm9_vgs
.endc
.end
"""


@pytest.mark.xfail(strict=True, reason="XM9's 0.48 um finger is far from the tables' 5 um "
                                       "finger: ngspice gives 44 mV more VGS at ss_m40")
def test_narrow_mirror_vgs_at_ss_m40(built, sized, tmp_path):
    netlist, bias = tmp_path / "folded_cascode.spice", tmp_path / "bias.spice"
    netlist.write_text(fc.netlist_text(sized, "test"))
    bias.write_text(fc.bias_text(sized, "test"))
    deck = tmp_path / "op.sp"
    deck.write_text(OP_DECK.format(netlist=netlist, bias=bias))
    direct = run_deck(deck, tmp_path / "run", want=["xm9_vgs"], timeout_s=120)
    ops = fc.operating_point(sized, built.tables, corner(built, "ss_m40"), built.cond, 0.6)
    assert ops["XM9"].vgs == pytest.approx(direct["xm9_vgs"], abs=0.010)
