"""The kit's DRC on a small case of each placement function in parts.py."""
import collections
import os
import re
import subprocess
from pathlib import Path
from xml.etree import ElementTree

import pytest

from conftest import ROOT

SCRIPT = ROOT / "tests/cases/layout/parts_case.py"
LAUNCHER = ROOT / "scripts/klayout-run"
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
DECK = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
MAXIMAL = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
ENV = os.environ | {"PDK_ROOT": PDK_ROOT, "PDK": "ihp-sg13g2"}

CLEAN = ["row", "pair_two_rows", "pair_one_row", "mirror_odd", "ring", "via_stack", "mim",
         "rz_along_x", "rz_along_y"]

# the sign-off tool's two runs of the main deck
COMMON = {"thr": 1, "threads": 1}
RUNS = {
    "front": {"run_mode": "deep", "log": os.devnull, "no_recommended": "false",
              **{f"no_{part}": "true" for part in ("beol", "offgrid", "angle", "pin", "forbidden")}},
    "back": {"run_mode": "flat", "log": os.devnull, "no_recommended": "false", "no_feol": "true"},
}

# A report can be empty because the deck skipped its rules, so every run must declare these.
DECLARED = {"front": {"Act.a", "Cnt.c", "LU.b"},
            "back": {"M1.b", "TM2.a", "cont_drw_Offgrid", "metal1_drw_Angle45"}}
FINISHED = re.compile(r"tables '[\w ]+' completed")


def build(case, folder):
    gds = folder / f"{case}.gds"
    run = subprocess.run([str(LAUNCHER), "-r", str(SCRIPT), "-rd", f"case={case}", "-rd", f"gds={gds}"],
                         capture_output=True, text=True, cwd=ROOT, env=ENV, timeout=300)
    assert run.returncode == 0, run.stderr
    assert gds.is_file(), f"{case}: the case script wrote no GDS"
    build.stdout = run.stdout
    return gds


def report_items(report, top):
    """Item count of each category in a .lyrdb, and the categories it declares."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        pytest.fail(f"{report.name} is missing or unreadable: {error}")
    if root.findtext("top-cell") != top or root.find("items") is None:
        pytest.fail(f"{report.name} is no report on {top}")
    declared = {entry.findtext("name").strip("'\"") for entry in root.iterfind(".//categories/category")}
    found = collections.Counter(item.findtext("category", "").strip("'\"")
                                for item in root.iterfind("items/item"))
    report_items.places = [(item.findtext("category", "").strip("'\""), item.findtext("cell"),
                            first_x(item.findtext("values/value") or ""))
                           for item in root.iterfind("items/item")]
    return found, declared


def first_x(value):
    """The first x of an item's geometry, um; None when it has none."""
    match = re.search(r"\(([-\d.]+),", value)
    return float(match[1]) if match else None


def drc(gds, top, folder):
    """Items of each run of the deck on gds, by category; both runs at once, one core each."""
    started = {}
    try:
        for run in RUNS:
            temp = folder / f"tmp_{run}"
            temp.mkdir()
            switches = {"input": gds, "report": folder / f"{run}.lyrdb", "top_cell": top, "topcell": top} \
                | COMMON | RUNS[run]
            argv = ["klayout", "-b", "-r", str(DECK), *(word for key, value in switches.items()
                                                          for word in ("-rd", f"{key}={value}"))]
            started[run] = subprocess.Popen(argv, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                            env=ENV | {"TMPDIR": str(temp)})
        found = {}
        drc.places = []
        for run, process in started.items():
            out, err = process.communicate(timeout=600)
            assert process.returncode == 0, f"{run} DRC exited {process.returncode}:\n{out[-2000:]}{err[-2000:]}"
            assert FINISHED.search(out), f"{run} DRC stopped early:\n{out[-2000:]}{err[-2000:]}"
            found[run], declared = report_items(folder / f"{run}.lyrdb", top)
            drc.places += report_items.places
            missing = DECLARED[run] - declared
            assert not missing, f"{run} DRC did not run {sorted(missing)}"
        return found
    finally:
        for process in started.values():
            if process.poll() is None:
                process.kill()
                process.wait()


def summary(found):
    return "; ".join(f"{run}: " + ", ".join(f"{rule} x{count}" for rule, count in sorted(items.items()))
                     for run, items in found.items() if items)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """The clean cases side by side in one flat cell, checked in one run of the deck: each
    case's x range and every item the deck reported, as (rule, cell, x)."""
    folder = tmp_path_factory.mktemp("clean")
    gds = build("clean", folder)
    ranges = {name: (float(x0), float(x1)) for name, x0, x1 in re.findall(r"^case (\w+) ([\d.]+) ([\d.]+)$",
                                                                          build.stdout, re.M)}
    assert sorted(ranges) == sorted(CLEAN), build.stdout
    drc(gds, "clean", folder)
    return ranges, drc.places


@pytest.mark.parametrize("case", CLEAN)
def test_case_is_drc_clean(case, clean):
    ranges, places = clean
    x0, x1 = ranges[case]
    inside = [(rule, x) for rule, cell, x in places if x is not None and x0 - 1 <= x <= x1 + 1]
    assert not inside, f"{case}: {inside}"


def test_every_item_lies_in_a_case(clean):
    # an item without a place, or in another cell than the flat top, cannot be told to a case
    ranges, places = clean
    stray = [(rule, cell, x) for rule, cell, x in places
             if cell != "clean" or x is None or not any(a - 1 <= x <= b + 1 for a, b in ranges.values())]
    assert not stray


def test_short_pair_is_caught(tmp_path):
    # pair_one_row with the left dummy's Activ run on to 100 nm from the core
    gds = build("short_pair", tmp_path)
    found = drc(gds, "short_pair", tmp_path)
    assert found["front"]["Act.b"] >= 1, f"no Act.b: {summary(found) or 'no item at all'}"
    assert set(found["front"]) == {"Act.b"} and not found["back"], summary(found)


@pytest.mark.xfail(strict=True, reason="listed miss layout:via_area: via1 alone leaves a 0.29 x 0.26 um "
                                       "Metal2 pad, under M2.d's 0.144 um2, which the maximal deck flags")
def test_lone_via_is_clean_in_the_maximal_deck(tmp_path):
    gds = build("lone_via", tmp_path)
    switches = {"input": gds, "report": tmp_path / "extra.lyrdb", "top_cell": "lone_via",
                "topcell": "lone_via", "run_mode": "flat", "log": os.devnull, "no_recommended": "false"} | COMMON
    argv = ["klayout", "-b", "-r", str(MAXIMAL), *(word for key, value in switches.items()
                                                    for word in ("-rd", f"{key}={value}"))]
    run = subprocess.run(argv, capture_output=True, text=True, env=ENV | {"TMPDIR": str(tmp_path)}, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found, _ = report_items(tmp_path / "extra.lyrdb", "lone_via")
    assert not found, ", ".join(f"{rule} x{count}" for rule, count in sorted(found.items()))
