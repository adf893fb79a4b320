"""Parts shared by the gm/ID design-equation models."""
from __future__ import annotations

import dataclasses
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cutline.tables.lookup import Point, RangeError, Tables
from cutline.tables.sweep import TableError

GRID_UM = 0.01          # finger width grid
MIN_FINGER_UM = 0.15    # kit minimum W of sg13_lv_nmos and sg13_lv_pmos
HEADROOM_V = 0.05       # tail VDS over VDSsat
K_BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    """Design variables or a sizing that the model cannot use, with the reason."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str           # sg13_lv_nmos or sg13_lv_pmos
    finger_um: float
    ng: int
    l_um: float

    @property
    def w_um(self) -> float:
        return round(self.finger_um * self.ng, 6)

    @property
    def w_m(self) -> float:
        return self.w_um * 1e-6

    def spice(self, nodes: str) -> str:
        return f"{self.name} {nodes} {self.kind} w={self.w_um:g}u l={self.l_um:g}u ng={self.ng}"


def fingers(name: str, kind: str, w_um: float, l_um: float, finger_um: float,
            even: bool = False) -> Device:
    """ng fingers near finger_um wide, each on the 10 nm grid and at least the kit minimum."""
    if not (w_um > 0 and math.isfinite(w_um)):
        raise ModelError(f"{name}: width {w_um!r} um is not a positive number")
    ng = max(1, round(w_um / finger_um))
    if even:
        ng = max(2, 2 * round(w_um / finger_um / 2))
    finger = max(MIN_FINGER_UM, round(w_um / ng / GRID_UM) * GRID_UM)
    return Device(name, kind, round(finger, 2), ng, round(l_um, 3))


def same_fingers(name: str, like: Device, ng: int) -> Device:
    """A device of like's finger and length with ng fingers (mirror ratios)."""
    return Device(name, like.kind, like.finger_um, int(ng), like.l_um)


@dataclass
class Op:
    """One device at one corner."""
    device: Device
    id: float
    vds: float
    vsb: float
    point: Point

    @property
    def gm(self) -> float:
        return self.point.gm_id * self.id

    @property
    def gds(self) -> float:
        return self.gm / self.point.gm_gds

    @property
    def vgs(self) -> float:
        return self.point.vgs

    @property
    def vdsat(self) -> float:
        return self.point.vdsat

    @property
    def cgg(self) -> float:
        return self.point.cgg_id * self.id

    @property
    def cdd(self) -> float:
        return self.point.cdd_id * self.id

    @property
    def cgd(self) -> float:
        return self.point.cgd_id * self.id

    def noise(self, f_hz: float) -> float:
        """Drain current noise density at f_hz, A^2/Hz."""
        return (self.point.sid_id + self.point.sfl_id / f_hz) * self.id


def op_at_current(tables: Tables, corner, device: Device, current: float, vds: float,
                  vsb: float = 0.0) -> Op:
    try:
        point = tables.at(device.kind, corner.process, corner.temp_c, device.l_um, vds, vsb,
                          id_w=current / device.w_m)
    except RangeError as error:
        raise RangeError(f"{device.name}: {error}") from None
    return Op(device, current, vds, vsb, point)


def op_at_vgs(tables: Tables, corner, device: Device, vgs: float, vds: float,
              vsb: float = 0.0) -> Op:
    try:
        point = tables.at(device.kind, corner.process, corner.temp_c, device.l_um, vds, vsb, vgs=vgs)
    except RangeError as error:
        raise RangeError(f"{device.name}: {error}") from None
    return Op(device, point.id_w * device.w_m, vds, vsb, point)


def diode(tables: Tables, corner, device: Device, current: float, vsb: float = 0.0,
          rounds: int = 30) -> Op:
    """A diode-connected device: VDS = VGS, solved by fixed-point steps."""
    vds = 0.5
    for _ in range(rounds):
        op = op_at_current(tables, corner, device, current, vds, vsb)
        if abs(op.vgs - vds) < 1e-5:
            return op
        vds = op.vgs
    raise ModelError(f"{device.name}: diode voltage did not settle at {corner.name}")


def diode_width(tables: Tables, corner, kind: str, l_um: float, gm_id: float,
                current: float) -> tuple[float, Point]:
    """Width (um) of a diode-connected device at gm_id, with VDS = VGS solved by steps."""
    vds = 0.5
    for _ in range(30):
        point = tables.at(kind, corner.process, corner.temp_c, l_um, vds, 0.0,
                          gm_id=gm_id)
        if abs(point.vgs - vds) < 1e-5:
            return current / point.id_w * 1e6, point
        vds = point.vgs
    raise ModelError(f"a {kind} diode of L {l_um:g} um at gm/ID {gm_id:g}: VGS did not settle "
                     f"at {corner.name}")


def netlist_devices(devs: dict, names) -> dict[str, Device]:
    """Devices of a netlist read by cutline.layout.netlist, with fingers on the grid."""
    from cutline.layout import netlist as spice
    devices = {}
    for name in names:
        d = devs[name]
        try:
            finger_nm, ng = spice.finger_nm(d)
        except ValueError as error:
            raise ModelError(str(error)) from None
        devices[name] = Device(name, d.model, finger_nm / 1000, ng, round(d.params["l"] * 1e6, 3))
    return devices


def read_bias(netlist: Path, bias_path=None) -> float:
    """The signed ibias_ua of bias.spice, beside the netlist unless named."""
    bias_path = Path(bias_path) if bias_path else Path(netlist).with_name("bias.spice")
    try:
        text = bias_path.read_text()
    except OSError as error:
        raise ModelError(f"{bias_path}: {error.strerror}") from None
    match = re.search(r"(?m)^\.param\s+ibias_ua\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not match:
        raise ModelError(f"{bias_path}: no .param ibias_ua line")
    return float(match[1])


def saturation(ops: dict[str, Op], names, where: str, margin: float = 0.0) -> list[str]:
    """A reason for each device of names whose VDS is under VDSsat + margin."""
    out = []
    for name in names:
        op = ops[name]
        if op.vds < op.vdsat + margin:
            need = f"VDSsat {op.vdsat * 1e3:.0f} mV" + (f" + {margin * 1e3:.0f} mV" if margin else "")
            out.append(f"{where}: {name} VDS {op.vds * 1e3:.0f} mV is under {need}")
    return out


def worst(values: dict[str, float], sense: str) -> tuple[str, float]:
    """The corner with the least value (sense 'min') or the greatest ('max')."""
    if not values:
        raise ModelError("no corner to pick a worst from")
    if sense not in ("min", "max"):
        raise ModelError(f"sense {sense!r}: expected min or max")
    pick = min if sense == "min" else max
    name = pick(values, key=lambda k: values[k])
    return name, values[name]


# design variables

def read_vars(path) -> dict:
    """The top-level table of a YAML or TOML file of design variables."""
    from cutline.spec import SpecError, read_table
    try:
        return read_table(path)
    except SpecError as error:
        raise ModelError(str(error)) from None


@dataclass
class VarReader:
    path: str
    data: dict
    used: set = field(default_factory=set)

    def fail(self, key: str, reason: str):
        raise ModelError(f"{self.path}: {key}: {reason}")

    def number(self, key: str, low: float, high: float, integer: bool = False) -> float:
        parts = key.split(".")
        value = self.data
        for part in parts:
            if not isinstance(value, dict) or part not in value:
                self.fail(key, "missing")
            value = value[part]
        self.used.add(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(key, f"{value!r} is not a number")
        if integer and value != int(value):
            self.fail(key, f"{value!r} is not a whole number")
        if not low <= value <= high:
            self.fail(key, f"{value:g} is outside {low:g} to {high:g}")
        return int(value) if integer else float(value)

    def topology(self, name: str):
        if self.data.get("topology") != name:
            self.fail("topology", f"{self.data.get('topology')!r}: this model is {name}")
        self.used.add("topology")

    def word(self, key: str, choices) -> str:
        value = self.data.get(key)
        self.used.add(key)
        if value not in choices:
            self.fail(key, f"{value!r}: expected one of {', '.join(choices)}")
        return value

    def finish(self):
        """Every key in the file must have been read."""
        def keys(value, prefix=""):
            for k, v in value.items():
                name = f"{prefix}{k}"
                if isinstance(v, dict):
                    yield from keys(v, name + ".")
                else:
                    yield name
        for key in keys(self.data):
            if key not in self.used:
                self.fail(key, "unknown key")


def tables_or_error(tables) -> Tables:
    if isinstance(tables, Tables):
        return tables
    try:
        return Tables(tables)
    except TableError as error:
        raise ModelError(str(error)) from None


@dataclass(frozen=True)
class Conditions:
    vdd: float = 1.2
    load_f: float = 2e-12
    vcm: float = 0.6
    step: tuple[float, float] = (0.5, 0.7)

    @classmethod
    def from_spec(cls, spec):
        return cls(spec.supply_v, spec.load_pf * 1e-12, spec.vcm_v, tuple(spec.slew_step_v))

    def at(self, corner) -> "Conditions":
        """The same load, common mode and step at the corner's own supply."""
        return dataclasses.replace(self, vdd=corner.vdd_v)


@dataclass
class CornerResult:
    corner: str
    vcm: float
    figures: dict[str, float] = field(default_factory=dict)
    violations: list[str] = field(default_factory=list)
    ops: dict[str, Op] = field(default_factory=dict)
    # VDS - VDSsat of each device in mV, by input: "cm" for the common mode, "lo" and "hi"
    # for the step ends; an input whose operating point was not solved is absent
    rooms: dict[str, dict[str, float]] = field(default_factory=dict)
    inputs: dict[str, float] = field(default_factory=dict)     # the input in V of each
    temp_c: float | None = None                                # the corner's temperature

    def least_room(self, skip=()) -> tuple[str, str, float]:
        """(input, device, mV) of the least headroom over the inputs solved."""
        found = [(point, name, mv) for point, devices in self.rooms.items()
                 for name, mv in devices.items() if name not in skip]
        if not found:
            raise ModelError(f"{self.corner}: no operating point solved")
        return min(found, key=lambda x: (x[2], x[0], x[1]))


def stamp(y, rhs, drive, index, terminals, op, w, body_on_source=False):
    """One transistor, quasi-static: gm, gds, gmb, intrinsic charges, overlaps and junction."""
    p = op.point
    i = op.id
    gm, gds = op.gm, op.gds
    # the body sits at AC ground unless it is tied to the source (a PMOS pair in its own well)
    gmb = p.gmb_gm * gm if terminals[2] is not None and not body_on_source else 0.0
    cgg, cgd, cdd, cdg = p.cgg_id * i, p.cgd_id * i, p.cdd_id * i, p.cdg_id * i
    cgsol, cgdol, cjd = p.cgsol_id * i, p.cgdol_id * i, p.cjd_id * i
    d, g, src = terminals
    # currents leaving each terminal as a function of (vg, vd, vs): {terminal: {terminal: y}}
    rows = {
        "d": {"g": gm - w * cdg - w * cgdol, "d": gds + w * (cdd + cjd + cgdol),
              "s": -(gm + gds + gmb) + w * (cdg - cdd)},
        "g": {"g": w * (cgg + cgsol + cgdol), "d": -w * (cgd + cgdol),
              "s": -w * (cgg - cgd) - w * cgsol},
    }
    rows["s"] = {k: -(rows["d"][k] + rows["g"][k]) for k in ("g", "d", "s")}
    node = {"d": d, "g": g, "s": src}
    for row, entries in rows.items():
        r = index.get(node[row])
        if r is None:
            continue
        for col, value in entries.items():
            name = node[col]
            if name in index:
                y[r, index[name]] += value
            elif name in drive:
                rhs[r] -= value * drive[name]


FREQ = np.logspace(0, 10, 501)


def checked(result, solve, check, corner, cond, frame=""):
    """Solve at vcm and at both step ends, keeping every broken constraint in result.

    Returns the operating point at vcm, or None when it could not be solved.
    """
    points = [("cm", cond.vcm, f"vcm {cond.vcm:g} V{frame}")]
    points += [(label, vin, f"step end {vin:g} V") for label, vin in zip(("lo", "hi"), cond.step)]
    ops = None
    result.inputs = {label: vin for label, vin, _ in points}
    for k, (label, vin, where) in enumerate(points):
        try:
            found = solve(vin)
        except (TableError, ModelError) as error:
            result.violations.append(f"{corner.name}, {where}: {error}")
            if k == 0:
                return None
            continue
        result.violations += check(found, f"{corner.name}, {where}")
        result.rooms[label] = {name: (op.vds - op.vdsat) * 1e3 for name, op in found.items()}
        if k == 0:
            ops = found
    return ops


def gate_admittance(op: Op, w, v_drain, v_source):
    """Current into a gate per volt on it, its drain and source at v_drain and v_source."""
    p, i = op.point, op.id
    current = w * (p.cgg_id + p.cgsol_id + p.cgdol_id) * i
    current -= w * (p.cgd_id + p.cgdol_id) * i * v_drain
    current -= w * (p.cgg_id - p.cgd_id + p.cgsol_id) * i * v_source
    return current


def loop_figures(f: np.ndarray, t: np.ndarray) -> dict[str, float]:
    """DC gain, last 0 dB crossing and phase margin, gain margin at the first -180 deg."""
    db = 20 * np.log10(np.abs(t))
    phase = np.unwrap(np.angle(t)) * 180 / math.pi
    phase -= 360 * math.floor((phase[0] + 270) / 360)
    out = {"dc_gain_db": float(db[0])}
    above = db >= 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0 or above[-1]:
        raise ModelError("the loop gain has no last 0 dB crossing")
    k = int(crossings[-1])
    x = db[k] / (db[k] - db[k + 1])
    out["ugf_mhz"] = float(10 ** (math.log10(f[k]) + x * math.log10(f[k + 1] / f[k])) / 1e6)
    out["pm_deg"] = float(180 + phase[k] + x * (phase[k + 1] - phase[k]))
    lag = phase < -180
    cross = np.nonzero(lag[:-1] != lag[1:])[0]
    if len(cross):
        j = int(cross[0])
        x = (phase[j] + 180) / (phase[j] - phase[j + 1])
        out["gm_db"] = float(-(db[j] + x * (db[j + 1] - db[j])))
    return out


@dataclass
class Prediction:
    sizing: object
    corners: dict[str, CornerResult]
    area: dict[str, float]

    @property
    def violations(self) -> list[str]:
        return [v for c in self.corners.values() for v in c.violations]

    @property
    def feasible(self) -> bool:
        return not self.violations

    def worst(self, figure: str, sense: str) -> tuple[str, float]:
        return worst({k: c.figures[figure] for k, c in self.corners.items()
                      if figure in c.figures}, sense)


