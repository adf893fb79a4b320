"""KLayout runs of measure.py and picture.py, and edited GDS copies, for the tests."""
import subprocess

from conftest import ROOT
from layout_run import LAUNCHER

MEASURE = ROOT / "src/cutline/layout/measure.py"
PICTURE = ROOT / "src/cutline/layout/picture.py"

# copy of a GDS with texts renamed or dropped (texts=old:new,old:) and a cell renamed (cell=old:new)
EDIT = """
import pya

layout = pya.Layout()
layout.read(source)
texts = dict(pair.split(":") for pair in globals().get("texts", "").split(",") if pair)
renamed = globals().get("cell")
for each in layout.each_cell():
    for index in layout.layer_indexes():
        shapes = each.shapes(index)
        for shape in [s for s in shapes.each(pya.Shapes.STexts) if s.text_string in texts]:
            if texts[shape.text_string]:
                shapes.replace(shape, pya.Text(texts[shape.text_string], shape.text_trans))
            else:
                shapes.erase(shape)
if renamed:
    old, new = renamed.split(":")
    layout.cell(old).name = new
layout.write(target)
"""


def klayout(*words):
    return subprocess.run([str(LAUNCHER), *map(str, words)], capture_output=True, text=True, cwd=ROOT,
                          timeout=300)


def measure(gds, netlist, cell="two_stage"):
    return klayout("-r", MEASURE, "-rd", f"gds={gds}", "-rd", f"cell={cell}", "-rd", f"netlist={netlist}")


def picture(gds, png, width=1200):
    return klayout("-r", PICTURE, "-rd", f"gds={gds}", "-rd", f"png={png}", "-rd", f"width={width}")


def figures(text):
    """The 'name = value' lines of a measure.py run."""
    found = {}
    for line in text.strip().splitlines():
        name, value = (word.strip() for word in line.split("=", 1))
        found[name] = float(value)
    return found


def edited(source, target, texts="", cell=""):
    script = target.with_suffix(".edit.py")
    script.write_text(EDIT)
    run = klayout("-r", script, "-rd", f"source={source}", "-rd", f"target={target}",
                  "-rd", f"texts={texts}", "-rd", f"cell={cell}")
    assert run.returncode == 0, run.stderr
    return target
