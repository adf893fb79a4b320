"""Floorplan arithmetic of the two_stage layout, in nm, shared by the layout script and the model."""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import cached_property

# rules and spacings, nm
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
DUMMY_GAP = 500    # Activ gap between a matched group and its dummies
LIFT_GAP = 1400    # Activ gap where a row's tracks climb to Metal3 over the group beside it
PAIR_GAP = 400     # between the two crossed rows of the pair, strap to strap
ROW_MARGIN = 700   # device Activ to the ring's inner edge, x
NW_GAP = 620       # last ptap bar to NWell edge
NW_OVER = 240      # NWell beyond ntap Activ
P_TOP = 600        # PMOS Activ to the ntap bar above it (pSD 300 beyond Activ)
TRACK_HALF = 130   # Metal2 track / Metal3 trunk half width
TRACK_PITCH = 520
TRACK_MARGIN = 250  # first track centre to Activ edge
TRUNK_PITCH = 600
CHANNEL_GAP = 600  # NWell edge to the first trunk's edge
JOG_ROOM = 1000    # channel room where climbed tracks turn to Metal4
PAD = 240          # half size of a via stack's metal pads (min area 0.144 um2)
RZ_GAP = 600       # between the pieces of a folded Rz
RZ_CLEAR = 1000    # Rz body to a ring, an NWell or the trunks
RZ_FOLD = 5000     # least piece length of a folded Rz, heads included
FOLD_GAIN = 0.03   # least share of the box a further fold of Rz must save
COLUMN_GAP = 1200  # last trunk to the Rz column
SHIELD_OVER = 0    # Metal4 shield beyond Cc's Metal5 plate
TRUNK_ORDER = ["tail", "ibias", "inn", "inp", "mir", "out", "n1"]  # left to right; n1 last (Rz's link)

# PCell outlines
FINGER_PITCH = 380  # Activ per finger beyond L
ACTIV_END = 300     # Activ beyond the fingers, both ends together
MIM_OVER = 600      # cmim Metal5 beyond the MIM on each side
RPPD_W = 1400       # rppd PCell box across its body, for w = 1 um
RPPD_HEADS = 1220   # rppd PCell box beyond l

PAIR_NETS = ["tail", "mir", "n1"]


def activ_width(l: int, ng: int) -> int:
    return ACTIV_END + ng * (l + FINGER_PITCH)


def owners(count: int, swap: bool = False) -> list[int]:
    """Owner (0 = A, 1 = B) of each finger of a matched diffusion: one finger at each end, pairs
    around a shared drain between, so A B B A A B B A for eight."""
    a = 1 if swap else 0
    return [a ^ (((f + 1) // 2) % 2) for f in range(count)]


def strip_nets(own: list[int]) -> list:
    """Net of each contact strip: 'S' for the shared source, else the owner whose drain it is."""
    return [own[0] if j == 0 else "S" if j % 2 else own[j - 1] for j in range(len(own) + 1)]


@dataclass
class Section:
    """Fingers of one device in a diffusion of their own; LVS merges the parallel parts."""
    dev: str
    kind: str
    wf: int
    l: int
    ng: int

    @property
    def width(self) -> int:
        return activ_width(self.l, self.ng)

    @property
    def height(self) -> int:
        return self.wf


@dataclass
class Matched:
    """Two equal devices A and B in common centroid with a dummy in its own diffusion at each row
    end. Even ng: one row A B B A A B B A, or two rows of ng fingers each, the second with A and B
    swapped. Odd ng: one row split after A B B, the rest shifted one finger pitch further so that
    the centroids still coincide."""
    role: str          # "pair" or "mirror"
    kind: str
    wf: int
    l: int
    ng: int            # fingers of each device
    rows: int = 1

    def diffusions(self, row: int = 0) -> list[tuple[int, list[int], list]]:
        """(Activ offset from the core's left edge, owners, strip nets) of each diffusion of a row."""
        if self.ng % 2 == 0 or self.ng == 1 or self.l + 80 < 300:
            own = owners(2 * self.ng // self.rows, swap=row == 1)
            return [(0, own, strip_nets(own))]
        first = [0, 1, 1]
        rest = [0 if (k // 2) % 2 == 0 else 1 for k in range(2 * self.ng - 4)] + [1]
        rest_strips = ["S" if j % 2 == 0 else rest[j - 1] for j in range(len(rest) + 1)]
        return [(0, first, strip_nets(first)),
                (activ_width(self.l, 3) + self.l + 80, rest, rest_strips)]

    @cached_property
    def core(self) -> int:
        offset, own, _ = self.diffusions()[-1]
        return offset + activ_width(self.l, len(own))

    @cached_property
    def width(self) -> int:
        return self.core + 2 * (activ_width(self.l, 1) + DUMMY_GAP)

    @property
    def height(self) -> int:
        return self.wf


def tracks_fit(nets: int, wf: int) -> bool:
    return (nets - 1) * TRACK_PITCH + 2 * TRACK_MARGIN <= wf


def carried(nets: int, wf: int) -> int:
    """Room for a row's tracks beside fingers too short to hold them, else 0."""
    return 0 if nets == 0 or tracks_fit(nets, wf) else nets * TRACK_PITCH + TRACK_MARGIN


def row_nets(row) -> list[str]:
    nets = set()
    for item in row:
        if isinstance(item, Matched):
            nets |= {"mir", "n1"} if item.role == "mirror" else set(PAIR_NETS)
        elif item.dev != "XM8":
            nets.add({"XM5": "tail", "XM7": "out", "XM6": "out"}[item.dev])
    return sorted(nets, key=TRUNK_ORDER.index)


def row_width(items) -> int:
    return sum(item.width for item in items) + DEV_GAP * (len(items) - 1) if items else 0


def bias_h(row) -> int:
    return GAP_BAR + carried(len(row_nets(row)), min(i.height for i in row)) + FINGER_EXT \
        + max(i.height for i in row) + STRAP_OFF + STRAP_POLY + GAP_BAR


def pair_row_h(item: Matched) -> int:
    """One pair row from strap edge to strap edge."""
    return 2 * (STRAP_OFF + STRAP_POLY) + item.wf + carried(len(PAIR_NETS), item.wf)


def pair_h(item: Matched) -> int:
    return 2 * GAP_BAR + item.rows * pair_row_h(item) + (item.rows - 1) * PAIR_GAP


def pmos_h(row) -> int:
    return GAP_BAR + STRAP_OFF + STRAP_POLY + max(i.height for i in row) + P_TOP \
        + carried(len(row_nets(row)), min(i.height for i in row))


@dataclass
class Band:
    """One row of the NMOS ring: bias sections, and the pair at the right end when it fits."""
    bias: list
    pair: Matched | None = None

    @property
    def width(self) -> int:
        if not self.bias:
            return self.pair.width
        return row_width(self.bias) + (LIFT_GAP + self.pair.width if self.pair else 0)

    @property
    def height(self) -> int:
        heights = [0]
        if self.bias:
            heights.append(bias_h(self.bias))
        if self.pair:
            heights.append(pair_h(self.pair))
        return max(heights)

    @property
    def lifted(self) -> bool:
        return bool(self.bias and self.pair)


def pack(items, width: int):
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
            while fit >= 1 and activ_width(item.l, fit) + (DEV_GAP if row else 0) > room:
                fit -= 1
            if fit >= 1:
                row.append(Section(item.dev, item.kind, item.wf, item.l, fit))
                rows.append(row)
                row, room = [], width
                queue.insert(0, Section(item.dev, item.kind, item.wf, item.l, item.ng - fit))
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


def bias_group(sizes) -> list[Section]:
    """M8 at the centre, M5 and M7 split about it."""
    def part(name, ng):
        wf, l, _ = sizes[name]
        return Section(name, "nmos", wf, l, ng) if ng else None

    n5, n7 = sizes["XM5"][2], sizes["XM7"][2]
    order = [part("XM7", n7 // 2), part("XM5", n5 - n5 // 2), part("XM8", sizes["XM8"][2]),
             part("XM5", n5 // 2), part("XM7", n7 - n7 // 2)]
    return [p for p in order if p]


@dataclass
class Rz:
    pieces: int
    total: int          # l of the whole resistor
    place: str          # "strip" or "column"
    vertical: bool      # pieces along y
    x: int = 0          # lower left of the pieces' box
    y: int = 0

    @property
    def lengths(self) -> list[int]:
        # the last pieces take the 10 nm steps left over, so the pieces sum to the netlist's l
        base, extra = divmod(self.total // 10, self.pieces)
        return [10 * (base + (i >= self.pieces - extra)) for i in range(self.pieces)]

    @property
    def piece(self) -> int:
        return max(self.lengths)

    @property
    def long(self) -> int:
        return self.piece + RPPD_HEADS

    @property
    def across(self) -> int:
        return self.pieces * RPPD_W + (self.pieces - 1) * RZ_GAP

    @property
    def width(self) -> int:
        return self.across if self.vertical else self.long

    @property
    def height(self) -> int:
        return self.long if self.vertical else self.across


@dataclass
class Plan:
    bands: list
    pmos_rows: list
    nmos_x0: int = 0
    nmos_x1: int = 0
    pmos_x0: int = 0
    pmos_x1: int = 0
    nmos_top: int = 0
    nw_y0: int = 0
    top: int = 0
    right: int = 0
    trunk_x: dict = field(default_factory=dict)
    cc: tuple = (0, 0, 0)       # Metal5 box: left, bottom, side
    rz: Rz | None = None
    left: int = 0
    width: int = 0
    height: int = 0

    @property
    def area(self) -> int:
        return self.width * self.height

    def shielded(self) -> dict[str, int]:
        """Track length (nm) of each net under Cc's Metal4 shield, counting each row's tracks from
        the row's first device to the channel; gate strap stubs are left out."""
        left, bottom, side = self.cc
        found = {}

        def add(nets, x_start, y0, y1, count=1):
            if y1 > bottom and y0 < bottom + side:
                run = max(0, left + side - max(x_start, left))
                for net in nets:
                    found[net] = found.get(net, 0) + count * run

        x0, y = self.nmos_x0 + BAR_P + ROW_MARGIN, BAR_P
        for band in self.bands:
            if band.bias:
                add(row_nets(band.bias), x0, y, y + band.height)
            if band.pair:
                x = x0 + (row_width(band.bias) + LIFT_GAP if band.bias else 0)
                add(PAIR_NETS, x, y, y + band.height, band.pair.rows)
            y += band.height + BAR_P
        y = self.nw_y0 + NW_OVER + BAR_N
        for row in self.pmos_rows:
            add(row_nets(row), self.pmos_x0 + BAR_N + ROW_MARGIN, y, y + pmos_h(row))
            y += pmos_h(row) + BAR_N
        return found


def rz_pieces(length: int) -> list[int]:
    """Odd piece counts, every piece at least RZ_FOLD long with its heads."""
    counts, pieces = [1], 3
    while length / pieces + RPPD_HEADS >= RZ_FOLD:
        counts.append(pieces)
        pieces += 2
    return counts


def arrange(bands, pmos_rows, cc_side: int, rz_l: int) -> Plan:
    """Rings right-aligned, Cc over their right end (reaching out to the left when it is wider
    than they are), Rz in the strip the narrower ring leaves or in a column right of the trunks."""
    plan = Plan(bands, pmos_rows)
    nmos_w = max(b.width for b in bands) + 2 * (BAR_P + ROW_MARGIN)
    pmos_w = max(row_width(r) for r in pmos_rows) + 2 * (BAR_N + ROW_MARGIN)
    plan.right = max(nmos_w, pmos_w + NW_OVER) + NW_OVER
    plan.nmos_x0, plan.nmos_x1 = plan.right - NW_OVER - nmos_w, plan.right - NW_OVER
    plan.pmos_x0, plan.pmos_x1 = plan.right - NW_OVER - pmos_w, plan.right - NW_OVER
    plan.nmos_top = BAR_P + sum(b.height + BAR_P for b in bands)
    plan.nw_y0 = plan.nmos_top + NW_GAP
    plan.top = plan.nw_y0 + NW_OVER + BAR_N + sum(pmos_h(r) + BAR_N for r in pmos_rows) + NW_OVER
    left = min(plan.nmos_x0, plan.pmos_x0 - NW_OVER)
    first = plan.right + CHANNEL_GAP + TRACK_HALF + (JOG_ROOM if any(b.lifted for b in bands) else 0)
    plan.trunk_x = {net: first + i * TRUNK_PITCH for i, net in enumerate(TRUNK_ORDER)}
    channel_right = plan.trunk_x[TRUNK_ORDER[-1]] + TRACK_HALF

    # Cc over the rings' right end, its Metal5 plate from the bottom bar up
    side = cc_side + 2 * MIM_OVER
    left = min(left, plan.nmos_x1 - side)
    plan.cc = (plan.nmos_x1 - side, 0, side)
    height = max(plan.top, side)

    # Rz: the strip left of the narrower ring, else a column right of the trunks
    if plan.nmos_x0 > plan.pmos_x0 - NW_OVER:
        strip = (left, RZ_CLEAR, plan.nmos_x0 - RZ_CLEAR, plan.nmos_top - RZ_CLEAR)
    else:
        strip = (left, plan.nw_y0 + RZ_CLEAR // 2, plan.pmos_x0 - NW_OVER - RZ_CLEAR, plan.top - RZ_CLEAR)
    strip = (strip[0], strip[1], min(strip[2], plan.cc[0] - 2 * RZ_CLEAR), strip[3])
    options = []
    for pieces in rz_pieces(rz_l):
        for vertical in (False, True):
            rz = Rz(pieces, rz_l, "strip", vertical, strip[0], strip[1])
            if rz.width <= strip[2] - strip[0] and rz.height <= strip[3] - strip[1]:
                options.append(((channel_right - left) * height, rz))
            rz = Rz(pieces, rz_l, "column", vertical, channel_right + COLUMN_GAP, RZ_CLEAR)
            options.append(((rz.x + rz.width - left) * max(height, rz.y + rz.height + RZ_CLEAR), rz))
    # every fold adds two contact heads in series with Rz, so a fold must save FOLD_GAIN of the box
    least = min(area for area, _ in options)
    plan.rz = min((rz for area, rz in options if area <= (1 + FOLD_GAIN) * least),
                  key=lambda rz: (rz.pieces, rz.place != "strip"))
    right_edge = channel_right if plan.rz.place == "strip" else plan.rz.x + plan.rz.width
    plan.left = left
    plan.width = right_edge - left
    plan.height = max(height, plan.rz.y + plan.rz.height + RZ_CLEAR if plan.rz.place == "column" else 0)
    return plan


def floorplan(sizes: dict, cc_side: int, rz_l: int) -> Plan:
    """The least box over the row width; sizes maps XM1..XM8 to (finger width, l, ng) in nm."""
    for a, b in (("XM1", "XM2"), ("XM3", "XM4")):
        if sizes[a] != sizes[b]:
            raise ValueError(f"{a} and {b} are drawn in common centroid and must have equal w, l, ng: "
                             f"{sizes[a]} vs {sizes[b]} nm")
    pairs = [Matched("pair", "nmos", *sizes["XM1"], rows=rows)
             for rows in ((1, 2) if sizes["XM1"][2] % 2 == 0 else (1,))]
    mirror = Matched("mirror", "pmos", *sizes["XM3"])
    bias = bias_group(sizes)
    m6 = Section("XM6", "pmos", *sizes["XM6"])
    widest = max(mirror.width, *(p.width for p in pairs), activ_width(m6.l, 1),
                 *(activ_width(s.l, 1) for s in bias))
    total = row_width(bias) + pairs[0].width + mirror.width + m6.width
    best, seen = None, set()
    for wt in range(widest, total + 1000, 250):
        pmos_rows = pack([mirror, m6], wt)
        bias_rows = pack(bias, wt)
        # many widths give the same rows
        key = (tuple(tuple((getattr(i, "dev", ""), i.ng) for i in r) for r in pmos_rows + bias_rows),
               tuple(row_width(r) + LIFT_GAP + p.width <= wt for r in bias_rows for p in pairs))
        if key in seen:
            continue
        seen.add(key)
        options = []
        for pair in pairs:
            options.append([Band(r) for r in bias_rows] + [Band([], pair)])
            for k, r in enumerate(bias_rows):
                if row_width(r) + LIFT_GAP + pair.width <= wt:
                    options.append([Band(x, pair if i == k else None) for i, x in enumerate(bias_rows)])
        for bands in options:
            plan = arrange(bands, pmos_rows, cc_side, rz_l)
            if best is None or plan.area < best.area:
                best = plan
    return best
