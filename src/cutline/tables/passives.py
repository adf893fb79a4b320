"""rppd and cap_cmim values at each resistor and capacitor corner and temperature."""
from __future__ import annotations

import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from cutline.ngspice import NgspiceError, run_deck
from cutline.tables.sweep import (comparable, deck_hash, json_current, kit_version,
                                  ngspice_version, read_json, TableError, write_json)


@dataclass(frozen=True)
class PassiveRun:
    sections: tuple[str, ...] = ("typ", "wcs", "bcs")
    temps_c: tuple[float, ...] = (-40, 27, 125)
    rppd_w_um: float = 1.0
    rppd_l_um: tuple[float, float] = (10.0, 20.0)
    cmim_um: tuple[float, float] = (10.0, 22.0)     # square sides


RUN = PassiveRun()


def deck_text(run: PassiveRun, section: str, temp_c: float) -> str:
    (l1, l2), (s1, s2) = run.rppd_l_um, run.cmim_um
    return "\n".join([
        f"* rppd and cap_cmim, res_{section} cap_{section}, {temp_c:g} C",
        f".lib cornerRES.lib res_{section}",
        f".lib cornerCAP.lib cap_{section}",
        f".temp {temp_c:g}",
        "Vr1 r1 0 dc 0.1",
        "Vr2 r2 0 dc 0.1",
        f"XR1 r1 0 0 rppd w={run.rppd_w_um:g}u l={l1:g}u b=0",
        f"XR2 r2 0 0 rppd w={run.rppd_w_um:g}u l={l2:g}u b=0",
        "Vc1 c1 0 dc 0 ac 1",
        "Vc2 c2 0 dc 0 ac 1",
        f"XC1 c1 0 cap_cmim w={s1:g}u l={s1:g}u",
        f"XC2 c2 0 cap_cmim w={s2:g}u l={s2:g}u",
        ".control",
        "op",
        "let r1_ohm = 0.1 / abs(i(vr1))",
        "let r2_ohm = 0.1 / abs(i(vr2))",
        "print r1_ohm r2_ohm",
        "ac lin 1 1meg 1meg",
        "let c1_f = abs(imag(i(vc1))) / (2 * pi * 1e6)",
        "let c2_f = abs(imag(i(vc2))) / (2 * pi * 1e6)",
        "print c1_f c2_f",
        ".endc",
        ".end", ""])


def fit(run: PassiveRun, figures: dict) -> dict:
    """R = r_end + r_square l/w for rppd, C = c_area A + c_edge P for a square cmim."""
    (l1, l2), (s1, s2), w = run.rppd_l_um, run.cmim_um, run.rppd_w_um
    r1, r2 = figures["r1_ohm"], figures["r2_ohm"]
    r_square = (r2 - r1) / ((l2 - l1) / w)
    c1, c2 = figures["c1_f"], figures["c2_f"]
    # c = a s^2 + 4 e s at both sides
    c_edge = (c2 / s2 ** 2 - c1 / s1 ** 2) / (4 / s2 - 4 / s1)
    c_area = (c1 - 4 * c_edge * s1) / s1 ** 2
    out = {"r_square_ohm": r_square, "r_end_ohm": r1 - r_square * l1 / w,
           "c_area_f_um2": c_area, "c_edge_f_um": c_edge}
    if not (r_square > 0 and c_area > 0 and all(math.isfinite(v) for v in out.values())):
        raise TableError(f"passives fit out of sense: {out} from {figures}")
    return out


def key(section: str, temp_c: float) -> str:
    return f"{section}_{temp_c:g}"


def expected_header(run: PassiveRun = RUN) -> dict:
    decks = [deck_text(run, s, t) for s in run.sections for t in run.temps_c]
    return {"run": asdict(run), "ngspice": ngspice_version(), "kit": kit_version(),
            "deck_sha256": deck_hash(decks), "written_by": "cutline tables"}


def build(out="build/tables", run: PassiveRun = RUN, log=sys.stderr) -> bool:
    out = Path(out)
    path = out / "passives.json"
    header = comparable(expected_header(run))
    if json_current(path, header):
        print("passives: up to date", file=log, flush=True)
        return False
    result = {"header": header}
    for section in run.sections:
        for temp in run.temps_c:
            folder = out / "runs" / f"passives_{key(section, temp)}"
            folder.mkdir(parents=True, exist_ok=True)
            deck = folder / "passives.sp"
            deck.write_text(deck_text(run, section, temp))
            try:
                figures = run_deck(deck, folder, want=["r1_ohm", "r2_ohm", "c1_f", "c2_f"],
                                   timeout_s=120)
            except NgspiceError as error:
                raise TableError(f"{folder}: {error}") from None
            result[key(section, temp)] = fit(run, figures) | {"figures": figures}
    write_json(path, result)
    print(f"passives: {len(run.sections) * len(run.temps_c)} decks", file=log, flush=True)
    return True


class Passives:
    """Rz of an rppd and Cc of a square cmim at a corner's section and temperature."""

    def __init__(self, path="build/tables/passives.json", run: PassiveRun = RUN):
        path = Path(path)
        data = read_json(path, comparable(expected_header(run)), "passives table")
        self.path, self.run, self.data = path, run, data

    def entry(self, section: str, temp_c: float) -> dict:
        name = key(section, temp_c)
        if name not in self.data:
            raise TableError(f"{self.path}: no entry {name} (sections {', '.join(self.run.sections)}, "
                             f"temperatures {', '.join(f'{t:g}' for t in self.run.temps_c)})")
        return self.data[name]

    def rppd_ohm(self, section: str, temp_c: float, l_um: float, w_um: float = 1.0) -> float:
        e = self.entry(section, temp_c)
        return e["r_end_ohm"] * (self.run.rppd_w_um / w_um) + e["r_square_ohm"] * l_um / w_um

    def rppd_length_um(self, ohm: float, section="typ", temp_c=27, w_um: float = 1.0) -> float:
        e = self.entry(section, temp_c)
        return (ohm - e["r_end_ohm"] * self.run.rppd_w_um / w_um) * w_um / e["r_square_ohm"]

    def cmim_f(self, section: str, temp_c: float, side_um: float) -> float:
        e = self.entry(section, temp_c)
        return e["c_area_f_um2"] * side_um ** 2 + 4 * e["c_edge_f_um"] * side_um

    def cmim_side_um(self, farad: float, section="typ", temp_c=27) -> float:
        e = self.entry(section, temp_c)
        a, b = e["c_area_f_um2"], 4 * e["c_edge_f_um"]
        return (-b + math.sqrt(b * b + 4 * a * farad)) / (2 * a)
