"""A spec of the user's own: the cell named after the file, its sign-off files, clear errors."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from cutline import signoff_files as sf
from cutline.conditions import DesignFiles, corner_deck
from cutline.models import two_stage
from cutline.models.common import ModelError
from cutline.search import judge, pick
from cutline.search.adopt import AdoptError, adopt
from cutline.spec import compare_with_limits, load_spec, read_table

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / "build" / "venv" / "bin" / "python"


def copy_spec(tmp_path, name, edit=lambda text: text):
    path = tmp_path / f"{name}.yaml"
    path.write_text(edit((ROOT / "specs" / "two_stage.yaml").read_text()))
    return path


def cutline(*args):
    return subprocess.run([str(PYTHON), "-m", "cutline", *args], cwd=ROOT, capture_output=True, text=True)


# the cell is named after the spec file (DR13)

def test_buf_a_names_the_netlist_the_gds_and_the_area(tmp_path):
    spec = load_spec(copy_spec(tmp_path, "buf_a"))
    sizing = two_stage.from_netlist(ROOT / "designs" / "two_stage" / "two_stage.spice")
    netlist, bias = judge.write_design(sizing, tmp_path / "design", "test", "buf_a")
    assert netlist.name == "buf_a.spice"
    text = netlist.read_text()
    assert ".subckt buf_a inp inn out vdd vss ibias" in text and ".ends buf_a" in text
    assert "two_stage" not in text and "buf_a" in bias.read_text()
    assert two_stage.from_netlist(netlist).devices == sizing.devices
    # the GDS top cell, and the layout script's line the search reads the box from
    c = pick.Candidate(0, 0.0, netlist, bias)
    pick.lay_out(c, ROOT, tmp_path, 3000, "buf_a")
    assert not c.reason, c.reason
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    read = subprocess.run([python, "-c", "import klayout.db as db; l = db.Layout(); "
                           f"l.read('{tmp_path / 'buf_a.gds'}'); print(l.top_cell().name)"],
                          capture_output=True, text=True)
    assert read.stdout.strip() == "buf_a", read.stderr
    # the area figure of the written limits
    limits = sf.limits_text(spec, "buf_a", "buf_a.yaml")
    assert 'figure = "buf_a.area_um2"' in limits and "two_stage.area_um2" not in limits


def test_every_instance_of_the_op_bench_becomes_the_cell():
    spec = load_spec(ROOT / "specs" / "two_stage.yaml")
    files = DesignFiles(Path("d/buf_a.spice"), Path("d/bias.spice"), Path("d/conditions.spice"))
    deck = corner_deck((ROOT / "benches" / "two_stage" / "op.sp").read_text(), files, "buf_a",
                       spec.corners[0])
    instances = [line.split()[-1] for line in deck.split("\n") if line.lower().startswith("x")]
    assert instances == ["buf_a", "buf_a", "buf_a"]


def test_a_netlist_of_two_cells_names_none(tmp_path):
    text = (ROOT / "designs" / "two_stage" / "two_stage.spice").read_text()
    path = tmp_path / "two.spice"
    path.write_text(text + text.replace("two_stage", "buf_a"))
    shutil.copy(ROOT / "designs" / "two_stage" / "bias.spice", tmp_path / "bias.spice")
    with pytest.raises(ModelError, match="2 subcircuits \\(two_stage, buf_a\\); name the cell"):
        two_stage.from_netlist(path)
    assert two_stage.from_netlist(path, cell="buf_a").devices == two_stage.from_netlist(
        ROOT / "designs" / "two_stage" / "two_stage.spice").devices


# the written limits and configuration

def test_the_written_limits_equal_the_spec_row_for_row(tmp_path):
    spec = load_spec(copy_spec(tmp_path, "buf_a"))
    written = sf.write(spec, "buf_a", "buf_a.yaml", tmp_path / "out", ROOT)
    limits = tmp_path / "out" / "buf_a.limits.toml"
    assert limits in written and compare_with_limits(spec, limits) == []
    # a spec edited by one row gives limits that differ in that row alone
    edited = load_spec(copy_spec(tmp_path / "out", "buf_a",
                                 lambda t: t.replace("max: 150,  unit: uA", "max: 120,  unit: uA")))
    found = compare_with_limits(edited, limits)
    assert [str(d) for d in found] == ["supply_current.max: spec 120.0, limits 150.0"]
    sf.write(edited, "buf_a", "buf_a.yaml", tmp_path / "out", ROOT)
    assert compare_with_limits(edited, limits) == []


def test_the_written_configuration_names_the_cell_and_its_benches(tmp_path):
    spec = load_spec(copy_spec(tmp_path, "buf_a"))
    sf.write(spec, "buf_a", "specs/buf_a.yaml", ROOT / "build" / "test_own_cell", ROOT)
    config = (ROOT / "build" / "test_own_cell" / "buf_a.toml").read_text()
    assert 'include = "build/test_own_cell/buf_a.limits.toml"' in config
    assert 'layout = "build/gds/buf_a.gds"' in config and 'patch = "tests/faults/buf_a/cc_quarter.patch"' in config
    assert 'command = "python3 benches/two_stage/headroom.py buf_a"' in config
    assert config.count("[[corner]]") == len(spec.search.centre.crossings)
    loop = (ROOT / "build" / "test_own_cell" / "buf_a.benches" / "loop.sp").read_text()
    assert ".include ../../../designs/buf_a/buf_a.spice" in loop
    assert ".include ../../../designs/buf_a/bias.spice" in loop
    assert "Xdut inp inn out vdd 0 ibias buf_a" in loop and "designs/two_stage" not in loop
    done = subprocess.run(["signoff", "validate", "build/test_own_cell/buf_a.toml"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_every_written_bench_runs_on_an_adopted_block(tmp_path):
    # every bench of an own block's sign-off, written for buf_5p, runs on its schematic at one
    # corner and prints each figure of the block's rows; signoff only notes a stretch row whose
    # bench printed nothing, so such a bench is caught here
    from cutline.ngspice import run_deck
    spec = load_spec(ROOT / "specs" / "buf_5p.yaml")
    out = tmp_path / "out"
    sf.write(spec, "buf_5p", "specs/buf_5p.yaml", out, ROOT)
    config = read_table(out / "buf_5p.toml")
    limits = read_table(out / "buf_5p.limits.toml")
    wanted = {}
    for row in config["spec"] + limits["spec"]:
        bench, figure = row["figure"].split(".", 1)
        wanted.setdefault(bench, set()).add(figure)
    corner = spec.corners[0]
    decks = {b["name"]: b for b in config["bench"] if "deck" in b}
    commands = {b["name"]: b["command"] for b in config["bench"] if "command" in b}
    assert commands == {"slew": "python3 benches/two_stage/slew.py buf_5p",
                        "headroom": "python3 benches/two_stage/headroom.py buf_5p"}
    assert set(wanted) - {"buf_5p"} <= set(decks) | set(commands)
    for name, entry in decks.items():
        if name == "offset":
            continue
        # beside the written deck, whose includes are relative to its own folder
        text = (out / "buf_5p.benches" / f"{name}.sp").read_text()
        deck = out / "buf_5p.benches" / f"{name}_{corner.name}.sp"
        deck.write_text(corner_deck_like(text, corner))
        (tmp_path / name).mkdir()
        figures = run_deck(deck, tmp_path / name, want=tuple(wanted.get(name, ())),
                           may_fail=tuple(entry.get("may_fail", ())))
        assert set(wanted.get(name, ())) <= set(figures), name


def corner_deck_like(text, corner):
    """The deck at a corner, as signoff sets it: the sections, the supply and the temperature."""
    import re
    text = re.sub(r"(?m)^\.lib cornerMOSlv\.lib \S+$", f".lib cornerMOSlv.lib mos_{corner.process}", text)
    text = re.sub(r"(?m)^\.lib cornerRES\.lib \S+$", f".lib cornerRES.lib res_{corner.res}", text)
    text = re.sub(r"(?m)^\.lib cornerCAP\.lib \S+$", f".lib cornerCAP.lib cap_{corner.cap}", text)
    text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={corner.vdd_v:g}", text)
    title, rest = text.split("\n", 1)
    return f"{title}\n.temp {corner.temp_c:g}\n{rest}"


def test_a_locked_name_is_not_written(tmp_path):
    spec = load_spec(ROOT / "specs" / "two_stage.yaml")
    with pytest.raises(sf.SignoffFilesError, match="locked"):
        sf.write(spec, "two_stage", "specs/two_stage.yaml", tmp_path, ROOT)
    done = cutline("signoff-files", "specs/two_stage.yaml", "--out", str(tmp_path))
    assert done.returncode == 1 and "locked" in done.stderr and not list(tmp_path.iterdir())


def test_a_bench_without_its_includes_is_refused(tmp_path):
    text = (ROOT / "benches" / "two_stage" / "loop.sp").read_text()
    broken = text.replace(".include ../../designs/two_stage/bias.spice\n", "")
    with pytest.raises(sf.SignoffFilesError, match="include"):
        sf.bench_text(broken, "buf_a", "two_stage", tmp_path / "loop.sp", ROOT)


def test_make_writes_the_files_of_an_own_spec_before_the_search():
    done = subprocess.run(["make", "-n", "size", "SPEC=specs/buf_5p.yaml"], cwd=ROOT,
                          capture_output=True, text=True)
    lines = done.stdout.split("\n")
    files = next(k for k, line in enumerate(lines) if "cutline signoff-files specs/buf_5p.yaml" in line)
    check = next(k for k, line in enumerate(lines)
                 if "check-spec specs/buf_5p.yaml --limits build/signoff/buf_5p.limits.toml" in line)
    size = next(k for k, line in enumerate(lines) if "cutline size specs/buf_5p.yaml" in line)
    assert files < check < size


# clear errors where a step has nothing to work on

def test_adopt_after_a_search_without_a_design_names_its_reason(tmp_path):
    spec = copy_spec(tmp_path, "buf_a")
    study = tmp_path / "study"
    study.mkdir()
    (study / pick.NO_DESIGN).write_text("no feasible design in 8 trials of buf_a-t8-x: no trial met every row\n")
    with pytest.raises(AdoptError, match="the search kept no design: no feasible design in 8 trials"):
        adopt(study, tmp_path / "designs", "buf_a", spec)
    with pytest.raises(AdoptError, match="no such study"):
        adopt(tmp_path / "nothing", tmp_path / "designs", "buf_a", spec)
    assert not (tmp_path / "designs").exists()


def test_a_smoke_search_of_a_new_cell_starts_without_a_design(tmp_path):
    spec = copy_spec(tmp_path, "buf_new")
    done = cutline("size", str(spec), "--smoke", "--trials", "1", "--jobs", "2", "--out", str(tmp_path / "out"))
    assert "designs/buf_new/sizing.json does not exist: no committed design to begin from" in done.stdout, \
        done.stdout + done.stderr
    assert "size: 1/1 trials" in done.stdout
    # one trial the model stops keeps no design, and says why
    assert done.returncode == 1 and "no feasible design in 1 trials" in done.stderr
    folder = next((tmp_path / "out").glob("buf_new-t1-*"))
    assert "no feasible design" in (folder / pick.NO_DESIGN).read_text()
    assert not (ROOT / "designs" / "buf_new").exists()


def test_the_written_faults_rows_and_lef_follow_the_committed_two_stage_configuration(tmp_path):
    # signoff/two_stage.toml is committed, not written by signoff-files; an own block must
    # plant the same faults, caught by the same checks, hold the same rows and hand over its
    # LEF the same way
    from cutline.spec import read_table
    committed = read_table(ROOT / "signoff" / "two_stage.toml")
    spec = load_spec(copy_spec(tmp_path, "buf_a"))
    sf.write(spec, "buf_a", "specs/buf_a.yaml", tmp_path / "out", ROOT)
    written = read_table(tmp_path / "out" / "buf_a.toml")
    def faults(table):
        # a make target of a written file names its spec
        return {(f["name"], f.get("fails"), (f.get("command") or "").split(" SPEC=")[0], f.get("says"),
                 f["patch"].split("/")[-1]) for f in table["fault"]}

    # The committed two_stage keeps 61 dB at the common mode with M6 halved, so its m6_half is
    # caught by the gain at the ends of the input range; a written block's by dc_gain.
    moved = {("m6_half", "spec:dc_gain_ends", "", None, "m6_half.patch")}
    assert moved <= faults(committed)
    assert faults(written) == faults(committed) - moved | {("m6_half", "spec:dc_gain", "", None, "m6_half.patch")}
    def rows(table):
        return [(r["name"], r["figure"], r.get("min"), r.get("max"), r.get("unit"), r.get("about"),
                 r.get("stretch", False)) for r in table["spec"]]

    assert rows(written) == rows(committed)
    assert {b["name"] for b in written["bench"]} == {b["name"] for b in committed["bench"]}

    def lef(table, cell):
        cells = [{key: value.replace(cell, "NAME") for key, value in c.items() if key in ("name", "lef")}
                 for c in table["cell"]]
        rebuilt = [{key: value.replace(cell, "NAME") for key, value in r.items()} for r in table["rebuilt"]]
        return cells, rebuilt

    assert lef(written, "buf_a") == lef(committed, "two_stage") == (
        [{"name": "NAME", "lef": "designs/NAME/NAME.lef"}],
        [{"committed": "designs/NAME/NAME.lef", "built": "build/lef/NAME.lef"}])
