"""The datasheet's reading of signoff's report, its worst picks and its checks."""
import hashlib
import json
import subprocess

import pytest

from cutline.datasheet.report import (DatasheetError, bias_current, bias_direction, offset_worst, ports,
                                      read_checked, read_report, run_of, worst_corner)
from cutline.datasheet.reruns import read_columns, with_writes

BINDING = ["dc_gain", "offset_3sigma"]
GAIN_ONLY = [("dc_gain", "tt_27", 64), ("dc_gain", "ss_125", 60.5)]


def write_run(folder, items=None, notes=None, figures=None, values=None, inputs=None, verdict="PASS"):
    """A small signoff run folder: report.json and spec/values.csv."""
    items = items if items is not None else [
        {"name": "dc_gain", "status": "pass", "text": "60.5 dB (at least 60) at ss_125; 2 values from 60.5 to 64"},
        {"name": "offset_3sigma", "status": "pass",
         "text": "2.8 mV (at most 10) at ff_125, 3sigma of 40 samples; 4 values from -4.6 to 2.8"},
        {"name": "headroom", "status": "pass", "text": "61 mV (at least 50) at ss_125; 2 values from 61 to 70"},
        {"name": "corners", "status": "pass", "text": "tt_27, ss_125"},
    ]
    notes = notes if notes is not None else [
        "stretch row noise_1m, missed: 35.5 nV/rtHz (at most 30) at ss_125; 2 values from 20 to 35.5, 1 outside",
        "stretch row cmrr_1k, measured: 86 dB (no limit) at tt_27; 2 values from 75 to 86",
        "the project's own commands, whose figures are taken as printed: slew, headroom",
    ]
    figures = figures if figures is not None else {
        "spec.dc_gain": 60.5, "spec.offset_3sigma": 2.8, "spec.headroom": 61.0, "spec.noise_1m": 35.5,
        "spec.cmrr_1k": 86.0}
    values = values if values is not None else [
        ("dc_gain", "tt_27", 64), ("dc_gain", "ss_125", 60.5), ("headroom", "tt_27", 70),
        ("headroom", "ss_125", 61), ("noise_1m", "tt_27", 20), ("noise_1m", "ss_125", 35.5),
        ("cmrr_1k", "tt_27", 86), ("cmrr_1k", "ss_125", 75),
        ("offset_3sigma", "tt_27, 3sigma of 40 samples", -4.0), ("offset_3sigma", "tt_27, 3sigma of 40 samples", 2.0),
        ("offset_3sigma", "ff_125, 3sigma of 40 samples", -4.6), ("offset_3sigma", "ff_125, 3sigma of 40 samples", 2.8)]
    report = {"version": "1.6c", "name": "two_stage", "verdict": verdict, "figures": figures,
              "checks": {"spec": {"status": "pass", "items": items, "notes": notes}}, "inputs": inputs or {}}
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report))
    lines = ["row,where,value,unit,netlist"] + [f'{r},"{w}",{v},x,layout' for r, w, v in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


# worst picks

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_in_both_orders(order):
    values = {"a": 60.5, "b": 64.0}
    values = {k: values[k] for k in order}
    assert worst_corner(values, "min") == ("a", 60.5)
    assert worst_corner(values, "max") == ("b", 64.0)


@pytest.mark.parametrize("order", [("lo", "hi"), ("hi", "lo")])
def test_worst_magnitude_in_both_orders(order):
    values = {"lo": -4.6, "hi": 2.8}
    values = {k: values[k] for k in order}
    assert worst_corner(values, "abs") == ("lo", -4.6)


def test_worst_corner_of_nothing_fails():
    with pytest.raises(DatasheetError):
        worst_corner({}, "min")
    with pytest.raises(DatasheetError):
        worst_corner({"a": 1.0}, "typical")


def test_offset_worst_is_the_end_farthest_from_zero(tmp_path):
    report = read_report(write_run(tmp_path), "two_stage", BINDING)
    assert report.row("offset_3sigma").worst == 2.8
    assert offset_worst(report) == ("ff_125", -4.6)


# rows

def test_rows_read_with_limits_margins_and_kinds(tmp_path):
    report = read_report(write_run(tmp_path), "two_stage", BINDING)
    gain = report.row("dc_gain")
    assert (gain.kind, gain.sense, gain.limit, gain.corner, gain.status) == ("binding", "min", 60, "ss_125", "met")
    assert gain.margin == pytest.approx(0.5)
    assert report.row("headroom").kind == "centre"
    cmrr = report.row("cmrr_1k")
    assert (cmrr.kind, cmrr.sense, cmrr.margin, cmrr.status) == ("measured", None, None, "measured")


def test_stretch_row_missed(tmp_path):
    noise = read_report(write_run(tmp_path), "two_stage", BINDING).row("noise_1m")
    assert (noise.kind, noise.status, noise.outside, noise.count) == ("stretch", "missed", 1, 2)
    assert noise.margin == pytest.approx(-5.5)


@pytest.mark.parametrize("value, status", [(59.999, "missed"), (60.0, "met"), (60.001, "met")])
def test_at_least_either_side_of_the_limit(tmp_path, value, status):
    note = f"stretch row psrr_1k, {status}: {value} dB (at least 60) at ss_125"
    report = read_report(write_run(tmp_path, notes=[note], figures={"spec.dc_gain": 60.5, "spec.offset_3sigma": 2.8,
                                                                    "spec.headroom": 61, "spec.psrr_1k": value},
                                    values=GAIN_ONLY),
                         "two_stage", BINDING)
    assert report.row("psrr_1k").status == status


@pytest.mark.parametrize("value, status", [(30.001, "missed"), (30.0, "met"), (29.999, "met")])
def test_at_most_either_side_of_the_limit(tmp_path, value, status):
    note = f"stretch row noise_1m, {status}: {value} nV/rtHz (at most 30) at ss_125"
    report = read_report(write_run(tmp_path, notes=[note], figures={"spec.dc_gain": 60.5, "spec.offset_3sigma": 2.8,
                                                                    "spec.headroom": 61, "spec.noise_1m": value},
                                    values=GAIN_ONLY),
                         "two_stage", BINDING)
    assert report.row("noise_1m").status == status


def test_binding_row_that_signoff_passed_below_its_limit_fails(tmp_path):
    items = [{"name": "dc_gain", "status": "pass", "text": "59.9 dB (at least 60) at ss_125"},
             {"name": "offset_3sigma", "status": "pass", "text": "2.8 mV (at most 10) at ff_125, 3sigma of 40 samples"}]
    with pytest.raises(DatasheetError, match="reads pass"):
        read_report(write_run(tmp_path, items=items, notes=[], values=GAIN_ONLY[:1],
                              figures={"spec.dc_gain": 59.9, "spec.offset_3sigma": 2.8}),
                    "two_stage", BINDING)


def test_worst_that_values_csv_puts_elsewhere_fails(tmp_path):
    values = [("dc_gain", "tt_27", 60.2), ("dc_gain", "ss_125", 60.5)]
    with pytest.raises(DatasheetError, match="values.csv's at tt_27"):
        read_report(write_run(tmp_path, values=values), "two_stage", BINDING)


# missing and garbled input

def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        read_report(tmp_path, "two_stage", BINDING)


@pytest.mark.parametrize("text", ["{", "[]", '{"name": "two_stage"}', ""])
def test_garbled_report_fails(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(DatasheetError):
        read_report(tmp_path, "two_stage", BINDING)


def test_garbled_row_text_fails(tmp_path):
    items = [{"name": "dc_gain", "status": "pass", "text": "about 60 dB at ss_125"}]
    with pytest.raises(DatasheetError, match="dc_gain reads"):
        read_report(write_run(tmp_path, items=items), "two_stage", BINDING)


def test_row_text_that_disagrees_with_its_figure_fails(tmp_path):
    figures = {"spec.dc_gain": 61.5, "spec.offset_3sigma": 2.8, "spec.headroom": 61, "spec.noise_1m": 35.5,
               "spec.cmrr_1k": 86}
    with pytest.raises(DatasheetError, match="prints 60.5"):
        read_report(write_run(tmp_path, figures=figures), "two_stage", BINDING)


def test_report_without_a_binding_row_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no row supply_current"):
        read_report(write_run(tmp_path), "two_stage", BINDING + ["supply_current"])


def test_failed_run_and_another_cell_are_refused(tmp_path):
    with pytest.raises(DatasheetError, match="verdict FAIL"):
        read_report(write_run(tmp_path, verdict="FAIL"), "two_stage", BINDING)
    with pytest.raises(DatasheetError, match="not buf_5p"):
        read_report(write_run(tmp_path), "buf_5p", BINDING)


def test_missing_and_garbled_values_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ndc_gain,tt_27,high,dB,layout\n")
    with pytest.raises(DatasheetError, match="not a number"):
        read_report(tmp_path, "two_stage", BINDING)
    (tmp_path / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        read_report(tmp_path, "two_stage", BINDING)


def test_offset_with_one_end_fails(tmp_path):
    values = [("dc_gain", "ss_125", 60.5), ("offset_3sigma", "ff_125, 3sigma of 40 samples", 2.8)]
    with pytest.raises(DatasheetError, match="not its two ends"):
        read_report(write_run(tmp_path, values=values), "two_stage", BINDING)


# bias, ports and the design files

@pytest.mark.parametrize("ua, words", [(11.6, "11.6 uA flows from vdd into ibias"),
                                       (-5.0, "5 uA flows out of ibias to ground")])
def test_bias_value_and_direction(ua, words):
    assert bias_direction(bias_current(f"* bias\n.param ibias_ua={ua}\n")).startswith(words)


@pytest.mark.parametrize("text", ["* none\n", ".param ibias_ua=1\n.param ibias_ua=2\n", ".param ibias_ua=0\n"])
def test_bias_missing_twice_or_zero_fails(text):
    with pytest.raises(DatasheetError):
        bias_current(text)


def test_ports_in_subckt_order():
    assert ports(".subckt two_stage inp inn out vdd vss ibias\n.ends\n", "two_stage") == \
        ["inp", "inn", "out", "vdd", "vss", "ibias"]
    with pytest.raises(DatasheetError):
        ports(".subckt other a b\n", "two_stage")


def test_design_file_changed_since_the_run_fails(tmp_path):
    (tmp_path / "designs" / "two_stage").mkdir(parents=True)
    bias = tmp_path / "designs" / "two_stage" / "bias.spice"
    bias.write_text(".param ibias_ua=11.6\n")
    digest = hashlib.sha256(bias.read_bytes()).hexdigest()
    folder = write_run(tmp_path / "run", inputs={"benches/two_stage/../../designs/two_stage/bias.spice": digest})
    report = read_report(folder, "two_stage", BINDING)
    assert "11.6" in read_checked(report, tmp_path, "designs/two_stage/bias.spice")
    bias.write_text(".param ibias_ua=-11.6\n")
    with pytest.raises(DatasheetError, match="changed since"):
        read_checked(report, tmp_path, "designs/two_stage/bias.spice")


# the run's commit

def git(folder, *args):
    subprocess.run(["git", *args], cwd=folder, check=True, capture_output=True)


def test_run_commit_held_to_the_input_hashes(tmp_path):
    repo = tmp_path / "repo"
    (repo / "designs").mkdir(parents=True)
    design = repo / "designs" / "a.spice"
    design.write_text("first\n")
    git(repo, "init", "-q")
    git(repo, "-c", "user.name=t", "-c", "user.email=t@t", "add", ".")
    git(repo, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "one")
    first = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=repo, capture_output=True,
                           text=True).stdout.strip()
    design.write_text("second\n")
    git(repo, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-am", "two")
    digest = hashlib.sha256(b"first\n").hexdigest()
    report = read_report(write_run(tmp_path / "run", inputs={"designs/a.spice": digest, "build/x.gds": "0"}),
                         "two_stage", BINDING)
    run = run_of(report, repo, first, "2999-01-01", "signoff run x.toml")
    assert (run.commit, run.date) == (first, "2999-01-01")
    with pytest.raises(DatasheetError, match="not the file the run read"):
        run_of(report, repo, "HEAD", "2999-01-01", "x")
    with pytest.raises(DatasheetError, match="before"):
        run_of(report, repo, first, "2000-01-01", "x")
    with pytest.raises(DatasheetError, match="record no commit"):
        run_of(report, repo, None, None, "x")
    with pytest.raises(DatasheetError, match="not a commit"):
        run_of(report, repo, "0123abc", "2999-01-01", "x")


# decks run again

def test_writes_go_before_the_control_section_ends():
    deck = with_writes("* t\n.control\nop\n.endc\n.end\n", ["tdb", "tph"], "loop.txt")
    assert deck.index("wrdata loop.txt tdb tph") < deck.index(".endc")
    with pytest.raises(DatasheetError):
        with_writes("* t\n.end\n", ["tdb"], "loop.txt")


def test_wrdata_columns_read_and_garbled_rows_fail(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency tdb tph\n 1.0 60.0 -0.1\n 10.0 59.0 -1.0\n")
    assert read_columns(path) == {"frequency": [1.0, 10.0], "tdb": [60.0, 59.0], "tph": [-0.1, -1.0]}
    path.write_text(" frequency tdb\n 1.0 60.0 -0.1\n")
    with pytest.raises(DatasheetError):
        read_columns(path)
    with pytest.raises(DatasheetError):
        read_columns(tmp_path / "none.txt")


# the datasheet's tables

def test_offset_row_shows_the_farthest_end_and_says_why(tmp_path):
    from cutline.datasheet.write import gating_rows

    report = read_report(write_run(tmp_path), "two_stage", BINDING)
    rows, notes = gating_rows(report, offset_worst(report))
    row = next(r for r in rows if r[0].startswith("input offset"))
    assert row[3:8] == ["-4.6", "mV", "ff_125", "+5.4", "met"]
    assert len(notes) == 1 and "2.8 mV at ff_125" in notes[0]


def test_offset_row_without_a_note_when_signoff_picked_the_farthest_end(tmp_path):
    from cutline.datasheet.write import gating_rows

    values = [("dc_gain", "ss_125", 60.5), ("offset_3sigma", "ff_125, 3sigma of 40 samples", -1.0),
              ("offset_3sigma", "ff_125, 3sigma of 40 samples", 2.8)]
    report = read_report(write_run(tmp_path, values=values), "two_stage", BINDING)
    rows, notes = gating_rows(report, offset_worst(report))
    assert next(r for r in rows if r[0].startswith("input offset"))[3] == "2.8"
    assert notes == []


def test_missed_stretch_row_in_its_table(tmp_path):
    from cutline.datasheet.write import measured_rows, stretch_rows

    report = read_report(write_run(tmp_path), "two_stage", BINDING)
    assert stretch_rows(report) == [["input noise at 1 MHz", "at most 30 nV/rtHz", "35.5", "nV/rtHz", "ss_125",
                                     "-5.5", "missed", "1 of 2"]]
    assert measured_rows(report) == [["CMRR at 1 kHz", "86", "75 (ss_125)", "86 (tt_27)", "dB"]]


def test_long_run_beside_another_sign_off_run_is_refused(tmp_path):
    from cutline.datasheet.offset import statistics_of
    from cutline.datasheet.report import Run
    from cutline.datasheet.write import offset_section

    report = read_report(write_run(tmp_path), "two_stage", BINDING)
    samples = {"tt_27": {1: -1.0, 2: 0.5, 3: 1.5}}
    ours = statistics_of([-1.0, 0.5, 1.5, 2.0])
    summary = {"cell": "two_stage", "corner": "tt_27", "statistics": ours, "signoff": statistics_of([-1.0, 0.5, 1.5]),
               "seeds": [1, 4], "repeated": 3, "command": "make mc400", "commit": "abc", "date": "2026-12-25",
               "seconds": 1.0}
    run = Run("345b52c", "2026-12-25", "signoff run x", "given")
    text = "\n".join(offset_section(report, samples, summary, "o.png", run, "two_stage"))
    assert "seeds 1 to 4" in text and "inside the interval" in text
    summary["signoff"] = statistics_of([-1.0, 0.5, 1.6])
    with pytest.raises(DatasheetError, match="another sign-off run"):
        offset_section(report, samples, summary, "o.png", run, "two_stage")


def test_run_section_names_the_check_and_its_limit():
    from cutline.datasheet.report import Report, Run
    from cutline.datasheet.write import Made, run_section

    report = Report("two_stage", "PASS", "1.6c", {}, {}, {})
    given = Run("345b52c", "2026-12-25", "signoff run x.toml", "given to make datasheet", 17)
    text = " ".join(run_section(report, given, Made("abc1234", "2026-12-25", "make datasheet"), "two_stage"))
    assert "The 17 inputs of the run" in text and "cannot tell 345b52c from a later commit" in text
    recorded = Run("345b52c", "2026-12-25", "signoff run x.toml", "recorded in report.json's inputs")
    text = " ".join(run_section(report, recorded, Made("abc1234", "2026-12-25", "make datasheet"), "two_stage"))
    assert "cannot tell" not in text


def test_an_own_row_the_search_does_not_hold_is_the_projects(tmp_path):
    from cutline.datasheet.write import gating_rows
    items = [{"name": "dc_gain", "status": "pass", "text": "60.5 dB (at least 60) at ss_125; 2 values from 60.5 to 64"},
             {"name": "offset_3sigma", "status": "pass",
              "text": "2.8 mV (at most 10) at ff_125, 3sigma of 40 samples; 4 values from -4.6 to 2.8"},
             {"name": "headroom", "status": "pass", "text": "61 mV (at least 50) at ss_125; 2 values from 61 to 70"},
             {"name": "dc_gain_ends", "status": "pass", "text": "60.2 dB (at least 60) at ss_125; 2 values from 60.2 to 63"},
             {"name": "corners", "status": "pass", "text": "tt_27, ss_125"}]
    figures = {"spec.dc_gain": 60.5, "spec.offset_3sigma": 2.8, "spec.headroom": 61.0, "spec.dc_gain_ends": 60.2,
               "spec.noise_1m": 35.5, "spec.cmrr_1k": 86.0}
    values = [("dc_gain_ends", "tt_27", 63), ("dc_gain_ends", "ss_125", 60.2)]
    run = write_run(tmp_path, items=items, figures=figures)
    (run / "spec" / "values.csv").write_text((run / "spec" / "values.csv").read_text()
                                             + "".join(f'{r},"{w}",{v},x,layout\n' for r, w, v in values))
    report = read_report(run, "two_stage", BINDING)
    rows, _ = gating_rows(report, offset_worst(report))
    source = {row[0]: row[1] for row in rows}
    assert source["least VDS - VDSsat"] == "design centre"
    assert source["DC gain, input at either end of its range"] == "project"
    assert source["DC gain, open loop"] == "spec"


CONDITIONS = {"cload_pf": 2.0, "vcm_v": 0.6, "step_lo_v": 0.6, "step_hi_v": 0.75, "slew_lo_v": 0.3, "slew_hi_v": 0.9}


def loop_run(tmp_path, ends):
    """A run with UGF worst at ss_125 and phase margin worst at ff_m40, and dc_gain_ends if asked."""
    items = [{"name": "dc_gain", "status": "pass", "text": "60.5 dB (at least 60) at ss_125; 2 values from 60.5 to 64"},
             {"name": "ugf", "status": "pass", "text": "21 MHz (at least 20) at ss_125; 2 values from 21 to 30"},
             {"name": "phase_margin", "status": "pass", "text": "57 deg (at least 55) at ff_m40; 2 values from 57 to 66"},
             {"name": "offset_3sigma", "status": "pass",
              "text": "2.8 mV (at most 10) at ff_125, 3sigma of 40 samples; 4 values from -4.6 to 2.8"},
             {"name": "corners", "status": "pass", "text": "tt_27, ss_125"}]
    figures = {"spec.dc_gain": 60.5, "spec.ugf": 21.0, "spec.phase_margin": 57.0, "spec.offset_3sigma": 2.8,
               "spec.input_low": 0.03}
    notes = ["stretch row input_low, measured: 0.03 V (no limit) at tt_27; 2 values from 0.03 to 0.25"]
    if ends:
        items.insert(1, {"name": "dc_gain_ends", "status": "pass",
                         "text": "60.2 dB (at least 60) at ss_125; 2 values from 60.2 to 63"})
        figures["spec.dc_gain_ends"] = 60.2
    values = [("dc_gain", "tt_27", 64), ("dc_gain", "ss_125", 60.5), ("ugf", "tt_27", 30), ("ugf", "ss_125", 21),
              ("phase_margin", "ff_m40", 57), ("phase_margin", "tt_27", 66), ("input_low", "tt_27", 0.03),
              ("input_low", "ss_125", 0.25), ("dc_gain_ends", "tt_27", 63), ("dc_gain_ends", "ss_125", 60.2),
              ("offset_3sigma", "ff_125, 3sigma of 40 samples", -4.6),
              ("offset_3sigma", "ff_125, 3sigma of 40 samples", 2.8)]
    return read_report(write_run(tmp_path, items=items, notes=notes, figures=figures, values=values),
                       "two_stage", BINDING)


@pytest.mark.parametrize("ends", [False, True])
def test_the_tracking_range_is_not_an_operating_range(tmp_path, ends):
    from cutline.datasheet.write import LABELS, performance_section
    report = loop_run(tmp_path, ends)
    text = "\n".join(performance_section(report, ["tt_27", "ss_125"], offset_worst(report), CONDITIONS))
    assert LABELS["input_low"] == "DC tracking range (1 % gain), low end"
    assert "The DC tracking range is not an operating range." in text
    assert "signed off with the inputs at 0.6 V" in text
    assert ("the DC gain also at 0.6 V and 0.75 V" in text) == ends


def test_the_bias_current_names_the_worst_ugf_and_phase_margin_corners(tmp_path):
    from cutline.datasheet.write import conditions_section
    from cutline.spec import load_spec
    from conftest import ROOT
    report = loop_run(tmp_path, True)
    text = "\n".join(conditions_section(load_spec(ROOT / "specs" / "two_stage.yaml"), 12.2, CONDITIONS,
                                        ["tt_27", "ss_125"], report))
    assert "Every row is signed off at exactly this current." in text
    assert "The margins of UGF (at ss_125) and phase margin (at ff_m40)" in text
    assert "with the output at the input common mode (0.6 V), and the DC gain at the ends" in text


def test_the_conditions_name_the_source_on_inp(tmp_path):
    from cutline.datasheet.write import conditions_section
    from cutline.spec import load_spec
    from conftest import ROOT
    lines = conditions_section(load_spec(ROOT / "specs" / "two_stage.yaml"), 12.2, CONDITIONS,
                               ["tt_27", "ss_125"], loop_run(tmp_path, True))
    assert "| input source | an ideal voltage source on inp |" in lines
    last_row = max(i for i, line in enumerate(lines) if line.startswith("|"))
    assert lines[last_row + 2] == ("A resistance in series with inp lowers the phase margin, and no other "
                                   "source is signed off.")
