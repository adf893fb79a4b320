"""two_stage floorplan on the SG13_dev PCells, sizes from the netlist, lengths in nm."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist as spice  # noqa: E402
import parts  # noqa: E402
from parts import gate_strap, m1_line, via1, via2, via3, via_stack  # noqa: E402
from plan import (BAR_N, BAR_P, CHANNEL_GAP, DEV_GAP, FINGER_EXT, GAP_BAR, LIFT_GAP, NW_OVER,  # noqa: E402
                  P_TOP, PAIR_GAP, PAIR_NETS, ROW_MARGIN, STRAP_OFF, STRAP_POLY, TRACK_HALF,
                  TRACK_MARGIN, TRACK_PITCH, TRUNK_ORDER, Matched, carried, floorplan, pair_row_h,
                  pmos_h, row_nets, row_width, tracks_fit)
from tempdir import require_own_tempdir  # noqa: E402

# the top cell is named after the spec (-rd cell=NAME), two_stage when not given
CELL = globals().get("cell") or "two_stage"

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
PINS_ON_TRUNK = ["inp", "inn", "out", "ibias"]
PAIR_DRAIN = {"S": "tail", 0: "mir", 1: "n1"}
MIRROR_DRAIN = {0: "mir", 1: "n1"}


def fail(message):
    sys.stderr.write(f"two_stage.py: {message}\n")
    sys.exit(1)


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
    if int(devs["XRz"].params.get("b", 0)):
        fail(f"{path}: XRz is bent (b={int(devs['XRz'].params['b'])}); this layout folds Rz itself")
    sizes = {}
    for name, dev in devs.items():
        if dev.model.endswith(("nmos", "pmos")):
            try:
                wf, ng = spice.finger_nm(dev)
            except ValueError as e:
                fail(str(e))
            sizes[name] = (wf, int(round(dev.nm("l"))), ng)
    return devs, sizes


class Router:
    """Metal2 tracks to the Metal3 trunks; a row with a group beside it climbs to Metal3 over the
    group and turns to Metal4 in the channel to cross the trunks."""

    def __init__(self, cv, plan):
        self.cv, self.plan = cv, plan
        self.taps = {net: [] for net in TRUNK_ORDER}
        self.lift_x = None
        self.jog_x = plan.right + CHANNEL_GAP + 300

    def track(self, y, x0, x1):
        self.cv.box("m2", x0, y - TRACK_HALF, x1, y + TRACK_HALF)

    def to_trunk(self, net, y, x_from):
        x_trunk = self.plan.trunk_x[net]
        if self.lift_x is None:
            self.track(y, x_from, x_trunk + 145)
            self.taps[net].append((y, 2))
            return
        self.track(y, x_from, self.lift_x + 145)
        via2(self.cv, self.lift_x, y)
        self.cv.box("m3", self.lift_x - TRACK_HALF, y - TRACK_HALF, self.jog_x + 145, y + TRACK_HALF)
        via3(self.cv, self.jog_x, y)
        self.cv.box("m4", self.jog_x - 145, y - TRACK_HALF, x_trunk + 145, y + TRACK_HALF)
        self.taps[net].append((y, 4))

    def strips(self, strip_nets, ys, carried_band=False):
        """Strips (x, net, Activ edge) to their tracks; carried_band: the tracks lie beside the row."""
        xs = {}
        for x, net, edge in strip_nets:
            if net in ys:
                via1(self.cv, x, ys[net])
                if carried_band:
                    m1_line(self.cv, x, min(edge, ys[net] - 145), max(edge, ys[net] + 145))
                xs.setdefault(net, []).append(x)
        for net, y in ys.items():
            self.to_trunk(net, y, min(xs[net]) - 145)

    def strap(self, net, yc, xv):
        via1(self.cv, xv, yc)
        self.to_trunk(net, yc, xv - 145)

    def trunks(self):
        """Metal3 trunks; a tap on layer 2 gets Via2, on 4 Via3, on 3 a Metal4 pad (its Via3 is the caller's)."""
        for net, x in self.plan.trunk_x.items():
            ys = [y for y, _ in self.taps[net]]
            if not ys:
                fail(f"the {net} trunk has no tap")
            lo, hi = min(ys), max(ys)
            if hi - lo < 1000:
                lo, hi = (lo + hi) // 2 - 500, (lo + hi) // 2 + 500
            self.cv.box("m3", x - TRACK_HALF, lo - 145, x + TRACK_HALF, hi + 145)
            for y, layer in self.taps[net]:
                if layer == 2:
                    via2(self.cv, x, y)
                else:
                    if layer == 4:
                        self.cv.box("v3", x - 95, y - 95, x + 95, y + 95)
                    self.cv.box("m3", x - TRACK_HALF, y - 145, x + TRACK_HALF, y + 145)
                    self.cv.box("m4", x - 145, y - TRACK_HALF, x + 145, y + TRACK_HALF)
            if net in PINS_ON_TRUNK:
                self.cv.label("m3", net, x, (lo + hi) // 2)


def tracks_over(nets, y0, y1):
    """Track y of each net over fingers from y0 to y1, spread evenly."""
    room = y1 - y0 - 2 * TRACK_MARGIN
    step = room // max(1, len(nets) - 1) if len(nets) > 1 else 0
    step = min(step, 2 * TRACK_PITCH) // 10 * 10
    start = y0 + TRACK_MARGIN if len(nets) > 1 else (y0 + y1) // 2 // 10 * 10
    return {net: start + i * step for i, net in enumerate(nets)}


def tracks_in_band(nets, y0):
    return {net: y0 + TRACK_MARGIN + i * TRACK_PITCH for i, net in enumerate(nets)}


# rows

def bias_row(cv, router, row, x0, bar_top):
    """Bias sections (M7, M5, M8, M5, M7) on a common gate strap; returns their right edge."""
    nets = row_nets(row)
    band = carried(len(nets), min(i.height for i in row))
    y = bar_top + GAP_BAR + band + FINGER_EXT
    ytop = y + max(i.height for i in row)
    x = x0
    strip_nets, gates, diodes = [], [], []
    for item in row:
        m = parts.Mos(cv, "nmos", item.wf, item.l, item.ng).place(x, y)
        x += item.width + DEV_GAP
        drain = TOPOLOGY[item.dev][0].split()[0]
        for j, sx in enumerate(m.sx):
            if j % 2 == 0:
                m1_line(cv, sx, bar_top - 300, y)  # source to vss bar
            elif item.dev == "XM8":
                m1_line(cv, sx, m.top, ytop + STRAP_OFF)  # diode: drain to gate strap
                diodes.append(sx)
            else:
                strip_nets.append((sx, drain, y))
        gates += m.gx
    if band:
        router.strips(strip_nets, tracks_in_band(nets, bar_top + GAP_BAR), carried_band=True)
    else:
        router.strips(strip_nets, tracks_over(nets, y, min(y + i.height for i in row)))
    for a, b in gates:  # fingers of shorter devices reach the common strap
        cv.box("poly", a, y, b, ytop + FINGER_EXT)
    yc, xv = gate_strap(cv, gates, ytop, +1, reach=diodes)
    router.strap("ibias", yc, xv)
    return x - DEV_GAP


def pair_group(cv, router, item, x0, bar_top, band_top):
    """The input pair's rows (A = M1 on inn, B = M2 on inp), inn strap below each row, inp above."""
    band = carried(len(PAIR_NETS), item.wf)
    for row in range(item.rows):
        y = bar_top + GAP_BAR + row * (pair_row_h(item) + PAIR_GAP) + STRAP_OFF + STRAP_POLY
        top = y + item.wf
        upper = row == item.rows - 1 and item.rows > 1
        gates, strips = parts.matched_row(cv, item, row, x0, y, band_top if upper else bar_top,
                                          +1 if upper else -1, +1 if upper else -1)
        if band:
            # tracks above the Activ; the inp fingers run on in poly under them to their strap
            router.strips([(sx, PAIR_DRAIN[s], top) for sx, s in strips], tracks_in_band(PAIR_NETS, top),
                          carried_band=True)
            for a, b in gates[1]:
                cv.box("poly", a, top, b, top + band + FINGER_EXT)
        else:
            router.strips([(sx, PAIR_DRAIN[s], y) for sx, s in strips], tracks_over(PAIR_NETS, y, top))
        router.strap("inn", *gate_strap(cv, gates[0], y, -1))
        router.strap("inp", *gate_strap(cv, gates[1], top + band, +1))


def pmos_row(cv, router, row, x0, bar_top, bar_next):
    """The mirror (A = M3, diode on mir; B = M4 on n1) and M6; bar_next is the bottom of the bar above."""
    y = bar_top + GAP_BAR + STRAP_OFF + STRAP_POLY
    x = x0
    strip_nets = []
    for item in row:
        if isinstance(item, Matched):
            gates, strips = parts.matched_row(cv, item, 0, x, y, bar_next, +1, -1)
            diodes = []
            for sx, s in strips:
                if s == "S":
                    m1_line(cv, sx, y + item.wf, bar_next + 300)
                else:
                    strip_nets.append((sx, MIRROR_DRAIN[s], y + item.wf))
                    if s == 0:
                        m1_line(cv, sx, y - STRAP_OFF, y)
                        diodes.append(sx)
            gate_strap(cv, gates[0] + gates[1], y, -1, reach=diodes)
        else:
            m = parts.Mos(cv, "pmos", item.wf, item.l, item.ng).place(x, y)
            for j, sx in enumerate(m.sx):
                if j % 2 == 0:
                    m1_line(cv, sx, m.top, bar_next + 300)
                else:
                    strip_nets.append((sx, "out", m.top))
            router.strap("n1", *gate_strap(cv, m.gx, y, -1))
        x += item.width + DEV_GAP
    nets = row_nets(row)
    low = min(i.height for i in row)
    if not tracks_fit(len(nets), low):
        ytop = y + max(i.height for i in row)
        router.strips(strip_nets, tracks_in_band(nets, ytop + P_TOP - 300), carried_band=True)
    else:
        router.strips(strip_nets, tracks_over(nets, y, y + low))
    cv.box("psd", x0 - 180, y - 300, x - DEV_GAP + 180, y + max(i.height for i in row) + 300)


# Rz and Cc

def rz_and_cc(cv, router, plan, devs):
    """Cc over the rings' right end with a vss plate under it; Rz in its strip or column; nz up
    to TopMetal1 and into Cc's PLUS plate, n1 along Metal2 to its trunk, out from Cc's MINUS
    plate through a Metal5 tab and Metal4 to its trunk."""
    cc = devs["XCc"]
    cx, cy, _ = plan.cc
    m5, tm1 = parts.mim(cv, round(cc.nm("w")), round(cc.nm("l")), cx, cy)

    # shield to vss at the NMOS ring's lower right corner
    shield_x, shield_y = plan.nmos_x1 - BAR_P // 2, BAR_P // 2
    if not (m5.left + 300 < shield_x < m5.right - 300):
        fail("Cc does not cover the NMOS ring's lower right corner, where its shield meets vss")
    via_stack(cv, shield_x, shield_y, 1, 4)

    # out: Metal5 tab at the plate's lower right, Via4, Metal4 to the out trunk
    oy = m5.bottom + 500
    for y, layer in (tap for taps in router.taps.values() for tap in taps):
        if layer == 4 and abs(y - oy) < 900:
            fail(f"Cc's out link at y={oy} nm runs into a Metal4 tap at y={y} nm")
    cv.box("m5", m5.right - 100, oy - 400, m5.right + 1000, oy + 400)
    for vx in (m5.right + 390, m5.right + 810):
        for vy in (oy - 210, oy + 210):
            cv.box("v4", vx - 95, vy - 95, vx + 95, vy + 95)
    x_out = plan.trunk_x["out"]
    cv.box("m4", m5.right + 290, oy - 400, x_out + 145, oy + 400)
    cv.box("v3", x_out - 95, oy - 95, x_out + 95, oy + 95)  # Cc's only via to the out trunk
    router.taps["out"].append((oy, 3))

    # Rz pieces; n1 from the first head, nz from the last
    (n1x, n1y), (nzx, nzy) = parts.folded_rz(cv, round(devs["XRz"].nm("w")), plan.rz)
    ry = plan.nmos_top - BAR_P // 2
    if plan.rz.place == "strip" and abs(nzx - n1x) < 2 * TRACK_HALF + 300 and n1y < nzy < ry:
        # A lone piece along y has both heads in one column, and n1's riser to the top bar
        # would land on nz's via stack, so n1 takes the upper head.
        (n1x, n1y), (nzx, nzy) = (nzx, nzy), (n1x, n1y)
    via1(cv, n1x, n1y)
    if plan.rz.place == "strip":
        # along the NMOS ring's top bar, where no other Metal2 runs
        router.track(ry, n1x - 145, n1x + 145)
        cv.box("m2", n1x - TRACK_HALF, min(n1y, ry), n1x + TRACK_HALF, max(n1y, ry))
        router.track(ry, n1x - 145, plan.trunk_x["n1"] + 145)
        router.taps["n1"].append((ry, 2))
    else:
        router.track(n1y, plan.trunk_x["n1"] - 145, n1x + 145)
        router.taps["n1"].append((n1y, 2))
    via_stack(cv, nzx, nzy, 1, 6)
    px, py = (tm1.left + tm1.right) // 2, min(max(nzy, tm1.bottom + 820), tm1.top - 820)
    cv.box("tm1", nzx - 820, nzy - 820, px + 820, nzy + 820)
    cv.box("tm1", px - 820, min(nzy, py) - 820, px + 820, max(nzy, py) + 820)


def main():
    require_own_tempdir(fail)
    devs, sizes = read_devices(netlist)
    if round(devs["XRz"].nm("l")) % 10:
        fail(f"XRz: l={devs['XRz'].nm('l'):g} nm is off the 10 nm grid")
    try:
        plan = floorplan(sizes, round(devs["XCc"].nm("w")), round(devs["XRz"].nm("l")))
    except ValueError as e:
        fail(str(e))
    if devs["XCc"].nm("w") != devs["XCc"].nm("l"):
        fail("XCc is not square; the floorplan places a square Cc")
    cv = parts.Canvas(CELL, fail)
    router = Router(cv, plan)

    # NMOS: bands in a ptap ring, a bar between bands
    x0 = plan.nmos_x0 + BAR_P + ROW_MARGIN
    y, bars = 0, [0]
    for band in plan.bands:
        bar_top = y + BAR_P
        band_top = bar_top + band.height
        x = x0
        if band.bias:
            router.lift_x = x0 + row_width(band.bias) + LIFT_GAP // 2 if band.pair else None
            x = bias_row(cv, router, band.bias, x0, bar_top) + LIFT_GAP
            router.lift_x = None
        if band.pair:
            pair_group(cv, router, band.pair, x, bar_top, band_top)
        router.lift_x = None
        y = band_top
        bars.append(y)
    parts.tie_ring(cv, "ptap1", plan.nmos_x0, plan.nmos_x1, bars)
    cv.label("m1", "vss", plan.nmos_x0 + BAR_P // 2, (bars[0] + bars[-1]) // 2)
    if y + BAR_P != plan.nmos_top:
        fail(f"the NMOS ring ends at {y + BAR_P} nm, the plan at {plan.nmos_top} nm")

    # PMOS: ntap ring in one NWell
    y = plan.nw_y0 + NW_OVER
    nbars = [y]
    for row in plan.pmos_rows:
        y_next = y + BAR_N + pmos_h(row)
        pmos_row(cv, router, row, plan.pmos_x0 + BAR_N + ROW_MARGIN, y + BAR_N, y_next)
        y = y_next
        nbars.append(y)
    parts.tie_ring(cv, "ntap1", plan.pmos_x0, plan.pmos_x1, nbars)
    cv.box("nwell", plan.pmos_x0 - NW_OVER, plan.nw_y0, plan.pmos_x1 + NW_OVER, y + BAR_N + NW_OVER)
    cv.label("m1", "vdd", plan.pmos_x0 + BAR_N // 2, (nbars[0] + nbars[-1] + BAR_N) // 2)

    rz_and_cc(cv, router, plan, devs)
    router.trunks()

    bb = cv.top.dbbox()
    rz = plan.rz
    print(f"{CELL}: {bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2 "
          f"(plan {plan.width / 1000:.2f} x {plan.height / 1000:.2f} um); NMOS bands: "
          + ", ".join(f"{len(b.bias)} bias" + (f" + pair in {b.pair.rows} row{'s' if b.pair.rows > 1 else ''}"
                                                if b.pair else "") for b in plan.bands)
          + f"; {len(plan.pmos_rows)} PMOS row; Rz in {rz.pieces} piece{'s' if rz.pieces > 1 else ''} "
          f"({'along y' if rz.vertical else 'along x'}) in the {rz.place}")
    os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
    cv.write(gds)


main()
