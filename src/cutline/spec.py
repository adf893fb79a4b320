"""Specification files and their comparison with the signoff limits."""
from __future__ import annotations

import dataclasses
import hashlib
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from cutline.kit import KIT

TOPOLOGIES = ("two_stage", "folded_cascode")
BINDING_ROWS = ("dc_gain", "ugf", "phase_margin", "supply_current", "offset_3sigma", "area")
# a figure's name ends in its unit
FIGURE_UNITS = {
    "_db": "dB", "_mhz": "MHz", "_deg": "deg", "_ua": "uA", "_mv": "mV",
    "_um2": "um2", "_vus": "V/us", "_nv": "nV/rtHz", "_ns": "ns", "_us": "us", "_khz": "kHz",
    "_v": "V",
}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RES_CAP = ("typ", "wcs", "bcs")
STATISTICS = ("3sigma", "sigma", "mean", "sigma/mean")

TOP_KEYS = ("topology", "supply_v", "load_pf", "vcm_v", "slew_step_v", "slew_output_v",
            "binding", "stretch", "corners", "search")
ROW_KEYS = ("figure", "min", "max", "unit", "samples", "statistic", "corners")
CORNER_KEYS = ("process", "temp_c", "vdd_v", "res", "cap")
SEARCH_KEYS = ("seed", "trials", "ci_trials", "batch", "guard_band", "centre", "phase_one")
PHASE_ONE_KEYS = ("feasible", "trials", "benched", "hold")
# rules phase one may hold past their guarded limits
HELD_RULES = BINDING_ROWS + ("headroom", "gain_margin")
CENTRE_KEYS = ("headroom_mv", "gain_margin_db", "guard_band", "crossings", "crossing_guard_band",
               "simulated")
CENTRE_GUARDS = ("headroom", "gain_margin")
# rows judged at the crossings: those the loop and supply benches print
CROSSING_ROWS = ("dc_gain", "ugf", "phase_margin", "supply_current")
LEAST_HEADROOM_MV = 50.0
LEAST_GAIN_MARGIN_DB = 10.0
FILE = "(file)"


class SpecError(Exception):
    """A spec or limits file that cannot be used, reported as "FILE: KEY: REASON"."""

    def __init__(self, path, key: str, reason: str):
        self.path, self.key, self.reason = str(path), key, reason
        super().__init__(f"{path}: {key}: {reason}")


@dataclass(frozen=True)
class Row:
    name: str
    figure: str                        # BENCH.NAME or CELL.area_um2
    unit: str
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    samples: int | None = None         # fixed-seed mismatch samples
    statistic: str | None = None       # over the samples, e.g. 3sigma
    corners: tuple[str, ...] | None = None   # None: every corner


@dataclass(frozen=True)
class Corner:
    name: str
    process: str                       # tt ss ff sf fs
    temp_c: float
    vdd_v: float
    res: str = "typ"                   # typ wcs bcs
    cap: str = "typ"


@dataclass(frozen=True)
class Centre:
    """What the search holds besides the rows; check-spec never reads it."""
    headroom_mv: float = LEAST_HEADROOM_MV     # VDS over VDSsat, every device but the bias diode
    gain_margin_db: float = LEAST_GAIN_MARGIN_DB
    guard_band: dict[str, float] = field(default_factory=lambda: {k: 0.0 for k in CENTRE_GUARDS})
    crossings: tuple[Corner, ...] = ()
    crossing_guard_band: dict[str, float] = field(default_factory=dict)
    simulated: tuple[str, ...] = ()    # crossings the benches run in every trial

    @property
    def headroom_target_mv(self) -> float:
        return self.headroom_mv + self.guard_band["headroom"]

    @property
    def gain_margin_target_db(self) -> float:
        return self.gain_margin_db + self.guard_band["gain_margin"]


@dataclass(frozen=True)
class PhaseOne:
    """A search from nothing: the model alone until this many designs meet every rule, or its
    trials are spent; then the least boxes are simulated at every judged corner."""
    feasible: int = 24
    trials: int = 4000
    benched: int = 8
    # rule -> how far past its guarded limit the model must read, in the rule's unit
    hold: dict[str, float] = field(default_factory=lambda: {"phase_margin": 0.5, "gain_margin": 0.1})


@dataclass(frozen=True)
class Search:
    seed: int
    trials: int                        # make size
    ci_trials: int                     # CI's smoke search
    batch: int
    guard_band: dict[str, float]       # binding row -> margin in the row's unit
    centre: Centre = field(default_factory=Centre)
    phase_one: PhaseOne = field(default_factory=PhaseOne)


@dataclass(frozen=True)
class Spec:
    topology: str
    supply_v: float
    load_pf: float
    vcm_v: float
    slew_step_v: tuple[float, float]
    slew_output_v: tuple[float, float]
    rows: tuple[Row, ...]
    corners: tuple[Corner, ...]
    search: Search
    path: Path | None = field(default=None, compare=False)

    @property
    def binding(self) -> tuple[Row, ...]:
        return tuple(r for r in self.rows if not r.stretch)

    @property
    def stretch(self) -> tuple[Row, ...]:
        return tuple(r for r in self.rows if r.stretch)

    def row(self, name: str) -> Row:
        for r in self.rows:
            if r.name == name:
                return r
        raise KeyError(name)

    def corner_names(self) -> tuple[str, ...]:
        return tuple(c.name for c in self.corners)

    @property
    def judged(self) -> tuple[Corner, ...]:
        """The search's corners: the spec's, then the crossings."""
        return self.corners + self.search.centre.crossings

    @property
    def simulated(self) -> tuple[Corner, ...]:
        """The corners every simulated trial runs its benches at."""
        names = set(self.search.centre.simulated)
        return self.corners + tuple(c for c in self.search.centre.crossings if c.name in names)

    @property
    def design_corner(self) -> Corner:
        """Where widths are drawn: tt at 27 C and the nominal supply, else the first at that supply."""
        nominal = [c for c in self.corners if c.vdd_v == self.supply_v]
        typical = [c for c in nominal if c.process == "tt" and c.temp_c == 27
                   and c.res == "typ" and c.cap == "typ"]
        return (typical or nominal)[0]

    def canonical(self) -> str:
        """The spec as read, in one text: equal specs in YAML and TOML give the same text."""
        data = dataclasses.asdict(self)
        data.pop("path")
        return json.dumps(data, sort_keys=True)

    def digest(self) -> str:
        """sha256 of the canonical text."""
        return hashlib.sha256(self.canonical().encode()).hexdigest()


# reading

class _UniqueKeyLoader(yaml.SafeLoader):
    """A YAML loader that refuses a repeated key (plain PyYAML keeps the last one)."""

    def construct_mapping(self, node, deep=False):
        seen = set()
        for key_node, _ in node.value:
            key = self.construct_object(key_node, deep=deep)
            if key in seen:
                raise yaml.constructor.ConstructorError(
                    None, None, f"duplicate key {key!r}", key_node.start_mark)
            seen.add(key)
        return super().construct_mapping(node, deep=deep)


def read_table(path) -> dict:
    """The top-level table of a YAML (.yaml, .yml) or TOML (.toml) file."""
    path = Path(path)
    suffix = path.suffix.lower()
    if suffix not in (".yaml", ".yml", ".toml"):
        raise SpecError(path, FILE, f"unknown extension {suffix or '(none)'!r}: "
                                    "expected .yaml, .yml or .toml")
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SpecError(path, FILE, "no such file") from None
    except UnicodeDecodeError:
        raise SpecError(path, FILE, "not UTF-8 text") from None
    except OSError as e:
        raise SpecError(path, FILE, f"cannot read: {e.strerror}") from None
    if suffix == ".toml":
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as e:
            msg = str(e)
            m = re.search(r"\s*\(at line (\d+), column \d+\)$", msg)
            key = f"line {m.group(1)}" if m else FILE
            raise SpecError(path, key, f"garbled TOML: {msg[:m.start()] if m else msg}") from None
    else:
        try:
            data = yaml.load(text, Loader=_UniqueKeyLoader)
        except yaml.MarkedYAMLError as e:
            mark = e.problem_mark or e.context_mark
            key = f"line {mark.line + 1}" if mark else FILE
            reason = f"garbled YAML: {e.problem or e.context}"
            if e.context and e.context_mark and e.problem:
                reason += f" ({e.context} from line {e.context_mark.line + 1})"
            raise SpecError(path, key, reason) from None
        except yaml.YAMLError as e:
            raise SpecError(path, FILE, f"garbled YAML: {e}") from None
    if not isinstance(data, dict):
        raise SpecError(path, FILE, "expected a table of keys at the top")
    return data


def load_spec(path) -> Spec:
    path = Path(path)
    return _Reader(path).spec(read_table(path))


def _join(parent: str, key) -> str:
    return f"{parent}.{key}" if parent else str(key)


class _Reader:
    def __init__(self, path: Path):
        self.path = path
        # the block is named after the spec file
        self.cell = Path(path).name.split(".")[0]

    def fail(self, key: str, reason: str):
        raise SpecError(self.path, key, reason)

    def table(self, data, key: str, known, required=()) -> dict:
        if not isinstance(data, dict):
            self.fail(key or FILE, "expected a table of keys")
        for k in data:
            if k not in known:
                self.fail(_join(key, k), f"unknown key (known: {', '.join(known)})")
        for k in required:
            if k not in data:
                self.fail(_join(key, k), "missing")
        return data

    def number(self, value, key: str) -> float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            self.fail(key, f"expected a number, got {value!r}")
        return float(value)

    def positive(self, value, key: str, unit: str) -> float:
        x = self.number(value, key)
        if x <= 0:
            self.fail(key, f"{value} {unit}: must be above 0")
        return x

    def integer(self, value, key: str, least: int) -> int:
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(key, f"expected a whole number, got {value!r}")
        if value < least:
            self.fail(key, f"{value}: must be at least {least}")
        return value

    def word(self, value, key: str, choices) -> str:
        if not isinstance(value, str) or value not in choices:
            self.fail(key, f"{value!r}: expected one of {', '.join(choices)}")
        return value

    # parts of the file

    def spec(self, data: dict) -> Spec:
        self.table(data, "", TOP_KEYS,
                   required=[k for k in TOP_KEYS if k not in ("stretch", "slew_output_v")])
        topology = self.word(data["topology"], "topology", TOPOLOGIES)
        supply = self.positive(data["supply_v"], "supply_v", "V")
        load = self.positive(data["load_pf"], "load_pf", "pF")
        vcm = self.positive(data["vcm_v"], "vcm_v", "V")
        if vcm >= supply:
            self.fail("vcm_v", f"{vcm} V: must lie below the supply ({supply} V)")
        step = self.slew_step(data["slew_step_v"], supply)
        default = [round(0.25 * supply, 6), round(0.75 * supply, 6)]
        output = self.slew_step(data.get("slew_output_v", default), supply, "slew_output_v")
        corners = self.corners(data["corners"])
        if not any(c.vdd_v == supply for c in corners):
            found = ", ".join(sorted({f"{c.vdd_v:g}" for c in corners}))
            self.fail("supply_v", f"{supply:g} V: no corner runs at the nominal supply "
                                  f"(the corners run at {found} V)")
        for c in corners:
            if vcm >= c.vdd_v or max(step[1], output[1]) >= c.vdd_v:
                self.fail(f"corners.{c.name}.vdd_v", f"{c.vdd_v:g} V: the common mode and the slew "
                                                     "steps must lie below every corner's supply")
        names = tuple(c.name for c in corners)
        binding = self.rows(data["binding"], "binding", topology, names, stretch=False)
        for name in BINDING_ROWS:
            if name not in {r.name for r in binding}:
                self.fail(f"binding.{name}", "missing binding row "
                          f"(a {topology} spec binds {', '.join(BINDING_ROWS)})")
        stretch = self.rows(data.get("stretch", {}), "stretch", topology, names, stretch=True)
        for r in stretch:
            if r.name in BINDING_ROWS:
                self.fail(f"stretch.{r.name}", "a binding row cannot be a stretch row too")
        search = self.search(data["search"])
        for r in binding:
            self.room(r, search.guard_band.get(r.name, 0.0))
        for c in search.centre.crossings:
            key = f"search.centre.crossings.{c.name}"
            if c.name in names:
                self.fail(key, "a crossing cannot share its name with a corner of the spec")
            if vcm >= c.vdd_v or max(step[1], output[1]) >= c.vdd_v:
                self.fail(f"{key}.vdd_v", f"{c.vdd_v:g} V: the common mode and the slew steps must "
                                          "lie below every crossing's supply")
        return Spec(topology=topology, supply_v=supply, load_pf=load, vcm_v=vcm,
                    slew_step_v=step, slew_output_v=output, rows=binding + stretch, corners=corners,
                    search=search, path=self.path)

    def room(self, r: Row, guard: float):
        """A guard band must leave a target the row can be met at."""
        key = f"search.guard_band.{r.name}"
        if r.max is not None and r.min is None and guard >= r.max:
            self.fail(key, f"{guard:g} {r.unit} leaves no room under the limit of {r.max:g} {r.unit}")
        if r.max is not None and r.min is not None and 2 * guard >= r.max - r.min:
            self.fail(key, f"{guard:g} {r.unit} on each side leaves no room between "
                           f"{r.min:g} and {r.max:g} {r.unit}")

    def slew_step(self, value, supply: float, key: str = "slew_step_v") -> tuple[float, float]:
        if not isinstance(value, list) or len(value) != 2:
            self.fail(key, f"expected [low, high] in V, got {value!r}")
        lo = self.number(value[0], key)
        hi = self.number(value[1], key)
        if not 0 < lo < hi < supply:
            self.fail(key, f"[{lo}, {hi}] V: expected 0 < low < high < supply ({supply} V)")
        return lo, hi

    def corners(self, data, part: str = "corners", empty: bool = False) -> tuple[Corner, ...]:
        if not isinstance(data, dict) or (not data and not empty):
            self.fail(part, "expected a table of corners by name")
        out = []
        for name, c in data.items():
            key = f"{part}.{name}"
            if not re.fullmatch(r"[a-z][a-z0-9_]*", str(name)):
                self.fail(key, "a corner name is lower-case letters, digits and _")
            self.table(c, key, CORNER_KEYS, required=("process", "temp_c", "vdd_v"))
            out.append(Corner(
                name=name,
                process=self.word(c["process"], f"{key}.process", PROCESSES),
                temp_c=self.number(c["temp_c"], f"{key}.temp_c"),
                vdd_v=self.positive(c["vdd_v"], f"{key}.vdd_v", "V"),
                res=self.word(c.get("res", "typ"), f"{key}.res", RES_CAP),
                cap=self.word(c.get("cap", "typ"), f"{key}.cap", RES_CAP)))
        return tuple(out)

    def rows(self, data, part: str, topology: str, corners, stretch: bool) -> tuple[Row, ...]:
        if not isinstance(data, dict):
            self.fail(part, "expected a table of rows by name")
        out = []
        for name, r in data.items():
            key = f"{part}.{name}"
            if not stretch and name not in BINDING_ROWS:
                self.fail(key, f"unknown key (binding rows: {', '.join(BINDING_ROWS)})")
            out.append(self.row(r, key, str(name), topology, corners, stretch))
        return tuple(out)

    def row(self, r, key: str, name: str, topology: str, corners, stretch: bool) -> Row:
        self.table(r, key, ROW_KEYS, required=("figure", "unit"))
        figure = r["figure"]
        if not isinstance(figure, str) or not re.fullmatch(r"[a-z][a-z0-9_]*\.[a-z][a-z0-9_]*",
                                                           figure):
            self.fail(f"{key}.figure", f"{figure!r}: expected BENCH.NAME")
        suffix = next((s for s in FIGURE_UNITS if figure.endswith(s)), None)
        if suffix is None:
            self.fail(f"{key}.figure", f"{figure}: the name must end in its unit "
                                       f"({', '.join(FIGURE_UNITS)})")
        if figure.endswith(".area_um2") and figure not in (f"{topology}.area_um2",
                                                             f"{self.cell}.area_um2"):
            self.fail(f"{key}.figure", f"{figure}: the area of this spec is "
                                       f"{self.cell}.area_um2 (or {topology}.area_um2)")
        unit = FIGURE_UNITS[suffix]
        if r["unit"] != unit:
            self.fail(f"{key}.unit", f"{r['unit']!r} is the wrong unit: {figure} is in {unit}")
        if "min" not in r and "max" not in r:
            self.fail(f"{key}.min", "missing: a row has a min, a max or both")
        limits = {}
        for side in ("min", "max"):
            if side in r:
                x = self.number(r[side], f"{key}.{side}")
                if x <= 0:
                    self.fail(f"{key}.{side}", f"{side} {r[side]} {unit} has the wrong sign: "
                                               "every limit is above 0")
                limits[side] = x
        if "min" in limits and "max" in limits and limits["min"] >= limits["max"]:
            self.fail(f"{key}.max", f"{limits['max']} {unit}: must lie above the min")
        samples = statistic = row_corners = None
        if "samples" in r:
            samples = self.integer(r["samples"], f"{key}.samples", least=2)
        if "statistic" in r:
            if samples is None:
                self.fail(f"{key}.statistic", "a statistic needs samples")
            statistic = self.word(r["statistic"], f"{key}.statistic", STATISTICS)
        if "corners" in r:
            if not isinstance(r["corners"], list) or not r["corners"]:
                self.fail(f"{key}.corners", "expected a list of corner names")
            for c in r["corners"]:
                if c not in corners:
                    self.fail(f"{key}.corners", f"{c!r}: no such corner")
            row_corners = tuple(r["corners"])
        return Row(name=name, figure=figure, unit=unit, min=limits.get("min"),
                   max=limits.get("max"), stretch=stretch, samples=samples,
                   statistic=statistic, corners=row_corners)

    def search(self, data) -> Search:
        s = self.table(data, "search", SEARCH_KEYS, required=SEARCH_KEYS[:5])
        trials = self.integer(s["trials"], "search.trials", least=1)
        ci_trials = self.integer(s["ci_trials"], "search.ci_trials", least=1)
        if ci_trials > trials:
            self.fail("search.ci_trials", f"{ci_trials}: more than search.trials ({trials})")
        guard = self.bands(s["guard_band"], "search.guard_band", BINDING_ROWS)
        return Search(seed=self.integer(s["seed"], "search.seed", least=0), trials=trials,
                      ci_trials=ci_trials, batch=self.integer(s["batch"], "search.batch", 1),
                      guard_band=guard, centre=self.centre(s.get("centre")),
                      phase_one=self.phase_one(s.get("phase_one")))

    def phase_one(self, data) -> PhaseOne:
        """Phase one of a search from nothing; without the table, PhaseOne's defaults."""
        if data is None:
            return PhaseOne()
        key = "search.phase_one"
        p = self.table(data, key, PHASE_ONE_KEYS, required=())
        base = PhaseOne()
        feasible = self.integer(p.get("feasible", base.feasible), f"{key}.feasible", least=1)
        benched = self.integer(p.get("benched", base.benched), f"{key}.benched", least=1)
        trials = self.integer(p.get("trials", base.trials), f"{key}.trials", least=1)
        if benched > feasible:
            self.fail(f"{key}.benched", f"{benched}: more than {key}.feasible ({feasible})")
        hold = dict(base.hold)
        if "hold" in p:
            hold = self.bands(p["hold"], f"{key}.hold", HELD_RULES, required=())
        return PhaseOne(feasible=feasible, trials=trials, benched=benched, hold=hold)

    def bands(self, data, key: str, names, required=None) -> dict[str, float]:
        g = self.table(data, key, names, required=names if required is None else required)
        out = {}
        for name, value in g.items():
            x = self.number(value, f"{key}.{name}")
            if x < 0:
                self.fail(f"{key}.{name}", f"{value}: a guard band is not below 0")
            out[name] = x
        return out

    def centre(self, data) -> Centre:
        """The design centre; without the table, 50 mV of headroom, 10 dB of gain margin and no crossings."""
        if data is None:
            return Centre()
        key = "search.centre"
        c = self.table(data, key, CENTRE_KEYS, required=("headroom_mv", "gain_margin_db", "guard_band"))
        headroom = self.number(c["headroom_mv"], f"{key}.headroom_mv")
        if headroom < LEAST_HEADROOM_MV:
            self.fail(f"{key}.headroom_mv", f"{headroom:g} mV: the least headroom is "
                                            f"{LEAST_HEADROOM_MV:g} mV")
        margin = self.number(c["gain_margin_db"], f"{key}.gain_margin_db")
        if margin < LEAST_GAIN_MARGIN_DB:
            self.fail(f"{key}.gain_margin_db", f"{margin:g} dB: the least gain margin is "
                                               f"{LEAST_GAIN_MARGIN_DB:g} dB")
        guard = self.bands(c["guard_band"], f"{key}.guard_band", CENTRE_GUARDS)
        crossings = self.corners(c.get("crossings", {}), f"{key}.crossings", empty=True)
        crossing_guard = {}
        if crossings:
            if "crossing_guard_band" not in c:
                self.fail(f"{key}.crossing_guard_band", "missing: the crossings need their guard bands")
            crossing_guard = self.bands(c["crossing_guard_band"], f"{key}.crossing_guard_band",
                                        CROSSING_ROWS)
        elif "crossing_guard_band" in c:
            self.fail(f"{key}.crossing_guard_band", "guard bands without crossings")
        names = [x.name for x in crossings]
        simulated = c.get("simulated", names)
        if not isinstance(simulated, list) or not all(isinstance(x, str) for x in simulated):
            self.fail(f"{key}.simulated", f"expected a list of crossing names, got {simulated!r}")
        for name in simulated:
            if name not in names:
                self.fail(f"{key}.simulated", f"{name!r}: no such crossing")
        return Centre(headroom_mv=headroom, gain_margin_db=margin, guard_band=guard,
                      crossings=crossings, crossing_guard_band=crossing_guard,
                      simulated=tuple(n for n in names if n in simulated))


# comparison with the signoff limits

@dataclass(frozen=True)
class Difference:
    key: str               # ROW.FIELD, corners.NAME.FIELD, kit
    spec: object           # None: not in the spec
    limits: object         # None: not in the limits file

    def __str__(self):
        return f"{self.key}: spec {self.spec!r}, limits {self.limits!r}"


LIMIT_ROW_KEYS = ("name", "figure", "min", "max", "unit", "about", "stretch",
                  "samples", "statistic", "corners")
LIMIT_CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")


def _tables_by_name(path: Path, data: dict, key: str) -> dict:
    """The [[key]] tables of a limits file, by name."""
    found = {}
    for i, table in enumerate(data.get(key, [])):
        if not isinstance(table, dict) or "name" not in table:
            raise SpecError(path, f"{key}[{i}]", "expected a table with a name")
        found[table["name"]] = table
    return found


def compare_with_limits(spec: Spec, limits_path, cell: str | None = None) -> list[Difference]:
    """Where the spec differs from a signoff limits file, numbers compared exactly; the spec's
    area row names the block's area after the cell (by default the limits file's name)."""
    path = Path(limits_path)
    cell = cell or path.name.split(".")[0]
    data = read_table(path)
    diffs: list[Difference] = []
    if data.get("kit") != KIT:
        diffs.append(Difference("kit", KIT, data.get("kit")))

    locked_corners = _tables_by_name(path, data, "corner")
    mine = {c.name: c for c in spec.corners}
    for name in [*mine, *[n for n in locked_corners if n not in mine]]:
        a, b = mine.get(name), locked_corners.get(name)
        if a is None or b is None:
            diffs.append(Difference(f"corners.{name}", a and a.process, b and b.process))
            continue
        pairs = {"process": (a.process, b.get("process")),
                 "temp_c": (a.temp_c, _num(b.get("temp"))),
                 "vdd_v": (a.vdd_v, _num(b.get("vdd"))),
                 "res": (a.res, b.get("res", "typ")),
                 "cap": (a.cap, b.get("cap", "typ"))}
        diffs += [Difference(f"corners.{name}.{k}", x, y) for k, (x, y) in pairs.items()
                  if x != y]
        diffs += [Difference(f"corners.{name}.{k}", None, v) for k, v in b.items()
                  if k not in LIMIT_CORNER_KEYS]

    locked_rows = _tables_by_name(path, data, "spec")
    rows = {r.name: r for r in spec.rows}
    for name in [*rows, *[n for n in locked_rows if n not in rows]]:
        a, b = rows.get(name), locked_rows.get(name)
        if a is None or b is None:
            diffs.append(Difference(name, a and a.figure, b and b.get("figure")))
            continue
        figure = f"{cell}.area_um2" if a.figure.endswith(".area_um2") else a.figure
        pairs = {"figure": (figure, b.get("figure")),
                 "min": (a.min, _num(b.get("min"))),
                 "max": (a.max, _num(b.get("max"))),
                 "unit": (a.unit, b.get("unit")),
                 "stretch": (a.stretch, b.get("stretch", False)),
                 "samples": (a.samples, b.get("samples")),
                 "statistic": (a.statistic, b.get("statistic")),
                 "corners": (tuple(sorted(a.corners or mine)),
                             tuple(sorted(b.get("corners") or locked_corners)))}
        diffs += [Difference(f"{name}.{k}", x, y) for k, (x, y) in pairs.items() if x != y]
        diffs += [Difference(f"{name}.{k}", None, v) for k, v in b.items()
                  if k not in LIMIT_ROW_KEYS]
    return diffs


def _num(value):
    return float(value) if isinstance(value, (int, float)) and not isinstance(value, bool) \
        else value
