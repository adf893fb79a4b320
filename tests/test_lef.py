"""cutline lef on the committed two_stage, on small cells drawn here, and on inputs it refuses."""
import re
import subprocess
import sys

import pya
import pytest

from conftest import ROOT

GDS = ROOT / "build" / "gds" / "two_stage.gds"
MAP = ROOT / "build" / "lef" / "sg13g2.map"
COMMITTED = ROOT / "designs" / "two_stage" / "two_stage.lef"
NETLIST = ROOT / "designs" / "two_stage" / "two_stage.spice"
METALS = {"inp": "Metal3", "inn": "Metal3", "out": "Metal3", "ibias": "Metal3", "vdd": "Metal1", "vss": "Metal1"}
USES = {"inp": ("INPUT", "SIGNAL"), "inn": ("INPUT", "SIGNAL"), "out": ("OUTPUT", "SIGNAL"),
        "ibias": ("INPUT", "SIGNAL"), "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}


@pytest.fixture(scope="module")
def built():
    done = subprocess.run(["make", "lef", "SPEC=specs/two_stage.yaml"], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return ROOT / "build" / "lef" / "two_stage.lef"


def lef(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "cutline", "lef", *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, timeout=120)


def read(path):
    """SIZE, ORIGIN, {pin: (direction, use, {layer: [rect]})} and {layer: [rect]} of OBS."""
    text = re.sub(r"#.*", "", path.read_text())
    size = tuple(map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups()))
    origin = tuple(map(float, re.search(r"ORIGIN (\S+) (\S+) ;", text).groups()))
    pins = {}
    for name, body in re.findall(r"(?s)PIN (\w+)\n(.*?)END \1", text):
        direction = re.search(r"DIRECTION (\w+)", body).group(1)
        use = re.search(r"USE (\w+)", body).group(1)
        pins[name] = (direction, use, shapes(body))
    obstructions = shapes(re.search(r"(?s)\n  OBS\n(.*?)\n  END\n", text).group(1))
    return size, origin, pins, obstructions


def shapes(body):
    found, layer = {}, None
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.setdefault(layer, []).append(tuple(float(w) for w in words[1:5]))
    return found


def drawn_box():
    layout = pya.Layout()
    layout.read(str(GDS))
    return layout.cell("two_stage").dbbox()


# the committed abstract

def test_the_committed_lef_has_its_six_pins_each_on_its_metal_inside_the_box(built):
    size, origin, pins, _ = read(COMMITTED)
    box = (-origin[0], -origin[1], size[0] - origin[0], size[1] - origin[1])
    assert list(pins) == ["inp", "inn", "out", "vdd", "vss", "ibias"]
    for name, (direction, use, found) in pins.items():
        assert (direction, use) == USES[name]
        assert list(found) == [METALS[name]], name
        for left, bottom, right, top in found[METALS[name]]:
            assert box[0] <= left < right <= box[2] and box[1] <= bottom < top <= box[3], name


def test_the_committed_lef_is_as_large_as_the_gds_and_has_obstructions(built):
    size, origin, _, obstructions = read(COMMITTED)
    box = drawn_box()
    assert (-origin[0], -origin[1]) == pytest.approx((box.left, box.bottom), abs=1e-6)
    assert size == pytest.approx((box.width(), box.height()), abs=1e-6)
    assert {"Metal1", "Metal2", "Metal3"} <= set(obstructions)
    assert "CLASS BLOCK ;" in COMMITTED.read_text()


def test_each_label_lies_on_a_shape_of_its_pin(built):
    _, _, pins, _ = read(COMMITTED)
    layout = pya.Layout()
    layout.read(str(GDS))
    top = layout.cell("two_stage")
    labels = {}
    for layer in ((8, 25), (30, 25)):
        for shape in top.shapes(layout.find_layer(*layer)).each():
            labels[shape.dtext.string] = (shape.dtext.x, shape.dtext.y)
    assert set(labels) == set(pins)
    for name, (x, y) in labels.items():
        rects = pins[name][2][METALS[name]]
        assert any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in rects), name


def test_the_committed_lef_equals_a_fresh_one_byte_for_byte(built):
    assert built.read_bytes() == COMMITTED.read_bytes()
    text = built.read_text()
    assert str(ROOT) not in text and "build/gds/two_stage.gds" in text.splitlines()[0]


def test_a_second_run_writes_the_same_bytes(built, tmp_path):
    done = lef("build/gds/two_stage.gds", "--cell", "two_stage", "--netlist", NETLIST, "--map", MAP,
               "--out", tmp_path / "again.lef")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "again.lef").read_bytes() == built.read_bytes()


# refusals

def edited_gds(tmp_path, edit):
    layout = pya.Layout()
    layout.read(str(GDS))
    top = layout.cell("two_stage")
    for layer in ((8, 25), (30, 25)):
        shapes = top.shapes(layout.find_layer(*layer))
        for shape in list(shapes.each()):
            edit(shape)
    path = tmp_path / "two_stage.gds"
    layout.write(str(path))
    return path


def test_a_port_without_its_label_fails_naming_the_port(built, tmp_path):
    gds = edited_gds(tmp_path, lambda shape: shape.delete() if shape.text.string == "inn" else None)
    out = tmp_path / "two_stage.lef"
    out.write_text("an earlier abstract\n")
    done = lef(gds, "--cell", "two_stage", "--netlist", NETLIST, "--map", MAP, "--out", out)
    assert done.returncode == 1
    assert "cutline lef: port inn has no label on the pin text layers" in done.stderr
    assert not out.exists()


def test_a_label_off_its_metal_fails(built, tmp_path):
    def move(shape):
        if shape.text.string == "out":
            shape.text = pya.Text("out", pya.Trans(pya.Vector(-400, 23000)))

    done = lef(edited_gds(tmp_path, move), "--cell", "two_stage", "--netlist", NETLIST, "--map", MAP,
               "--out", tmp_path / "two_stage.lef")
    assert done.returncode == 1
    assert "the label of port out at (-0.400, 23.000) lies on no Metal3" in done.stderr


def test_a_missing_gds_or_map_fails(built, tmp_path):
    done = lef(GDS, "--cell", "two_stage", "--netlist", NETLIST, "--map", tmp_path / "none.map",
               "--out", tmp_path / "two_stage.lef")
    assert done.returncode == 1 and "cutline lef: no layer map" in done.stderr
    done = lef(tmp_path / "none.gds", "--cell", "two_stage", "--netlist", NETLIST, "--map", MAP,
               "--out", tmp_path / "two_stage.lef")
    assert done.returncode == 1 and f"cutline lef: no GDS {tmp_path / 'none.gds'}" in done.stderr
    assert not (tmp_path / "two_stage.lef").exists()


# the cmim's plates, drawn here

def plates(path, via_on_plate):
    """inp and out on Metal3, each reaching a plate of one cmim through Metal4 and Metal5."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")

    def box(layer, *corners):
        top.shapes(layout.layer(*layer)).insert(pya.Box(*corners))

    # inp on the bottom plate
    box((30, 0), 0, 0, 1000, 1000)
    box((49, 0), 300, 300, 700, 700)
    box((50, 0), 0, 0, 1000, 1000)
    box((66, 0), 300, 300, 700, 700)
    box((67, 0), 0, 0, 12000, 10000)
    box((36, 0), 2000, 1000, 11000, 9000)
    # out on the top plate
    box((126, 0), 1500, 500, 11500, 9500)
    if via_on_plate:
        box((125, 0), 5000, 4000, 6000, 5000)
    box((30, 0), 20000, 0, 21000, 1000)
    box((49, 0), 20300, 300, 20700, 700)
    box((50, 0), 20000, 0, 21000, 1000)
    box((66, 0), 20300, 300, 20700, 700)
    box((67, 0), 13000, 0, 21000, 1000)
    box((125, 0), 13300, 300, 13700, 700)
    box((126, 0), 11500, 0, 14000, 1000)
    top.shapes(layout.layer(30, 25)).insert(pya.Text("inp", pya.Trans(pya.Vector(500, 500))))
    top.shapes(layout.layer(30, 25)).insert(pya.Text("out", pya.Trans(pya.Vector(20500, 500))))
    layout.write(str(path))
    netlist = path.with_suffix(".spice")
    netlist.write_text(".subckt core inp out\n.ends core\n")
    return path, netlist


def test_a_via_on_the_top_plate_does_not_join_the_plates(built, tmp_path):
    gds, netlist = plates(tmp_path / "core.gds", via_on_plate=True)
    done = lef(gds, "--cell", "core", "--netlist", netlist, "--map", MAP, "--out", tmp_path / "core.lef")
    assert done.returncode == 0, done.stderr
    _, _, pins, obstructions = read(tmp_path / "core.lef")
    assert pins["inp"][2] == {"Metal3": [(0.0, 0.0, 1.0, 1.0)]}
    assert pins["out"][2] == {"Metal3": [(20.0, 0.0, 21.0, 1.0)]}
    assert set(obstructions) == {"Metal4", "Metal5", "TopMetal1"}


def test_two_ports_on_one_net_fail(built, tmp_path):
    gds, netlist = plates(tmp_path / "core.gds", via_on_plate=False)
    layout = pya.Layout()
    layout.read(str(gds))
    layout.cell("core").shapes(layout.layer(30, 0)).insert(pya.Box(0, 0, 21000, 1000))
    layout.write(str(gds))
    done = lef(gds, "--cell", "core", "--netlist", netlist, "--map", MAP, "--out", tmp_path / "core.lef")
    assert done.returncode == 1 and "cutline lef: ports inp and out are one net in the layout" in done.stderr
