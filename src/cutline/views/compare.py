"""The xschem netlist of a schematic against the sized netlist it was drawn from."""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field

from cutline.layout import netlist

TOLERANCE = 1e-9
# xschem writes m=1 on every kit device, the sized netlist leaves it out
DEFAULTS = {"m": 1.0}
TERMINALS = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"),
             "rppd": ("p", "m", "body"), "cap_cmim": ("c0", "c1")}
LENGTHS = ("w", "l")
SIDES = ("schematic", "sized netlist")


@dataclass
class Cell:
    ports: list[str]
    devices: dict[str, netlist.Device]
    others: list[str] = field(default_factory=list)
    repeated: list[str] = field(default_factory=list)


def read(path, cell) -> Cell:
    """Ports and devices of one subcircuit, keyed and wired in lower case as SPICE reads them."""
    ports, names, inside = None, [], False
    for line in netlist.lines_of(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = [w.lower() for w in words[2:] if "=" not in w], True
        elif key == ".ends":
            inside = False
        elif inside and not key.startswith("."):
            names.append(words[0])
    if ports is None:
        raise ValueError(f"no subcircuit {cell} in {path}")
    try:
        found = netlist.read(path, cell)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    devices = {}
    for device in found.values():
        devices[device.name.lower()] = netlist.Device(device.name, [n.lower() for n in device.nodes],
                                                      device.model.lower(), device.params)
    lowered = [name.lower() for name in names]
    others = [name for name in names if not name.lower().startswith("x")]
    repeated = [name for k, name in enumerate(names) if name.lower() in lowered[:k]]
    return Cell(ports, devices, others, repeated)


def shown(key, value) -> str:
    if key in LENGTHS:
        return f"{value * 1e6:.6g}u"
    return f"{value:.6g}"


def close(a, b) -> bool:
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b))


def port_differences(drawn: Cell, sized: Cell, sides=SIDES) -> list[str]:
    if drawn.ports == sized.ports:
        return []
    return [f"ports: {' '.join(drawn.ports)} in the {sides[0]}, {' '.join(sized.ports)} in the {sides[1]}"]


def device_differences(drawn: Cell, sized: Cell, sides=SIDES) -> list[str]:
    found = [f"{device.name}: in the {sides[1]}, not in the {sides[0]}"
             for key, device in sized.devices.items() if key not in drawn.devices]
    found += [f"{device.name}: in the {sides[0]}, not in the {sides[1]}"
              for key, device in drawn.devices.items() if key not in sized.devices]
    for cell, side in zip((drawn, sized), sides):
        found += [f"{name}: in the {side} but not an X instance of a kit device" for name in cell.others]
        found += [f"{name}: more than once in the {side}" for name in cell.repeated]
    for key in shared(drawn, sized):
        a, s = drawn.devices[key], sized.devices[key]
        if a.model != s.model:
            found.append(f"{s.name}: model {a.model} in the {sides[0]}, {s.model} in the {sides[1]}")
    return found


def parameter_differences(drawn: Cell, sized: Cell) -> list[str]:
    found = []
    for device in shared(drawn, sized):
        name = sized.devices[device].name
        a, s = drawn.devices[device].params, sized.devices[device].params
        for key in list(s) + [k for k in a if k not in s]:
            if key not in a and key not in DEFAULTS:
                found.append(f"{name}: {key} only in the sized netlist")
            elif key not in s and key not in DEFAULTS:
                found.append(f"{name}: {key} only in the schematic")
            else:
                here, there = a.get(key, DEFAULTS.get(key)), s.get(key, DEFAULTS.get(key))
                if not close(here, there):
                    found.append(f"{name}: {key}={shown(key, here)} in the schematic, "
                                 f"{shown(key, there)} in the sized netlist")
    return found


def shared(drawn: Cell, sized: Cell) -> list[str]:
    return [key for key in sized.devices if key in drawn.devices]


def net_differences(drawn: Cell, sized: Cell, sides=SIDES) -> tuple[list[str], dict[str, str]]:
    """Terminal by terminal, ports by name and internal nets through one renaming."""
    ports = set(drawn.ports) | set(sized.ports)
    pairs, found = [], []
    for key in shared(drawn, sized):
        a, s = drawn.devices[key], sized.devices[key]
        if a.model != s.model:
            continue
        if len(a.nodes) != len(s.nodes):
            found.append(f"{s.name}: {len(a.nodes)} terminals in the {sides[0]}, {len(s.nodes)} in the "
                         f"{sides[1]}")
            continue
        labels = TERMINALS.get(s.model, [str(k + 1) for k in range(len(s.nodes))])
        for label, here, there in zip(labels, a.nodes, s.nodes):
            where = f"{s.name} {label}"
            if here in ports or there in ports:
                if here != there:
                    found.append(f"{where}: {here} in the {sides[0]}, {there} in the {sides[1]}")
            else:
                pairs.append((where, here, there))
    renaming = one_to_one(pairs)
    for where, here, there in pairs:
        if here not in renaming:
            found.append(f"{where}: the {sides[0]}'s {here} pairs with no net of the {sides[1]}, "
                         f"which has {there} here")
        elif renaming[here] != there:
            found.append(f"{where}: the {sides[0]}'s {here} stands for {renaming[here]} elsewhere, the "
                         f"{sides[1]} has {there} here")
    return found, renaming


def one_to_one(pairs) -> dict[str, str]:
    """Each internal net of one side to the other side's net it meets most often, no net
    taken twice, so a single wrong terminal is blamed rather than every terminal after it."""
    tally = Counter((here, there) for _, here, there in pairs)
    renaming, taken = {}, set()
    for (here, there), _ in sorted(tally.items(), key=lambda item: (-item[1], item[0])):
        if here not in renaming and there not in taken:
            renaming[here] = there
            taken.add(there)
    return renaming


def differences(drawn: Cell, sized: Cell) -> list[str]:
    nets, _ = net_differences(drawn, sized)
    return (port_differences(drawn, sized) + device_differences(drawn, sized)
            + parameter_differences(drawn, sized) + nets)


def compare_files(drawn_path, sized_path, cell) -> list[str]:
    """Every difference between the two netlists of cell; an unreadable schematic netlist is one."""
    sized = read(sized_path, cell)
    try:
        drawn = read(drawn_path, cell)
    except (OSError, ValueError) as error:
        return [f"the schematic's netlist cannot be read: {error}"]
    return differences(drawn, sized)


def counts(cell: Cell) -> str:
    nets = {node for device in cell.devices.values() for node in device.nodes} - set(cell.ports)
    return f"{len(cell.devices)} devices, {len(cell.ports)} ports, {len(nets)} internal nets"
