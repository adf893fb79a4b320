"""Placement functions on the SG13_dev PCells, lengths in nm."""
import pya

from plan import (BAR_N, BAR_P, DUMMY_GAP, FINGER_EXT, JOINT, MIM_OVER, PAD, RPPD_W, RZ_GAP,
                  SHIELD_OVER, STRAP_M1, STRAP_MIN, STRAP_OFF, STRAP_POLY, TRACK_HALF, activ_width)

LIB = "SG13_dev"

# GDS layers (number, datatype); text on a metal: datatype 25
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "m1.text": (8, 25), "m3.text": (30, 25),
}
VIAS = ["v1", "v2", "v3", "v4", "tv1"]
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]


def um(nm):
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".") + "u"


class Canvas:
    """The layout, its top cell and the drawing primitives."""

    def __init__(self, name, fail):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.layer = {key: self.ly.layer(*ld) for key, ld in LAYERS.items()}
        self.fail = fail

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layer[layer]).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer[layer + ".text"]).insert(pya.Text(text, pya.Trans(x, y)))

    def pcell(self, name, **params):
        cell = self.ly.create_cell(name, LIB, {k: str(v) for k, v in params.items()})
        if cell is None:
            self.fail(f"the library {LIB} has no PCell {name}; is KLAYOUT_PATH set to the kit's klayout folder?")
        return cell

    def tie(self, kind, **params):
        """The ptap1 or ntap1 PCell's shapes in a plain cell, without its sub! or well label."""
        # With the label the kit's KLayout LVS extracts each bar as a tap resistor between the rail
        # and a bulk net of its own, which the sized netlist does not have; the rings are ties.
        variant = self.pcell(kind, **params)
        cell = self.ly.create_cell(f"{kind}_tie")
        cell.copy_tree(variant)
        cell.flatten(True)
        for index in self.ly.layer_indexes():
            shapes = cell.shapes(index)
            for text in [t for t in shapes.each(pya.Shapes.STexts) if t.text_string in ("sub!", "well")]:
                shapes.erase(text)
        return cell

    def shapes_in(self, cell, layer):
        found, it = set(), cell.begin_shapes_rec(self.layer[layer])
        while not it.at_end():
            if not it.shape().is_text():
                b = it.shape().bbox().transformed(it.trans())
                found.add((b.left, b.bottom, b.right, b.top))
            it.next()
        return [pya.Box(*b) for b in sorted(found)]

    def place(self, cell, trans):
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))

    def write(self, path):
        # drop the PCell variants measured but not placed
        for index in [c.cell_index() for c in self.ly.each_cell()
                      if c.is_top() and c.cell_index() != self.top.cell_index()]:
            self.ly.delete_cell(index)
        self.ly.write(path)


class Mos:
    """nmos or pmos PCell, measured from its Activ's lower left corner."""

    def __init__(self, cv, kind, wf, l, ng):
        self.cv, self.kind, self.wf, self.l, self.ng = cv, kind, wf, l, ng
        self.cell = cv.pcell(kind, w=um(wf * ng), l=um(l), ng=ng)
        act = self.cell.bbox_per_layer(cv.layer["activ"])
        self.x0, self.y0 = act.left, act.bottom
        self.width, self.height = act.width(), act.height()
        self.strips = sorted({(b.left + b.right) // 2 - act.left for b in cv.shapes_in(self.cell, "m1")})
        self.gates = sorted({(b.left - act.left, b.right - act.left) for b in cv.shapes_in(self.cell, "poly")})
        if len(self.strips) != ng + 1 or len(self.gates) != ng or self.width != activ_width(l, ng):
            cv.fail(f"the {kind} PCell (w={um(wf * ng)} l={um(l)} ng={ng}) drew {len(self.strips)} contact strips, "
                    f"{len(self.gates)} gates and {self.width} nm of Activ, not {ng + 1}, {ng} and {activ_width(l, ng)}")

    def place(self, x, y):
        self.cv.place(self.cell, pya.Trans(x - self.x0, y - self.y0))
        self.ax, self.ay = x, y
        self.top = y + self.height
        self.sx = [x + s for s in self.strips]
        self.gx = [(x + a, x + b) for a, b in self.gates]
        return self


# wiring

def via1(cv, x, y):
    cv.box("v1", x - 95, y - 95, x + 95, y + 95)
    cv.box("m1", x - 105, y - 145, x + 105, y + 145)
    cv.box("m2", x - 145, y - TRACK_HALF, x + 145, y + TRACK_HALF)


def via2(cv, x, y):
    cv.box("v2", x - 95, y - 95, x + 95, y + 95)
    cv.box("m2", x - 145, y - TRACK_HALF, x + 145, y + TRACK_HALF)
    cv.box("m3", x - TRACK_HALF, y - 145, x + TRACK_HALF, y + 145)


def via3(cv, x, y):
    cv.box("v3", x - 95, y - 95, x + 95, y + 95)
    cv.box("m3", x - 145, y - TRACK_HALF, x + 145, y + TRACK_HALF)
    cv.box("m4", x - 145, y - TRACK_HALF, x + 145, y + TRACK_HALF)


def via_stack(cv, x, y, lo, hi):
    """Metal lo to metal hi, 1 = Metal1 to 6 = TopMetal1."""
    for k in range(lo, hi):
        half = 210 if VIAS[k - 1] == "tv1" else 95
        cv.box(VIAS[k - 1], x - half, y - half, x + half, y + half)
    for k in range(lo, hi + 1):
        pad = 820 if k == 6 else 310 if (k == 5 and hi == 6) else PAD
        cv.box(METALS[k - 1], x - pad, y - pad, x + pad, y + pad)


def m1_line(cv, x, y0, y1):
    cv.box("m1", x - 80, y0, x + 80, y1)


def gate_strap(cv, gates, y_edge, side, reach=()):
    """Poly and Metal1 strap over the gates, above the Activ edge (side +1) or below (-1); the
    Metal1 also spans the strips at reach (x). Returns the strap's centre y and its last gate's x."""
    yc = y_edge + side * STRAP_OFF
    for a, b in gates:
        cv.box("poly", a, y_edge + side * (FINGER_EXT - 100), b, yc)
    x0, x1 = min(a for a, _ in gates), max(b for _, b in gates)
    cv.box("poly", x0 - 100, yc - STRAP_POLY, x1 + 100, yc + STRAP_POLY)
    centres = [(a + b) // 2 // 5 * 5 for a, b in gates]
    for xc in centres:
        cv.box("cont", xc - 80, yc - 80, xc + 80, yc + 80)
    lo, hi = min(centres + list(reach)) - 130, max(centres + list(reach)) + 130
    # a strap over one gate is too small for M1.d (0.09 um2), so it is drawn at least this long
    if hi - lo < STRAP_MIN:
        lo, hi = (lo + hi) // 2 - STRAP_MIN // 2, (lo + hi) // 2 + STRAP_MIN // 2
    cv.box("m1", lo, yc - STRAP_M1, hi, yc + STRAP_M1)
    return yc, max(centres)


# devices

def dummy(cv, kind, wf, l, x, y, bar_y, side, strap):
    """One finger in its own diffusion, gate and both strips tied to the bar below (side -1,
    bar_y its top) or above (+1, bar_y its bottom); its gate strap below (strap -1) or above."""
    m = Mos(cv, kind, wf, l, 1).place(x, y)
    yc, _ = gate_strap(cv, m.gx, y if strap < 0 else m.top, strap)
    low, high = min(y, yc - STRAP_M1), max(m.top, yc + STRAP_M1)
    if side < 0:
        cv.box("m1", m.sx[0] - 80, bar_y - 300, m.sx[1] + 80, high)
    else:
        cv.box("m1", m.sx[0] - 80, low, m.sx[1] + 80, bar_y + 300)
    return m


def matched_row(cv, item, row, x0, y, bar_y, side, strap):
    """Dummy, the diffusions of one row of a Matched group, dummy; returns the gates of A and B
    and the strips as (x, 'S' or owner)."""
    dummy(cv, item.kind, item.wf, item.l, x0, y, bar_y, side, strap)
    core_x = x0 + activ_width(item.l, 1) + DUMMY_GAP
    gates, strips = {0: [], 1: []}, []
    for offset, own, nets in item.diffusions(row):
        m = Mos(cv, item.kind, item.wf, item.l, len(own)).place(core_x + offset, y)
        for g, o in zip(m.gx, own):
            gates[o].append(g)
        strips += list(zip(m.sx, nets))
    dummy(cv, item.kind, item.wf, item.l, core_x + item.core + DUMMY_GAP, y, bar_y, side, strap)
    return gates, strips


def tie_ring(cv, kind, x0, x1, bars):
    """ptap1 or ntap1 bars, a bar at each y of bars; a patch of Activ and Metal1 closes each joint."""
    bw = BAR_P if kind == "ptap1" else BAR_N
    y0, y1 = bars[0], bars[-1] + bw
    for x in (x0, x1 - bw):
        cv.place(cv.tie(kind, w=um(bw), l=um(y1 - y0)), pya.Trans(x, y0))
    inner = x1 - x0 - 2 * (bw + JOINT)
    for y in bars:
        cv.place(cv.tie(kind, w=um(inner), l=um(bw)), pya.Trans(x0 + bw + JOINT, y))
        for xj in (x0 + bw, x1 - bw - JOINT):
            cv.box("activ", xj, y, xj + JOINT, y + bw)
            cv.box("m1", xj - 500, y + 100, xj + JOINT + 500, y + bw - 100)
            if kind == "ptap1":
                cv.box("psd", xj - 30, y - 30, xj + JOINT + 30, y + bw + 30)
    return y0, y1


# passives

def folded_rz(cv, w, rz):
    """Rz in rz.pieces pieces of rz.lengths in the box at (rz.x, rz.y), joined head to head in
    Metal1; returns the centres of the first piece's free head and the last piece's."""
    cells = {}
    for length in set(rz.lengths):
        cell = cv.pcell("rppd", w=um(w), l=um(length), b="0")
        bb = cell.bbox()
        heads = sorted(cv.shapes_in(cell, "m1"), key=lambda b: b.bottom)
        if len(heads) < 2 or bb.width() != RPPD_W:
            cv.fail(f"the rppd PCell (w={um(w)} l={um(length)}) drew {len(heads)} Metal1 heads "
                    f"in a box {bb.width()} nm wide")
        cells[length] = (cell, bb, heads[0], heads[-1])
    pitch = RPPD_W + RZ_GAP
    placed = []
    for i, length in enumerate(rz.lengths):
        cell, bb, low, high = cells[length]
        if rz.vertical:
            t = pya.Trans(rz.x - bb.left + i * pitch, rz.y - bb.bottom)
        else:
            t = pya.Trans(1, False, rz.x + bb.top, rz.y - bb.left + i * pitch)
        cv.place(cell, t)
        placed.append((low.transformed(t), high.transformed(t)))
    # LVS merges the pieces back into one rppd of the summed length
    for i in range(rz.pieces - 1):
        end = 1 if i % 2 == 0 else 0
        a, b = placed[i][end], placed[i + 1][end]
        cv.box("m1", min(a.left, b.left), min(a.bottom, b.bottom), max(a.right, b.right), max(a.top, b.top))
    first, last = placed[0][0].center(), placed[-1][1].center()
    return (first.x, first.y), (last.x, last.y)


def mim(cv, w, l, x, y):
    """cmim with its Metal5 plate's lower left at (x, y) and a Metal4 plate under the whole of
    it; returns the Metal5 box and the TopMetal1 box."""
    cell = cv.pcell("cmim", w=um(w), l=um(l))
    bb = cell.bbox_per_layer(cv.layer["m5"])
    cv.place(cell, pya.Trans(x - bb.left, y - bb.bottom))
    m5 = bb.moved(x - bb.left, y - bb.bottom)
    tm1 = cell.bbox_per_layer(cv.layer["tm1"]).moved(x - bb.left, y - bb.bottom)
    cv.box("m4", m5.left - SHIELD_OVER, m5.bottom - SHIELD_OVER, m5.right + SHIELD_OVER, m5.top + SHIELD_OVER)
    if m5.width() != w + 2 * MIM_OVER:
        cv.fail(f"the cmim PCell drew a Metal5 plate {m5.width()} nm wide for w={um(w)}")
    return m5, tm1
