"""The xschem views of the committed blocks and the check of their netlists."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cutline.views import compare, xschem

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "views"
SIZED = ROOT / "designs" / "two_stage" / "two_stage.spice"
# the sized netlist the cases were written from, so that they outlive a new sizing
STORED = CASES / "sized.spice"
BLOCKS = ["two_stage", "buf_5p", "amp_lp"]


def cutline(*args):
    return subprocess.run([sys.executable, "-m", "cutline", *args], cwd=ROOT, capture_output=True, text=True)


# the comparison on its own

@pytest.mark.parametrize("case, expected", [
    ("changed_width", ["XM6: w=120u in the schematic, 134.1u in the sized netlist"]),
    ("swapped_net", [
        "XM1 d: the schematic's net3 stands for tail elsewhere, the sized netlist has mir here",
        "XM1 s: the schematic's net1 stands for mir elsewhere, the sized netlist has tail here"]),
    ("missing_device", ["XM5: in the sized netlist, not in the schematic"]),
    ("extra_device", ["XM9: in the schematic, not in the sized netlist"]),
])
def test_each_planted_difference_is_named(case, expected):
    assert compare.compare_files(CASES / f"{case}.spice", STORED, "two_stage") == expected


def test_a_garbled_netlist_is_a_difference():
    found = compare.compare_files(CASES / "garbled.spice", STORED, "two_stage")
    assert len(found) == 1 and found[0].startswith("the schematic's netlist cannot be read")
    assert "not a number" in found[0]


def test_internal_nets_match_under_a_renaming():
    assert compare.compare_files(CASES / "renamed.spice", STORED, "two_stage") == []


def test_a_subcircuit_xschem_left_commented_out_cannot_be_read(tmp_path):
    text = (CASES / "renamed.spice").read_text().replace(".subckt", "**.subckt")
    (tmp_path / "two_stage.spice").write_text(text)
    (found,) = compare.compare_files(tmp_path / "two_stage.spice", STORED, "two_stage")
    assert "no subcircuit two_stage" in found


def test_an_element_that_is_no_kit_instance_is_named(tmp_path):
    text = (CASES / "renamed.spice").read_text().replace(".ends", "R1 out vss 1k\n.ends")
    (tmp_path / "two_stage.spice").write_text(text)
    assert compare.compare_files(tmp_path / "two_stage.spice", STORED, "two_stage") == [
        "R1: in the schematic but not an X instance of a kit device"]


# the drawing

def test_kit_pins_are_read_from_the_symbols():
    pins = xschem.symbol_pins(xschem.kit_folder() / "sg13g2_pr" / "sg13_lv_pmos.sym")
    assert pins == {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
    assert xschem.turned((20, -30), 0, 1) == (-20, -30)
    assert xschem.turned((0, -30), 3, 0) == (-30, 0)


@pytest.mark.parametrize("cell", BLOCKS)
def test_the_committed_views_are_what_cutline_views_writes(tmp_path, cell):
    done = cutline("views", f"specs/{cell}.yaml", "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    for suffix in (".sch", ".sym"):
        written = (tmp_path / f"{cell}{suffix}").read_text()
        assert written == (ROOT / "designs" / cell / f"{cell}{suffix}").read_text()
        assert written.split("\n")[1] == f"* written by cutline views from designs/{cell}/{cell}.spice"


def test_a_netlist_of_another_block_is_not_drawn(tmp_path):
    with pytest.raises(xschem.ViewError, match="XM5: in the drawing, not in the netlist"):
        xschem.write(CASES / "missing_device.spice", "two_stage", tmp_path)
    assert not list(tmp_path.iterdir())


# xschem's netlist

@pytest.mark.parametrize("cell", BLOCKS)
def test_each_committed_schematic_netlists_as_its_sized_netlist(tmp_path, cell):
    done = cutline("views-check", f"specs/{cell}.yaml", "--out", str(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"views-check {cell}: xschem's netlist of designs/{cell}/{cell}.sch equals" in done.stdout


def test_the_planted_width_fails_the_check(tmp_path):
    fault = ROOT / "tests" / "faults" / "views_changed_width.patch"
    assert fault.read_text().startswith("deliberate test bug")
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    done = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = cutline("views-check", "specs/two_stage.yaml", "--designs", str(tmp_path / "designs"),
                   "--out", str(tmp_path / "build"))
    assert done.returncode == 1
    assert "difference: XM2: w=33.8u in the schematic, 32.8u in the sized netlist" in done.stdout


def test_a_missing_schematic_stops_the_check(tmp_path):
    (tmp_path / "designs" / "two_stage").mkdir(parents=True)
    shutil.copy(SIZED, tmp_path / "designs" / "two_stage")
    done = cutline("views-check", "specs/two_stage.yaml", "--designs", str(tmp_path / "designs"),
                   "--out", str(tmp_path / "build"))
    assert done.returncode == 2 and "make views" in done.stderr


def test_the_symbol_is_placed_in_a_parent_schematic(tmp_path):
    for suffix in (".sch", ".sym"):
        shutil.copy(ROOT / "designs" / "buf_5p" / f"buf_5p{suffix}", tmp_path)
    labels = [("a", -100, -30, 0), ("b", -100, 0, 0), ("bias", -100, 40, 0), ("y", 100, 0, 2),
              ("vcc", 0, -80, 0), ("gnd", 0, 80, 0)]
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {buf_5p.sym} 0 0 0 0 {name=x1}"]
    lines += [f"C {{devices/lab_pin.sym}} {x} {y} {rot} 0 {{name=l{k} lab={net}}}"
              for k, (net, x, y, rot) in enumerate(labels)]
    (tmp_path / "top.sch").write_text("\n".join(lines) + "\n")
    done = xschem.run_xschem(["-n", "-s", "-o", str(tmp_path / "out"), str(tmp_path / "top.sch")], tmp_path)
    text = (tmp_path / "out" / "top.spice").read_text()
    assert "x1 a b y vcc gnd bias buf_5p" in text.split("\n"), done.stderr
    assert ".subckt buf_5p inp inn out vdd vss ibias" in text.split("\n")


def test_the_labels_carry_the_net_names_of_the_netlist(tmp_path):
    schematic, _ = xschem.write(CASES / "renamed.spice", "two_stage", tmp_path)
    text = schematic.read_text()
    assert "lab=net1}" in text and "lab=mir}" not in text
    assert compare.compare_files(xschem.netlist_of(schematic, tmp_path / "out"), STORED, "two_stage") == []
