"""gm/ID lookup on the device tables, without extrapolation."""
from __future__ import annotations

import json
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cutline.tables.sweep import (FULL, QUANTITIES, Grid, TableError, check_names, comparable,
                                  expected_header, table_name)

DEFAULT_FOLDER = Path("build/tables")


class RangeError(TableError):
    """A lookup outside the swept range."""


@dataclass(frozen=True)
class Point:
    """One operating point. SI units; PMOS voltages are magnitudes (VSG, VSD, VBS)."""
    device: str
    process: str
    temp_c: float
    l_um: float
    vds: float
    vsb: float
    gm_id: float        # S/A
    id_w: float         # A/m of width
    gm_gds: float
    cgg_id: float       # F/A
    ft_hz: float        # gm / (2 pi Cgg)
    vgs: float
    vdsat: float
    vth: float
    gmb_gm: float
    cgd_id: float       # F/A, intrinsic
    cdd_id: float       # F/A, intrinsic
    cdg_id: float       # F/A, transcapacitance -dQd/dVg
    cgsol_id: float     # F/A, gate overlap on the source side
    cgdol_id: float     # F/A, gate overlap on the drain side
    cjd_id: float       # F/A, drain junction of one 5 um finger
    # the rest of the intrinsic charge matrix, each -dQi/dVj (F/A); a source that moves while
    # the body stays on its rail needs them
    cgs_id: float
    cds_id: float
    cbg_id: float
    cbd_id: float
    cbs_id: float
    cjs_id: float       # F/A, source junction of one 5 um finger
    sid_id: float       # thermal drain noise, A^2/Hz per A of drain current
    sfl_id: float       # flicker drain noise at 1 Hz, A^2/Hz per A


# interpolated in log (positive by nature) and in linear scale
LOG_VALUES = ("id_w", "gm_gds", "cgg_id", "ft_hz", "sid_id", "sfl_id", "cgsol_id", "cgdol_id", "cjd_id",
              "cjs_id")
LINEAR_VALUES = ("gm_id", "vgs", "vdsat", "vth", "gmb_gm")
# The intrinsic charges are interpolated as fractions of Cgg, which itself goes in log. Each of
# them grows about as L squared at a fixed gm/ID, and taken in linear scale the pair's Cgs of
# the hand sizing (L 4 um, between the 3 and 5 um tables) read 5 % high and its Cgb 43 % low.
CHARGES = ("cgd", "cdd", "cdg", "cgs", "cds", "cbg", "cbd", "cbs")
FRACTIONS = tuple(f"{q}_cgg" for q in CHARGES)


class Table:
    """One device at one process and temperature."""

    def __init__(self, path, grid: Grid = FULL, device="", process="", temp_c=27.0):
        path = Path(path)
        self.path, self.grid = path, grid
        self.device, self.process, self.temp_c = device, process, temp_c
        if not path.is_file():
            raise TableError(f"{path}: no such table (make tables builds it)")
        try:
            with np.load(path, allow_pickle=False) as data:
                header = json.loads(str(data["header"]))
                raw = {name: np.array(data[name], dtype=float) for name in QUANTITIES}
                axes = {name: np.array(data[name], dtype=float)
                        for name in ("l_um", "vsb", "vds", "vgs")}
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: not a readable table ({type(error).__name__}: {error})") from None

        # stale: the header must equal the one that today's deck would write
        want = comparable(expected_header(grid, device, process, temp_c))
        differ = sorted(key for key in set(want) | set(header) if header.get(key) != want.get(key))
        if differ:
            raise TableError(f"{path}: stale table, its header differs in {', '.join(differ)} "
                             "(make tables rebuilds it)")

        shape = (len(grid.lengths_um), len(grid.vsb), len(grid.axis("vds")), len(grid.axis("vgs")))
        for name, values in raw.items():
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise TableError(f"{path}: {name} is not a finite array of shape {shape}")
        self.l_um, self.vsb, self.vds, self.vgs = (axes[k] for k in ("l_um", "vsb", "vds", "vgs"))

        ids = np.abs(raw["ids"])
        if np.any(ids <= 0):
            raise TableError(f"{path}: ids is zero at a swept point")
        self.values = {
            "gm_id": raw["gm"] / ids,
            "id_w": ids / (grid.finger_um * 1e-6),
            "gm_gds": raw["gm"] / raw["gds"],
            "cgg_id": raw["cgg"] / ids,
            "ft_hz": raw["gm"] / (2 * math.pi * raw["cgg"]),
            "vgs": np.broadcast_to(self.vgs, shape),
            "vdsat": np.abs(raw["vdss"]),
            "vth": np.abs(raw["vth"]),
            "gmb_gm": raw["gmb"] / raw["gm"],
            "cgsol_id": raw["cgsol"] / ids,
            "cgdol_id": raw["cgdol"] / ids,
            "cjd_id": raw["cjd"] / ids,
            "cjs_id": raw["cjs"] / ids,
            "sid_id": raw["sid"] / ids,
            "sfl_id": raw["sfl"] / ids,
        }
        with np.errstate(divide="ignore", invalid="ignore"):
            for q in CHARGES:
                self.values[f"{q}_cgg"] = raw[q] / raw["cgg"]
        # Deep under threshold (currents of fA, up to VGS 0.20 V for the PMOS at -40 C) some of
        # gm, Cgg and the noise come out zero or negative. Each curve is used only from the
        # first VGS above its last such point.
        bad = np.zeros(shape, dtype=bool)
        for name in LOG_VALUES:
            bad |= ~(self.values[name] > 0)
        last_bad = np.where(bad.any(axis=3), shape[3] - 1 - np.argmax(bad[..., ::-1], axis=3), -1)
        self.start = last_bad + 1
        if np.any(self.start > shape[3] - 3):
            raise TableError(f"{path}: a VGS sweep has under three points with positive values")

    def at(self, l_um: float, vds: float, vsb: float, gm_id: float | None = None,
           id_w: float | None = None, vgs: float | None = None) -> Point:
        """The operating point at gm_id (S/A), at id_w (A/m) or at vgs (V): exactly one."""
        if sum(key is not None for key in (gm_id, id_w, vgs)) != 1:
            raise TableError("give exactly one of gm_id, id_w and vgs")
        where = f"{self.device} {self.process} {self.temp_c:g} C"
        nodes = []
        for axis, value, name, scale in ((self.l_um, l_um, "L", np.log),
                                         (self.vsb, vsb, "VSB", None),
                                         (self.vds, vds, "VDS", None)):
            nodes.append(_bracket(axis, value, name, scale, where))

        # invert at each grid node along VGS, then interpolate between the nodes
        logs, lines = 0.0, 0.0
        for i, wi in nodes[0]:
            for j, wj in nodes[1]:
                for k, wk in nodes[2]:
                    weight = wi * wj * wk
                    log_part, linear_part = self._invert(i, j, k, gm_id, id_w, vgs, where)
                    logs = logs + weight * log_part
                    lines = lines + weight * linear_part
        total = dict(zip(LOG_VALUES, np.exp(logs).tolist()))
        total.update(zip(LINEAR_VALUES + FRACTIONS, lines.tolist()))
        for q in CHARGES:
            total[f"{q}_id"] = total.pop(f"{q}_cgg") * total["cgg_id"]
        total = {name: float(value) for name, value in total.items()}
        if gm_id is not None:
            total["gm_id"] = gm_id
        elif id_w is not None:
            total["id_w"] = id_w
        else:
            total["vgs"] = vgs
        return Point(device=self.device, process=self.process, temp_c=self.temp_c, l_um=l_um,
                     vds=vds, vsb=vsb, **total)

    def gm_id_range(self, l_um: float, vds: float, vsb: float) -> tuple[float, float]:
        """The gm/ID (S/A) that at() accepts at this L, VDS and VSB."""
        where = f"{self.device} {self.process} {self.temp_c:g} C"
        nodes = [_bracket(self.l_um, l_um, "L", np.log, where),
                 _bracket(self.vsb, vsb, "VSB", None, where),
                 _bracket(self.vds, vds, "VDS", None, where)]
        return narrowest([self._falling(i, j, k)[2:] for i, _ in nodes[0]
                          for j, _ in nodes[1] for k, _ in nodes[2]])

    def _cache(self) -> dict:
        """What _invert works out once for a grid node."""
        return self.__dict__.setdefault("_nodes", {})

    def _falling(self, i, j, k):
        """The VGS indices over which gm/ID falls to the top of the sweep, and its range there."""
        key = ("falling", i, j, k)
        if key not in self._cache():
            self._cache()[key] = self._falling_at(i, j, k)
        return self._cache()[key]

    def _falling_at(self, i, j, k):
        # walk down from the top of the sweep while gm/ID keeps rising, so that noise under
        # threshold never becomes the peak
        curve = self.values["gm_id"][i, j, k]
        end = len(curve)
        top = end - 1
        while top > self.start[i, j, k] and curve[top - 1] > curve[top]:
            top -= 1
        return top, end, float(curve[end - 1]), float(curve[top])

    def _log_id(self, i, j, k, node):
        """log ID/W from the first good VGS, and its indices, checked once a grid node."""
        key = ("log_id", i, j, k)
        if key not in self._cache():
            start = self.start[i, j, k]
            x = np.log(self.values["id_w"][i, j, k][start:])
            if np.any(np.diff(x) <= 0):
                raise TableError(f"{self.path}: ID does not rise with VGS at {node()}")
            self._cache()[key] = (x, np.arange(start, len(x) + start))
        return self._cache()[key]

    def _curves(self, i, j, k):
        """The log of every LOG_VALUES curve and every linear curve at a grid node, as arrays."""
        key = ("curves", i, j, k)
        if key not in self._cache():
            with np.errstate(divide="ignore", invalid="ignore"):
                logs = np.log(np.array([self.values[name][i, j, k] for name in LOG_VALUES]))
            lines = np.array([self.values[name][i, j, k] for name in LINEAR_VALUES + FRACTIONS])
            self._cache()[key] = (logs, lines)
        return self._cache()[key]

    def _invert(self, i, j, k, gm_id, id_w, vgs, where) -> tuple[np.ndarray, np.ndarray]:
        """The logs of LOG_VALUES and the linear values at the target, along VGS at a grid node."""
        def node():
            return f"{where}, L {self.l_um[i]:g} um, VSB {self.vsb[j]:g} V, VDS {self.vds[k]:g} V"

        if gm_id is not None:
            # gm/ID falls from its weak-inversion peak to the top of the VGS sweep
            curve = self.values["gm_id"][i, j, k]
            top, end, low, high = self._falling(i, j, k)
            if not low <= gm_id <= high:
                raise RangeError(f"gm/ID {gm_id:g} S/A is outside the swept range "
                                 f"{low:.4g} to {high:.4g} S/A at {node()}")
            x = curve[top:end][::-1]
            index = np.arange(top, end)[::-1]
            target = gm_id
        elif vgs is not None:
            start = self.start[i, j, k]
            x = self.vgs[start:]
            index = np.arange(start, len(self.vgs))
            target = vgs
            if not (math.isfinite(vgs) and x[0] <= vgs <= x[-1]):
                raise RangeError(f"VGS {vgs:g} V is outside the swept range {x[0]:g} to "
                                 f"{x[-1]:g} V at {node()}")
        else:
            x, index = self._log_id(i, j, k, node)
            target = math.log(id_w) if id_w > 0 else -math.inf
            if not x[0] <= target <= x[-1]:
                raise RangeError(f"ID/W {id_w:g} A/m is outside the swept range "
                                 f"{math.exp(x[0]):.4g} to {math.exp(x[-1]):.4g} A/m at {node()}")
        # linear between the two VGS samples that bracket the target
        n = int(np.searchsorted(x, target, side="left"))
        n = min(max(n, 1), len(x) - 1) if len(x) > 1 else 0
        if len(x) == 1:
            a = b = index[0]
            t = 0.0
        else:
            a, b = index[n - 1], index[n]
            span = x[n] - x[n - 1]
            t = 0.0 if span == 0 else (target - x[n - 1]) / span
        logs, lines = self._curves(i, j, k)
        return (1 - t) * logs[:, a] + t * logs[:, b], (1 - t) * lines[:, a] + t * lines[:, b]


def narrowest(ranges) -> tuple[float, float]:
    """The part of every (low, high) range that all of them share."""
    ranges = list(ranges)
    low, high = max(r[0] for r in ranges), min(r[1] for r in ranges)
    if low > high:
        raise RangeError(f"the ranges {ranges} share no value")
    return low, high


def _bracket(axis: np.ndarray, value: float, name: str, scale, where: str):
    """Grid indices and weights of value on axis; outside the axis is an error."""
    low, high = axis[0], axis[-1]
    tolerance = 1e-9 * max(abs(low), abs(high), 1.0)
    if not (isinstance(value, (int, float)) and math.isfinite(value)) \
            or value < low - tolerance or value > high + tolerance:
        raise RangeError(f"{name} {value!r} is outside the swept range {low:g} to {high:g} ({where})")
    value = min(max(value, low), high)
    n = int(np.searchsorted(axis, value))
    if n < len(axis) and abs(axis[n] - value) <= tolerance:
        return [(n, 1.0)]
    a, b = axis[n - 1], axis[n]
    if scale is not None:
        a, b, value = scale(a), scale(b), scale(value)
    t = (value - a) / (b - a)
    return [(n - 1, 1.0 - t), (n, t)]


class Tables:
    """The tables of one folder, loaded once each."""

    def __init__(self, folder=DEFAULT_FOLDER, grid: Grid = FULL):
        self.folder, self.grid = Path(folder), grid
        self._loaded: dict[tuple, Table] = {}
        self._geometry = None

    @property
    def geometry(self):
        """The finger geometry of the overlap and junction capacitances (geometry.json)."""
        if self._geometry is None:
            from cutline.tables.geometry import Geometry
            self._geometry = Geometry(self.folder / "geometry.json")
        return self._geometry

    def table(self, device: str, process: str, temp_c: float) -> Table:
        check_names(self.grid, device, process, temp_c)
        key = (device, process, float(temp_c))
        if key not in self._loaded:
            path = self.folder / f"{table_name(device, process, temp_c)}.npz"
            self._loaded[key] = Table(path, self.grid, device, process, temp_c)
        return self._loaded[key]

    def at(self, device: str, process: str, temp_c: float, l_um: float, vds: float, vsb: float,
           gm_id: float | None = None, id_w: float | None = None,
           vgs: float | None = None) -> Point:
        return self.table(device, process, temp_c).at(l_um, vds, vsb, gm_id=gm_id, id_w=id_w,
                                                      vgs=vgs)
