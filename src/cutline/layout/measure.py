"""Area figures and matched-device centroids of a laid-out op-amp, read back from its GDS."""
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist as spice  # noqa: E402
from tempdir import require_own_tempdir  # noqa: E402

CELL = globals().get("cell") or "two_stage"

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
DEVICE_HALO_UM = 0.3

TERMINALS = {"S": pya.DeviceClassMOS4Transistor.TERMINAL_S, "G": pya.DeviceClassMOS4Transistor.TERMINAL_G,
             "D": pya.DeviceClassMOS4Transistor.TERMINAL_D}


def fail(message):
    sys.stderr.write(f"measure.py: {message}\n")
    sys.exit(1)


def argument(name):
    text = globals().get(name)
    if not text:
        fail(f"no {name} given (-rd {name}=...)")
    return text


# ---------------------------------------------------------------- inputs

def read_topology(path):
    """Gate ports of the pair and the supplies, with the relations the mirror must meet checked."""
    try:
        devs = spice.read(path, CELL)
    except (OSError, ValueError, IndexError) as e:
        fail(f"{path}: {e}")
    for name in ("XM1", "XM2", "XM3", "XM4"):
        if name not in devs or len(devs[name].nodes) != 4:
            fail(f"{path}: no four-terminal instance {name} in {CELL}")
    m1, m2, m3, m4 = (devs[n].nodes for n in ("XM1", "XM2", "XM3", "XM4"))
    mirror_ok = m3[0] == m3[1] == m1[0] and m4[1] == m1[0] and m4[0] == m2[0]
    if m1[2] != m2[2] or not mirror_ok:
        fail(f"{path}: XM1 to XM4 are not a differential pair into a diode mirror "
             f"(XM1 '{' '.join(m1)}', XM2 '{' '.join(m2)}', XM3 '{' '.join(m3)}', XM4 '{' '.join(m4)}')")
    return m1[1], m2[1], {m1[3], m3[3]}


def read_cell(path):
    if not os.path.isfile(path):
        fail(f"no GDS {path}")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        fail(f"{path} does not read as a layout: {e}")
    top = layout.cell(CELL)
    if top is None:
        fail(f"{path} has no cell {CELL}")
    top.flatten(True)
    return layout, top


# ---------------------------------------------------------------- geometry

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


def areas(layout, top):
    def region(name):
        return pya.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    um2 = layout.dbu ** 2
    activ, poly, mim = region("activ"), region("poly"), region("mim")
    # the rppd body as the kit's LVS deck derives it
    rz = (region("polyres") & region("psd") & region("salblock")) - region("nsd")
    # tie rings are the Activ islands no poly crosses; every transistor diffusion has a gate on it
    device_activ = activ.overlapping(poly)
    ring_activ = activ.not_overlapping(poly)
    # rings_um2 is the area inside the outer edge of each ring, so the ring and all it encloses
    rings = ring_activ.hulls().merged()
    box = top.bbox()
    # empty_um2 is the box less device Activ grown by 0.3 um, MIM, the rppd body and the ring Activ
    halo = round(DEVICE_HALO_UM / layout.dbu)
    used = device_activ.sized(halo) + mim + rz + ring_activ
    empty = pya.Region(box) - used

    figures = {
        "box_w_um": box.width() * layout.dbu,
        "box_h_um": box.height() * layout.dbu,
        "box_um2": box.area() * um2,
        "activ_um2": device_activ.area() * um2,
        "ring_activ_um2": ring_activ.area() * um2,
        "gate_um2": (poly & activ).area() * um2,
        "mim_um2": mim.area() * um2,
        "rz_um2": rz.area() * um2,
        "rings_um2": rings.area() * um2,
        "empty_um2": empty.area() * um2,
    }
    for name in ("activ_um2", "ring_activ_um2", "gate_um2", "mim_um2", "rz_um2"):
        if figures[name] <= 0:
            fail(f"{CELL} has no {name[:-4].replace('_', ' ')} shapes")
    figures["ratio_box_over_activ_mim"] = figures["box_um2"] / (figures["activ_um2"] + figures["mim_um2"])
    return figures


# ---------------------------------------------------------------- devices

def extract(layout, top):
    """Flat netlist of the cell with one MOS device a gate polygon; nets named by the metal texts."""
    l2n = pya.LayoutToNetlist(CELL, layout.dbu)

    def region(name):
        return pya.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))

    def register(shapes, name):
        l2n.register(shapes, name)
        return shapes

    get = {name: region(name) for name in LAYERS}
    nwell = register(get["nwell"], "nwell")
    substrate = register(pya.Region(top.bbox()) - nwell, "substrate")
    poly = register(get["poly"], "poly")
    gate = get["poly"] & get["activ"]
    diffusion = get["activ"] - get["poly"]
    n_gate, p_gate = register(gate - nwell, "n_gate"), register(gate & nwell, "p_gate")
    n_sd, p_sd = register(diffusion - nwell, "n_sd"), register(diffusion & nwell, "p_sd")
    cont = register(get["cont"], "cont")
    stack = [register(get[name], name) for name in STACK]

    l2n.extract_devices(pya.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": n_sd, "G": n_gate, "P": poly, "W": substrate})
    l2n.extract_devices(pya.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": p_sd, "G": p_gate, "P": poly, "W": nwell})

    for layer in (nwell, substrate):
        l2n.connect(layer)
    for layer in (n_sd, p_sd, poly):
        l2n.connect(layer)
        l2n.connect(layer, cont)
    l2n.connect(cont)
    l2n.connect(cont, stack[0])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(stack[-1])
    for name in METALS:
        texts = pya.Texts(top.begin_shapes_rec(layout.layer(LAYERS[name][0], TEXT_DATATYPE)))
        l2n.register(texts, f"{name}_text")
        l2n.connect(stack[STACK.index(name)], texts)

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(CELL)
    if circuit is None:
        fail(f"the extraction of {CELL} gave no circuit")
    return l2n, circuit


class Finger:
    """One extracted MOS device: its gate polygons, their area and centroid, and its nets."""

    def __init__(self, l2n, device):
        nets = {key: device.net_for_terminal(t) for key, t in TERMINALS.items()}
        self.ids = {key: net.cluster_id if net else None for key, net in nets.items()}
        shapes = l2n.shapes_of_terminal(device.terminal_ref(TERMINALS["G"]))
        polygons = [p for region in shapes.values() for p in region.merged().each()]
        self.count = len(polygons)
        self.area = sum(p.area() for p in polygons)
        if not self.area:
            fail(f"device {device.expanded_name()} has no gate shape")
        self.x = sum(p.area() * centroid(p)[0] for p in polygons) / self.area
        self.y = sum(p.area() * centroid(p)[1] for p in polygons) / self.area

    def diffusion(self):
        return {self.ids["S"], self.ids["D"]}


def labelled(circuit, name):
    net = circuit.net_by_name(name)
    if net is None:
        fail(f"{CELL} has no net labelled {name}")
    return net.cluster_id


def other_net(fingers, common, what):
    nets = set().union(*(f.diffusion() for f in fingers)) - {common}
    if len(nets) != 1 or None in nets:
        fail(f"the {what} fingers have their drains on {len(nets)} nets, not one")
    return nets.pop()


def centroids(l2n, circuit, gate_a, gate_b, supplies, dbu):
    """Fingers of M1 (A) and M2 (B), then of M3 (A) and M4 (B), by their nets."""
    # We keep one device a finger (the extractor is not asked to combine them), so each net
    # comes from the extractor's own terminals and each centroid from the gate polygons that
    # device was built from. Probing nets at points next to a gate would depend on the drawing.
    fingers = [Finger(l2n, d) for d in circuit.each_device()]
    id_a, id_b = labelled(circuit, gate_a), labelled(circuit, gate_b)
    pair_a = [f for f in fingers if f.ids["G"] == id_a]
    pair_b = [f for f in fingers if f.ids["G"] == id_b]
    if not pair_a or not pair_b:
        fail(f"no pair device has its gate on {gate_a if not pair_a else gate_b}")

    # tail is the one diffusion net every pair finger shares; mir and n1 are the drains
    shared = set.intersection(*(f.diffusion() for f in pair_a + pair_b)) - {None}
    if len(shared) != 1:
        fail(f"the pair fingers share {len(shared)} diffusion nets, not the one tail")
    tail = shared.pop()
    mir, n1 = other_net(pair_a, tail, f"{gate_a} pair"), other_net(pair_b, tail, f"{gate_b} pair")

    mirror = [f for f in fingers if f.ids["G"] == mir]
    mirror_a = [f for f in mirror if mir in f.diffusion() and n1 not in f.diffusion()]
    mirror_b = [f for f in mirror if n1 in f.diffusion() and mir not in f.diffusion()]
    if len(mirror_a) + len(mirror_b) != len(mirror):
        fail("a finger gated by the mirror net reaches neither or both pair drains")
    if not mirror_a or not mirror_b:
        fail(f"no mirror {'diode' if not mirror_a else 'output'} finger found")

    # dummies are the fingers gated by a supply
    supply_ids = {labelled(circuit, name) for name in supplies}
    figures = {"dummy_gate_um2": sum(f.area for f in fingers if f.ids["G"] in supply_ids) * dbu ** 2}
    for group, a, b in (("pair", pair_a, pair_b), ("mirror", mirror_a, mirror_b)):
        points = {}
        for side, members in (("a", a), ("b", b)):
            area = sum(f.area for f in members)
            points[side] = (sum(f.area * f.x for f in members) / area * dbu,
                            sum(f.area * f.y for f in members) / area * dbu)
            figures[f"{group}_{side}_x_um"], figures[f"{group}_{side}_y_um"] = points[side]
        figures[f"{group}_dx_um"] = points["b"][0] - points["a"][0]
        figures[f"{group}_dy_um"] = points["b"][1] - points["a"][1]
    for group, a, b in (("pair", pair_a, pair_b), ("mirror", mirror_a, mirror_b)):
        figures[f"{group}_a_fingers"] = sum(f.count for f in a)
        figures[f"{group}_b_fingers"] = sum(f.count for f in b)
    return figures


# ---------------------------------------------------------------- report

def show(value):
    if isinstance(value, int):
        return str(value)
    return f"{round(value, 3) + 0.0:.3f}"


def main():
    require_own_tempdir(fail)
    gds_path, netlist_path = argument("gds"), argument("netlist")
    layout, top = read_cell(gds_path)
    gate_a, gate_b, supplies = read_topology(netlist_path)
    figures = areas(layout, top)
    l2n, circuit = extract(layout, top)
    figures |= centroids(l2n, circuit, gate_a, gate_b, supplies, layout.dbu)
    # nothing goes to stdout before every figure is known
    print("\n".join(f"{name} = {show(value)}" for name, value in figures.items()))


main()
