"""One small case of the placement functions in parts.py (-rd case=NAME -rd gds=PATH), lengths in nm."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "..", "src", "cutline", "layout"))
import pya  # noqa: E402

import parts  # noqa: E402
from parts import gate_strap, m1_line, via1, via2, via3, via_stack  # noqa: E402
from plan import (BAR_N, BAR_P, DUMMY_GAP, FINGER_EXT, GAP_BAR, MIM_OVER, NW_GAP, NW_OVER,  # noqa: E402
                  PAIR_GAP, ROW_MARGIN, STRAP_OFF, STRAP_POLY, TRACK_HALF, Matched, Rz, Section,
                  activ_width, bias_h, pair_h, pair_row_h, pmos_h)

CASE = globals().get("case") or ""
GDS = globals().get("gds")


def fail(message):
    sys.stderr.write(f"parts_case.py: {message}\n")
    sys.exit(1)


# rings

def ptap_ring(cv, inner_width, inner_height, x0=0, y0=0):
    """ptap ring with room for inner_width of devices and a band of inner_height."""
    x1 = x0 + inner_width + 2 * (BAR_P + ROW_MARGIN)
    parts.tie_ring(cv, "ptap1", x0, x1, [y0, y0 + BAR_P + inner_height])


def ntap_well(cv, x0, x1, bars):
    parts.tie_ring(cv, "ntap1", x0, x1, bars)
    cv.box("nwell", x0 - NW_OVER, bars[0] - NW_OVER, x1 + NW_OVER, bars[-1] + BAR_N + NW_OVER)


# devices

ROW = Section("XM5", "nmos", 2000, 500, 3)
PAIR = {"pair_two_rows": Matched("pair", "nmos", 3420, 1740, 4, rows=2),
        "pair_one_row": Matched("pair", "nmos", 3420, 1740, 2),
        "short_pair": Matched("pair", "nmos", 3420, 1740, 2)}


def nmos_row(cv, x, bar_top):
    """Sources down to the bar, gates strapped above, as bias_row draws them."""
    m = parts.Mos(cv, "nmos", ROW.wf, ROW.l, ROW.ng).place(x, bar_top + GAP_BAR + FINGER_EXT)
    for sx in m.sx[::2]:
        m1_line(cv, sx, bar_top - 300, m.ay)
    gate_strap(cv, m.gx, m.top, +1)


def pair_rows(cv, item, x0, bar_top):
    """Rows as pair_group places them: dummies to the bar below on row 0, above on row 1."""
    band_top = bar_top + pair_h(item)
    for row in range(item.rows):
        y = bar_top + GAP_BAR + row * (pair_row_h(item) + PAIR_GAP) + STRAP_OFF + STRAP_POLY
        upper = row == item.rows - 1 and item.rows > 1
        side = +1 if upper else -1
        gates, _ = parts.matched_row(cv, item, row, x0, y, band_top if upper else bar_top, side, side)
        gate_strap(cv, gates[0], y, -1)
        gate_strap(cv, gates[1], y + item.wf, +1)


def case_row(cv):
    nmos_row(cv, BAR_P + ROW_MARGIN, BAR_P)
    ptap_ring(cv, ROW.width, bias_h([ROW]))


def case_pair(cv):
    item = PAIR[CASE]
    x0 = BAR_P + ROW_MARGIN
    pair_rows(cv, item, x0, BAR_P)
    ptap_ring(cv, item.width, pair_h(item))
    if CASE == "short_pair":
        # planted fault: the left dummy's Activ runs on to 100 nm from the core (Act.b, 210 nm)
        right = x0 + activ_width(item.l, 1)
        y = BAR_P + GAP_BAR + STRAP_OFF + STRAP_POLY
        cv.box("activ", right - 100, y, right + DUMMY_GAP - 100, y + item.wf)


def case_mirror_odd(cv):
    """The split mirror as pmos_row draws it: sources and dummies up to the bar, diode strips
    down to the common strap below."""
    item = Matched("mirror", "pmos", 5670, 1210, 3)
    x0, bar_top = NW_OVER, NW_OVER + BAR_N
    bar_next = bar_top + pmos_h([item])
    x = x0 + BAR_N + ROW_MARGIN
    y = bar_top + GAP_BAR + STRAP_OFF + STRAP_POLY
    gates, strips = parts.matched_row(cv, item, 0, x, y, bar_next, +1, -1)
    diodes = []
    for sx, net in strips:
        if net == "S":
            m1_line(cv, sx, y + item.wf, bar_next + 300)
        elif net == 0:
            m1_line(cv, sx, y - STRAP_OFF, y)
            diodes.append(sx)
    gate_strap(cv, gates[0] + gates[1], y, -1, reach=diodes)
    cv.box("psd", x - 180, y - 300, x + item.width + 180, y + item.wf + 300)
    ntap_well(cv, x0, x0 + item.width + 2 * (BAR_N + ROW_MARGIN), [bar_top - BAR_N, bar_next])


def case_ring(cv):
    parts.tie_ring(cv, "ptap1", 0, 4000, [0, 2000, 4000])
    nw_y0 = 4000 + BAR_P + NW_GAP
    ntap_well(cv, NW_OVER, NW_OVER + 4000, [nw_y0 + NW_OVER, nw_y0 + NW_OVER + 3000])


def case_via_stack(cv):
    y = BAR_P // 2
    cv.place(cv.pcell("ptap1", w=parts.um(9000), l=parts.um(BAR_P)), pya.Trans(0, 0))
    via_stack(cv, 1000, y, 1, 6)
    via_stack(cv, 4500, y, 1, 4)

    # a lifted track as the router draws it: Metal2, up to Metal3, turning to Metal4
    via1(cv, 5500, y)
    cv.box("m2", 5500 - 145, y - TRACK_HALF, 6700 + 145, y + TRACK_HALF)
    via2(cv, 6700, y)
    cv.box("m3", 6700 - TRACK_HALF, y - TRACK_HALF, 7900 + 145, y + TRACK_HALF)
    via3(cv, 7900, y)
    cv.box("m4", 7900 - 145, y - TRACK_HALF, 8500, y + TRACK_HALF)


def case_mim(cv):
    """Cc's plate from the ring's bottom bar up, its Metal4 shield tied to the lower right corner."""
    x1 = 8000 + 2 * MIM_OVER
    nmos_row(cv, x1 - BAR_P - ROW_MARGIN - ROW.width, BAR_P)
    ptap_ring(cv, ROW.width, bias_h([ROW]), x0=x1 - ROW.width - 2 * (BAR_P + ROW_MARGIN))
    parts.mim(cv, 8000, 8000, 0, 0)
    via_stack(cv, x1 - BAR_P // 2, BAR_P // 2, 1, 4)


def case_rz(cv):
    rz = Rz(pieces=3, total=15010, place="column", vertical=CASE == "rz_along_y")
    (n1x, n1y), (nzx, nzy) = parts.folded_rz(cv, 1000, rz)
    # n1 leaves on Metal2 to the left, where the trunks are
    via1(cv, n1x, n1y)
    cv.box("m2", n1x - 2000, n1y - TRACK_HALF, n1x + 145, n1y + TRACK_HALF)
    via_stack(cv, nzx, nzy, 1, 6)


def case_lone_via(cv):
    """Via1 on the first head of a one-piece Rz, with no track on its Metal2 pad."""
    (n1x, n1y), _ = parts.folded_rz(cv, 1000, Rz(pieces=1, total=5000, place="column", vertical=True))
    via1(cv, n1x, n1y)


CASES = {"row": case_row, "pair_two_rows": case_pair, "pair_one_row": case_pair, "mirror_odd": case_mirror_odd,
         "ring": case_ring, "via_stack": case_via_stack, "mim": case_mim, "rz_along_x": case_rz,
         "rz_along_y": case_rz, "short_pair": case_pair, "lone_via": case_lone_via}
CLEAN = ["row", "pair_two_rows", "pair_one_row", "mirror_odd", "ring", "via_stack", "mim", "rz_along_x", "rz_along_y"]
GAP = 20000

if CASE not in CASES and CASE != "clean":
    fail(f"no case '{CASE}'; the cases are clean, {', '.join(CASES)}")
if not GDS:
    fail("no output given (-rd gds=PATH)")
canvas = parts.Canvas(CASE, fail)
if CASE == "clean":
    # every clean case side by side in one flat cell, so the deck runs once; each case's x range
    # is printed for the test to sort the deck's items by
    top, x = canvas.top, 0
    for name in CLEAN:
        CASE = name
        canvas.top = canvas.ly.create_cell(name)
        CASES[name](canvas)
        box = canvas.top.bbox()
        top.insert(pya.CellInstArray(canvas.top.cell_index(), pya.Trans(x - box.left, 0)))
        print(f"case {name} {x / 1000:.3f} {(x + box.width()) / 1000:.3f}")
        x += box.width() + GAP
    canvas.top = top
    top.flatten(True)
else:
    CASES[CASE](canvas)
canvas.write(GDS)
