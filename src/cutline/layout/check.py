"""Layout rules of an op-amp cell: guard rings, matched centroids and dummies, read from its GDS."""
import json
import os
from dataclasses import dataclass, field

import pya

from cutline.layout.extract import Extracted, LayoutError, groups, read_cell, region, weighted_centre

GRID_NM = 10            # the layout grid; matched centroids must coincide to less than a step
DUMMY_REACH_NM = 1500   # a row's end gate to its dummy's gate, edge to edge (drawn: 1.18 um)
CLOSE_NM = 500          # gaps narrower than twice this are located by closing the ring
SUPPLY = {"NMOS": "vss", "PMOS": "vdd"}
RING = {"NMOS": "ptap", "PMOS": "ntap"}
PORTS = ("inp", "inn")


@dataclass
class Report:
    lines: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    def miss(self, text):
        self.misses.append(text)


def um(nm):
    return f"{nm / 1000:.3f}"


def kit_min_width():
    """The ptap1 and ntap1 PCells' least width from the kit's tech file, nm."""
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    path = f"{root}/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    try:
        params = json.load(open(path))["techParams"]
        return {kind: round(float(params[f"{kind}1_minLW"].rstrip("u")) * 1000) for kind in ("ptap", "ntap")}
    except (OSError, KeyError, ValueError) as e:
        raise LayoutError(f"the kit's tie width is not readable from {path}: {e}")


def describe(finger, names):
    gate = names.get(finger.ids["G"])
    on = f" (gate on {gate})" if gate else ""
    return f"{finger.kind.lower()} finger at x={um(finger.x)}, y={um(finger.y)}{on}"


def holes(polygon):
    return [pya.Polygon(list(polygon.each_point_hole(h))) for h in range(polygon.holes())]


def rings(layout, top, extracted, report, names):
    """Each tie ring: closed, at least the kit's width, tied to its rail, around its fingers."""
    least = kit_min_width()
    activ, poly, nwell = (region(layout, top, n).merged() for n in ("activ", "poly", "nwell"))
    ties = activ.not_overlapping(poly)
    found = {"ptap": ties - nwell, "ntap": ties & nwell}
    for kind, device in (("NMOS", "nmos"), ("PMOS", "pmos")):
        ring = RING[kind]
        tie = found[ring].merged()
        fingers = [f for f in extracted.fingers if f.kind == kind]
        if not fingers:
            continue
        if tie.is_empty():
            report.miss(f"no guard ring ({ring}) around the {len(fingers)} {device} fingers")
            continue

        for pair in tie.width_check(least[ring]).each():
            box = pair.bbox()
            report.miss(f"guard ring ({ring}) {um(pair.distance())} um wide at x={um(box.center().x)}, "
                        f"y={um(box.center().y)}, under the kit's {um(least[ring])} um")
        for polygon in tie.each():
            rail = extracted.net_at(polygon, ring == "ntap")
            if rail != SUPPLY[kind]:
                corner = polygon.bbox().p1
                reached = f"reaches {rail}" if rail else "reaches no labelled port"
                report.miss(f"guard ring ({ring}) at x={um(corner.x)}, y={um(corner.y)} {reached}, "
                            f"not {SUPPLY[kind]}")

        inside = [h for polygon in tie.each() for h in holes(polygon)]
        loose = [f for f in fingers if not any(h.inside(f.box.center()) for h in inside)]
        if loose:
            closed = tie.sized(CLOSE_NM).sized(-CLOSE_NM)
            gaps = [g.bbox().center() for g in (closed - tie).merged().each()]
            where = ", ".join(f"x={um(p.x)}, y={um(p.y)}" for p in gaps) or "no gap narrower than " \
                f"{um(2 * CLOSE_NM)} um"
            report.miss(f"guard ring ({ring}) around the {describe(loose[0], names)} open at {where} "
                        f"({len(loose)} {device} fingers outside a closed ring)")
        else:
            report.lines.append(f"guard ring ({ring}): closed, {len(fingers)} {device} fingers inside, "
                                f"tied to {SUPPLY[kind]}")


def centroids(found, dbu, report, names):
    for group, (a, b) in found.items():
        (ax, ay), (bx, by) = weighted_centre(a, dbu), weighted_centre(b, dbu)
        dx, dy = round((bx - ax) * 1000, 3), round((by - ay) * 1000, 3)
        gate_a, gate_b = names.get(a[0].ids["G"], "?"), names.get(b[0].ids["G"], "?")
        text = (f"{group} centroids: A at ({ax:.3f}, {ay:.3f}) um, B at ({bx:.3f}, {by:.3f}) um, "
                f"apart {dx:g} nm in x and {dy:g} nm in y")
        if abs(dx) >= GRID_NM or abs(dy) >= GRID_NM:
            report.miss(f"{text}, one grid step ({GRID_NM} nm) or more (A gate {gate_a}, B gate {gate_b})")
        else:
            report.lines.append(text)


def rows_of(fingers):
    rows = []
    for f in sorted(fingers, key=lambda f: f.y):
        if rows and abs(f.y - rows[-1][-1].y) < 100:
            rows[-1].append(f)
        else:
            rows.append([f])
    return rows


def dummies(extracted, found, report):
    """The finger next to each end of every row of the pair and the mirror is a dummy on the rail."""
    for group, (a, b) in found.items():
        members = a + b
        kind = members[0].kind
        rail = extracted.circuit.net_by_name(SUPPLY[kind])
        if rail is None:
            report.miss(f"{group} dummies not checked: no net labelled {SUPPLY[kind]}")
            continue
        rail, ends = rail.cluster_id, 0
        for row in rows_of(members):
            low = min(f.box.bottom for f in row)
            high = max(f.box.top for f in row)
            left = min(f.box.left for f in row)
            right = max(f.box.right for f in row)
            beside = [f for f in extracted.fingers if f.kind == kind and f not in members
                      and f.box.bottom < high and f.box.top > low]
            for side, near in (("left", [f for f in beside if f.box.right <= left]),
                               ("right", [f for f in beside if f.box.left >= right])):
                edge = left if side == "left" else right
                dummy = min(near, key=lambda f: abs(f.x - edge), default=None)
                gap = (edge - dummy.box.right if side == "left" else dummy.box.left - edge) if dummy else 0
                where = f"the {side} end of the {group}'s row at y={um((low + high) / 2)} (x={um(edge)})"
                if dummy is None:
                    report.miss(f"no dummy at {where}: no finger beside it")
                elif not all(dummy.ids[t] == rail for t in ("G", "S", "D")):
                    report.miss(f"no dummy at {where}: the next finger at x={um(dummy.x)} is not on "
                                f"{SUPPLY[kind]} at its gate, source and drain")
                elif gap > DUMMY_REACH_NM:
                    report.miss(f"no dummy at {where}: the nearest gate is {um(gap)} um from the row's "
                                f"end gate, over {um(DUMMY_REACH_NM)} um")
                else:
                    ends += 1
        report.lines.append(f"{group} dummies: {ends} row ends of {2 * len(rows_of(members))} with a dummy")


def check(gds, cell):
    """The report of one cell; LayoutError when the GDS, the cell or a port label cannot be read."""
    layout, top = read_cell(gds, cell)
    extracted = Extracted(layout, top, cell)
    report, names = Report(), {}
    for name in PORTS:
        names[extracted.labelled(name)] = name
    for name in SUPPLY.values():
        net = extracted.circuit.net_by_name(name)
        if net is None:
            report.miss(f"no net labelled {name}: its label is on no metal")
        else:
            names[net.cluster_id] = name
    rings(layout, top, extracted, report, names)
    found = groups(extracted, "inn", "inp")
    centroids(found, layout.dbu, report, names)
    dummies(extracted, found, report)
    return report
