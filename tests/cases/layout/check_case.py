"""Small op-amp cores for cutline check-layout, drawn with the klayout module, lengths in nm."""
import klayout.db as db

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
          "m1.text": (8, 25), "m2.text": (10, 25)}
PITCH = 1700      # finger pitch; 1500 nm gate edge to gate edge, the rule's reach
RING_W = 780      # the kit's least tie width
ROW_Y = 0         # pair row, NMOS
MIRROR_Y = 9000   # mirror row, PMOS
CASES = ["clean", "gap", "narrow", "untied", "shift_a_x", "shift_b_x", "shift_a_y", "shift_b_y",
         "shift_half", "no_dummy_left", "no_dummy_right", "no_mirror_dummy", "dummy_far", "dummy_beyond"]


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*ld) for key, ld in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + ".text"]).insert(db.Text(text, db.Trans(x, y)))

    def via1(self, x, y):
        self.box("v1", x - 95, y - 95, x + 95, y + 95)


def finger(cell, x, y, gate, drain, source_top, dummy_to=None, gate_only=False):
    """A finger of 1.0/0.2 um: Activ x..x+1200, gate pad below, source up on Metal1 to source_top;
    gate and drain by the route given ("m1", "m2" or "m3" to the bus at that y)."""
    cell.box("activ", x, y, x + 1200, y + 1000)
    cell.box("poly", x + 500, y - 700, x + 700, y + 1300)
    cell.box("poly", x + 450, y - 700, x + 750, y - 400)
    for cx in (x + 230, x + 970):
        cell.box("cont", cx - 80, y + 420, cx + 80, y + 580)
    cell.box("cont", x + 520, y - 630, x + 680, y - 470)
    if gate_only:
        # the gate alone on the rail; source and drain float
        cell.box("m1", x + 450, dummy_to, x + 750, y - 400)
        return
    if dummy_to is not None:
        # source, drain and gate on one Metal1 block down or up to the rail
        cell.box("m1", x + 100, min(y - 700, dummy_to), x + 1100, max(y + 650, dummy_to))
        return
    cell.box("m1", x + 450, y - 700, x + 750, y - 400)
    cell.box("m1", x + 130, y + 350, x + 330, max(y + 650, source_top))
    cell.box("m1", x + 840, y + 350, x + 1100, y + 650)
    layer, bus = gate
    if layer == "m1":
        cell.box("m1", x + 500, bus, x + 700, y - 400)
    else:
        cell.via1(x + 600, y - 550)
        cell.box("m2", x + 470, bus, x + 730, y - 400)
    layer, bus = drain
    cell.via1(x + 970, y + 500)
    if layer == "m2":
        cell.box("m2", x + 840, y + 370, x + 1100, bus)
    else:
        cell.box("m2", x + 840, y + 370, x + 1100, y + 630)
        cell.box("v2", x + 875, y + 405, x + 1065, y + 595)
        cell.box("m3", x + 840, y + 370, x + 1100, bus)


def ring(cell, x0, y0, x1, y1, width, rail, tied=True, gap_at=None, right_width=None):
    """Tie Activ around (x0, y0, x1, y1), Metal1 and contacts on its left bar, labelled rail."""
    right = right_width or width
    bars = [(x0 - width, y0 - width, x0, y1 + width), (x1, y0 - width, x1 + right, y1 + width),
            (x0 - width, y0 - width, x1 + right, y0)]
    if gap_at is None:
        bars.append((x0 - width, y1, x1 + right, y1 + width))
    else:
        bars += [(x0 - width, y1, gap_at, y1 + width), (gap_at + 10, y1, x1 + right, y1 + width)]
    for bar in bars:
        cell.box("activ", *bar)
        if rail == "vss":
            cell.box("psd", bar[0] - 30, bar[1] - 30, bar[2] + 30, bar[3] + 30)
    cell.box("m1", x0 - width + 100, y0, x0 - 100, y1)
    if tied:
        for y in range(y0 + 200, y1 - 200, 400):
            cell.box("cont", x0 - width // 2 - 80, y, x0 - width // 2 + 80, y + 160)
    cell.label("m1", rail, x0 - width // 2, (y0 + y1) // 2)


def draw(path, case):
    cell = Cell("core")
    xs = [i * PITCH for i in range(6)]
    shifts = {"shift_a_x": (4, 20, 0), "shift_b_x": (2, 20, 0), "shift_a_y": (4, 0, 20),
              "shift_b_y": (2, 0, 20), "shift_half": (4, 10, 0)}
    moved, dx, dy = shifts.get(case, (None, 0, 0))
    if case == "dummy_far":
        xs[0] -= 10

    # pair: D A B B A D; gates inn (A) and inp (B) below, tail, mir and n1 above
    y = ROW_Y
    inn_bus, inp_bus, vss_bus = y - 1500, y - 2100, y - 2700
    tail_bus, mir_bus, n1_bus = y + 1900, y + 2500, y + 3100
    left, right = xs[0] - 1500 - (PITCH if case == "dummy_beyond" else 0), xs[5] + 1200 + 1500
    for i, x in enumerate(xs):
        fx, fy = (x + dx, y + dy) if i == moved else (x, y)
        if i in (0, 5):
            if not (case == "no_dummy_left" and i == 0 or case == "no_dummy_right" and i == 5):
                finger(cell, fx, fy, None, None, None, dummy_to=vss_bus, gate_only=case == "dummy_beyond" and i == 0)
            if case == "dummy_beyond" and i == 0:
                finger(cell, fx - PITCH, fy, None, None, None, dummy_to=vss_bus)
            continue
        a = i in (1, 4)
        finger(cell, fx, fy, ("m1", inn_bus) if a else ("m2", inp_bus),
               ("m2", mir_bus) if a else ("m3", n1_bus), tail_bus)
    cell.box("m1", xs[1] + 400, inn_bus - 200, xs[4] + 800, inn_bus)
    cell.box("m2", xs[2] + 400, inp_bus - 200, xs[3] + 800, inp_bus)
    cell.box("m1", left + 100 - RING_W, vss_bus - 200, xs[5] + 1200, vss_bus)
    cell.box("m1", xs[1], tail_bus - 200, xs[4] + 400, tail_bus)
    cell.box("m2", xs[1] + 800, mir_bus - 200, xs[4] + 1140, mir_bus)
    cell.box("m3", xs[2] + 800, n1_bus - 200, xs[3] + 1500, n1_bus)
    cell.label("m1", "inn", xs[1] + 600, inn_bus - 100)
    cell.label("m2", "inp", xs[2] + 600, inp_bus - 100)
    ring(cell, left, vss_bus - 800, right, n1_bus + 400, RING_W, "vss", tied=case != "untied",
         gap_at=(left + right) // 2 if case == "gap" else None,
         right_width=RING_W - 10 if case == "narrow" else None)

    # mirror: D A B B A D in an NWell; gates and A drains on mir, sources on vdd, B drains on n1
    y = MIRROR_Y
    gate_bus, vdd_bus, drain_bus, out_bus = y - 1500, y + 1900, y + 2500, y + 3100
    for i, x in enumerate(xs):
        if i in (0, 5):
            if not (case == "no_mirror_dummy" and i == 5):
                finger(cell, x, y, None, None, None, dummy_to=vdd_bus)
            continue
        a = i in (1, 4)
        finger(cell, x, y, ("m2", gate_bus), ("m2", drain_bus) if a else ("m3", out_bus), vdd_bus)
    cell.box("m2", xs[1] + 400, gate_bus - 200, xs[4] + 1700, gate_bus)
    cell.box("m1", left + 100 - RING_W, vdd_bus - 200, xs[5] + 1200, vdd_bus)
    cell.box("m2", xs[1] + 800, drain_bus - 200, xs[4] + 1700, drain_bus)
    cell.box("m2", xs[4] + 1500, gate_bus - 200, xs[4] + 1700, drain_bus)
    cell.box("m3", xs[2] + 800, out_bus - 200, xs[3] + 1500, out_bus)
    mirror_bottom, mirror_top = gate_bus - 800, out_bus + 400
    ring(cell, left, mirror_bottom, right, mirror_top, RING_W, "vdd")
    reach = RING_W + 400
    cell.box("nwell", left - reach, mirror_bottom - reach, right + reach, mirror_top + reach)

    # the pair's drains up to the mirror: mir on Metal2, n1 on Metal3
    cell.box("m2", xs[1] + 1300, mir_bus - 200, xs[1] + 1500, gate_bus)
    cell.box("m3", xs[3] + 1300, n1_bus - 200, xs[3] + 1500, out_bus)
    cell.layout.write(str(path))
