"""The layout script refuses a finger off the 10 nm grid, naming the device, and lays out the design."""
import os
import subprocess

SCRIPT = "src/cutline/layout/two_stage.py"


def layout(root, netlist, gds):
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    env = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(["klayout", "-zz", "-r", str(root / SCRIPT), "-rd", f"netlist={netlist}", "-rd", f"gds={gds}"],
                          capture_output=True, text=True, env=env, timeout=600)


def test_off_grid_finger_is_refused(root, cases, tmp_path):
    gds = tmp_path / "off_grid.gds"
    run = layout(root, cases / "off_grid.spice", gds)
    assert run.returncode != 0
    assert "XM5" in run.stderr and "291.25 nm" in run.stderr
    assert not gds.exists()


def test_design_is_laid_out(root, tmp_path):
    gds = tmp_path / "two_stage.gds"
    run = layout(root, root / "designs/two_stage/two_stage.spice", gds)
    assert run.returncode == 0, run.stderr
    assert gds.stat().st_size > 10000
