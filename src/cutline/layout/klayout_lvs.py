"""The kit's KLayout LVS (run_lvs.py) of a laid-out cell against its sized netlist."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cutline.layout.netlist import lines_of

MATCH = "Congratulations! Netlists match."
DIFFER = "ERROR : Netlists don't match"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class LvsError(Exception):
    """A netlist that has no LVS form, or a run that cannot start."""


def kit_script():
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    return Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"


def lvs_netlist(path, cell):
    """The subcircuit in the form the kit's xschem symbols write for LVS (their lvs_format)."""
    # The sized netlist calls the kit's models as subcircuits (X...), which the kit's LVS reader
    # does not map to devices; xschem's LVS netlist writes each as M, R or C with the same values.
    out, inside, found = [], False, False
    for line in lines_of(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            out.append(line)
            continue
        if not inside:
            continue
        if key == ".ends":
            out.append(line)
            inside = False
            continue
        if key[0] != "x":
            raise LvsError(f"{path}: {words[0]} is not an instance of a kit device")
        name = words[0][1:]
        nodes = [w for w in words[1:] if "=" not in w]
        params = [w for w in words[1:] if "=" in w]
        model = nodes.pop()
        if model in MOS and len(nodes) == 4:
            out.append(" ".join([f"M{name}", *nodes, model, *params]))
        elif model == "rppd" and len(nodes) == 3:
            out.append(" ".join([f"R{name}", nodes[0], nodes[1], "0", f"$SUB={nodes[2]}", "$[rppd]", *params]))
        elif model == "cap_cmim" and len(nodes) == 2:
            out.append(" ".join([f"C{name}", *nodes, model, *params]))
        else:
            raise LvsError(f"{path}: {words[0]} ({model} on {len(nodes)} nodes) has no LVS form here")
    if not found:
        raise LvsError(f"{path}: no subcircuit {cell}")
    return "\n".join(out) + "\n"


def verdict(returncode, log):
    """(passed, reason) from the kit script's exit code and its layout log."""
    # run_lvs.py exits 0 when the netlists differ, and prints Status PASS when KLayout crashed
    if returncode != 0:
        return False, f"the kit's run_lvs.py exited {returncode}"
    if log is None:
        return False, "the kit's run left no layout log"
    if DIFFER in log:
        return False, "netlists differ"
    if MATCH in log:
        return True, "netlists match"
    return False, "the kit's layout log has no match line"


def differences(lvsdb, limit=12):
    """The devices, nets and pins the comparison left unmatched, from the kit's LVS database."""
    import klayout.db as db

    found = []
    data = db.LayoutVsSchematic()
    data.read(str(lvsdb))
    xref = data.xref()
    for circuits in xref.each_circuit_pair():
        for kind, pairs in (("device", xref.each_device_pair(circuits)), ("net", xref.each_net_pair(circuits)),
                            ("pin", xref.each_pin_pair(circuits))):
            for each in pairs:
                if each.status() == db.NetlistCrossReference.Match:
                    continue
                layout, schematic = each.first(), each.second()
                found.append(f"{kind} {layout.expanded_name() if layout else '-'} (layout) against "
                             f"{schematic.expanded_name() if schematic else '-'} (netlist): "
                             f"{re.sub(r'^.*[.]', '', str(each.status()))}")
    return found[:limit], len(found)


def run(gds, netlist, cell, folder):
    """Write the LVS netlist into folder, run the kit's script there; (passed, lines)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cdl = folder / f"{cell}.cdl"
    cdl.write_text(f"* {cell}: the LVS form of {netlist}, written by cutline klayout-lvs\n"
                   + lvs_netlist(netlist, cell))
    script = kit_script()
    if not script.is_file():
        raise LvsError(f"no kit script {script}")
    if not Path(gds).is_file():
        raise LvsError(f"no GDS {gds}")
    # The kit appends to its layout log, so a log left by an earlier run would decide this one.
    run_dir = folder / "run"
    shutil.rmtree(run_dir, ignore_errors=True)
    done = subprocess.run([sys.executable, str(script), f"--layout={Path(gds).resolve()}",
                           f"--netlist={cdl.resolve()}", f"--topcell={cell}", f"--run_dir={run_dir.resolve()}"],
                          capture_output=True, text=True, cwd=folder)
    (folder / "run_lvs.out").write_text(done.stdout + done.stderr)
    log_path = run_dir / f"{Path(gds).stem}.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else None
    passed, reason = verdict(done.returncode, log)
    lines = [f"{reason} ({cell}, {gds} against {cdl})"]
    lvsdb = run_dir / f"{Path(gds).stem}.lvsdb"
    if not passed and lvsdb.is_file():
        try:
            shown, total = differences(lvsdb)
            lines += shown + ([f"and {total - len(shown)} more"] if total > len(shown) else [])
        except RuntimeError as e:
            lines.append(f"the kit's LVS database is not readable: {e}")
    if not passed:
        lines.append(f"the kit's printout: {folder / 'run_lvs.out'}")
    return passed, lines
