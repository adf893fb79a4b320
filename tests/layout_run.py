"""Layout runs of two_stage for the tests."""
import os
import subprocess

from conftest import ROOT
SCRIPT = ROOT / "src/cutline/layout/two_stage.py"
LAUNCHER = ROOT / "scripts/klayout-run"
DESIGN = ROOT / "designs/two_stage/two_stage.spice"


def arguments(netlist, gds, cell=None):
    return ["-r", str(SCRIPT), "-rd", f"netlist={netlist}", "-rd", f"gds={gds}",
            *(["-rd", f"cell={cell}"] if cell else [])]


def layout(netlist, gds, cell=None):
    return subprocess.run([str(LAUNCHER), *arguments(netlist, gds, cell)], capture_output=True, text=True,
                          cwd=ROOT, timeout=600)


def layout_bare(netlist, gds, env):
    """klayout started without the launcher, in the environment given."""
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    env = {"KLAYOUT_PATH": f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", **env}
    return subprocess.run(["klayout", "-zz", *arguments(netlist, gds)], capture_output=True, text=True,
                          cwd=ROOT, env=env, timeout=600)
