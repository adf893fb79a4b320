"""two_stage model: design variables, constraints, worst corners, fidelity and the box estimate."""
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from cutline import cli
from cutline.conditions import DesignFiles, corner_deck
from cutline.models import fidelity
from cutline.models import two_stage as ts
from cutline.models.common import Conditions, Device, ModelError, Op, fingers, saturation, worst
from cutline.ngspice import NgspiceError, run_deck
from cutline.spec import load_spec
from cutline.tables import mismatch
from cutline.tables.lookup import Tables
from cutline.tables.passives import Passives
from cutline.tables.sweep import TableError

from layout_run import layout


@pytest.fixture(scope="module")
def built(request):
    root = Path(__file__).resolve().parents[1]
    folder = root / "build" / "tables"
    return SimpleNamespace(
        root=root, spec=load_spec(root / "specs" / "two_stage.yaml"), tables=Tables(folder),
        passives=Passives(folder / "passives.json"), mismatch=mismatch.load(folder / "mismatch.json"))


def corner(built, name):
    return next(c for c in built.spec.corners if c.name == name)


def hand(built):
    return ts.from_netlist(built.root / "tests" / "cases" / "hand" / "two_stage.spice")


# design variables

def write(tmp_path, text, name="vars.yaml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_vars_read(cases):
    v = ts.read(cases / "vars" / "two_stage_hand.yaml")
    assert v.pair == "nmos" and v.ratio_second == 10 and v.gm_id["pair"] == 14.9


@pytest.mark.parametrize("change, message", [
    (("ibias_ua: 10", "ibias_ua: 10\nspare: 1"), "spare: unknown key"),
    (("cc_pf: 0.73", "cc_pf: 9"), "cc_pf: 9 is outside"),
    (("ratio_tail: 2", "ratio_tail: 2.5"), "ratio_tail: 2.5 is not a whole number"),
    (("pair: nmos", "pair: nokit"), "pair: 'nokit'"),
    (("rz_gm6: 7.9            # Rz x gm6 at tt_27\n", ""), "rz_gm6: missing"),
    (("l_um:      {pair: 4,", "l_um:      {pair: fast,"), "l_um.pair: 'fast' is not a number"),
    (("topology: two_stage", "topology: folded_cascode"), "this model is two_stage"),
])
def test_bad_vars_are_refused(cases, tmp_path, change, message):
    text = (cases / "vars" / "two_stage_hand.yaml").read_text()
    assert change[0] in text
    path = write(tmp_path, text.replace(change[0], change[1]))
    with pytest.raises(ModelError, match=re.escape(str(path)) + ".*" + re.escape(message)):
        ts.read(path)


def test_garbled_vars_fail(tmp_path):
    with pytest.raises(ModelError, match="line 3: garbled YAML.*from line 2"):
        ts.read(write(tmp_path, "topology: two_stage\ngm_id: {pair: [14\n"))
    with pytest.raises(ModelError, match="expected a table"):
        ts.read(write(tmp_path, "- 1\n- 2\n"))
    with pytest.raises(ModelError):
        ts.read(tmp_path / "absent.yaml")


# fingers on the grid

@pytest.mark.parametrize("w, finger, even, ng, each", [
    (20.46, 5, False, 4, 5.12), (20.46, 5, True, 4, 5.12), (27.0, 5, True, 6, 4.5),
    (1.165, 0.3, False, 4, 0.29), (0.1, 5, False, 1, 0.15)])
def test_fingers_on_the_grid(w, finger, even, ng, each):
    d = fingers("XM1", "sg13_lv_nmos", w, 1.0, finger, even)
    assert (d.ng, d.finger_um) == (ng, each)
    assert abs(d.finger_um * 100 - round(d.finger_um * 100)) < 1e-9


def test_zero_width_is_refused():
    with pytest.raises(ModelError, match="not a positive number"):
        fingers("XM1", "sg13_lv_nmos", 0.0, 1.0, 5)


def test_sized_fingers_are_on_the_grid(built, cases):
    for name in ("two_stage_hand", "two_stage_small", "two_stage_large"):
        s = ts.size(ts.read(cases / "vars" / f"{name}.yaml"), built.tables, built.passives,
                    Conditions(), corner(built, "tt_27"))
        for d in s.devices.values():
            assert abs(d.finger_um * 100 - round(d.finger_um * 100)) < 1e-9, (name, d)
            assert d.finger_um >= 0.15
        assert s.devices["XM1"].ng % 2 == 0


# netlist round trip

def test_netlist_round_trip(built, cases, tmp_path):
    s = ts.size(ts.read(cases / "vars" / "two_stage_small.yaml"), built.tables, built.passives,
                Conditions(), corner(built, "tt_27"))
    (tmp_path / "two_stage.spice").write_text(ts.netlist_text(s, "test"))
    (tmp_path / "bias.spice").write_text(ts.bias_text(s, "test"))
    back = ts.from_netlist(tmp_path / "two_stage.spice")
    assert back.devices == s.devices
    assert (back.rz_l_um, back.cc_side_um, back.ibias_ua) == (s.rz_l_um, s.cc_side_um, s.ibias_ua)


def test_netlist_without_bias_line_fails(built, tmp_path):
    (tmp_path / "two_stage.spice").write_text(
        (built.root / "tests" / "cases" / "hand" / "two_stage.spice").read_text())
    (tmp_path / "bias.spice").write_text("* no parameter\n")
    with pytest.raises(ModelError, match="no .param ibias_ua"):
        ts.from_netlist(tmp_path / "two_stage.spice")


# constraints: just inside passes, just past is refused with its reason

def fake_op(vds, vdsat):
    point = SimpleNamespace(vdsat=vdsat)
    return Op(Device("XM5", "sg13_lv_nmos", 7, 2, 4), 20e-6, vds, 0.0, point)


@pytest.mark.parametrize("margin, names, reason", [
    (0.05, ["XM5"], "XM5 VDS 249 mV is under VDSsat 200 mV + 50 mV"),
    (0.0, ["XM5"], "XM5 VDS 199 mV is under VDSsat 200 mV"),
])
def test_constraint_edges(margin, names, reason):
    limit = 0.2 + margin
    assert saturation({"XM5": fake_op(limit + 1e-4, 0.2)}, names, "here", margin) == []
    found = saturation({"XM5": fake_op(limit - 1e-3, 0.2)}, names, "here", margin)
    assert found == [f"here: {reason}"]


def test_hand_design_tail_headroom_is_refused_at_ss_125(built):
    result = ts.evaluate(hand(built), built.tables, built.passives, built.mismatch,
                         corner(built, "ss_125"), Conditions.from_spec(built.spec))
    assert any(v.startswith("ss_125, vcm 0.6 V, tail: XM5") for v in result.violations)
    assert result.figures["tail_headroom_mv"] < 50


def test_lookup_past_the_table_is_a_violation(built):
    s = hand(built)
    s.devices["XM1"] = Device("XM1", "sg13_lv_nmos", 0.15, 1, 8.0)
    s.devices["XM2"] = s.devices["XM1"]
    result = ts.evaluate(s, built.tables, built.passives, built.mismatch, corner(built, "tt_27"),
                         Conditions.from_spec(built.spec))
    assert result.violations and "outside the swept range" in " ".join(result.violations)


# worst corner, unequal values in both orders

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_worst_in_both_orders(values):
    assert worst(values, "min") == ("a", 1.0)
    assert worst(values, "max") == ("b", 2.0)


def test_worst_refuses_nothing_and_a_bad_sense():
    with pytest.raises(ModelError):
        worst({}, "min")
    with pytest.raises(ModelError, match="sense"):
        worst({"a": 1.0}, "least")


# second simulation at tt_27

def test_model_against_ngspice_at_tt_27(built, tmp_path):
    s = hand(built)
    tt = corner(built, "tt_27")
    prediction = ts.evaluate(s, built.tables, built.passives, built.mismatch, tt,
                             Conditions.from_spec(built.spec))
    design = built.root / "tests" / "cases" / "hand"
    simulated = fidelity.simulate(built.root / "benches" / "two_stage",
                                  DesignFiles.beside(design / "two_stage.spice"), "two_stage", [tt],
                                  tmp_path, jobs=2, samples=2)["tt_27"]
    assert simulated["failed"] == []
    for key in ("dc_gain_db", "ugf_mhz", "idd_ua"):
        assert prediction.figures[key] == pytest.approx(simulated[key], rel=0.30), key


def test_bench_without_corner_lines_fails(built):
    text = (built.root / "benches" / "two_stage" / "loop.sp").read_text()
    text = re.sub(r"(?m)^\.lib cornerRES\.lib .*\n", "", text)
    with pytest.raises(NgspiceError, match="cornerRES"):
        corner_deck(text, DesignFiles.beside("a.spice"), "two_stage", corner(built, "tt_27"))


# box estimate against the layout script

def drawn_box(netlist, gds, cell):
    run = layout(netlist, gds, cell)
    assert run.returncode == 0, run.stderr
    match = re.search(rf"{cell}: ([\d.]+) x ([\d.]+) um", run.stdout)
    return float(match[1]) * float(match[2])


@pytest.mark.parametrize("name", ["two_stage", "buf_5p", "amp_lp"])
def test_box_estimate_of_the_committed_blocks(built, tmp_path, name):
    netlist = built.root / "designs" / name / f"{name}.spice"
    box = drawn_box(netlist, tmp_path / f"{name}.gds", name)
    estimate = ts.area(ts.from_netlist(netlist, cell=name))["box_estimate_um2"]
    print(f"{name}: box {box:.0f} um2, estimate {estimate:.0f} um2")
    assert estimate == pytest.approx(box, rel=0.10)


@pytest.mark.parametrize("name", ["two_stage_hand", "two_stage_small", "two_stage_large"])
def test_box_estimate_of_sized_variables(built, cases, tmp_path, name):
    s = ts.size(ts.read(cases / "vars" / f"{name}.yaml"), built.tables, built.passives,
                Conditions(), corner(built, "tt_27"))
    netlist = tmp_path / "two_stage.spice"
    netlist.write_text(ts.netlist_text(s, name))
    box = drawn_box(netlist, tmp_path / "two_stage.gds", "two_stage")
    print(f"{name}: box {box:.0f} um2, estimate {ts.area(s)['box_estimate_um2']:.0f} um2")
    assert ts.area(s)["box_estimate_um2"] == pytest.approx(box, rel=0.10)


# passives against direct runs

PASSIVE_DECK = """* rppd and cmim alone
.lib cornerRES.lib res_{section}
.lib cornerCAP.lib cap_{section}
.temp {temp}
Vr r 0 dc 0.1
XR r 0 0 rppd w=1u l=15u b=0
Vc c 0 dc 0 ac 1
XC c 0 cap_cmim w=15u l=15u
.control
op
let r_ohm = 0.1 / abs(i(vr))
print r_ohm
ac lin 1 1meg 1meg
let c_f = abs(imag(i(vc))) / (2 * pi * 1e6)
print c_f
.endc
.end
"""


@pytest.mark.parametrize("section, temp", [("wcs", 125), ("bcs", -40)])
def test_passives_against_a_direct_run(built, tmp_path, section, temp):
    deck = tmp_path / "p.sp"
    deck.write_text(PASSIVE_DECK.format(section=section, temp=temp))
    direct = run_deck(deck, tmp_path / "run", want=["r_ohm", "c_f"], timeout_s=120)
    assert built.passives.rppd_ohm(section, temp, 15) == pytest.approx(direct["r_ohm"], rel=0.005)
    assert built.passives.cmim_f(section, temp, 15) == pytest.approx(direct["c_f"], rel=0.005)


def test_passives_refused_when_missing_garbled_or_unknown(built, tmp_path):
    with pytest.raises(TableError, match="no passives table"):
        Passives(tmp_path / "passives.json")
    (tmp_path / "passives.json").write_text("{")
    with pytest.raises(TableError, match="not readable"):
        Passives(tmp_path / "passives.json")
    (tmp_path / "passives.json").write_text('{"header": {}}')
    with pytest.raises(TableError, match="stale"):
        Passives(tmp_path / "passives.json")
    with pytest.raises(TableError, match="no entry nokit_27"):
        built.passives.rppd_ohm("nokit", 27, 10)


# the command

def test_model_never_writes_designs(built, capsys):
    root = built.root
    code = cli.main(["model", str(root / "specs" / "two_stage.yaml"), "--netlist",
                     str(root / "designs" / "two_stage" / "two_stage.spice"), "--tables",
                     str(root / "build" / "tables"), "--write", str(root / "designs" / "x")])
    assert code == 1
    assert "never writes under designs/" in capsys.readouterr().err
    assert not (root / "designs" / "x").exists()


def test_pmos_pair_sits_in_its_own_well(built, cases):
    s = ts.size(ts.read(cases / "vars" / "two_stage_pmos.yaml"), built.tables, built.passives,
                Conditions(), corner(built, "tt_27"))
    text = ts.netlist_text(s, "test")
    assert re.search(r"(?m)^XM1 mir inn tail tail sg13_lv_pmos ", text)
    assert re.search(r"(?m)^XM8 ibias ibias vdd vdd sg13_lv_pmos ", text)
    assert ts.bias_text(s, "test").strip().endswith("ibias_ua=-10")


def test_error_forms():
    assert fidelity.error(110.0, 100.0, "ratio") == "+10.0 %"
    assert fidelity.error(90.0, 100.0, "ratio") == "-10.0 %"
    assert fidelity.error(0.52, 0.5, "difference", "V") == "+0.020"
    assert fidelity.error(60.0, 61.5, "difference", "dB") == "-1.50"


def test_a_failed_bench_is_listed_not_read(built, tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    for name in ("loop", "offset", "range", "noise"):
        (benches / f"{name}.sp").write_text((built.root / "benches" / "two_stage" / f"{name}.sp").read_text())
    # deliberate fault: the supply bench prints no idd_ua
    text = (built.root / "benches" / "two_stage" / "supply.sp").read_text()
    (benches / "supply.sp").write_text(text.replace("print idd_ua", "print v(out)"))
    design = built.root / "tests" / "cases" / "hand"
    tt = corner(built, "tt_27")
    simulated = fidelity.simulate(benches, DesignFiles.beside(design / "two_stage.spice"),
                                  "two_stage", [tt], tmp_path / "runs", jobs=2, samples=2)
    assert "idd_ua" not in simulated["tt_27"]
    assert any(line.startswith("supply:") for line in simulated["tt_27"]["failed"])
    prediction = ts.predict(hand(built), SimpleNamespace(corners=[tt], supply_v=1.2, load_pf=2,
                                                         vcm_v=0.6, slew_step_v=(0.5, 0.7)),
                            built.tables, built.passives, built.mismatch)
    row = next(line for line in fidelity.table(prediction, simulated).split("\n")
               if line.startswith("| supply current"))
    assert "failed" in row


def test_gain_margin_row_without_a_printed_figure_fails(built):
    tt = corner(built, "tt_27")
    prediction = ts.predict(hand(built), SimpleNamespace(corners=[tt], supply_v=1.2, load_pf=2,
                                                         vcm_v=0.6, slew_step_v=(0.5, 0.7)),
                            built.tables, built.passives, built.mismatch)
    crossed = {"tt_27": {"failed": [], "gm_db": 8.1}}
    never = {"tt_27": {"failed": []}}
    broken = {"tt_27": {"failed": ["loop: ngspice exit code 1"]}}

    def row(simulated):
        return next(line for line in fidelity.table(prediction, simulated).split("\n")
                    if line.startswith("| gain margin"))

    # loop.sp prints a bound when the phase never reaches -180 deg, so a missing gm_db is a failure
    assert "/ 8.1 (" in row(crossed)
    assert "failed" in row(never)
    assert "failed" in row(broken)
