"""Second check of the slew and settle benches, from the two_stage's operating point and poles."""
from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from cutline import kit
from cutline.conditions import DesignFiles, read_conditions
from cutline.models.common import ModelError
from cutline.ngspice import NgspiceError, read_figures, run_deck
from cutline.stability import nodal, pz, study
from cutline.stability.pz import read_zeros, zeros_deck
from cutline.benchcheck.common import CELL, committed, positive, run_at

BENCHES = Path("benches") / CELL
SLEW = BENCHES / "slew.py"
SETTLE = BENCHES / "settle.sp"
OPERATING_POINT = BENCHES / "check" / "slew_op.sp"
POINT = ("lo_i5_a", "lo_i7_a", "hi_i5_a", "hi_i7_a", "cc_f", "rz_ohm", "cl_f")
SLEW_FIGURES = ("sr_rise_vus", "sr_fall_vus", "sr_vus", "rise_window_ns", "fall_window_ns")
SETTLE_FIGURES = ("ts_rise_ns", "ts_fall_ns", "ts_ns")
BAND = 1e-3
# the other committed blocks, whose slew is checked as well
OTHER_CELLS = ("buf_5p", "amp_lp")
# the linearised deck's pole search, asked for zeros as well
# poles this close, relative to their size, count as one repeated pole
REPEATED = 1e-9
GRID = 200_000
# the linearised deck's five ac points (ac dec 1 1e5 1e9 in pz.linear_deck)
AC_HZ = tuple(10.0 ** k for k in range(5, 10))




# slew

def slew_limits_vus(i5_a, i7_a, cc_f, cl_f) -> tuple[float, float]:
    """I5/Cc and I7/(CL + Cc) in V/us."""
    i5_a, i7_a = positive(i5_a, "I5"), positive(i7_a, "I7")
    cc_f, cl_f = positive(cc_f, "Cc"), positive(cl_f, "CL")
    return i5_a / cc_f / 1e6, i7_a / (cl_f + cc_f) / 1e6


def nearer(bench, own, other) -> str:
    """Which formula, "own" or "other", the bench figure lies nearer to by ratio (a tie is own)."""
    bench = positive(bench, "bench figure")
    own, other = positive(own, "own formula"), positive(other, "other formula")
    return "own" if abs(math.log(bench / own)) <= abs(math.log(bench / other)) else "other"


def slew_rows(bench: dict, point: dict, corner: str) -> list[dict]:
    """The rising edge against I5/Cc at slew_lo_v, and the falling one against the smaller of I5/Cc
    and I7/(CL + Cc) at slew_hi_v; each also against the other formula at its own end of the step.

    Out rises as fast as the first stage can pull Cc, because M6 has no limit. Out falls at I5/Cc
    too unless M7 cannot sink I5 (1 + CL/Cc), and then at I7/(CL + Cc)."""
    try:
        rise, fall = bench["sr_rise_vus"], bench["sr_fall_vus"]
        lo = slew_limits_vus(point["lo_i5_a"], point["lo_i7_a"], point["cc_f"], point["cl_f"])
        hi = slew_limits_vus(point["hi_i5_a"], point["hi_i7_a"], point["cc_f"], point["cl_f"])
    except KeyError as error:
        raise ValueError(f"no figure {error}") from None
    rise, fall = positive(rise, "sr_rise_vus"), positive(fall, "sr_fall_vus")
    cc_pf, cl_pf = point["cc_f"] * 1e12, point["cl_f"] * 1e12
    i5 = f"I5/Cc ({point['lo_i5_a'] * 1e6:.3g} uA over {cc_pf:.3g} pF)"
    i7 = f"I7/(CL + Cc) ({point['hi_i7_a'] * 1e6:.3g} uA over {cl_pf:.3g} + {cc_pf:.3g} pF)"
    sink_limits = hi[1] < hi[0]
    rows = [("slew_rise", "sr_rise_vus", rise, lo[0], lo[1],
             f"rising rate in the pair's 0.95 window against {i5} at slew_lo_v, and against "
             "I7/(CL + Cc) as the other formula"),
            ("slew_fall", "sr_fall_vus", fall, min(hi), max(hi),
             f"falling rate in the pair's 0.95 window against the smaller of I5/Cc and {i7} at "
             f"slew_hi_v ({'I7/(CL + Cc)' if sink_limits else 'I5/Cc'}), and against the larger as the "
             "other formula")]
    return [{"kind": kind, "figure": figure, "corner": corner, "bench": value, "second": own,
             "ratio": value / own, "other": other, "other_ratio": value / other,
             "nearer": nearer(value, own, other), "how": how}
            for kind, figure, value, own, other, how in rows]


def run_slew(root: Path, files: DesignFiles, cell: str, corner, folder: Path) -> dict:
    """The slew bench, a command, at a corner on the design's netlist, in a folder of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    kit.copy_spiceinit(folder)
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {corner.name}", *kit.lib_lines(corner.process, corner.res, corner.cap),
                                 f".temp {corner.temp_c:g}", f".param vdd={corner.vdd_v:g}", ""]))
    environment = kit.ngspice_env() | {"SPICE_USERINIT_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                                       "SIGNOFF_NETLIST": str(Path(files.netlist).resolve()),
                                       "SIGNOFF_DIR": str(folder)}
    done = subprocess.run([sys.executable, str(root / SLEW), cell, str(Path(files.netlist).resolve().parent)],
                          cwd=root, env=environment, capture_output=True, text=True, timeout=900,
                          stdin=subprocess.DEVNULL)
    (folder / "slew.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise NgspiceError(f"slew.py: exit code {done.returncode}: {done.stderr.strip()[-300:]}")
    return read_figures(done.stdout, want=SLEW_FIGURES, what="slew.py")


def slew_checks(root: Path, out: Path, corner_name: str = "tt_27", cell: str = CELL) -> list[dict]:
    """The slew bench on a committed block beside I5/Cc and I7/(CL + Cc) from its operating point."""
    root = Path(root)
    corner, files, folder = committed(root, out, corner_name, cell)
    slew = run_slew(root, files, cell, corner, folder / "slew")
    point = run_at(root / OPERATING_POINT, files, corner, folder / "op", POINT, cell=cell)
    rows = slew_rows(slew, point, corner_name)
    for row in rows:
        edge = row["kind"].split("_")[1]
        row["cell"], row["window_ns"] = cell, slew[f"{edge}_window_ns"]
    model = model_slew_vus(root, files, cell, corner)
    rows.append({"kind": "slew_model", "figure": "sr_vus", "corner": corner_name, "cell": cell,
                 "bench": slew["sr_vus"], "second": model, "ratio": slew["sr_vus"] / model,
                 "how": "the slower edge against the sizing model's min(I5/Cc, I7/(CL + Cc)) on its own "
                        "operating point"})
    if cell != CELL:
        for row in rows:
            row["kind"] = f"{row['kind']}:{cell}"
    return rows


def model_slew_vus(root: Path, files: DesignFiles, cell: str, corner) -> float:
    """The sizing model's slew rate of the committed netlist at the corner."""
    import dataclasses

    from cutline.models import two_stage
    from cutline.spec import load_spec
    from cutline.tables import mismatch
    from cutline.tables.lookup import Tables
    from cutline.tables.passives import Passives

    tables = root / "build" / "tables"
    spec = dataclasses.replace(load_spec(root / "specs" / f"{cell}.yaml"), corners=(corner,))
    sizing = two_stage.from_netlist(files.netlist, files.bias)
    prediction = two_stage.predict(sizing, spec, Tables(tables), Passives(tables / "passives.json"),
                                   mismatch.load(tables / "mismatch.json"))
    return positive(prediction.corners[corner.name].figures["slew_vus"], "the model's slew_vus")


# settling

def step_terms(poles, zeros) -> np.ndarray:
    """c_i of the unit step response 1 + sum c_i exp(p_i t) of prod(1 - s/z)/prod(1 - s/p)."""
    poles, zeros = np.asarray(poles, dtype=complex), np.asarray(zeros, dtype=complex)
    if poles.size == 0:
        raise ValueError("no pole")
    if not (np.isfinite(poles).all() and np.isfinite(zeros).all()):
        raise ValueError("a pole or zero is not finite")
    if (poles.real >= 0).any():
        raise ValueError(f"a pole at {poles[poles.real >= 0][0]:.4g} rad/s never decays")
    if (zeros == 0).any():
        raise ValueError("a zero at the origin leaves no final value")
    for i, p in enumerate(poles):
        others = np.delete(poles, i)
        if (np.abs(others - p) <= REPEATED * abs(p)).any():
            raise ValueError(f"repeated pole at {p:.4g} rad/s")
        if abs(p.imag) > REPEATED * abs(p) and not (np.abs(others - p.conjugate()) <= 1e-6 * abs(p)).any():
            raise ValueError(f"complex pole {p:.4g} rad/s without its conjugate")
    return np.array([-np.prod(1 - p / zeros) / np.prod(1 - p / np.delete(poles, i))
                     for i, p in enumerate(poles)])


def settling_time(poles, zeros=(), band: float = BAND) -> float:
    """Seconds after an ideal unit step until the response stays within band of 1."""
    band = positive(band, "band")
    poles = np.asarray(poles, dtype=complex)
    terms = step_terms(poles, zeros)
    rates = poles.real

    def error(t):
        value = 1 + (terms * np.exp(np.multiply.outer(t, poles))).sum(axis=-1)
        if np.any(np.abs(value.imag) > 1e-9 * np.maximum(1, np.abs(value.real))):
            raise ValueError("the step response is not real")
        return np.abs(value.real - 1)

    # past the end, the sum of |c_i| exp(Re(p_i) t) bounds the error under half the band
    end = 1 / np.abs(rates).min()
    for _ in range(200):
        if (np.abs(terms) * np.exp(rates * end)).sum() < band / 2:
            break
        end *= 2
    else:
        raise ValueError("the step response does not fall into the band")
    t = np.linspace(0, end, GRID + 1)
    outside = np.nonzero(error(t) > band)[0]
    if outside.size == 0:
        raise ValueError("the step response never leaves the band")
    lo, hi = t[outside[-1]], t[outside[-1] + 1]
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if error(mid) > band else (lo, mid)
    return (lo + hi) / 2


def same_poles(first, second) -> bool:
    first, second = sorted(first, key=lambda p: (p.real, p.imag)), sorted(second, key=lambda p: (p.real, p.imag))
    return len(first) == len(second) and all(abs(a - b) <= 1e-6 * abs(a) for a, b in zip(first, second))


# runs


def transfer(poles, zeros, hz) -> np.ndarray:
    """prod(1 - s/z) / prod(1 - s/p) at the frequencies hz."""
    s = 2j * np.pi * np.asarray(hz, dtype=float)
    shape = np.ones_like(s)
    for z in zeros:
        shape *= 1 - s / z
    for p in poles:
        shape /= 1 - s / p
    return shape


def response_mismatch(poles, zeros, figures: dict) -> float:
    """Greatest |H - H_deck| / |H_deck| over the deck's five ac points, where H is the transfer
    function of poles and zeros scaled to the deck at the first point."""
    try:
        deck = np.array([complex(figures[f"ac_re_{k}"], figures[f"ac_im_{k}"]) for k in range(len(AC_HZ))])
    except KeyError as error:
        raise pz.PoleError(f"no ac point {error}") from None
    if (deck == 0).any():
        raise pz.PoleError("an ac point of the linearised deck is zero")
    shape = transfer(poles, zeros, AC_HZ)
    own = shape * deck[0] / shape[0]
    return float(np.max(np.abs(own - deck) / np.abs(deck)))


def nodal_poles_zeros(point_folder: Path, cload_f: float):
    """Poles and zeros of the sizing model's nodal matrix on the values pz.sp printed."""
    text = (point_folder / "pz" / "run.log").read_text(errors="replace").split("\n* stderr\n")[0]
    figures = read_figures(text, want=("cc_f", "rz_ohm"), what="pz.sp")
    try:
        return nodal.poles_zeros_of(figures, cload_f)
    except ModelError as error:
        raise pz.PoleError(f"the nodal matrix on pz.sp's values: {error}") from None


def settle_poles(root: Path, files: DesignFiles, corner, point: dict, folder: Path):
    """Poles and zeros of the buffer linearised at the corner's operating point, and where the
    zeros came from."""
    cl_pf = read_conditions(files.conditions)["cload_pf"]
    where = study.Point(round(point["cc_f"] * 1e12, 4), cl_pf, round(point["rz_ohm"] / 1e3, 3), corner)
    # The netlist keeps its own Cc and Rz (redraw False), so no passives table is needed and
    # the point's values only name its folder.
    row = study.run_point(where, root / BENCHES, files, folder, None, transient=False, redraw=False)
    if "error" in row:
        raise NgspiceError(f"stability point {row['name']}: {row['error']}")
    if row["pz"]["state"] != "stable":
        raise NgspiceError(f"stability point {row['name']}: .pz {row['pz']['state']} ({row['pz']['reason']})")

    linear = folder / row["name"] / "linear" / "linear.sp"
    zeros_folder = folder / row["name"] / "zeros"
    zeros_folder.mkdir(parents=True, exist_ok=True)
    (zeros_folder / "zeros.sp").write_text(zeros_deck(linear.read_text()))
    ac = run_deck(zeros_folder / "zeros.sp", zeros_folder, want=("ac_re_0",), timeout_s=300)
    log = (zeros_folder / "run.log").read_text(errors="replace")
    found = pz.read_poles(log, "zeros.sp")
    if not same_poles(found.poles, [complex(*p) for p in row["pz"]["poles"]]):
        why = f"partial pole list ({'; '.join(found.notes)})" if found.partial else \
            "its poles differ from the stability study's"
        raise pz.PoleError(f"zeros.sp: {why}")
    if not found.partial:
        return found.poles, read_zeros(log, "zeros.sp"), "zeros.sp"
    # Every pole came, so ngspice gave up in its zero search, and the zeros it printed may be
    # short of some. The nodal matrix on the same printed values gives them instead, taken only
    # when its transfer function meets the deck's ac points.
    poles, zeros = nodal_poles_zeros(folder / row["name"], read_conditions(files.conditions)["cload_pf"] * 1e-12)
    mismatch = response_mismatch(poles, zeros, ac)
    if mismatch > study.RESPONSE_TOLERANCE:
        raise pz.PoleError(f"zeros.sp: ngspice's zero search gave up, and the nodal matrix's poles and "
                           f"zeros miss the deck's ac points by {mismatch:.3g}")
    return poles, zeros, f"the nodal matrix (ngspice's zero search gave up; ac points met within {mismatch:.2g})"


def checks(root: Path, out: Path, corner_name: str = "tt_27") -> list[dict]:
    """The slew and settle figures of the committed schematic beside hand figures.

    Each slew row also holds the other edge's formula (other, other_ratio) and which of the two
    the bench figure lies nearer to (nearer)."""
    root = Path(root)
    corner, files, folder = committed(root, out, corner_name)

    rows = slew_checks(root, out, corner_name)
    for cell in OTHER_CELLS:
        rows += slew_checks(root, out, corner_name, cell)
    settle = run_at(root / SETTLE, files, corner, folder / "settle", SETTLE_FIGURES)
    point = run_at(root / OPERATING_POINT, files, corner, folder / "op", POINT)

    # a settle row without its poles keeps its reason and no numbers, so the slew rows still stand
    try:
        poles, zeros, source = settle_poles(root, files, corner, point, folder / "stability")
    except (pz.PoleError, NgspiceError) as error:
        rows.append({"kind": "settle", "figure": "ts_ns", "corner": corner_name, "bench": settle["ts_ns"],
                     "second": math.nan, "ratio": math.nan, "how": f"failed: {error}"})
        return rows
    second = settling_time(poles, zeros) * 1e9
    rows.append({"kind": "settle", "figure": "ts_ns", "corner": corner_name, "bench": settle["ts_ns"],
                 "second": second, "ratio": settle["ts_ns"] / second,
                 "how": "0.1 % settling of the unit step response summed from the poles and zeros of "
                        f"the stability study's linearised deck, the zeros from {source}"})
    return rows
