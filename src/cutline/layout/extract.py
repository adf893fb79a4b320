"""Fingers and nets of a laid-out op-amp cell, read back from its GDS with KLayout."""
import os

import pya

# GDS layers (number, datatype)
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0), "salblock": (28, 0),
    "nwell": (31, 0), "mim": (36, 0), "polyres": (128, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
STACK = ["m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "tv1", "tm1"]
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
TEXT_DATATYPE = 25

TERMINALS = {"S": pya.DeviceClassMOS4Transistor.TERMINAL_S, "G": pya.DeviceClassMOS4Transistor.TERMINAL_G,
             "D": pya.DeviceClassMOS4Transistor.TERMINAL_D}


class LayoutError(Exception):
    """A GDS, cell or net that cannot be read as an op-amp layout."""


def read_cell(path, cell, flatten=True):
    if not os.path.isfile(path):
        raise LayoutError(f"no GDS {path}")
    layout = pya.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise LayoutError(f"{path} does not read as a layout: {e}")
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{path} has no cell {cell}")
    if flatten:
        top.flatten(True)
    return layout, top


def region(layout, top, name):
    return pya.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))


def centroid(polygon):
    """Area centroid of a polygon without holes, dbu."""
    points = list(polygon.each_point_hull())
    area2 = sx = sy = 0
    for (x0, y0), (x1, y1) in zip(((p.x, p.y) for p in points), ((p.x, p.y) for p in points[1:] + points[:1])):
        cross = x0 * y1 - x1 * y0
        area2 += cross
        sx += (x0 + x1) * cross
        sy += (y0 + y1) * cross
    return sx / (3 * area2), sy / (3 * area2)


class Extracted:
    """Flat netlist of the cell with one MOS device a gate polygon; nets named by the metal texts."""

    def __init__(self, layout, top, cell):
        self.layout, self.dbu = layout, layout.dbu
        self.l2n = l2n = pya.LayoutToNetlist(cell, layout.dbu)

        def register(shapes, name):
            l2n.register(shapes, name)
            return shapes

        get = {name: region(layout, top, name) for name in LAYERS}
        nwell = register(get["nwell"], "nwell")
        substrate = register(pya.Region(top.bbox()) - nwell, "substrate")
        # the rppd body is not a wire, so its heads stay apart
        poly = register(get["poly"] - get["polyres"], "poly")
        gate = get["poly"] & get["activ"]
        diffusion = get["activ"] - get["poly"]
        n_gate, p_gate = register(gate - nwell, "n_gate"), register(gate & nwell, "p_gate")
        self.n_sd, self.p_sd = register(diffusion - nwell, "n_sd"), register(diffusion & nwell, "p_sd")
        cont = register(get["cont"], "cont")
        stack = {name: register(get[name], name) for name in STACK if name != "tv1"}
        # a TopVia1 over the MIM lands on the cmim's top plate, not on Metal5 under it
        mim = register(get["mim"], "mim")
        tv1_m5 = register(get["tv1"] - get["mim"], "tv1_m5")
        tv1_mim = register(get["tv1"] & get["mim"], "tv1_mim")

        l2n.extract_devices(pya.DeviceExtractorMOS4Transistor("NMOS"),
                            {"SD": self.n_sd, "G": n_gate, "P": poly, "W": substrate})
        l2n.extract_devices(pya.DeviceExtractorMOS4Transistor("PMOS"),
                            {"SD": self.p_sd, "G": p_gate, "P": poly, "W": nwell})

        for layer in (nwell, substrate, cont, mim):
            l2n.connect(layer)
        for layer in (self.n_sd, self.p_sd, poly):
            l2n.connect(layer)
            l2n.connect(layer, cont)
        l2n.connect(cont, stack["m1"])
        vias = ["v1", "v2", "v3", "v4"]
        for via, lower, upper in zip(vias, METALS, METALS[1:]):
            l2n.connect(stack[via])
            l2n.connect(stack[lower])
            l2n.connect(stack[via], stack[lower])
            l2n.connect(stack[via], stack[upper])
        for layer in (stack["m5"], stack["tm1"], tv1_m5, tv1_mim):
            l2n.connect(layer)
        l2n.connect(tv1_m5, stack["m5"])
        l2n.connect(tv1_m5, stack["tm1"])
        l2n.connect(tv1_mim, mim)
        l2n.connect(tv1_mim, stack["tm1"])
        for name in METALS:
            texts = pya.Texts(top.begin_shapes_rec(layout.layer(LAYERS[name][0], TEXT_DATATYPE)))
            l2n.register(texts, f"{name}_text")
            l2n.connect(stack[name], texts)

        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(cell)
        if self.circuit is None:
            raise LayoutError(f"the extraction of {cell} gave no circuit")
        self.fingers = [Finger(self, d) for d in self.circuit.each_device()]

    def labelled(self, name):
        net = self.circuit.net_by_name(name)
        if net is None:
            raise LayoutError(f"no net labelled {name}")
        return net.cluster_id

    def net_at(self, polygon, inside_nwell):
        """Label of the diffusion net of a polygon, or None when no text names it."""
        pieces = pya.Region(polygon).decompose_trapezoids()
        point = next(iter(pieces)).bbox().center()
        layer = self.l2n.layer_by_name("p_sd" if inside_nwell else "n_sd")
        net = self.l2n.probe_net(layer, pya.DPoint(point.x * self.dbu, point.y * self.dbu))
        if net is None or net.name in ("", None):
            return None
        return net.name


class Finger:
    """One extracted MOS device: its kind, gate polygons with their area, centroid and box, and nets."""

    def __init__(self, extracted, device):
        self.kind = device.device_class().name
        nets = {key: device.net_for_terminal(t) for key, t in TERMINALS.items()}
        self.ids = {key: net.cluster_id if net else None for key, net in nets.items()}
        shapes = extracted.l2n.shapes_of_terminal(device.terminal_ref(TERMINALS["G"]))
        polygons = [p for each in shapes.values() for p in each.merged().each()]
        self.count = len(polygons)
        self.area = sum(p.area() for p in polygons)
        if not self.area:
            raise LayoutError(f"device {device.expanded_name()} has no gate shape")
        self.x = sum(p.area() * centroid(p)[0] for p in polygons) / self.area
        self.y = sum(p.area() * centroid(p)[1] for p in polygons) / self.area
        self.box = pya.Box()
        for p in polygons:
            self.box += p.bbox()

    def diffusion(self):
        return {self.ids["S"], self.ids["D"]}


def other_net(fingers, common, what):
    nets = set().union(*(f.diffusion() for f in fingers)) - {common}
    if len(nets) != 1 or None in nets:
        raise LayoutError(f"the {what} fingers have their drains on {len(nets)} nets, not one")
    return nets.pop()


def groups(extracted, gate_a, gate_b):
    """Fingers of M1 (A) and M2 (B), then of M3 (A) and M4 (B), by their nets."""
    # We keep one device a finger (the extractor is not asked to combine them), so each net
    # comes from the extractor's own terminals and each centroid from the gate polygons that
    # device was built from. Probing nets at points next to a gate would depend on the drawing.
    fingers = extracted.fingers
    id_a, id_b = extracted.labelled(gate_a), extracted.labelled(gate_b)
    pair_a = [f for f in fingers if f.ids["G"] == id_a]
    pair_b = [f for f in fingers if f.ids["G"] == id_b]
    if not pair_a or not pair_b:
        raise LayoutError(f"no pair device has its gate on {gate_a if not pair_a else gate_b}")

    # tail is the one diffusion net every pair finger shares; mir and n1 are the drains
    shared = set.intersection(*(f.diffusion() for f in pair_a + pair_b)) - {None}
    if len(shared) != 1:
        raise LayoutError(f"the pair fingers share {len(shared)} diffusion nets, not the one tail")
    tail = shared.pop()
    mir, n1 = other_net(pair_a, tail, f"{gate_a} pair"), other_net(pair_b, tail, f"{gate_b} pair")

    mirror = [f for f in fingers if f.ids["G"] == mir]
    mirror_a = [f for f in mirror if mir in f.diffusion() and n1 not in f.diffusion()]
    mirror_b = [f for f in mirror if n1 in f.diffusion() and mir not in f.diffusion()]
    if len(mirror_a) + len(mirror_b) != len(mirror):
        raise LayoutError("a finger gated by the mirror net reaches neither or both pair drains")
    if not mirror_a or not mirror_b:
        raise LayoutError(f"no mirror {'diode' if not mirror_a else 'output'} finger found")
    return {"pair": (pair_a, pair_b), "mirror": (mirror_a, mirror_b)}


def weighted_centre(fingers, dbu):
    area = sum(f.area for f in fingers)
    return sum(f.area * f.x for f in fingers) / area * dbu, sum(f.area * f.y for f in fingers) / area * dbu
