"""Block LEF of a laid-out cell, read from its GDS with the kit's LEF/DEF layer map."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import pya

from cutline.layout.extract import LayoutError, read_cell

# direction and use of each op-amp port
PINS = {"inp": ("INPUT", "SIGNAL"), "inn": ("INPUT", "SIGNAL"), "ibias": ("INPUT", "SIGNAL"),
        "out": ("OUTPUT", "SIGNAL"), "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}

# A TopVia1 over the MIM lands on the cmim's top plate, not on the Metal5 under it. We cut the
# MIM out of that via, or the trace would join the two plates of Cc.
PLATES = {"TopVia1": (36, 0)}


class LefError(Exception):
    """A layout whose abstract cannot be written, with the reason."""


@dataclass
class Stack:
    metals: dict    # LEF name -> GDS layer, bottom up
    cuts: dict      # LEF name -> GDS layer, the k-th joining metals k and k + 1
    labels: dict    # GDS layer of pin names -> LEF name of their metal


def read_map(path) -> Stack:
    """The metal stack of the kit's KLayout LEF/DEF map."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"no layer map {path}")
    order, metals, cuts, labels = [], {}, {}, {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if len(words) != 4 or not (words[2].isdigit() and words[3].isdigit()):
            continue
        name, purposes, layer = words[0], words[1].split(","), (int(words[2]), int(words[3]))
        if name == "NAME" and purposes[0].endswith("/PIN"):
            labels[layer] = purposes[0].split("/")[0]
        elif "NET" in purposes:
            metals.setdefault(name, layer)
        elif "VIA" in purposes:
            cuts.setdefault(name, layer)
        else:
            continue
        if name != "NAME" and name not in order:
            order.append(name)

    # metal, cut, metal and so on, from Metal1 up
    stacked = [name in metals for name in order] == [k % 2 == 0 for k in range(len(order))]
    if not metals or not stacked or len(cuts) != len(metals) - 1:
        raise LefError(f"{path} does not list metals and cuts alternately from the bottom up")
    if not set(labels.values()) <= set(metals):
        raise LefError(f"{path} names pins on a layer that is no metal")
    return Stack({name: metals[name] for name in order if name in metals},
                 {name: cuts[name] for name in order if name in cuts}, labels)


def read_ports(netlist, cell: str) -> list[str]:
    """The ports of the cell's .subckt line, in order."""
    path = Path(netlist)
    if not path.is_file():
        raise LefError(f"no netlist {path}")
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text())
    if not found:
        raise LefError(f"{path} has no subcircuit {cell}")
    ports = [word for word in found.group(1).split() if "=" not in word]
    unknown = [port for port in ports if port not in PINS]
    if unknown:
        raise LefError(f"no direction is known for port {', '.join(unknown)} of {cell}")
    return ports


@dataclass
class Abstract:
    cell: str
    metals: list        # LEF names, bottom up
    box: pya.Box
    pins: dict          # port -> {metal: region}
    obstructions: dict  # metal -> region
    dbu: float


def extract(gds, cell: str, ports: list[str], stack: Stack) -> Abstract:
    """Each port's shapes on its label's metal, traced through the vias, and all other metal."""
    try:
        layout, top = read_cell(Path(gds), cell, flatten=False)
    except LayoutError as error:
        raise LefError(str(error))

    def drawn(layer):
        index = layout.find_layer(*layer)
        return pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index))

    # metals and vias as one conductor
    tracer = pya.LayoutToNetlist(cell, layout.dbu)
    wires = {}
    for name, layer in stack.metals.items():
        wires[name] = drawn(layer)
        tracer.register(wires[name], name)
        tracer.connect(wires[name])
    metals = list(stack.metals)
    for k, (name, layer) in enumerate(stack.cuts.items()):
        cut = drawn(layer)
        if name in PLATES:
            cut -= drawn(PLATES[name])
        tracer.register(cut, name)
        tracer.connect(cut)
        tracer.connect(cut, wires[metals[k]])
        tracer.connect(cut, wires[metals[k + 1]])
    tracer.extract_netlist()

    # the labels of the top cell alone, as signoff reads them
    labels = {}
    for layer, metal in stack.labels.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                disp = shape.text.trans.disp
                labels.setdefault(shape.text.string, []).append((metal, pya.Point(disp.x, disp.y)))

    pins, owners = {}, {}
    for port in ports:
        if port not in labels:
            names = ", ".join(f"{metal} {a}/{b}" for (a, b), metal in stack.labels.items())
            raise LefError(f"port {port} has no label on the pin text layers ({names})")
        pins[port] = {}
        for metal, point in labels[port]:
            net = tracer.probe_net(wires[metal], point)
            if net is None:
                raise LefError(f"the label of port {port} at ({point.x * layout.dbu:.3f}, "
                               f"{point.y * layout.dbu:.3f}) lies on no {metal}")
            other = owners.setdefault(net.cluster_id, port)
            if other != port:
                raise LefError(f"ports {other} and {port} are one net in the layout")
            shapes = tracer.shapes_of_net(net, wires[metal], True)
            pins[port][metal] = (pins[port].get(metal, pya.Region()) + shapes).merged()

    obstructions = {}
    for metal, region in wires.items():
        for shapes in pins.values():
            region = region - shapes.get(metal, pya.Region())
        if not region.is_empty():
            obstructions[metal] = region.merged()
    return Abstract(cell, metals, top.bbox(), pins, obstructions, layout.dbu)


def pieces(region, dbu) -> list[str]:
    """RECT and POLYGON lines of a region, sorted."""
    lines = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(pya.Polygon.TD_htrapezoids):
            if part.is_box():
                box = part.bbox()
                lines.append((box.bottom, box.left, "RECT " + microns(dbu, box.left, box.bottom, box.right, box.top)))
            else:
                points = [value for point in part.each_point() for value in (point.x, point.y)]
                box = part.bbox()
                lines.append((box.bottom, box.left, "POLYGON " + microns(dbu, *points)))
    return [line for _, _, line in sorted(lines)]


def microns(dbu, *values) -> str:
    return " ".join(f"{value * dbu:.3f}" for value in values)


def lef_text(abstract: Abstract, source: str) -> str:
    box, dbu, cell = abstract.box, abstract.dbu, abstract.cell
    lines = [f"# Abstract of {cell}, written by make lef (cutline lef) from {source}.",
             f"# make adopt copies it to designs/{cell}/{cell}.lef, and signoff compares that copy with a fresh one.",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell} ;",
             f"  ORIGIN {microns(dbu, -box.left, -box.bottom)} ;",
             f"  SIZE {microns(dbu, box.width())} BY {microns(dbu, box.height())} ;"]

    for port, shapes in abstract.pins.items():
        direction, use = PINS[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal in (name for name in abstract.metals if name in shapes):
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {line} ;" for line in pieces(shapes[metal], dbu)]
        lines += ["    END", f"  END {port}"]

    if abstract.obstructions:
        lines.append("  OBS")
        for metal, region in abstract.obstructions.items():
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {line} ;" for line in pieces(region, dbu)]
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(gds, cell: str, netlist, layer_map, out) -> Path:
    """The cell's LEF at out; an earlier one is removed first, so a failure leaves none."""
    out = Path(out)
    out.unlink(missing_ok=True)
    stack = read_map(layer_map)
    abstract = extract(gds, cell, read_ports(netlist, cell), stack)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lef_text(abstract, str(gds)))
    return out
