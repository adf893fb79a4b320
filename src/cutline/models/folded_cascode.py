"""Folded-cascode OTA with an NMOS pair: gm/ID sizing and predictions at every corner."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cutline.layout import netlist as spice
from cutline.models.common import (FREQ, HEADROOM_V, MIN_FINGER_UM, checked, Conditions,
                                   CornerResult, Device, diode, diode_width, fingers,
                                   gate_admittance, loop_figures, ModelError, Op, op_at_current,
                                   op_at_vgs, netlist_devices, Prediction, read_bias, read_vars,
                                   same_fingers, saturation, stamp, VarReader)
from cutline.models.two_stage import ROUTING
from cutline.tables.sweep import TableError

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
CELL = "folded_cascode"
GROUPS = ("pair", "source", "pcascode", "ncascode", "mirror", "bias")
DIODES = ("vcp", "vcn")

# instance -> nodes, in netlist order, with a comment line ahead of each group
NODES = {
    "XM1": "f1 inp tail vss", "XM2": "f2 inn tail vss", "XM11": "tail ibias vss vss",
    "XM3": "f1 vbp vdd vdd", "XM4": "f2 vbp vdd vdd",
    "XM5": "d1 vcp f1 vdd", "XM6": "out vcp f2 vdd",
    "XM7": "d1 vcn s1 vss", "XM8": "out vcn s2 vss",
    "XM9": "s1 d1 vss vss", "XM10": "s2 d1 vss vss",
    "XB1": "ibias ibias vss vss", "XB2": "vbp ibias vss vss", "XB3": "vbp vbp vdd vdd",
    "XB4": "vcp ibias vss vss", "XB5": "vcp vcp vdd vdd",
    "XB6": "vcn vbp vdd vdd", "XB7": "vcn vcn vss vss",
}
HEADINGS = {
    "XM1": "input pair and tail", "XM3": "PMOS current sources",
    "XM5": "PMOS cascodes, folding down", "XM7": "low-voltage NMOS cascode mirror",
    "XB1": "bias from the ibias pin", "XB4": "cascode gate biases",
}
SIGNAL = ("XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XM7", "XM8", "XM9", "XM10")
BIAS = ("XB2", "XB4", "XB6")


@dataclass(frozen=True)
class Vars:
    ibias_ua: float
    ratio_tail: int             # XM11 / XB1 fingers
    ratio_source: int           # XM3 / XB3 fingers
    vsd_source_v: float         # XM3 VSD at tt_27, sets the vcp diode
    vds_mirror_v: float         # XM9 VDS at tt_27, sets the vcn diode
    gm_id: dict[str, float]     # S/A per group
    l_um: dict[str, float]      # per group and per cascode bias diode
    finger_um: dict[str, float]  # finger width aimed at per group


def read(path) -> Vars:
    data = read_vars(path)
    r = VarReader(str(path), data)
    r.topology(CELL)
    out = Vars(
        ibias_ua=r.number("ibias_ua", 1, 50),
        ratio_tail=r.number("ratio_tail", 2, 40, integer=True),
        ratio_source=r.number("ratio_source", 2, 40, integer=True),
        vsd_source_v=r.number("vsd_source_v", 0.15, 0.5),
        vds_mirror_v=r.number("vds_mirror_v", 0.1, 0.4),
        gm_id={g: r.number(f"gm_id.{g}", 3, 30) for g in GROUPS},
        l_um={g: r.number(f"l_um.{g}", 0.13, 8) for g in GROUPS + DIODES},
        finger_um={g: r.number(f"finger_um.{g}", 0.3, 10) for g in GROUPS},
    )
    r.finish()
    if 2 * out.ratio_source <= out.ratio_tail:
        r.fail("ratio_source", f"{out.ratio_source} leaves no cascode current: each source must "
                               f"carry more than half the tail (ratio_tail {out.ratio_tail})")
    return out


@dataclass
class Sizing:
    devices: dict[str, Device]
    ibias_ua: float
    source: str = ""


# sizing

def size(v: Vars, tables, passives, cond: Conditions, corner) -> Sizing:
    """Widths from gm/ID at the design corner (tt_27); passives is unused (no Rz or Cc)."""
    vdd, vcm = cond.vdd, cond.vcm
    ib = v.ibias_ua * 1e-6
    i1 = v.ratio_tail * ib / 2
    ic = v.ratio_source * ib - i1

    def at(kind, group, vds, vsb=0.0, **given):
        return tables.at(kind, corner.process, corner.temp_c, v.l_um[group], vds,
                         max(vsb, 0.0), **given)

    def width(kind, group, current, vds, vsb=0.0):
        point = at(kind, group, vds, vsb, gm_id=v.gm_id[group])
        return current / point.id_w * 1e6, point

    try:
        wb1, _ = diode_width(tables, corner, NMOS, v.l_um["bias"], v.gm_id["bias"], ib)
        wb3, _ = diode_width(tables, corner, PMOS, v.l_um["source"], v.gm_id["source"], ib)

        # mirror and its cascode, input side: d1 = VGS9
        s1 = v.vds_mirror_v
        w9, p9 = width(NMOS, "mirror", ic, s1)
        w7, p7 = width(NMOS, "ncascode", ic, p9.vgs - s1, s1)

        # PMOS cascode on the output side
        f = vdd - v.vsd_source_v
        w5, p5 = width(PMOS, "pcascode", ic, f - vcm, v.vsd_source_v)

        # pair, body on vss
        vgs1 = 0.35
        for _ in range(30):
            tail = vcm - vgs1
            w1, p1 = width(NMOS, "pair", i1, f - tail, tail)
            if abs(p1.vgs - vgs1) < 1e-5:
                break
            vgs1 = p1.vgs

        # cascode gate diodes at the gate voltages that put the sources and mirror at target
        diodes = {}
        for name, kind, group, vgs in (("XB5", PMOS, "vcp", v.vsd_source_v + p5.vgs),
                                       ("XB7", NMOS, "vcn", s1 + p7.vgs)):
            point = at(kind, group, vgs, vgs=vgs)
            w = ib / point.id_w * 1e6
            if w < MIN_FINGER_UM:
                raise ModelError(f"sizing at {corner.name}: {name} needs W {w:.3f} um, under the "
                                 f"kit minimum {MIN_FINGER_UM} um (make l_um.{group} longer)")
            diodes[name] = fingers(name, kind, w, v.l_um[group], v.finger_um["bias"])
    except TableError as error:
        raise ModelError(f"sizing at {corner.name}: {error}") from None

    finger, length = v.finger_um, v.l_um
    # an even finger count, for the interdigitated pair
    m1 = fingers("XM1", NMOS, w1, length["pair"], finger["pair"], even=True)
    b1 = fingers("XB1", NMOS, wb1, length["bias"], finger["bias"])
    b3 = fingers("XB3", PMOS, wb3, length["source"], finger["source"])
    m5 = fingers("XM5", PMOS, w5, length["pcascode"], finger["pcascode"])
    m7 = fingers("XM7", NMOS, w7, length["ncascode"], finger["ncascode"])
    m9 = fingers("XM9", NMOS, w9, length["mirror"], finger["mirror"])
    devices = {
        "XM1": m1, "XM2": renamed("XM2", m1),
        "XM11": same_fingers("XM11", b1, b1.ng * v.ratio_tail),
        "XM3": same_fingers("XM3", b3, b3.ng * v.ratio_source),
        "XM4": same_fingers("XM4", b3, b3.ng * v.ratio_source),
        "XM5": m5, "XM6": renamed("XM6", m5),
        "XM7": m7, "XM8": renamed("XM8", m7),
        "XM9": m9, "XM10": renamed("XM10", m9),
        "XB1": b1, "XB2": renamed("XB2", b1), "XB3": b3,
        "XB4": renamed("XB4", b1), "XB5": diodes["XB5"],
        "XB6": renamed("XB6", b3), "XB7": diodes["XB7"],
    }
    return Sizing({name: devices[name] for name in NODES}, v.ibias_ua, "vars")


def renamed(name: str, like: Device) -> Device:
    return Device(name, like.kind, like.finger_um, like.ng, like.l_um)


def from_netlist(path, bias_path=None) -> Sizing:
    """The sizes of a folded_cascode netlist and its bias.spice."""
    path = Path(path)
    try:
        devs = spice.read(path, CELL)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    missing = [name for name in NODES if name not in devs]
    if missing:
        raise ModelError(f"{path}: no instance {', '.join(missing)}")
    extra = [name for name in devs if name not in NODES]
    if extra:
        raise ModelError(f"{path}: instance {', '.join(extra)} is not in the {CELL} model")
    for name, nodes in NODES.items():
        if devs[name].nodes != nodes.split():
            raise ModelError(f"{path}: {name} is on {' '.join(devs[name].nodes)}, the model has "
                             f"{nodes}")
    devices = netlist_devices(devs, NODES)
    ibias = read_bias(path, bias_path)
    if ibias <= 0:
        raise ModelError(f"{bias_path or path.with_name('bias.spice')}: ibias_ua {ibias:g}: the "
                         "NMOS bias diode needs a current into the pin (a positive value)")
    return Sizing(devices, ibias, str(path))


def netlist_text(s: Sizing, title: str) -> str:
    lines = [f"* {CELL}: {title}", f".subckt {CELL} inp inn out vdd vss ibias"]
    for name, nodes in NODES.items():
        if name in HEADINGS:
            lines.append(f"* {HEADINGS[name]}")
        lines.append(s.devices[name].spice(nodes))
    lines += [f".ends {CELL}", ""]
    return "\n".join(lines)


def bias_text(s: Sizing, title: str) -> str:
    return f"* bias current of {CELL}: {title}\n.param ibias_ua={s.ibias_ua:g}\n"


# one corner

def operating_point(s: Sizing, tables, corner, cond: Conditions, vin: float) -> dict[str, Op]:
    """Every device at one corner, the buffer's input and output both at vin."""
    d = s.devices
    vdd, out = cond.vdd, vin
    ib = s.ibias_ua * 1e-6

    def body(vsb):
        return max(vsb, 0.0)

    ops = {"XB1": diode(tables, corner, d["XB1"], ib)}
    vbn = ops["XB1"].vgs

    # each bias diode fed by a mirror device whose VDS is the rest of the supply
    for feed, load, gate in (("XB2", "XB3", vbn), ("XB4", "XB5", vbn), ("XB6", "XB7", None)):
        gate = ops["XB3"].vgs if gate is None else gate
        vgs = 0.5
        for _ in range(40):
            ops[feed] = op_at_vgs(tables, corner, d[feed], gate, vdd - vgs)
            ops[load] = diode(tables, corner, d[load], ops[feed].id)
            if abs(ops[load].vgs - vgs) < 1e-6:
                break
            vgs = ops[load].vgs
        ops[feed].vds = vdd - ops[load].vgs
    vbp = ops["XB3"].vgs
    vcp = vdd - ops["XB5"].vgs
    vcn = ops["XB7"].vgs

    # pair, folding nodes and mirror together, by damped fixed-point steps
    # The first guess leaves the tail 0.2 V at least, inside the tables; a tail that settles
    # lower still raises.
    x = {"vgs1": min(0.35, vin - 0.2), "f1": vdd - 0.3, "f2": vdd - 0.3, "d1": 0.45, "s1": 0.2,
         "s2": 0.2}
    for _ in range(200):
        tail = vin - x["vgs1"]
        ops["XM11"] = op_at_vgs(tables, corner, d["XM11"], vbn, tail)
        i1 = ops["XM11"].id / 2
        for name, side in (("XM1", "f1"), ("XM2", "f2")):
            ops[name] = op_at_current(tables, corner, d[name], i1, x[side] - tail,
                                      body(tail))
        new = {"vgs1": ops["XM1"].vgs}
        for src, casc, side, drain in (("XM3", "XM5", "f1", x["d1"]), ("XM4", "XM6", "f2", out)):
            ops[src] = op_at_vgs(tables, corner, d[src], vbp, vdd - x[side])
            ic = ops[src].id - i1
            if ic <= 0:
                raise ModelError(f"{corner.name}, vin {vin:g} V: {src} carries "
                                 f"{ops[src].id * 1e6:.1f} uA, under the pair's "
                                 f"{i1 * 1e6:.1f} uA, so the cascode branch is starved")
            ops[casc] = op_at_current(tables, corner, d[casc], ic, x[side] - drain,
                                      body(vdd - x[side]))
            new[side] = vcp + ops[casc].vgs
        ic1 = ops["XM5"].id
        ops["XM9"] = op_at_current(tables, corner, d["XM9"], ic1, x["s1"])
        ops["XM7"] = op_at_current(tables, corner, d["XM7"], ic1, x["d1"] - x["s1"],
                                   body(x["s1"]))
        ops["XM10"] = op_at_vgs(tables, corner, d["XM10"], x["d1"], x["s2"])
        ops["XM8"] = op_at_current(tables, corner, d["XM8"], ops["XM10"].id,
                                   out - x["s2"], body(x["s2"]))
        new |= {"d1": ops["XM9"].vgs, "s1": vcn - ops["XM7"].vgs, "s2": vcn - ops["XM8"].vgs}
        step = max(abs(new[k] - x[k]) for k in new)
        x = {k: 0.5 * (x[k] + new[k]) for k in x}
        if step < 1e-6:
            break
    else:
        raise ModelError(f"{corner.name}, vin {vin:g} V: the operating point did not settle")

    # VDS at the settled point, so a starved device shows as a violation
    tail = vin - x["vgs1"]
    f1, f2, d1, s1, s2 = (x[k] for k in ("f1", "f2", "d1", "s1", "s2"))
    real = {"XM11": tail, "XM1": f1 - tail, "XM2": f2 - tail, "XM3": vdd - f1, "XM4": vdd - f2,
            "XM5": f1 - d1, "XM6": f2 - out, "XM7": d1 - s1, "XM8": out - s2,
            "XM9": s1, "XM10": s2}
    for name, vds in real.items():
        ops[name].vds = vds
    return ops


def node_voltages(ops: dict[str, Op], vdd: float, vin: float) -> dict[str, float]:
    return {"tail": ops["XM11"].vds, "f1": vdd - ops["XM3"].vds, "f2": vdd - ops["XM4"].vds,
            "d1": ops["XM9"].vgs, "s1": ops["XM9"].vds, "s2": ops["XM10"].vds, "out": vin,
            "ibias": ops["XB1"].vgs, "vbp": vdd - ops["XB3"].vgs, "vcp": vdd - ops["XB5"].vgs,
            "vcn": ops["XB7"].vgs}


# small-signal circuit: the nodes solved for, the rest being AC ground or driven
NODES_AC = ("tail", "f1", "f2", "d1", "s1", "s2", "out", "ibias", "vbp", "vcp", "vcn")
# instance -> drain, gate, source (AC names); None is a rail
TERMINALS = {
    "XM1": ("f1", "inp", "tail"), "XM2": ("f2", "inn", "tail"), "XM11": ("tail", "ibias", None),
    "XM3": ("f1", "vbp", None), "XM4": ("f2", "vbp", None),
    "XM5": ("d1", "vcp", "f1"), "XM6": ("out", "vcp", "f2"),
    "XM7": ("d1", "vcn", "s1"), "XM8": ("out", "vcn", "s2"),
    "XM9": ("s1", "d1", None), "XM10": ("s2", "d1", None),
    "XB1": ("ibias", "ibias", None), "XB2": ("vbp", "ibias", None), "XB3": ("vbp", "vbp", None),
    "XB4": ("vcp", "ibias", None), "XB5": ("vcp", "vcp", None),
    "XB6": ("vcn", "vbp", None), "XB7": ("vcn", "vcn", None),
}


def loop_gain(ops, cload: float, f: np.ndarray) -> np.ndarray:
    """Loop gain of the unity-gain buffer, driven at inn with inp at AC ground."""
    index = {name: k for k, name in enumerate(NODES_AC)}
    drive = {"inn": 1.0, "inp": 0.0}
    o, f2, tail = index["out"], index["f2"], index["tail"]
    out = np.empty(len(f), dtype=complex)
    for n, freq in enumerate(f):
        w = 2j * math.pi * freq
        y = np.zeros((len(NODES_AC), len(NODES_AC)), dtype=complex)
        rhs = np.zeros(len(NODES_AC), dtype=complex)
        for name, terminals in TERMINALS.items():
            stamp(y, rhs, drive, index, terminals, ops[name], w)
        load = w * cload
        for _ in range(2):
            y_load = y.copy()
            y_load[o, o] += load
            v = np.linalg.solve(y_load, rhs)
            # XM2's gate hangs on out in the closed loop: load out with its gate admittance
            load = w * cload + gate_admittance(ops["XM2"], w, v[f2], v[tail])
        out[n] = -v[o]
    return out


def evaluate(s: Sizing, tables, passives, mismatch, corner, cond: Conditions) -> CornerResult:
    """Predicted figures at one corner, and every constraint broken there."""
    res = CornerResult(corner.name, cond.vcm, temp_c=corner.temp_c)
    ops = checked(res, lambda vin: operating_point(s, tables, corner, cond, vin), check, corner,
                  cond)
    if ops is None:
        return res
    res.ops = ops

    vdd = cond.vdd
    v = node_voltages(ops, vdd, cond.vcm)
    m1, m2, m3, m4, m6, m8, m9, m10, m11 = (
        ops[k] for k in ("XM1", "XM2", "XM3", "XM4", "XM6", "XM8", "XM9", "XM10", "XM11"))
    g = res.figures

    # output resistance and poles by the usual approximations
    r_up = (m6.gm * (1 + m6.point.gmb_gm) / m6.gds) / (m4.gds + m2.gds)
    r_down = (m8.gm * (1 + m8.point.gmb_gm) / m8.gds) / m10.gds
    rout = 1 / (1 / r_up + 1 / r_down)
    two_pi = 2 * math.pi
    c_fold = m2.cdd + m4.cdd + m6.cgg + m2.cap("cjd") + m4.cap("cjd")
    c_mirror = 2 * m9.cgg + ops["XM7"].cdd + ops["XM5"].cdd
    g["rout_mohm"] = rout / 1e6
    g["gm1_us"] = m1.gm * 1e6
    g["p1_hz"] = 1 / (rout * cond.load_f) / two_pi
    g["fold_pole_hz"] = m6.gm * (1 + m6.point.gmb_gm) / c_fold / two_pi
    g["mirror_pole_hz"] = m9.gm / c_mirror / two_pi
    g["ugf_single_pole_mhz"] = m1.gm / (two_pi * cond.load_f) / 1e6
    try:
        g.update(loop_figures(FREQ, loop_gain(ops, cond.load_f, FREQ)))
    except ModelError as error:
        res.violations.append(f"{corner.name}: {error}")

    it, ic = m11.id, m6.id
    g["slew_vus"] = min(it, it / 2 + ic) / cond.load_f / 1e6
    g["idd_ua"] = (ops["XB1"].id + sum(ops[k].id for k in BIAS) + m3.id + m4.id) * 1e6

    # systematic offset: the current left over at out with equal pair currents, and the pair's
    # own VGS step between its two drain voltages; signed as out - inp, like the offset bench
    g["vos_sys_mv"] = ((m6.id - m10.id) / m1.gm + (m2.vgs - m1.vgs)) * 1e3

    # random offset by Pelgrom on the pair, the sources and the mirror, referred to the pair
    sigma2 = 0.0
    for ref, current in (("XM1", m1.id), ("XM3", m3.id), ("XM9", m9.id)):
        dev = s.devices[ref]
        a_vt, a_beta = (mismatch[dev.kind][k] for k in ("a_vt_mv_um", "a_beta_pct_um"))
        area = dev.w_um * dev.l_um
        ratio = ops[ref].gm / m1.gm
        sigma2 += (ratio ** 2 * a_vt ** 2
                   + (1e3 * current / m1.gm) ** 2 * (a_beta / 100) ** 2) / area
    g["vos_sigma_mv"] = math.sqrt(sigma2)
    g["vos_mv"] = abs(g["vos_sys_mv"]) + 3 * g["vos_sigma_mv"]

    # input-referred noise of the pair, the sources and the mirror
    for f_hz, name in ((1e3, "en_1k_nv"), (1e6, "en_1meg_nv")):
        density = 2 * (m1.noise(f_hz) + m3.noise(f_hz) + m9.noise(f_hz)) / m1.gm ** 2
        g[name] = math.sqrt(density) * 1e9

    # swing and input range
    g["out_lo_v"] = v["s2"] + m8.vdsat
    g["out_hi_v"] = v["f2"] - m6.vdsat
    g["vin_lo_v"] = m1.vgs + m11.vdsat
    g["vin_hi_v"] = min(v["f1"] - m1.vdsat + m1.vgs, v["f2"] - m2.vdsat + m2.vgs)
    g["tail_headroom_mv"] = (m11.vds - m11.vdsat) * 1e3
    return res


def check(ops, where: str) -> list[str]:
    out = saturation(ops, ["XM11"], where + ", tail", HEADROOM_V)
    return out + saturation(ops, SIGNAL + BIAS, where)


def predict(s: Sizing, spec, tables, passives, mismatch) -> Prediction:
    cond = Conditions.from_spec(spec)
    corners = {c.name: evaluate(s, tables, passives, mismatch, c, cond.at(c)) for c in spec.corners}
    return Prediction(s, corners, area(s))


# area

PITCH_UM = 0.38         # PCell finger pitch beyond L
ACTIV_END_UM = 0.30     # Activ beyond the fingers, both ends together
ROW_UM = 2.2            # straps, bar gaps and tracks of a row beyond the finger width


def activ_width_um(d: Device) -> float:
    return ACTIV_END_UM + d.ng * (d.l_um + PITCH_UM)


def area(s: Sizing, routing: float | None = None) -> dict[str, float]:
    """Sum of W x L (the pair's dummies too) and the box estimate (um2); no MIM or rppd."""
    d = s.devices
    pair = d["XM1"]
    gates = sum(x.w_um * x.l_um for x in d.values()) + 2 * pair.finger_um * pair.l_um
    foot = sum((activ_width_um(x) + 0.6) * (x.finger_um + ROW_UM) for x in d.values())
    foot += 2 * (activ_width_um(Device("dummy", pair.kind, pair.finger_um, 1, pair.l_um)) + 0.5) \
        * (pair.finger_um + ROW_UM)
    # The folded cascode has no layout yet, so the box estimate reuses the routing factor fitted
    # on the two_stage hand layout, unchecked for this cell.
    factor = ROUTING if routing is None else routing
    return {"gate_um2": gates, "mim_um2": 0.0, "rppd_um2": 0.0, "objective_um2": gates,
            "footprint_um2": foot, "box_estimate_um2": factor * foot}
