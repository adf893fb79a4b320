"""The Verilog-A macromodels: their figures, their fit and their check beside the transistor level."""
import csv
import hashlib
import json
import re
import subprocess
import sys

import pytest

from cutline import kit
from cutline.spec import load_spec
from cutline.veriloga import check, figures, fit, model

from conftest import ROOT

BLOCKS = ["two_stage", "buf_5p", "amp_lp"]


def cutline(*args):
    return subprocess.run([sys.executable, "-m", "cutline", *args], cwd=ROOT, capture_output=True, text=True)


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


# a signoff run of two_stage, written here: its tt_27 figures and a worse corner for the loop

TT_27 = {"dc_gain": (63.822445038, "dB"), "ugf": (32.302377142, "MHz"), "phase_margin": (65.568450784, "deg"),
         "gain_margin": (14.902439406, "dB"), "supply_current": (83.841884991, "uA"),
         "swing_low": (0.13923350524, "V"), "swing_high": (1.100287016, "V"),
         "slew_rise": (19.23, "V/us"), "slew_fall": (21.28, "V/us")}
WORST = {"dc_gain": 60.581821446, "ugf": 21.683757225, "phase_margin": 57.678990909}
OFFSETS = (-4.351967536310925, 2.706073379357425)


def signoff_run(folder, rows=None, report=None):
    """report.json and spec/values.csv of a passed run on the committed two_stage."""
    rows = rows if rows is not None else [
        *[(row, "tt_27", value, unit) for row, (value, unit) in TT_27.items()],
        *[(row, "ss_125_1v08", value, TT_27[row][1]) for row, value in WORST.items()],
        *[("offset_3sigma", "tt_27, 3sigma of 40 samples", value, "mV") for value in OFFSETS]]
    design = ROOT / "designs" / "two_stage"
    found = {f"spec.{row}": value for row, _, value, _ in rows}
    report = {"name": "two_stage", "verdict": "PASS",
              "figures": found | {f"spec.{row}": value for row, value in WORST.items()},
              "inputs": {"designs/two_stage/two_stage.spice": sha256(design / "two_stage.spice"),
                         "benches/two_stage/../../designs/two_stage/bias.spice": sha256(design / "bias.spice")},
              } | (report or {})
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report))
    with (folder / "spec" / "values.csv").open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows([*row, "layout"] for row in rows)
    return folder


def read_run(folder):
    return figures.signed(folder, ROOT / "designs" / "two_stage", "two_stage")


# the figures of a run

def test_the_model_takes_tt_27_and_not_the_worst_corner(tmp_path):
    found = read_run(signoff_run(tmp_path)).figures
    assert found["dc_gain_db"] == 63.822445038 and found["ugf_mhz"] == 32.302377142
    assert found["offset_mv"] == pytest.approx(-0.82294707847675)
    assert (found["slew_rise_vus"], found["slew_fall_vus"]) == (19.23, 21.28)


def test_one_slew_row_gives_both_edges(tmp_path):
    rows = [(row, "tt_27", value, unit) for row, (value, unit) in TT_27.items() if not row.startswith("slew")]
    rows += [("slew_rate", "tt_27", 17.5, "V/us")]
    rows += [("offset_3sigma", "tt_27, 3sigma of 40 samples", value, "mV") for value in OFFSETS]
    found = read_run(signoff_run(tmp_path, rows, {"figures": {f"spec.{row}": value for row, _, value, _ in rows}}))
    assert (found.figures["slew_rise_vus"], found.figures["slew_fall_vus"]) == (17.5, 17.5)


def drop(row, where="tt_27"):
    def change(folder):
        path = folder / "spec" / "values.csv"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(line for line in lines if not line.startswith(f"{row},{where},")) + "\n")
    return change


def edit(path, old, new):
    def change(folder):
        target = folder / path
        assert old in target.read_text()
        target.write_text(target.read_text().replace(old, new))
    return change


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "report.json").unlink(), "No such file"),
    (lambda folder: (folder / "spec" / "values.csv").unlink(), "No such file"),
    (lambda folder: (folder / "report.json").write_text('{"name": "two_stage", "verdict"'), "not JSON"),
    (edit("report.json", '"PASS"', '"FAIL"'), "only a PASS is signed off"),
    (edit("report.json", '"name": "two_stage"', '"name": "buf_5p"'), "a report of 'buf_5p'"),
    (edit("report.json", sha256(ROOT / "designs" / "two_stage" / "two_stage.spice"), "0" * 64),
     "another designs/two_stage/two_stage.spice"),
    (drop("ugf"), "0 values of ugf at tt_27"),
    (edit("spec/values.csv", "phase_margin,tt_27,65.568450784,deg", "phase_margin,tt_27,65.568450784,rad"),
     "phase_margin is in rad"),
    (edit("spec/values.csv", "swing_low,tt_27,0.13923350524", "swing_low,tt_27,low"), "holds no number"),
    (edit("report.json", "60.581821446", "60.5"), "not of one run"),
])
def test_a_missing_or_garbled_run_is_refused(tmp_path, change, message):
    change(signoff_run(tmp_path))
    with pytest.raises(figures.ReportError, match=message):
        read_run(tmp_path)


def test_veriloga_stops_without_a_report_and_writes_nothing(tmp_path):
    done = cutline("veriloga", "specs/two_stage.yaml", "--signoff", str(tmp_path / "none"),
                   "--out", str(tmp_path / "two_stage.va"))
    assert done.returncode == 1 and "no such file; `make signoff SPEC=specs/two_stage.yaml`" in done.stderr
    assert not (tmp_path / "two_stage.va").exists()


def test_veriloga_writes_the_model_of_a_run(tmp_path):
    done = cutline("veriloga", "specs/two_stage.yaml", "--signoff", str(signoff_run(tmp_path / "run")),
                   "--out", str(tmp_path / "two_stage.va"))
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "two_stage.va").read_text()
    assert text.startswith(f"// Generated by cutline veriloga from the signoff run in {tmp_path / 'run'} "
                           f"(report.json sha256 {sha256(tmp_path / 'run' / 'report.json')[:12]}, verdict PASS)\n")
    assert model.declared(text)["slew_rise_vus"] == 19.23
    assert model.declared(text)["supply_a"] == pytest.approx(83.841884991e-6)


# the committed models

@pytest.mark.parametrize("cell", BLOCKS)
def test_each_committed_model_was_made_on_the_committed_netlist(cell):
    text = (ROOT / "designs" / cell / f"{cell}.va").read_text()
    assert text.startswith(f"// Generated by cutline veriloga from the signoff run in build/signoff/{cell} ")
    assert model.netlist_digest(text) == sha256(ROOT / "designs" / cell / f"{cell}.spice")
    assert f"module {cell}(inp, inn, out, vdd, vss, ibias);" in text.split("\n")


# the fit

def test_the_fitted_loop_gives_back_its_figures():
    loop = fit.fit(63.822445038, 32.302377142, 65.568450784, 14.902439406)
    assert loop.pole1_hz == pytest.approx(32.302377142e6 / 10 ** (63.822445038 / 20), rel=0.05)
    assert loop.figures() == pytest.approx({"dc_gain_db": 63.822445038, "ugf_mhz": 32.302377142,
                                            "pm_deg": 65.568450784, "gm_db": 14.902439406}, rel=1e-9)


@pytest.mark.parametrize("values, message", [
    ((63.8, 32.3, 65.6, 3.0), "outside the"),
    ((63.8, 32.3, 95.0, 15.0), "not between 0 and 90"),
    ((63.8, float("nan"), 65.6, 15.0), "not a finite number"),
])
def test_figures_no_such_loop_gives_are_refused(values, message):
    with pytest.raises(fit.FitError, match=message):
        fit.fit(*values)


# the model in ngspice

def test_an_osdi_file_is_loaded_beside_the_kit(tmp_path):
    (tmp_path / "model.osdi").write_bytes(b"")
    text = kit.copy_spiceinit(tmp_path / "run", osdi=[tmp_path / "model.osdi"]).read_text()
    assert text.rstrip().endswith(f"osdi '{(tmp_path / 'model.osdi').resolve()}'")
    with pytest.raises(kit.KitError, match="no such OSDI file"):
        kit.copy_spiceinit(tmp_path / "run", osdi=[tmp_path / "none.osdi"])


def test_a_model_openvaf_refuses_stops_the_check(tmp_path):
    (tmp_path / "bad.va").write_text("module bad(a);\n")
    with pytest.raises(check.CheckError, match="openvaf could not compile"):
        check.compile_model(tmp_path / "bad.va", tmp_path / "bad.osdi")


def test_the_wrapper_has_the_sized_netlist_ports(tmp_path):
    lines = check.wrapper_text("amp_lp", tmp_path / "amp_lp.osdi", {"pole1_hz": 4e3}).split("\n")
    assert ".subckt amp_lp inp inn out vdd vss ibias" in lines
    assert ".model amp_lp_va amp_lp pole1_hz=4000" in lines


def test_the_model_edges_are_driven_as_slew_py_drives_the_transistor_level(tmp_path):
    slew = check.slew_bench(ROOT)
    sides = {"inn": [("xm1", "sg13_lv_nmos")], "inp": [("xm2", "sg13_lv_nmos")]}
    bench, _ = slew.deck(tmp_path / "header.spice", tmp_path / "netlist.spice",
                         ["inp", "inn", "out", "vdd", "vss", "ibias"], sides)
    spec = load_spec(ROOT / "specs" / "two_stage.yaml")
    files = check.DesignFiles.beside(ROOT / "designs" / "two_stage" / "two_stage.spice")
    ours = check.edge_deck(slew, check.corner_of(spec), "two_stage", files, {"cnet_pf": 1, "cload_left_pf": 1.5})
    kept = ("vdrive ", "vinp ", "ibias_in ", "ibias_out ", "rfb ", "tran ", "xdut ")
    lines = [line for line in bench.split("\n") if line.startswith(kept)]
    assert len(lines) == len(kept)
    assert [line for line in ours.split("\n") if line.startswith(kept)] == lines


@pytest.fixture(scope="module")
def transistor(tmp_path_factory):
    """Each block's compiled model and its transistor-level figures, run once for the module."""
    runs = {}
    for cell in BLOCKS:
        out = tmp_path_factory.mktemp(cell)
        spec = load_spec(ROOT / "specs" / f"{cell}.yaml")
        osdi = check.compile_model(ROOT / "designs" / cell / f"{cell}.va", out / f"{cell}.osdi")
        found, network = check.transistor_figures(ROOT, spec, cell, ROOT / "designs", out / "transistor")
        runs[cell] = spec, osdi, found, network, out
    return runs


def modelled(transistor, cell, scale=None):
    spec, osdi, _, network, out = transistor[cell]
    values = check.scaled((ROOT / "designs" / cell / f"{cell}.va").read_text(), scale or {})
    folder = out / "_".join(["model", *scale]) if scale else out / "model"
    return check.model_figures(ROOT, spec, cell, osdi, ROOT / "designs", folder, network, values)


@pytest.mark.parametrize("cell", BLOCKS)
def test_each_model_holds_the_transistor_level(transistor, cell):
    found = transistor[cell][2]
    model_found = modelled(transistor, cell)

    # the limits of the check, held here on their own
    assert abs(model_found["dc_gain_db"] - found["dc_gain_db"]) <= 1
    assert abs(model_found["ugf_mhz"] - found["ugf_mhz"]) <= 0.1 * found["ugf_mhz"]
    assert abs(model_found["pm_deg"] - found["pm_deg"]) <= 5
    for edge in ("sr_rise_vus", "sr_fall_vus"):
        assert abs(model_found[edge] - found[edge]) <= 0.1 * found[edge]
    assert check.differences(model_found, found) == []


def test_a_doubled_dominant_pole_fails(transistor):
    found = check.differences(modelled(transistor, "two_stage", {"pole1_hz": 2}), transistor["two_stage"][2])
    assert [line.split(":")[0] for line in found] == ["ugf_mhz", "pm_deg", "gm_db"]


def test_a_doubled_slew_limit_fails(transistor):
    found = check.differences(modelled(transistor, "amp_lp", {"slew_rise_vus": 2}), transistor["amp_lp"][2])
    assert [line.split(":")[0] for line in found] == ["sr_rise_vus"]


def test_a_doubled_zero_fails_on_the_gain_margin(transistor):
    found = check.differences(modelled(transistor, "two_stage", {"zero_hz": 2}), transistor["two_stage"][2])
    assert [line.split(":")[0] for line in found] == ["gm_db"]


def test_va_check_names_a_doubled_parameter(tmp_path):
    done = cutline("va-check", "specs/buf_5p.yaml", "--scale", "slew_fall_vus=2", "--out", str(tmp_path))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "slew_fall_vus times 2" in done.stdout.split("\n")[0]
    assert done.stdout.rstrip().endswith("the macromodel differs from the transistor level in sr_fall_vus")
    assert (tmp_path / "buf_5p.osdi").is_file() and (tmp_path / "buf_5p.spice").is_file()


def test_va_check_refuses_a_parameter_the_model_lacks(tmp_path):
    done = cutline("va-check", "specs/two_stage.yaml", "--scale", "pole3_hz=2", "--out", str(tmp_path))
    assert done.returncode == 2 and "the model has no parameter pole3_hz" in done.stderr


# the comparison on its own

FIGURES = {"dc_gain_db": 63.84, "ugf_mhz": 32.45, "pm_deg": 67.04, "gm_db": 15.0, "gm_bound": 0.0,
           "sr_rise_vus": 19.64, "sr_fall_vus": 21.76, "supply_ua": 83.88, "offset_mv": -0.51}


@pytest.mark.parametrize("change, named", [
    ({"dc_gain_db": 64.85}, ["dc_gain_db"]),
    ({"dc_gain_db": 64.83}, []),
    ({"ugf_mhz": 32.45 * 1.11}, ["ugf_mhz"]),
    ({"pm_deg": 61.9}, ["pm_deg"]),
    ({"gm_db": 17.1}, ["gm_db"]),
    ({"sr_fall_vus": 21.76 * 0.89}, ["sr_fall_vus"]),
    ({"sr_fall_vus": 21.76 * 0.91}, []),
    ({"supply_ua": 83.88 * 1.06}, ["supply_ua"]),
    ({"offset_mv": 5.0}, []),
])
def test_a_figure_past_its_limit_is_named(change, named):
    found = check.differences(FIGURES | change, FIGURES)
    assert [line.split(":")[0] for line in found] == named


def test_a_figure_the_model_did_not_print_is_named():
    found = check.differences({k: v for k, v in FIGURES.items() if k != "sr_rise_vus"}, FIGURES)
    assert found == ["sr_rise_vus: failed or not printed by the model"]


# the committed model against one written again from another run

def committed_gain(text):
    """The committed model's gain_db as written, and a copy of it moved by step."""
    written = re.search(r"parameter real gain_db = ([0-9.]+);", text)[1]
    return written, lambda step: f"{float(written) + step:.9f}"


def test_a_model_written_again_may_differ_in_its_first_line_and_last_digits():
    from cutline.veriloga.model import differences
    committed = (ROOT / "designs" / "two_stage" / "two_stage.va").read_text()
    gain, moved = committed_gain(committed)
    again = committed.replace("sha256 ", "sha256 0", 1).replace(gain, moved(-1e-9))
    assert again != committed and differences(again, committed) == []


@pytest.mark.parametrize("change", ["gain past 1e-6", "a word"])
def test_a_model_that_differs_past_1e_6_or_in_a_word_fails(change):
    from cutline.veriloga.model import differences
    committed = (ROOT / "designs" / "two_stage" / "two_stage.va").read_text()
    gain, moved = committed_gain(committed)
    old, new = (gain, moved(0.01)) if change == "gain past 1e-6" else ("parameter real gain_db", "parameter real gain")
    found = differences(committed.replace(old, new), committed)
    assert len(found) == 1 and found[0].startswith("line ")


def test_a_model_with_a_line_missing_fails():
    from cutline.veriloga.model import differences
    committed = (ROOT / "designs" / "two_stage" / "two_stage.va").read_text()
    cut = "\n".join(committed.splitlines()[:-1])
    assert differences(cut, committed) != []


@pytest.mark.parametrize("name", ["swing_low_v", "swing_high_v"])
@pytest.mark.parametrize("step, apart", [(1.9e-3, False), (2.1e-3, True), (-2.1e-3, True)])
def test_the_output_ends_are_compared_within_two_sweep_steps(name, step, apart):
    from cutline.veriloga.model import differences
    committed = (ROOT / "designs" / "two_stage" / "two_stage.va").read_text()
    written = re.search(rf"parameter real {name} = ([0-9.]+);", committed)[1]
    moved = committed.replace(f"{name} = {written};", f"{name} = {float(written) + step:.11f};")
    assert moved != committed
    found = differences(moved, committed)
    assert bool(found) == apart and all(line.startswith("line ") for line in found)


# offset_v is the mean of the two 3-sigma figures, so its last digits follow theirs

@pytest.mark.parametrize("offsets", [OFFSETS, (-OFFSETS[1], -OFFSETS[0])])
def test_the_offset_is_compared_by_the_larger_3_sigma_figure_in_size(tmp_path, offsets):
    from cutline.veriloga.model import within
    rows = [(row, "tt_27", value, unit) for row, (value, unit) in TT_27.items()]
    rows += [(row, "ss_125_1v08", value, TT_27[row][1]) for row, value in WORST.items()]
    rows += [("offset_3sigma", "tt_27, 3sigma of 40 samples", value, "mV") for value in offsets]
    found = read_run(signoff_run(tmp_path, rows))
    assert found.figures["offset_end_mv"] == pytest.approx(4.351967536310925)
    assert within(found)["offset_v"] == pytest.approx(4.351967536310925e-9)


def committed_offset(text):
    return re.search(r"parameter real offset_v = ([-0-9.e]+);", text)[1]


def test_the_offset_that_failed_ci_at_4dd7b7c_is_within_1e_6_of_its_3_sigma_figures():
    # CI's sign-off run printed the 3-sigma figures -2.8783465735 and 2.7328773659 mV at tt_27 and
    # wrote offset_v -7.2735224488e-05 V, 7.6e-6 apart from the committed value in its own size
    from cutline.veriloga.figures import Signed
    from cutline.veriloga.model import differences, within
    committed = (ROOT / "designs" / "two_stage" / "two_stage.va").read_text()
    assert committed_offset(committed) == "-7.2734669996e-05"
    written = committed.replace("offset_v = -7.2734669996e-05;", "offset_v = -7.2735224488e-05;")
    run = Signed("two_stage", ROOT, "", "", {"offset_end_mv": 2.8783465735}, 12.2)
    assert differences(written, committed, amounts=within(run)) == []
    assert len(differences(written, committed, amounts={})) == 1


@pytest.mark.parametrize("times, apart", [(0.9, False), (1.1, True), (-1.1, True)])
def test_the_offset_apart_by_more_than_its_amount_fails(times, apart):
    from cutline.veriloga.model import differences
    committed = (ROOT / "designs" / "two_stage" / "two_stage.va").read_text()
    old = committed_offset(committed)
    amount = 3e-9
    written = committed.replace(f"offset_v = {old};", f"offset_v = {float(old) + times * amount:.11g};")
    assert written != committed
    found = differences(written, committed, amounts={"offset_v": amount})
    assert bool(found) == apart and all(line.startswith("line ") for line in found)


def test_an_amount_for_a_parameter_the_model_lacks_fails():
    from cutline.veriloga.model import differences
    committed = (ROOT / "designs" / "two_stage" / "two_stage.va").read_text()
    assert differences(committed, committed, amounts={"offset_mv": 1e-9}) == [
        "offset_mv: no such parameter in the model written"]
