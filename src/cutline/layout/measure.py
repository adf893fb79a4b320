"""Area figures and matched-device centroids of a laid-out op-amp, read back from its GDS."""
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist as spice  # noqa: E402
from extract import Extracted, LayoutError, groups, read_cell, region, weighted_centre  # noqa: E402
from tempdir import require_own_tempdir  # noqa: E402

CELL = globals().get("cell") or "two_stage"

DEVICE_HALO_UM = 0.3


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


# ---------------------------------------------------------------- geometry

def areas(layout, top):
    def merged(name):
        return region(layout, top, name).merged()

    um2 = layout.dbu ** 2
    activ, poly, mim = merged("activ"), merged("poly"), merged("mim")
    # the rppd body as the kit's LVS deck derives it
    rz = (merged("polyres") & merged("psd") & merged("salblock")) - merged("nsd")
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

def centroids(extracted, gate_a, gate_b, supplies):
    found = groups(extracted, gate_a, gate_b)
    # dummies are the fingers gated by a supply
    supply_ids = {extracted.labelled(name) for name in supplies}
    dbu = extracted.dbu
    figures = {"dummy_gate_um2": sum(f.area for f in extracted.fingers if f.ids["G"] in supply_ids) * dbu ** 2}
    for group, (a, b) in found.items():
        points = {"a": weighted_centre(a, dbu), "b": weighted_centre(b, dbu)}
        for side in "ab":
            figures[f"{group}_{side}_x_um"], figures[f"{group}_{side}_y_um"] = points[side]
        figures[f"{group}_dx_um"] = points["b"][0] - points["a"][0]
        figures[f"{group}_dy_um"] = points["b"][1] - points["a"][1]
    for group, (a, b) in found.items():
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
    gate_a, gate_b, supplies = read_topology(netlist_path)
    try:
        layout, top = read_cell(gds_path, CELL)
        figures = areas(layout, top)
        figures |= centroids(Extracted(layout, top, CELL), gate_a, gate_b, supplies)
    except LayoutError as e:
        fail(str(e))
    # nothing goes to stdout before every figure is known
    print("\n".join(f"{name} = {show(value)}" for name, value in figures.items()))


main()
