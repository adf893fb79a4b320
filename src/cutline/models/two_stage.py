"""Miller two-stage op-amp with nulling resistor: gm/ID sizing and predictions per corner."""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from cutline.layout import netlist as spice
from cutline.layout.plan import floorplan
from cutline.models.common import (FREQ, HEADROOM_V, checked, Conditions, CornerResult,
                                   Device, diode, diode_width, fingers, gate_admittance,
                                   loop_figures, ModelError, Op, op_at_current, op_at_vgs,
                                   netlist_devices, Prediction, read_bias, read_vars, same_fingers,
                                   saturation, stamp, VarReader)
from cutline.tables.sweep import TableError

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
GROUPS = ("pair", "mirror", "second", "bias")
SIGNAL = ("XM1", "XM2", "XM3", "XM4", "XM6", "XM7")

# nodes of each instance for an NMOS pair; a PMOS pair swaps vdd and vss and sits in its own
# n-well on tail
NODES = {
    "XM1": "mir inn tail {body}", "XM2": "n1 inp tail {body}",
    "XM3": "mir mir {high} {high}", "XM4": "n1 mir {high} {high}",
    "XM5": "tail ibias {low} {low}", "XM6": "out n1 {high} {high}",
    "XM7": "out ibias {low} {low}", "XM8": "ibias ibias {low} {low}",
}


@dataclass(frozen=True)
class Vars:
    pair: str                   # nmos or pmos
    ibias_ua: float             # magnitude; a PMOS pair draws it out of the pin
    ratio_tail: int             # M5 / M8 fingers
    ratio_second: int           # M7 / M8 fingers
    cc_pf: float
    rz_gm6: float               # Rz x gm6 at tt_27
    gm_id: dict[str, float]     # S/A per group
    l_um: dict[str, float]
    finger_um: dict[str, float]  # finger width aimed at per group


def read(path) -> Vars:
    data = read_vars(path)
    r = VarReader(str(path), data)
    r.topology("two_stage")
    out = Vars(
        pair=r.word("pair", ("nmos", "pmos")),
        ibias_ua=r.number("ibias_ua", 1, 100),
        ratio_tail=r.number("ratio_tail", 1, 20, integer=True),
        ratio_second=r.number("ratio_second", 1, 40, integer=True),
        cc_pf=r.number("cc_pf", 0.05, 5),
        rz_gm6=r.number("rz_gm6", 0, 50),
        gm_id={g: r.number(f"gm_id.{g}", 3, 30) for g in GROUPS},
        l_um={g: r.number(f"l_um.{g}", 0.13, 8) for g in GROUPS},
        finger_um={g: r.number(f"finger_um.{g}", 0.3, 10) for g in GROUPS},
    )
    r.finish()
    return out


@dataclass
class Sizing:
    pair: str
    devices: dict[str, Device]
    rz_l_um: float
    rz_w_um: float
    cc_side_um: float
    ibias_ua: float             # magnitude
    source: str = ""

    @property
    def kinds(self):
        return (NMOS, PMOS) if self.pair == "nmos" else (PMOS, NMOS)


# sizing

def size(v: Vars, tables, passives, cond: Conditions, corner) -> Sizing:
    """Widths from gm/ID at the design corner (tt_27)."""
    pair_kind, load_kind = (NMOS, PMOS) if v.pair == "nmos" else (PMOS, NMOS)
    vcm = cond.vcm if v.pair == "nmos" else cond.vdd - cond.vcm
    i8 = v.ibias_ua * 1e-6
    i1 = v.ratio_tail * i8 / 2
    i7 = v.ratio_second * i8

    def width(kind, group, current, vds, vsb=0.0):
        point = tables.at(kind, corner.process, corner.temp_c, v.l_um[group], vds, vsb,
                          gm_id=v.gm_id[group])
        return current / point.id_w * 1e6, point

    try:
        w8, _ = diode_width(tables, corner, pair_kind, v.l_um["bias"], v.gm_id["bias"], i8)
        m8 = fingers("XM8", pair_kind, w8, v.l_um["bias"], v.finger_um["bias"])
        w3, p3 = diode_width(tables, corner, load_kind, v.l_um["mirror"], v.gm_id["mirror"], i1)
        # pair, its body on the rail (NMOS) or in its own well on the source (PMOS)
        # a first guess that leaves the tail inside the tables
        vgs1, vsb = min(0.35, vcm - 0.2), 0.0
        for _ in range(30):
            tail = vcm - vgs1
            vsb = tail if v.pair == "nmos" else 0.0
            w1, p1 = width(pair_kind, "pair", i1, cond.vdd - p3.vgs - tail, max(vsb, 0.0))
            if abs(p1.vgs - vgs1) < 1e-5:
                break
            vgs1 = p1.vgs
        w6, p6 = width(load_kind, "second", i7, cond.vdd - vcm)
    except TableError as error:
        raise ModelError(f"sizing at {corner.name}: {error}") from None

    # an even finger count, for the interdigitated pair
    m1 = fingers("XM1", pair_kind, w1, v.l_um["pair"], v.finger_um["pair"], even=True)
    m3 = fingers("XM3", load_kind, w3, v.l_um["mirror"], v.finger_um["mirror"])
    m6 = fingers("XM6", load_kind, w6, v.l_um["second"], v.finger_um["second"])
    devices = {
        "XM1": m1, "XM2": Device("XM2", *vars_of(m1)),
        "XM3": m3, "XM4": Device("XM4", *vars_of(m3)),
        "XM5": same_fingers("XM5", m8, m8.ng * v.ratio_tail),
        "XM6": m6,
        "XM7": same_fingers("XM7", m8, m8.ng * v.ratio_second),
        "XM8": m8,
    }
    gm6 = p6.gm_id * i7
    rz_ohm = v.rz_gm6 / gm6
    rz_l = max(0.5, round(passives.rppd_length_um(rz_ohm) / 0.01) * 0.01) if v.rz_gm6 > 0 else 0.0
    cc_side = round(passives.cmim_side_um(v.cc_pf * 1e-12) / 0.01) * 0.01
    return Sizing(v.pair, devices, round(rz_l, 2), 1.0, round(cc_side, 2), v.ibias_ua, "vars")


def vars_of(device: Device):
    return device.kind, device.finger_um, device.ng, device.l_um


def from_netlist(path, bias_path=None, cell: str | None = None) -> Sizing:
    """The sizes of a committed two_stage netlist and its bias.spice; the subcircuit is cell, or
    the one subcircuit the file defines."""
    path = Path(path)
    try:
        if cell is None:
            found = spice.subcircuits(path)
            if len(found) != 1:
                raise ValueError(f"{len(found)} subcircuits ({', '.join(found) or 'none'}); "
                                 "name the cell")
            cell = found[0]
        devs = spice.read(path, cell)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    missing = [name for name in (*NODES, "XRz", "XCc") if name not in devs]
    if missing:
        raise ModelError(f"{path}: no instance {', '.join(missing)}")
    devices = netlist_devices(devs, NODES)
    pair = "nmos" if devices["XM1"].kind == NMOS else "pmos"
    ibias = read_bias(path, bias_path)
    rz, cc = devs["XRz"], devs["XCc"]
    if abs(cc.params["w"] - cc.params["l"]) > 1e-12:
        raise ModelError(f"{path}: XCc is not square")
    return Sizing(pair, devices, round(rz.params["l"] * 1e6, 3), round(rz.params["w"] * 1e6, 3),
                  round(cc.params["w"] * 1e6, 3), abs(ibias), str(path))


def netlist_text(s: Sizing, title: str, cell: str = "two_stage") -> str:
    low, high = ("vss", "vdd") if s.pair == "nmos" else ("vdd", "vss")
    lines = [f"* {cell}: {title}", f".subckt {cell} inp inn out vdd vss ibias"]
    for name, nodes in NODES.items():
        body = "vss" if s.pair == "nmos" else "tail"
        lines.append(s.devices[name].spice(nodes.format(low=low, high=high, body=body)))
    lines += [f"XRz n1 nz vss rppd w={s.rz_w_um:g}u l={s.rz_l_um:g}u b=0",
              f"XCc nz out cap_cmim w={s.cc_side_um:g}u l={s.cc_side_um:g}u",
              f".ends {cell}", ""]
    return "\n".join(lines)


def bias_text(s: Sizing, title: str, cell: str = "two_stage") -> str:
    signed = s.ibias_ua if s.pair == "nmos" else -s.ibias_ua
    return f"* bias current of {cell}: {title}\n.param ibias_ua={signed:g}\n"


# one corner

def operating_point(s: Sizing, tables, corner, cond: Conditions, vcm_real: float) -> dict[str, Op]:
    """Every device at one corner and input common mode, the buffer's output at vcm."""
    # Voltages here are taken from the pair's rail, vss for an NMOS pair and vdd for a PMOS
    # pair, so one set of equations serves both polarities.
    d = s.devices
    vdd = cond.vdd
    vcm = vcm_real if s.pair == "nmos" else vdd - vcm_real
    i8 = s.ibias_ua * 1e-6
    ops = {"XM8": diode(tables, corner, d["XM8"], i8)}
    vgs8 = ops["XM8"].vgs
    ops["XM7"] = op_at_vgs(tables, corner, d["XM7"], vgs8, vcm)
    i7 = ops["XM7"].id
    ops["XM6"] = op_at_current(tables, corner, d["XM6"], i7, vdd - vcm)
    # a first guess that leaves the tail inside the tables
    vgs1 = min(0.3, vcm - 0.2)
    tail = vcm - vgs1
    for _ in range(60):
        tail = vcm - vgs1
        ops["XM5"] = op_at_vgs(tables, corner, d["XM5"], vgs8, tail)
        i1 = ops["XM5"].id / 2
        ops["XM3"] = diode(tables, corner, d["XM3"], i1)
        vsb = max(tail, 0.0) if s.pair == "nmos" else 0.0
        ops["XM1"] = op_at_current(tables, corner, d["XM1"], i1,
                                   vdd - ops["XM3"].vgs - tail, vsb)
        if abs(ops["XM1"].vgs - vgs1) < 1e-6:
            break
        vgs1 = 0.5 * (vgs1 + ops["XM1"].vgs)
    # the tail's real VDS is kept, so a starved tail shows as a violation
    ops["XM5"].vds = tail
    n1 = vdd - ops["XM6"].vgs
    ops["XM2"] = op_at_current(tables, corner, d["XM2"], i1, n1 - tail, ops["XM1"].vsb)
    ops["XM2"].vds = n1 - tail
    ops["XM4"] = op_at_current(tables, corner, d["XM4"], i1, ops["XM6"].vgs)
    ops["XM1"].vds = vdd - ops["XM3"].vgs - tail
    ops["XM7"].vds = vcm
    ops["XM6"].vds = vdd - vcm
    return ops


# small-signal circuit: the nodes solved for, the rest being AC ground or driven
NODES_AC = ("mir", "n1", "nz", "out", "tail", "ibias")
# instance -> drain, gate, source (AC names); a PMOS pair's rails swap, which AC does not see
TERMINALS = {
    "XM1": ("mir", "inn", "tail"), "XM2": ("n1", "inp", "tail"),
    "XM3": ("mir", "mir", None), "XM4": ("n1", "mir", None),
    "XM5": ("tail", "ibias", None), "XM6": ("out", "n1", None),
    "XM7": ("out", "ibias", None), "XM8": ("ibias", "ibias", None),
}


def nodal(s: Sizing, ops, rz: float, cc: float, w, drive: dict, inn: str = "inn", wiring=None):
    """The nodal matrix and drive of the buffer at w (a number or an array, then y is
    (node, node, frequency)); inn names the node that M1's gate sits on, and wiring gives
    capacitance to ground on nodes by name."""
    index = {name: k for k, name in enumerate(NODES_AC)}
    size = len(NODES_AC)
    extra = np.shape(w)
    y = np.zeros((size, size, *extra), dtype=complex)
    rhs = np.zeros((size, *extra), dtype=complex)
    for name, terminals in TERMINALS.items():
        tied = s.pair == "pmos" and name in ("XM1", "XM2")
        terminals = tuple(inn if t == "inn" else t for t in terminals)
        stamp(y, rhs, drive, index, terminals, ops[name], w, body_on_source=tied)
    for node, value in (wiring or {}).items():
        y[index[node], index[node]] += w * value
    a, b, o = index["n1"], index["nz"], index["out"]
    if rz > 0:
        pairs = ((a, b, 1 / rz + 0 * w), (b, o, w * cc))
    else:
        # Rz shorted: nz is held at 0 and Cc joins n1 and out
        y[b, b] = 1.0
        pairs = ((a, o, w * cc),)
    for x, z, value in pairs:
        y[x, x] += value
        y[z, z] += value
        y[x, z] -= value
        y[z, x] -= value
    return y, rhs, index


def loop_gain(s: Sizing, ops, rz: float, cc: float, cload: float, f: np.ndarray, wiring=None) -> np.ndarray:
    """Loop gain of the unity-gain buffer, driven at inn with inp at AC ground."""
    # every frequency at once
    w = 2j * math.pi * np.asarray(f, dtype=float)
    y, rhs, index = nodal(s, ops, rz, cc, w, {"inn": 1.0, "inp": 0.0}, wiring=wiring)
    o = index["out"]
    load = w * cload
    for _ in range(2):
        loaded = y.copy()
        loaded[o, o] += load
        v = np.linalg.solve(loaded.transpose(2, 0, 1), rhs.T[..., None])[..., 0].T
        # M1's gate hangs on out in the closed loop: load out with its gate admittance
        load = w * cload + gate_admittance(ops["XM1"], w, v[index["mir"]], v[index["tail"]],
                                           body_on_source=s.pair == "pmos")
    return -v[o]


def closed_loop(s: Sizing, ops, rz: float, cc: float, cload: float, wiring=None):
    """The buffer with inn on out, driven at inp: (G + sC) v = b0 + s b1, and out's index."""
    found = []
    for w in (0.0, 1.0):
        y, rhs, index = nodal(s, ops, rz, cc, w, {"inp": 1.0}, inn="out", wiring=wiring)
        y[index["out"], index["out"]] += w * cload
        found.append((y, rhs))
    (y0, r0), (y1, r1) = found
    return y0.real, (y1 - y0).real, r0.real, (r1 - r0).real, index["out"]


def evaluate(s: Sizing, tables, passives, mismatch, corner, cond: Conditions) -> CornerResult:
    """Predicted figures at one corner, and every constraint broken there."""
    res = CornerResult(corner.name, cond.vcm, temp_c=corner.temp_c)
    frame = "" if s.pair == "nmos" else " (from vdd)"
    ops = checked(res, lambda vin: operating_point(s, tables, corner, cond, vin),
                  lambda found, where: check(s, found, where), corner, cond, frame)
    if ops is None:
        return res
    res.ops = ops

    vdd = cond.vdd
    rz = passives.rppd_ohm(corner.res, corner.temp_c, s.rz_l_um, s.rz_w_um) if s.rz_l_um > 0 else 0.0
    cc = passives.cmim_f(corner.cap, corner.temp_c, s.cc_side_um)
    m1, m3, m5, m6, m7, m8 = (ops[k] for k in ("XM1", "XM3", "XM5", "XM6", "XM7", "XM8"))
    g = res.figures
    g["rz_kohm"], g["cc_pf"] = rz / 1e3, cc * 1e12
    a1 = m1.gm / (ops["XM2"].gds + ops["XM4"].gds)
    a2 = m6.gm / (m6.gds + m7.gds)
    g["a1_db"], g["a2_db"] = 20 * math.log10(a1), 20 * math.log10(a2)
    wiring = wiring_f(s)
    try:
        g.update(loop_figures(FREQ, loop_gain(s, ops, rz, cc, cond.load_f, FREQ, wiring)))
    except ModelError as error:
        res.violations.append(f"{corner.name}: {error}")

    # poles and zero by the usual approximations, Hz
    c1 = m6.cgg + ops["XM2"].cdd + ops["XM4"].cdd + wiring["n1"]
    c2 = cond.load_f + m6.cdd + m7.cdd + wiring["out"]
    two_pi = 2 * math.pi
    g["p1_hz"] = (ops["XM2"].gds + ops["XM4"].gds) * (m6.gds + m7.gds) / (m6.gm * cc) / two_pi
    g["p2_hz"] = m6.gm * cc / (c1 * c2 + cc * (c1 + c2)) / two_pi
    g["z_hz"] = (1 / (cc * (rz - 1 / m6.gm)) / two_pi) if rz != 1 / m6.gm else math.inf
    g["ugf_single_pole_mhz"] = m1.gm / (two_pi * cc) / 1e6

    i5 = m5.id
    g["slew_vus"] = min(i5 / cc, m7.id / (cond.load_f + wiring["out"] + cc)) / 1e6
    g["idd_ua"] = (m8.id + i5 + m7.id) * 1e6

    # offset: systematic from VSG3 against VSG6, random by Pelgrom on the pair and the mirror
    sys_frame = (m3.vgs - m6.vgs) / a1
    g["vos_sys_mv"] = (sys_frame if s.pair == "nmos" else -sys_frame) * 1e3
    pair_dev, load_dev = s.devices["XM1"], s.devices["XM3"]
    avt_p, ab_p = (mismatch[pair_dev.kind][k] for k in ("a_vt_mv_um", "a_beta_pct_um"))
    avt_l, ab_l = (mismatch[load_dev.kind][k] for k in ("a_vt_mv_um", "a_beta_pct_um"))
    area_p = pair_dev.w_um * pair_dev.l_um
    area_l = load_dev.w_um * load_dev.l_um
    ratio = m3.gm / m1.gm
    sigma2 = ((avt_p ** 2 / area_p) + ratio ** 2 * (avt_l ** 2 / area_l)
              + (1e3 * m1.id / m1.gm) ** 2 * ((ab_p / 100) ** 2 / area_p + (ab_l / 100) ** 2 / area_l))
    g["vos_sigma_mv"] = math.sqrt(sigma2)
    g["vos_mv"] = abs(g["vos_sys_mv"]) + 3 * g["vos_sigma_mv"]

    # input-referred noise of the pair and the mirror
    for f_hz, name in ((1e3, "en_1k_nv"), (1e6, "en_1meg_nv")):
        density = 2 * (m1.noise(f_hz) + m3.noise(f_hz)) / m1.gm ** 2
        g[name] = math.sqrt(density) * 1e9

    # swing and input range, real volts
    lo, hi = m7.vdsat, vdd - m6.vdsat
    in_lo, in_hi = m1.vgs + m5.vdsat, vdd - m3.vgs + m1.vgs - m1.vdsat
    if s.pair == "pmos":
        lo, hi, in_lo, in_hi = vdd - hi, vdd - lo, vdd - in_hi, vdd - in_lo
    g["out_lo_v"], g["out_hi_v"], g["vin_lo_v"], g["vin_hi_v"] = lo, hi, in_lo, in_hi
    g["tail_headroom_mv"] = (m5.vds - m5.vdsat) * 1e3
    return res


def check(s: Sizing, ops, where: str) -> list[str]:
    out = saturation(ops, ["XM5"], where + ", tail", HEADROOM_V)
    return out + saturation(ops, SIGNAL, where)


def predict(s: Sizing, spec, tables, passives, mismatch, corners=None) -> Prediction:
    """Every corner of the spec, or those named."""
    cond = Conditions.from_spec(spec)
    found = {c.name: evaluate(s, tables, passives, mismatch, c, cond.at(c))
             for c in (spec.corners if corners is None else corners)}
    return Prediction(s, found, area(s))


# area

def layout_plan(s: Sizing):
    """The floorplan the layout script draws for this sizing (cutline.layout.plan)."""
    sizes = tuple(sorted((name, round(d.finger_um * 1000), round(d.l_um * 1000), d.ng)
                         for name, d in s.devices.items()))
    return _plan(sizes, round(s.cc_side_um * 1000), round(s.rz_l_um * 1000))


@lru_cache(maxsize=256)
def _plan(sizes, cc_side_nm, rz_l_nm):
    return floorplan({name: (wf, l, ng) for name, wf, l, ng in sizes}, cc_side_nm, rz_l_nm)


# Cc's Metal5 plate over its Metal4 shield, and a 0.26 um Metal2 track under the shield, from the
# kit's Magic extraction rules (typical): aF/um2 and aF/um of edge
PLATE_AF_UM2, PLATE_AF_UM = 67.225, 49.517
TRACK_AF_UM = 0.26 * 23.122 + 2 * 36.335


def wiring_f(s: Sizing) -> dict[str, float]:
    """Capacitance to vss that the layout adds on out (Cc's plate over the shield and tracks)
    and on n1 and mir (their tracks under the shield), F."""
    plan = layout_plan(s)
    side = plan.cc[2] / 1000
    tracks = plan.shielded()
    found = {net: tracks.get(net, 0) / 1000 * TRACK_AF_UM * 1e-18 for net in ("out", "n1", "mir")}
    found["out"] += (side ** 2 * PLATE_AF_UM2 + 4 * side * PLATE_AF_UM) * 1e-18
    return found


def area(s: Sizing) -> dict[str, float]:
    """Sum of W x L (dummies too), the MIM and rppd areas, and the box of the layout's floorplan (um2)."""
    d = s.devices
    plan = layout_plan(s)
    dummies = sum(2 * item.rows * item.wf * item.l for item in
                  [b.pair for b in plan.bands if b.pair] + [i for r in plan.pmos_rows for i in r
                                                            if hasattr(i, "rows")]) / 1e6
    gates = sum(x.w_um * x.l_um for x in d.values()) + dummies
    mim = s.cc_side_um ** 2
    rppd = s.rz_w_um * s.rz_l_um
    return {"gate_um2": gates, "mim_um2": mim, "rppd_um2": rppd,
            "objective_um2": gates + mim + rppd,
            "box_estimate_um2": plan.width * plan.height / 1e6}


# Rings, ties, trunks and the space the row packing leaves, as one factor on the device
# footprints; the folded cascode, which has no layout yet, still uses it. Fitted on the
# two_stage hand layout: its box was 78.91 um x 29.07 um = 2293.9 um2 over 1689.8 um2 of
# footprints (designs/two_stage/two_stage.spice at commit b0f3247).
ROUTING = 2293.9137 / 1689.78
