"""two_stage layout on the SG13_dev PCells, sizes from the netlist, lengths in nm."""
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist as spice  # noqa: E402
from tempdir import require_own_tempdir  # noqa: E402

# the top cell is named after the spec (-rd cell=NAME), two_stage when not given
CELL = globals().get("cell") or "two_stage"
LIB = "SG13_dev"

# the topology this layout draws: instance -> (nodes, model)
TOPOLOGY = {
    "XM1": ("mir inn tail vss", "sg13_lv_nmos"),
    "XM2": ("n1 inp tail vss", "sg13_lv_nmos"),
    "XM3": ("mir mir vdd vdd", "sg13_lv_pmos"),
    "XM4": ("n1 mir vdd vdd", "sg13_lv_pmos"),
    "XM5": ("tail ibias vss vss", "sg13_lv_nmos"),
    "XM6": ("out n1 vdd vdd", "sg13_lv_pmos"),
    "XM7": ("out ibias vss vss", "sg13_lv_nmos"),
    "XM8": ("ibias ibias vss vss", "sg13_lv_nmos"),
    "XRz": ("n1 nz vss", "rppd"),
    "XCc": ("nz out", "cap_cmim"),
}

# GDS layers (number, datatype); text on a metal: datatype 25
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "m1.text": (8, 25), "m3.text": (30, 25),
}

# rules and spacings used here, nm
BAR_P = 800        # ptap bar width
BAR_N = 1000       # ntap bar width (NBL.a: its nBuLay >= 1 um)
JOINT = 200        # Activ gap between two bars of a ring, filled by a joint patch
GAP_BAR = 400      # tie bar Activ to nearest poly
FINGER_EXT = 180   # PCell gate poly beyond Activ
STRAP_OFF = 540    # Activ edge to gate strap centre
STRAP_POLY = 150   # half height of the poly strap
STRAP_M1 = 130     # half height of the Metal1 strap
STRAP_MIN = 400    # least Metal1 strap length (M1.d)
DEV_GAP = 600      # Activ to Activ between devices in a row
DUMMY_GAP = 500    # Activ gap between the pair and its dummies
ROW_MARGIN = 700   # device Activ to the ring's inner edge, x
NW_GAP = 620       # last ptap bar to NWell edge
NW_OVER = 240      # NWell beyond ntap Activ
P_TOP = 600        # PMOS Activ to the ntap bar above it (pSD 300 beyond Activ)
TRACK_HALF = 130   # Metal2 track / Metal3 trunk half width
TRACK_PITCH = 520
TRACK_MARGIN = 250  # first track centre to Activ edge
TRUNK_PITCH = 600
CHANNEL_GAP = 600  # NWell edge to the first trunk's edge
AUX_GAP = 400      # ptap bar to the ptap bar of the ring beside the PMOS ring
PAD = 240          # half size of a via stack's metal pads (min area 0.144 um2)
RZ_FOLD = 5000     # least piece length of a folded Rz, heads included
RZ_GAP = 600       # between the pieces of a folded Rz
FOLD_GAIN = 0.03   # least area saved by folding Rz further
TRUNK_ORDER = ["tail", "ibias", "inn", "inp", "mir", "out", "n1"]  # left to right; n1 last (its Metal2 link to Rz)
PINS_ON_TRUNK = ["inp", "inn", "out", "ibias"]

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)
L = {name: ly.layer(*ld) for name, ld in LAYERS.items()}


def fail(message):
    sys.stderr.write(f"two_stage.py: {message}\n")
    sys.exit(1)


def um(nm):
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".") + "u"


def box(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(layer, text, x, y):
    top.shapes(L[layer + ".text"]).insert(pya.Text(text, pya.Trans(x, y)))


def pcell(name, **params):
    cell = ly.create_cell(name, LIB, {k: str(v) for k, v in params.items()})
    if cell is None:
        fail(f"the library {LIB} has no PCell {name}; is KLAYOUT_PATH set to the kit's klayout folder?")
    return cell


def shapes_in(cell, layer):
    found, it = set(), cell.begin_shapes_rec(L[layer])
    while not it.at_end():
        if not it.shape().is_text():
            b = it.shape().bbox().transformed(it.trans())
            found.add((b.left, b.bottom, b.right, b.top))
        it.next()
    return [pya.Box(*b) for b in sorted(found)]


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))


# ---------------------------------------------------------------- netlist

def read_devices(path):
    try:
        devs = spice.read(path, CELL)
    except (OSError, ValueError) as e:
        fail(str(e))
    for name, (nodes, model) in TOPOLOGY.items():
        if name not in devs:
            fail(f"{path}: no instance {name}")
        if devs[name].nodes != nodes.split() or devs[name].model != model:
            fail(f"{path}: {name} is '{' '.join(devs[name].nodes)} {devs[name].model}', "
                 f"this layout draws '{nodes} {model}'")
    # the rppd PCell quietly draws 0.5 um for anything shorter, which LVS then refuses
    if devs["XRz"].params.get("l", 0) < 0.5e-6:
        fail(f"{path}: XRz l={devs['XRz'].params.get('l', 0) * 1e6:g}u is under the rppd minimum of 0.5u")
    for dev in devs.values():
        if dev.model.endswith(("nmos", "pmos")):
            try:
                spice.finger_nm(dev)
            except ValueError as e:
                fail(str(e))
    return devs


# ---------------------------------------------------------------- transistors

class Mos:
    """nmos or pmos PCell, measured from its Activ's lower left corner."""

    def __init__(self, kind, wf, l, ng):
        self.kind, self.wf, self.l, self.ng = kind, wf, l, ng
        self.cell = pcell(kind, w=um(wf * ng), l=um(l), ng=ng)
        act = self.cell.bbox_per_layer(L["activ"])
        self.x0, self.y0 = act.left, act.bottom
        self.width, self.height = act.width(), act.height()
        self.strips = [(b.left + b.right) // 2 - act.left for b in shapes_in(self.cell, "m1")]
        self.strips = sorted(set(self.strips))
        self.gates = sorted({(b.left - act.left, b.right - act.left) for b in shapes_in(self.cell, "poly")})
        if len(self.strips) != ng + 1 or len(self.gates) != ng:
            fail(f"the {kind} PCell (w={um(wf * ng)} l={um(l)} ng={ng}) drew {len(self.strips)} contact strips "
                 f"and {len(self.gates)} gates, not {ng + 1} and {ng}")

    def place(self, x, y):
        place(self.cell, x - self.x0, y - self.y0)
        self.ax, self.ay = x, y
        self.top = y + self.height
        self.sx = [x + s for s in self.strips]
        self.gx = [(x + a, x + b) for a, b in self.gates]
        return self


_measured = {}


def mos_width(kind, wf, l, ng):
    key = (kind, wf, l)
    if key not in _measured:
        one, two = Mos(kind, wf, l, 1).width, Mos(kind, wf, l, 2).width
        _measured[key] = (one, two - one)
    one, pitch = _measured[key]
    return one + (ng - 1) * pitch


def interdigitate(ng, swap=False):
    """Owner of each gate and net of each strip ('S' source, 0 or 1 a drain) of A and B in one diffusion.

    Even ng: two-finger units around a drain in the order A B B A, repeated, so ng = 2 gives
    A A B B (no common centroid) and ng = 4 gives A A B B B B A A. Odd ng: one finger of A at
    the left end, one of B at the right, B A A B units between.
    """
    a, b = (1, 0) if swap else (0, 1)
    if ng % 2 == 0:
        units = [(a, b, b, a)[i % 4] for i in range(ng)]
        owners = [u for u in units for _ in (0, 1)]
        strips = ["S" if j % 2 == 0 else owners[j - 1] for j in range(2 * ng + 1)]
    else:
        units = [(b, a, a, b)[i % 4] for i in range(ng - 1)]
        owners = [a] + [u for u in units for _ in (0, 1)] + [b]
        strips = [owners[min(j, 2 * ng - 1)] if j % 2 == 0 else "S" for j in range(2 * ng + 1)]
    return owners, strips


# ---------------------------------------------------------------- wiring primitives

def via1(x, y):
    box("v1", x - 95, y - 95, x + 95, y + 95)
    box("m1", x - 105, y - 145, x + 105, y + 145)
    box("m2", x - 145, y - TRACK_HALF, x + 145, y + TRACK_HALF)


def via2(x, y):
    box("v2", x - 95, y - 95, x + 95, y + 95)
    box("m2", x - 145, y - TRACK_HALF, x + 145, y + TRACK_HALF)
    box("m3", x - TRACK_HALF, y - 145, x + TRACK_HALF, y + 145)


VIAS = ["v1", "v2", "v3", "v4", "tv1"]
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]


def via_stack(x, y, lo, hi):
    """Metal lo to metal hi, 1 = Metal1 to 6 = TopMetal1."""
    for k in range(lo, hi):
        half = 210 if VIAS[k - 1] == "tv1" else 95
        box(VIAS[k - 1], x - half, y - half, x + half, y + half)
    for k in range(lo, hi + 1):
        pad = 820 if k == 6 else 310 if (k == 5 and hi == 6) else PAD
        box(METALS[k - 1], x - pad, y - pad, x + pad, y + pad)


def track(y, x0, x1):
    box("m2", x0, y - TRACK_HALF, x1, y + TRACK_HALF)


def to_trunk(net, y, x_from):
    """Metal2 to the net's trunk; beside the second ptap ring it crosses that ring in Metal4."""
    if jog_x is None:
        track(y, x_from, trunk_x[net] + 145)
        taps[net].append((y, 2))
        return
    track(y, x_from, jog_x + 145)
    via2(jog_x, y)
    box("m3", jog_x - 145, y - TRACK_HALF, jog_x + 645, y + TRACK_HALF)
    box("v3", jog_x + 405, y - 95, jog_x + 595, y + 95)
    box("m4", jog_x + 355, y - TRACK_HALF, trunk_x[net] + 145, y + TRACK_HALF)
    taps[net].append((y, 4))


def gate_strap(gates, y_edge, side, net, stub_to=False, reach=()):
    """Poly and Metal1 strap over the gates, above the Activ edge (side +1) or below (-1).

    The Metal1 also spans the strips at reach (x), which join the strap from the Activ.
    """
    yc = y_edge + side * STRAP_OFF
    for a, b in gates:
        box("poly", a, y_edge + side * (FINGER_EXT - 100), b, yc)
    x0, x1 = min(a for a, _ in gates), max(b for _, b in gates)
    box("poly", x0 - 100, yc - STRAP_POLY, x1 + 100, yc + STRAP_POLY)
    centres = [(a + b) // 2 // 5 * 5 for a, b in gates]
    for xc in centres:
        box("cont", xc - 80, yc - 80, xc + 80, yc + 80)
    lo, hi = min(centres + list(reach)) - 130, max(centres + list(reach)) + 130
    # a strap over one gate is too small for M1.d (0.09 um2), so it is drawn at least this long
    if hi - lo < STRAP_MIN:
        lo, hi = (lo + hi) // 2 - STRAP_MIN // 2, (lo + hi) // 2 + STRAP_MIN // 2
    box("m1", lo, yc - STRAP_M1, hi, yc + STRAP_M1)
    if stub_to:
        xv = max(centres)
        via1(xv, yc)
        to_trunk(net, yc, xv - 145)
    return yc


def m1_line(x, y0, y1):
    box("m1", x - 80, y0, x + 80, y1)


def tracks_over(nets, y0, y1, what):
    ys = {}
    room = y1 - y0 - 2 * TRACK_MARGIN
    if nets and (len(nets) - 1) * TRACK_PITCH > room:
        fail(f"{what}: finger width {(y1 - y0) / 1000:g} um holds no {len(nets)} Metal2 tracks "
             f"({((len(nets) - 1) * TRACK_PITCH + 2 * TRACK_MARGIN) / 1000:g} um needed)")
    step = room // max(1, len(nets) - 1) if len(nets) > 1 else 0
    step = min(step, 2 * TRACK_PITCH) // 10 * 10
    start = y0 + TRACK_MARGIN if len(nets) > 1 else (y0 + y1) // 2 // 10 * 10
    for i, net in enumerate(nets):
        ys[net] = start + i * step
    return ys


def row_nets(row):
    """Drain nets of a row; M8's drain is on its gate strap."""
    nets = set()
    for item in row:
        if isinstance(item, Matched):
            nets |= {"mir", "n1"}
        elif item.dev != "XM8":
            nets.add(TOPOLOGY[item.dev][0].split()[0])
    return sorted(nets, key=TRUNK_ORDER.index)


def band(row):
    """Room for the tracks beside a row whose fingers are too short to hold them, else 0."""
    n = len(row_nets(row))
    if n == 0 or (n - 1) * TRACK_PITCH + 2 * TRACK_MARGIN <= min(i.height for i in row):
        return 0
    return n * TRACK_PITCH + TRACK_MARGIN


def tracks_in_band(nets, y0):
    return {net: y0 + TRACK_MARGIN + i * TRACK_PITCH for i, net in enumerate(nets)}


def connect_strips(strip_nets, ys, carried=False):
    """Strips (x, net, Activ edge) to their tracks; carried: the tracks lie in a band beside the row."""
    xs = {}
    for x, net, edge in strip_nets:
        if net in ys:
            via1(x, ys[net])
            if carried:
                m1_line(x, min(edge, ys[net] - 145), max(edge, ys[net] + 145))
            xs.setdefault(net, []).append(x)
    for net, y in ys.items():
        to_trunk(net, y, min(xs[net]) - 145)


# ---------------------------------------------------------------- rows

def row_width(items):
    return sum(item.width for item in items) + DEV_GAP * (len(items) - 1)


class Section:
    """Fingers of one device in a PCell of their own; LVS merges the parallel parts."""

    def __init__(self, dev, kind, wf, l, ng):
        self.dev, self.kind, self.wf, self.l, self.ng = dev, kind, wf, l, ng
        self.width = mos_width(kind, wf, l, ng)
        self.height = wf


class Matched:
    """Two equal devices in one diffusion; the pair also has a dummy at each end."""

    def __init__(self, kind, wf, l, ng, dummies, swap=False):
        self.kind, self.wf, self.l, self.ng, self.dummies, self.swap = kind, wf, l, ng, dummies, swap
        self.width = mos_width(kind, wf, l, 2 * ng)
        if dummies:
            self.width += 2 * (mos_width(kind, wf, l, 1) + DUMMY_GAP)
        self.height = wf


def pack(items, width):
    """Greedy rows; a Section that does not fit is split at a finger."""
    rows, row, room = [], [], width
    queue = list(items)
    while queue:
        item = queue.pop(0)
        need = item.width + (DEV_GAP if row else 0)
        if need <= room:
            row.append(item)
            room -= need
            continue
        if isinstance(item, Section) and item.ng > 1:
            fit = item.ng - 1
            while fit >= 1 and mos_width(item.kind, item.wf, item.l, fit) + (DEV_GAP if row else 0) > room:
                fit -= 1
            if fit >= 1:
                part = Section(item.dev, item.kind, item.wf, item.l, fit)
                rest = Section(item.dev, item.kind, item.wf, item.l, item.ng - fit)
                row.append(part)
                rows.append(row)
                row, room = [], width
                queue.insert(0, rest)
                continue
        if row:
            rows.append(row)
            row, room = [], width
            queue.insert(0, item)
        else:  # wider than a row on its own
            rows.append([item])
    if row:
        rows.append(row)
    return rows


def nmos_bias_row(row, x0, y_bar_top):
    """M8, M5, M7; returns the bottom of the next bar."""
    carried = band(row)
    y = y_bar_top + GAP_BAR + carried + FINGER_EXT
    x = x0
    strip_nets, gates, diodes, ytop = [], [], [], y + max(i.height for i in row)
    for item in row:
        m = Mos("nmos", item.wf, item.l, item.ng).place(x, y)
        x += item.width + DEV_GAP
        drain = TOPOLOGY[item.dev][0].split()[0]
        for j, sx in enumerate(m.sx):
            if j % 2 == 0:
                m1_line(sx, y_bar_top - 300, y)  # source to vss bar
            elif item.dev == "XM8":
                m1_line(sx, m.top, ytop + STRAP_OFF)  # diode: drain to gate strap
                diodes.append(sx)
            else:
                strip_nets.append((sx, drain, y))
        gates += m.gx
    nets = row_nets(row)
    if carried:
        connect_strips(strip_nets, tracks_in_band(nets, y_bar_top + GAP_BAR), carried=True)
    else:
        connect_strips(strip_nets, tracks_over(nets, y, min(y + i.height for i in row), "bias row"))
    for a, b in gates:  # fingers of shorter devices reach the common strap
        box("poly", a, y, b, ytop + FINGER_EXT)
    gate_strap(gates, ytop, +1, "ibias", stub_to=True, reach=diodes)
    return ytop + STRAP_OFF + STRAP_POLY + GAP_BAR


def dummy(kind, wf, l, x, y, side_bar):
    """One finger in its own diffusion, every terminal on the bar below."""
    m = Mos(kind, wf, l, 1).place(x, y)
    yc = gate_strap(m.gx, y, -1, None)
    box("m1", m.sx[0] - 80, side_bar - 300, m.sx[1] + 80, yc + STRAP_M1)
    box("m1", m.sx[0] - 80, yc - STRAP_M1, m.sx[1] + 80, m.top)
    return m


PAIR_NETS = ["tail", "mir", "n1"]


def pair_band(item):
    """Room for the pair's tracks between its Activ and the inp strap when the fingers are short, else 0."""
    n = len(PAIR_NETS)
    if (n - 1) * TRACK_PITCH + 2 * TRACK_MARGIN <= item.height:
        return 0
    return n * TRACK_PITCH + TRACK_MARGIN


def pair_row(item, x0, y_bar_top):
    """Dummy, M1 and M2 in one diffusion, dummy; unswapped, both end fingers are M1's."""
    y = y_bar_top + GAP_BAR + STRAP_OFF + STRAP_POLY
    x = x0
    if item.dummies:
        dummy("nmos", item.wf, item.l, x, y, y_bar_top)
        x += mos_width("nmos", item.wf, item.l, 1) + DUMMY_GAP
    m = Mos("nmos", item.wf, item.l, 2 * item.ng).place(x, y)
    x += m.width + DUMMY_GAP
    if item.dummies:
        dummy("nmos", item.wf, item.l, x, y, y_bar_top)
    owners, strips = interdigitate(item.ng, item.swap)
    net = {"S": "tail", 0: "mir", 1: "n1"}
    inp_gates = [g for g, o in zip(m.gx, owners) if o == 1]
    carried = pair_band(item)
    if carried:
        # tracks above the Activ; the inp fingers run on in poly under them to their strap
        strip_nets = [(sx, net[s], m.top) for sx, s in zip(m.sx, strips)]
        connect_strips(strip_nets, tracks_in_band(PAIR_NETS, m.top), carried=True)
        for a, b in inp_gates:
            box("poly", a, m.top, b, m.top + carried + FINGER_EXT)
    else:
        strip_nets = [(sx, net[s], y) for sx, s in zip(m.sx, strips)]
        connect_strips(strip_nets, tracks_over(PAIR_NETS, y, m.top, "input pair"))
    gate_strap([g for g, o in zip(m.gx, owners) if o == 0], y, -1, "inn", stub_to=True)
    gate_strap(inp_gates, m.top + carried, +1, "inp", stub_to=True)
    return m.top + carried + STRAP_OFF + STRAP_POLY + GAP_BAR


def pmos_row(row, x0, y_bar_top, y_next):
    """M3 and M4 in one diffusion (no dummies), M6; y_next is the bottom of the bar above."""
    y = y_bar_top + GAP_BAR + STRAP_OFF + STRAP_POLY
    x = x0
    strip_nets = []
    for item in row:
        if isinstance(item, Matched):  # mirror: A = M3 (diode, mir), B = M4 (n1)
            m = Mos("pmos", item.wf, item.l, 2 * item.ng).place(x, y)
            owners, strips = interdigitate(item.ng)
            diodes = []
            for sx, s in zip(m.sx, strips):
                if s == "S":
                    m1_line(sx, m.top, y_next + 300)
                else:
                    strip_nets.append((sx, "mir" if s == 0 else "n1", m.top))
                    if s == 0:
                        m1_line(sx, y - STRAP_OFF, y)
                        diodes.append(sx)
            gate_strap(m.gx, y, -1, "mir", reach=diodes)
        else:  # M6: drain out, gate n1
            m = Mos("pmos", item.wf, item.l, item.ng).place(x, y)
            for j, sx in enumerate(m.sx):
                if j % 2 == 0:
                    m1_line(sx, m.top, y_next + 300)
                else:
                    strip_nets.append((sx, "out", m.top))
            gate_strap(m.gx, y, -1, "n1", stub_to=True)
        x += item.width + DEV_GAP
    nets = row_nets(row)
    if band(row):
        ytop = y + max(i.height for i in row)
        connect_strips(strip_nets, tracks_in_band(nets, ytop + P_TOP - 300), carried=True)
    else:
        connect_strips(strip_nets, tracks_over(nets, y, min(y + i.height for i in row), "PMOS row"))
    x_end = x - DEV_GAP
    box("psd", x0 - 180, y - 300, x_end + 180, y + max(i.height for i in row) + 300)


# ---------------------------------------------------------------- tie rings

def tie_ring(kind, x0, x1, bars):
    """ptap1 or ntap1 bars, a bar at each y of bars; a patch of Activ and Metal1 closes each joint."""
    bw = BAR_P if kind == "ptap1" else BAR_N
    y0, y1 = bars[0], bars[-1] + bw
    for x in (x0, x1 - bw):
        place(pcell(kind, w=um(bw), l=um(y1 - y0)), x, y0)
    inner = x1 - x0 - 2 * (bw + JOINT)
    for y in bars:
        place(pcell(kind, w=um(inner), l=um(bw)), x0 + bw + JOINT, y)
        for xj in (x0 + bw, x1 - bw - JOINT):
            box("activ", xj, y, xj + JOINT, y + bw)
            box("m1", xj - 500, y + 100, xj + JOINT + 500, y + bw - 100)
            if kind == "ptap1":
                box("psd", xj - 30, y - 30, xj + JOINT + 30, y + bw + 30)
    return y0, y1


# ---------------------------------------------------------------- Rz and Cc

def rz_folds(devs):
    """Piece counts to try for Rz: odd, and every piece at least RZ_FOLD long with its heads."""
    rz = devs["XRz"]
    if int(rz.params.get("b", 0)):
        return [1]
    length = round(rz.nm("l"))
    heads = pcell("rppd", w=um(round(rz.nm("w"))), l=um(length), b="0").bbox().height() - length
    counts, pieces = [1], 3
    while length / pieces + heads >= RZ_FOLD:
        counts.append(pieces)
        pieces += 2
    return counts


def rz_and_cc(devs, x_left, y_base, pieces=1, draw=True):
    """Rz lying under Cc; returns the box they take.

    The cmim plates are Metal5 (MINUS, on out) and TopMetal1 (PLUS, on nz), so nz climbs from
    Rz's head to TopMetal1 and out reaches MINUS through a Metal5 tab and Metal4.
    """
    rz, cc = devs["XRz"], devs["XCc"]
    bends = int(rz.params.get("b", 0))
    length = round(rz.nm("l"))
    rcell = pcell("rppd", w=um(round(rz.nm("w"))), l=um(length), b=str(bends))
    ccell = pcell("cmim", w=um(round(cc.nm("w"))), l=um(round(cc.nm("l"))))
    plate, tm1 = ccell.bbox(), ccell.bbox_per_layer(L["tm1"])

    # LVS merges the pieces of a folded Rz back into one rppd of the summed length
    if pieces > 1:
        rcell = pcell("rppd", w=um(round(rz.nm("w"))), l=um(round(length / pieces / 10) * 10), b="0")
    r90 = pya.Trans(1, False, 0, 0)
    rb = rcell.bbox().transformed(r90)
    heads = sorted((b.transformed(r90) for b in shapes_in(rcell, "m1")), key=lambda b: b.left)
    if len(heads) < 2:
        fail("the rppd PCell drew no two Metal1 heads")
    h1, h2 = heads[0], heads[-1]
    pitch = rb.height() + RZ_GAP
    cx = x_left + 1000 - plate.left  # 1 um left of the plate for the out tab
    dx = cx + tm1.right - 1320 - h2.center().x  # nz head under Cc's TopMetal1
    if dx + rb.left < x_left:
        cx += x_left - (dx + rb.left)
        dx = x_left - rb.left
    dy = y_base - rb.bottom
    hy_n1 = h1.center().y + dy
    hy = hy_n1 + (pieces - 1) * pitch
    cy = hy + 310 + 600 - plate.bottom  # nz's Metal5 pad 0.6 um below the plate
    if not draw:
        return pya.Box(x_left, y_base, max(cx + plate.right, dx + rb.right), cy + plate.top)
    hx1, hx2 = h1.center().x + dx, h2.center().x + dx

    # Rz pieces bottom up, joined head to head in Metal1, n1 on the first and nz on the last
    for i in range(pieces):
        top.insert(pya.CellInstArray(rcell.cell_index(), pya.Trans(1, False, dx, dy + i * pitch)))
        if i + 1 < pieces:
            head = h2 if i % 2 == 0 else h1
            box("m1", head.left + dx, hy_n1 + i * pitch, head.right + dx, hy_n1 + (i + 1) * pitch)
    place(ccell, cx, cy)
    # nz: up to TopMetal1, then straight up into Cc's PLUS plate
    via_stack(hx2, hy, 1, 6)
    box("tm1", hx2 - 820, hy - 820, hx2 + 820, cy + tm1.bottom + 1640)
    # n1: Via1 on the left head, Metal2 to the n1 trunk
    via1(hx1, hy_n1)
    track(hy_n1, trunk_x["n1"] - 145, hx1 + 145)
    taps["n1"].append((hy_n1, 2))
    # out: Metal5 tab at the plate's lower left corner, Via4, Metal4 to the out trunk
    oy = cy + plate.bottom + 500
    tab_x = cx + plate.left - 900
    box("m5", tab_x, oy - 400, cx + plate.left + 100, oy + 400)
    for vx in (tab_x + 190, tab_x + 610):
        for vy in (oy - 210, oy + 210):
            box("v4", vx - 95, vy - 95, vx + 95, vy + 95)
    box("m4", trunk_x["out"] - 145, oy - 400, tab_x + 800, oy + 400)
    box("v3", trunk_x["out"] - 95, oy - 95, trunk_x["out"] + 95, oy + 95)  # Cc's only via to the out trunk
    taps["out"].append((oy, 3))


def trunk(net, x):
    """Metal3 trunk; a tap on layer 2 gets Via2, on 4 Via3, on 3 a Metal4 pad (its Via3 is the caller's)."""
    ys = [y for y, _ in taps[net]]
    lo, hi = min(ys), max(ys)
    if hi - lo < 1000:
        lo, hi = (lo + hi) // 2 - 500, (lo + hi) // 2 + 500
    box("m3", x - TRACK_HALF, lo - 145, x + TRACK_HALF, hi + 145)
    for y, layer in taps[net]:
        if layer == 2:
            via2(x, y)
        else:
            if layer == 4:
                box("v3", x - 95, y - 95, x + 95, y + 95)
            box("m3", x - TRACK_HALF, y - 145, x + TRACK_HALF, y + 145)
            box("m4", x - 145, y - TRACK_HALF, x + 145, y + TRACK_HALF)
    if net in PINS_ON_TRUNK:
        label("m3", net, x, (lo + hi) // 2)


# ---------------------------------------------------------------- floorplan

def groups(devs):
    """Bias sections, the pair in one row, the pair in two rows, PMOS items."""
    def size(name):
        d = devs[name]
        wf, ng = spice.finger_nm(d)
        return wf, int(round(d.nm("l"))), ng

    for a, b in (("XM1", "XM2"), ("XM3", "XM4")):
        if size(a) != size(b):
            fail(f"{a} and {b} are drawn interdigitated and must have equal w, l, ng: {size(a)} vs {size(b)} nm")
    bias = [Section(n, "nmos", *size(n)) for n in ("XM8", "XM5", "XM7")]
    wf, l, ng = size("XM1")
    pair_one = [Matched("nmos", wf, l, ng, True)]
    pair_two = [Matched("nmos", wf, l, ng // 2, True), Matched("nmos", wf, l, ng // 2, True, swap=True)] \
        if ng % 2 == 0 else None
    pmos = [Matched("pmos", *size("XM3"), False), Section("XM6", "pmos", *size("XM6"))]
    return bias, pair_one, pair_two, pmos


def bias_h(row):
    return GAP_BAR + band(row) + FINGER_EXT + max(i.height for i in row) + STRAP_OFF + STRAP_POLY + GAP_BAR


def pair_h(item):
    return 2 * (GAP_BAR + STRAP_OFF + STRAP_POLY) + item.height + pair_band(item)


def pmos_h(row):
    return GAP_BAR + STRAP_OFF + STRAP_POLY + max(i.height for i in row) + P_TOP + band(row)


def ring_w(rows, bar):
    return max(row_width(r) for r in rows) + 2 * (bar + ROW_MARGIN) if rows else 0


_columns = {}


class Plan:

    def __init__(self, devs, bias_rows, pair_rows, pmos_rows, aux_rows):
        self.bias_rows, self.pair_rows, self.pmos_rows, self.aux_rows = bias_rows, pair_rows, pmos_rows, aux_rows
        nmos_w = ring_w(bias_rows + [[i] for i in pair_rows], BAR_P)
        pmos_w, aux_w = ring_w(pmos_rows, BAR_N), ring_w(aux_rows, BAR_P)
        self.ring_x0 = NW_OVER
        self.aux_x0 = 2 * NW_OVER + pmos_w + NW_GAP
        self.right = max(NW_OVER + nmos_w, self.aux_x0 + aux_w if aux_rows else NW_OVER + pmos_w)
        self.pmos_x1 = NW_OVER + pmos_w if aux_rows else self.right
        self.nmos_h = BAR_P + sum(bias_h(r) + BAR_P for r in bias_rows) + sum(pair_h(i) + BAR_P for i in pair_rows)
        band = NW_GAP + NW_OVER + BAR_N + sum(pmos_h(r) + BAR_N for r in pmos_rows) + NW_OVER
        if aux_rows:
            band = max(band, AUX_GAP + BAR_P + sum(bias_h(r) + BAR_P for r in aux_rows))
        first = self.right + NW_OVER + CHANNEL_GAP + TRACK_HALF
        self.trunk_x = {net: first + i * TRUNK_PITCH for i, net in enumerate(TRUNK_ORDER)}
        self.col_x = self.trunk_x[TRUNK_ORDER[-1]] + 1200
        best = None
        for pieces in rz_folds(devs):
            if pieces not in _columns:
                _columns[pieces] = rz_and_cc(devs, 0, 0, pieces, draw=False)
            col = _columns[pieces]
            width, height = self.col_x + col.right, max(self.nmos_h + band, col.top)
            # every fold adds two contact heads in series with Rz, so it must save FOLD_GAIN of the area
            if best is None or width * height < (1 - FOLD_GAIN) * best[0] * best[1]:
                best = width, height, pieces
        self.width, self.height, self.rz_pieces = best


def floorplan(devs):
    """Row width and bias devices beside the PMOS ring, for the least bounding box."""
    bias, pair_one, pair_two, pmos = groups(devs)
    fixed = [i for i in pmos + (pair_two or pair_one) if isinstance(i, Matched)]
    widest = max([i.width for i in fixed] + [mos_width(i.kind, i.wf, i.l, 1) for i in bias + pmos if isinstance(i, Section)])
    total = sum(i.width for i in bias + pmos + pair_one)
    best = None
    for aside in ((), ("XM8",), ("XM5",), ("XM8", "XM5")):
        main_bias = [i for i in bias if i.dev not in aside]
        aux = [i for i in bias if i.dev in aside]
        for wt in range(widest, total + 1000, 500):
            pairs = pair_one if pair_one[0].width <= wt or not pair_two else pair_two
            plan = Plan(devs, pack(main_bias, wt), pairs, pack(pmos, wt), pack(aux, wt) if aux else [])
            if best is None or plan.width * plan.height < best.width * best.height:
                best = plan
    return best


def main():
    global trunk_x, taps, jog_x
    require_own_tempdir(fail)
    devs = read_devices(netlist)
    plan = floorplan(devs)
    trunk_x, taps, jog_x = plan.trunk_x, {net: [] for net in TRUNK_ORDER}, None
    x0, x1 = plan.ring_x0, plan.right
    # NMOS: bias rows and pair rows in a ptap ring, a bar between rows
    y, bars = 0, [0]
    for row in plan.bias_rows:
        y = nmos_bias_row(row, x0 + BAR_P + ROW_MARGIN, y + BAR_P)
        bars.append(y)
    for item in plan.pair_rows:
        y = pair_row(item, x0 + BAR_P + ROW_MARGIN, y + BAR_P)
        bars.append(y)
    tie_ring("ptap1", x0, x1, bars)
    label("m1", "vss", x0 + BAR_P // 2, (bars[0] + bars[-1]) // 2)
    y_top = y + BAR_P
    # bias devices beside the PMOS ring: their own ptap ring, Metal1 to the ring below
    if plan.aux_rows:
        ya = y_top + AUX_GAP
        abars = [ya]
        for row in plan.aux_rows:
            ya = nmos_bias_row(row, plan.aux_x0 + BAR_P + ROW_MARGIN, ya + BAR_P)
            abars.append(ya)
        tie_ring("ptap1", plan.aux_x0, x1, abars)
        box("m1", plan.aux_x0 + BAR_P + JOINT, y_top - 300, x1 - BAR_P - JOINT, abars[0] + 300)
        jog_x = plan.pmos_x1 + NW_OVER + 200
    # PMOS: ntap ring in one NWell
    nw_y0 = y_top + NW_GAP
    y = nw_y0 + NW_OVER
    nbars = [y]
    for row in plan.pmos_rows:
        y_next = y + BAR_N + pmos_h(row)
        pmos_row(row, x0 + BAR_N + ROW_MARGIN, y + BAR_N, y_next)
        y = y_next
        nbars.append(y)
    tie_ring("ntap1", x0, plan.pmos_x1, nbars)
    box("nwell", x0 - NW_OVER, nw_y0, plan.pmos_x1 + NW_OVER, y + BAR_N + NW_OVER)
    label("m1", "vdd", x0 + BAR_N // 2, (nbars[0] + nbars[-1] + BAR_N) // 2)
    # Rz and Cc right of the trunks, then the trunks
    rz_and_cc(devs, plan.col_x, 0, plan.rz_pieces)
    for net, x in trunk_x.items():
        trunk(net, x)
    # drop the PCell variants measured but not placed
    for index in [c.cell_index() for c in ly.each_cell() if c.is_top() and c.cell_index() != top.cell_index()]:
        ly.delete_cell(index)
    bb = top.dbbox()
    print(f"{CELL}: {bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2; rows: "
          f"{len(plan.bias_rows)} bias, {len(plan.pair_rows)} pair, {len(plan.pmos_rows)} PMOS, "
          f"{len(plan.aux_rows)} beside the PMOS ring; Rz in {plan.rz_pieces} piece{'s' if plan.rz_pieces > 1 else ''}")
    os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
    ly.write(gds)


main()
