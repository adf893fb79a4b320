"""The headroom bench: finger mapping, reading ngspice's output and the least headroom."""

import importlib.util
import subprocess
import sys

import pytest

from cutline import kit

from conftest import ROOT

SCRIPT = ROOT / "benches" / "two_stage" / "headroom.py"
CASES = ROOT / "tests" / "cases" / "headroom"

spec = importlib.util.spec_from_file_location("headroom", SCRIPT)
headroom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom)

FINGERS = {"m1": ["x0", "x1"], "m2": ["x2", "x3"], "m3": ["x4"], "m4": ["x5"], "m5": ["x6"],
           "m6": ["x7", "x8"], "m7": ["x9"], "m8": ["x10"]}


def fingers_of(case):
    ports, devices = headroom.read_cell((CASES / case).read_text())
    return ports, headroom.assign(devices)


def test_fingers_map_to_the_schematic_devices():
    ports, fingers = fingers_of("two_stage.spice")
    assert ports == ["inp", "inn", "out", "vdd", "vss", "ibias"]
    assert {name: [instance for instance, _ in found] for name, found in fingers.items()} == FINGERS


def test_swapped_drain_and_source_map_alike():
    _, fingers = fingers_of("swapped.spice")
    assert {name: [instance for instance, _ in found] for name, found in fingers.items()} == FINGERS


def test_missing_device_fails():
    with pytest.raises(headroom.BenchError, match="m5"):
        fingers_of("missing_m5.spice")


def test_device_off_the_schematic_fails():
    text = (CASES / "two_stage.spice").read_text().replace("X9 out ibias__l0", "X9 out n1")
    _, devices = headroom.read_cell(text)
    with pytest.raises(headroom.BenchError, match="x9"):
        headroom.assign(devices)


@pytest.mark.parametrize("line", ["vds_cm_0 = 1.2.3e-01", "vds_cm_0 = nan", "vds_cm_0 =",
                                  "vds_cm_0 = 1.1e-01\nvds_cm_0 = 1.2e-01", "",
                                  "vds_cm_0 = 1.1e-01\nError: no such vector @n.xcm.x3.nsg13_lv_nmos[vds]"])
def test_unreadable_output_fails(line):
    with pytest.raises(headroom.BenchError):
        headroom.read_output(f"{line}\nvdss_cm_0 = 5.0e-02\n", ["vds_cm_0", "vdss_cm_0"])


@pytest.mark.parametrize("first, second", [((0.5, 0.1), (0.3, 0.1)), ((0.3, 0.1), (0.5, 0.1))])
def test_least_finger_wins_in_either_order(first, second):
    fingers = {name: [(f"x{name}", "sg13_lv_nmos")] for name in headroom.DEVICES}
    fingers["m1"] = [("xa", "sg13_lv_nmos"), ("xb", "sg13_lv_nmos")]
    count = len(headroom.reported(fingers))
    values = {}
    for level in headroom.LEVELS:
        for index in range(count):
            vds, vdss = (first, second)[index] if index < 2 else (0.6, 0.1)
            # PMOS fingers read negative, so only magnitudes count
            values[f"vds_{level}_{index}"], values[f"vdss_{level}_{index}"] = -vds, -vdss
    rooms = headroom.least_rooms(fingers, values)
    assert rooms["m1_room_cm_mv"] == pytest.approx(200.0)
    assert rooms["m2_room_hi_mv"] == pytest.approx(500.0)
    assert rooms["room_mv"] == pytest.approx(200.0)
    assert len(rooms) == 22


def run_bench(case, tmp_path, header=None):
    kit.copy_spiceinit(tmp_path)
    if header is None:
        header = tmp_path / "header.spice"
        header.write_text("\n".join([*kit.lib_lines("tt"), ".temp 27", ".param vdd=1.2", ""]))
    environment = kit.ngspice_env() | {"SPICE_USERINIT_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                                       "SIGNOFF_NETLIST": str(CASES / case), "SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def figures(stdout):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in stdout.splitlines())}


def test_bench_prints_every_figure_and_swapped_fingers_read_alike(tmp_path):
    plain = run_bench("two_stage.spice", tmp_path / "plain")
    swapped = run_bench("swapped.spice", tmp_path / "swapped")
    assert plain.returncode == 0, plain.stderr
    assert swapped.returncode == 0, swapped.stderr
    got = figures(plain.stdout)
    assert len(got) == 22
    assert got["room_mv"] == min(got.values())
    assert figures(swapped.stdout) == pytest.approx(got, abs=0.02)


def test_failed_ngspice_run_fails_the_bench(tmp_path):
    done = run_bench("two_stage.spice", tmp_path, header=tmp_path / "no_header.spice")
    assert done.returncode != 0
    assert done.stdout == ""


def test_cell_without_a_port_fails():
    ports, devices = headroom.read_cell((CASES / "two_stage.spice").read_text().replace("vss ibias\n", "vss\n", 1))
    with pytest.raises(headroom.BenchError, match="ports"):
        headroom.deck("header.spice", "cells.spice", ports, headroom.assign(devices))
