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


# capacitances whose size per width depends on the finger width and count
GEOMETRIC = ("cgsol", "cgdol", "cjd", "cjs")


@dataclass
class Op:
    """One device at one corner."""
    device: Device
    id: float
    vds: float
    vsb: float
    point: Point
    # each of GEOMETRIC per width of this device over that of the tables' 5 um finger; a device
    # of one 5 um finger has none
    geometry: dict[str, float] = field(default_factory=dict)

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

    def cap(self, *parts: str) -> float:
        """The sum of the named capacitances (F), each -dQi/dVj of PSP's charge matrix, or an
        overlap or junction; cgb, cdb and cbb follow from the rows summing to zero."""
        p, total = self.point, 0.0
        for part in parts:
            if part == "cgb":
                value = p.cgg_id - p.cgd_id - p.cgs_id
            elif part == "cdb":
                value = p.cdd_id - p.cdg_id - p.cds_id
            elif part == "cbb":
                value = p.cbg_id + p.cbd_id + p.cbs_id
            else:
                value = getattr(p, f"{part}_id")
                if part in GEOMETRIC:
                    value *= self.geometry.get(part, 1.0)
            total += value
        return total * self.id

    def noise(self, f_hz: float) -> float:
        """Drain current noise density at f_hz, A^2/Hz."""
        return (self.point.sid_id + self.point.sfl_id / f_hz) * self.id


def geometry(tables: Tables, device: Device) -> dict[str, float]:
    found = tables.geometry
    return {part: found.factor(device.kind, part, device.finger_um, device.ng) for part in GEOMETRIC}


def op_at_current(tables: Tables, corner, device: Device, current: float, vds: float,
                  vsb: float = 0.0) -> Op:
    try:
        point = tables.at(device.kind, corner.process, corner.temp_c, device.l_um, vds, vsb,
                          id_w=current / device.w_m)
    except RangeError as error:
        raise RangeError(f"{device.name}: {error}") from None
    return Op(device, current, vds, vsb, point, geometry(tables, device))


def op_at_vgs(tables: Tables, corner, device: Device, vgs: float, vds: float,
              vsb: float = 0.0) -> Op:
    try:
        point = tables.at(device.kind, corner.process, corner.temp_c, device.l_um, vds, vsb, vgs=vgs)
    except RangeError as error:
        raise RangeError(f"{device.name}: {error}") from None
    return Op(device, point.id_w * device.w_m, vds, vsb, point, geometry(tables, device))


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
    """One transistor, quasi-static: gm, gds, gmb, PSP's charge matrix, overlaps and junctions.

    The body sits at AC ground, or on the source when body_on_source (a PMOS pair in its own
    well). The charges to the body matter only where the source moves while the body stays on
    its rail (the input pair on its tail). Taken as charge to the source, they left the committed
    design's gain margin 2.5 to 3.1 dB and its phase margin up to 4.4 deg over the loop bench.
    """
    gm, gds = op.gm, op.gds
    gmb = op.point.gmb_gm * gm
    c = op.cap
    # currents leaving each terminal per volt on each: {terminal: {terminal: y}}
    rows = {
        "d": {"g": -w * (c("cdg") + c("cgdol")), "d": gds + w * (c("cdd") + c("cgdol") + c("cjd")),
              "s": -w * c("cds"), "b": -w * (c("cdb") + c("cjd"))},
        "g": {"g": w * (c("cgg") + c("cgsol") + c("cgdol")), "d": -w * (c("cgd") + c("cgdol")),
              "s": -w * (c("cgs") + c("cgsol")), "b": -w * c("cgb")},
        "b": {"g": -w * c("cbg"), "d": -w * (c("cbd") + c("cjd")), "s": -w * (c("cbs") + c("cjs")),
              "b": w * (c("cbb") + c("cjd") + c("cjs"))},
    }
    rows["d"]["g"] = rows["d"]["g"] + gm
    rows["d"]["s"] = rows["d"]["s"] - (gm + gds + gmb)
    rows["d"]["b"] = rows["d"]["b"] + gmb
    rows["s"] = {k: -(rows["d"][k] + rows["g"][k] + rows["b"][k]) for k in ("g", "d", "s", "b")}
    d, g, src = terminals
    if body_on_source:
        for row in rows.values():
            row["s"] = row["s"] + row.pop("b")
        rows["s"] = {k: rows["s"][k] + rows["b"][k] for k in ("g", "d", "s")}
        del rows["b"]
    node = {"d": d, "g": g, "s": src, "b": None}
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


def gate_admittance(op: Op, w, v_drain, v_source, body_on_source=False):
    """Current into a gate per volt on it, its drain and source at v_drain and v_source and its
    body at AC ground or on the source."""
    c = op.cap
    to_source = c("cgs", "cgsol") + (c("cgb") if body_on_source else 0.0)
    return w * (c("cgg", "cgsol", "cgdol") - c("cgd", "cgdol") * v_drain - to_source * v_source)


def pencil_roots(a: np.ndarray, b: np.ndarray) -> np.ndarray:
    """Every finite s with det(A + sB) = 0, for an invertible A."""
    try:
        mu = np.linalg.eigvals(np.linalg.solve(a, b))
    except np.linalg.LinAlgError as error:
        raise ModelError(f"no poles or zeros: the matrix at DC is singular ({error})") from None
    scale = max(np.abs(mu).max(initial=0.0), 1e-300)
    return np.array(sorted((-1 / m for m in mu if abs(m) > 1e-12 * scale), key=abs))


def poles_zeros(g, c, b0, b1, out: int) -> tuple[np.ndarray, np.ndarray]:
    """Poles and zeros of v(out) / input of (G + sC) v = b0 + s b1."""
    poles = pencil_roots(g, c)
    size = len(g)
    a = np.zeros((size + 1, size + 1))
    b = np.zeros((size + 1, size + 1))
    a[:size, :size], b[:size, :size] = g, c
    a[:size, size], b[:size, size] = -b0, -b1
    a[size, out] = 1.0
    return poles, pencil_roots(a, b)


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
        out["gm_bound"] = 0.0
    else:
        # the bound loop.sp prints, the attenuation at the sweep's top
        out["gm_db"] = float(-db[-1])
        out["gm_bound"] = 1.0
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


