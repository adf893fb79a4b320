# headroom: VDS - VDSsat of every two_stage device on the extracted netlist
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# the cell is the first argument (two_stage when none), its design files in designs/CELL/
CELL = "two_stage"
RAILS = {"vdd", "vss"}

# drain, gate, source and model of the schematic's devices
DEVICES = {
    "m1": ("mir", "inn", "tail", "sg13_lv_nmos"),
    "m2": ("n1", "inp", "tail", "sg13_lv_nmos"),
    "m3": ("mir", "mir", "vdd", "sg13_lv_pmos"),
    "m4": ("n1", "mir", "vdd", "sg13_lv_pmos"),
    "m5": ("tail", "ibias", "vss", "sg13_lv_nmos"),
    "m6": ("out", "n1", "vdd", "sg13_lv_pmos"),
    "m7": ("out", "ibias", "vss", "sg13_lv_nmos"),
    "m8": ("ibias", "ibias", "vss", "sg13_lv_nmos"),
}

# M8 is the bias diode, whose VDS equals its VGS, so it is not reported
REPORTED = ["m1", "m2", "m3", "m4", "m5", "m6", "m7"]

# input level of each buffer, by its .param in conditions.spice
LEVELS = {"cm": "vcm_v", "lo": "step_lo_v", "hi": "step_hi_v"}

MOS_MODEL = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"no such (command|vector)|is not a valid .* line, ignored|Undefined parameter|Unable to open|"
    r"[Cc]an't open|^Too (few|many) parameters for subcircuit")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class BenchError(Exception):
    pass


def base(net):
    """The net's name without the extractor's piece suffix (n1__a_960_3450t0 is n1)."""
    return net.split("__")[0].lower()


def cards(text):
    """The netlist's lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_cell(text, cell=CELL):
    """The ports of the cell and its MOS instances, as (instance, model, [d, g, s, b])."""
    ports, devices, inside = None, [], False
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports, inside = [word.lower() for word in words[2:] if "=" not in word], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if len(names) == 5 and MOS_MODEL.fullmatch(names[4].lower()):
                devices.append((words[0].lower(), names[4].lower(), names[:4]))
    if ports is None:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    return ports, devices


def assign(devices):
    """{m1..m8: [(instance, model)]}, each finger found by the base names of its nets."""
    fingers = {name: [] for name in DEVICES}
    for instance, model, nets in devices:
        drain, gate, source, bulk = map(base, nets)

        # dummies
        if {drain, gate, source, bulk} <= RAILS:
            continue
        found = [name for name, (d, g, s, kind) in DEVICES.items()
                 if kind == model and g == gate and {d, s} == {drain, source}]
        if not found:
            raise BenchError(f"{instance} ({model} {' '.join(nets)}) is no device of the schematic")
        fingers[found[0]].append((instance, model))
    if missing := [name for name in DEVICES if not fingers[name]]:
        raise BenchError(f"no finger of {', '.join(missing)} in the netlist")
    return fingers


def reported(fingers):
    """(device, instance, model) of every reported finger, in the order the deck prints them."""
    return [(name, instance, model) for name in REPORTED for instance, model in fingers[name]]


def deck(header, netlist, ports, fingers, cell=CELL):
    """An ngspice deck with one unity-gain buffer at each input level, printing vds and vdss of every finger."""
    design = ROOT / "designs" / cell
    lines = [f"* headroom of {cell} at the common mode and both ends of the slew step",
             f".include {header}", f".include {netlist}",
             f".include {design / 'bias.spice'}", f".include {design / 'conditions.spice'}"]

    for level, parameter in LEVELS.items():
        nodes = {"inp": f"inp_{level}", "inn": f"out_{level}", "out": f"out_{level}",
                 "vdd": f"vdd_{level}", "vss": "0", "ibias": f"ibias_{level}"}
        if sorted(ports) != sorted(nodes):
            raise BenchError(f"{cell} has ports {' '.join(ports)}, not {' '.join(nodes)}")
        lines += [
            "",
            f"vdd_{level} vdd_{level} 0 {{vdd}}",
            f"ibias_in_{level} vdd_{level} ibias_{level} DC {{max(ibias_ua, 0) * 1e-6}}",
            f"ibias_out_{level} ibias_{level} 0 DC {{max(-ibias_ua, 0) * 1e-6}}",
            f"vinp_{level} inp_{level} 0 DC {{{parameter}}}",
            f"x{level} {' '.join(nodes[port] for port in ports)} {cell}",
            f"cload_{level} out_{level} 0 {{cload_pf * 1e-12}}",
        ]

    lines += ["", ".control", "op"]
    for level in LEVELS:
        for index, (_, instance, model) in enumerate(reported(fingers)):
            path = f"@n.x{level}.{instance}.n{model}"
            lines += [f"let vds_{level}_{index} = {path}[vds]",
                      f"let vdss_{level}_{index} = {path}[vdss]",
                      f"print vds_{level}_{index} vdss_{level}_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_output(text, names):
    """{name: value} of the printed vectors; any error, garbled, repeated or missing value fails."""
    if errors := [line.strip() for line in text.splitlines() if ERROR.search(line)]:
        raise BenchError(f"ngspice: {errors[0]}")
    wanted, values = set(names), {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = match[1].lower()
        if not NUMBER.fullmatch(match[2]) or not math.isfinite(float(match[2])):
            raise BenchError(f"ngspice printed no number for {name}: {line.strip()}")
        if name in values:
            raise BenchError(f"ngspice printed {name} twice")
        values[name] = float(match[2])
    if missing := [name for name in names if name not in values]:
        raise BenchError(f"ngspice printed no {', '.join(missing[:4])}")
    return values


def least_rooms(fingers, values):
    """{m1_room_cm_mv: mV, ..., room_mv: mV}, the least headroom over each device's fingers and over all."""
    rooms = {f"{name}_room_{level}_mv": math.inf for level in LEVELS for name in REPORTED}
    for level in LEVELS:
        for index, (name, _, _) in enumerate(reported(fingers)):
            vds, vdss = values[f"vds_{level}_{index}"], values[f"vdss_{level}_{index}"]
            key = f"{name}_room_{level}_mv"
            rooms[key] = min(rooms[key], (abs(vds) - abs(vdss)) * 1e3)
    rooms["room_mv"] = min(rooms.values())
    return rooms


def simulate(text, folder, name="headroom"):
    """Run the deck in folder with one thread and return ngspice's output."""
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace",
                              timeout=600)
    except subprocess.TimeoutExpired:
        raise BenchError("ngspice did not end within 600 s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"ngspice exit code {done.returncode}, see {folder / f'{name}.log'}")
    return output


def main():
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; signoff runs this bench") from None

    if len(sys.argv) > 2:
        raise BenchError("usage: headroom.py [CELL]")
    cell = sys.argv[1] if len(sys.argv) == 2 else CELL
    ports, devices = read_cell(netlist.read_text(), cell.lower())
    fingers = assign(devices)
    output = simulate(deck(header, netlist, ports, fingers, cell), folder)

    count = len(reported(fingers))
    names = [f"{kind}_{level}_{index}" for level in LEVELS for index in range(count) for kind in ("vds", "vdss")]
    rooms = least_rooms(fingers, read_output(output, names))

    for name, value in rooms.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
