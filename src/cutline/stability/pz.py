"""Pole lists from ngspice, the linearised buffer deck, and the verdicts read from poles."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from cutline.ngspice import NUMBER, NgspiceError
from cutline.stability.routh import Verdict

_POLE = re.compile(rf"^\s*pole\((\d+)\)\s*=\s*({NUMBER}),\s*({NUMBER})\s*$")
# ngspice's print all names a lone pole "all"
_LONE = re.compile(rf"^\s*all\s*=\s*({NUMBER}),\s*({NUMBER})\s*$")
_GAVE_UP = re.compile(r"Pole-zero iteration limit reached", re.I)
_ZERO = re.compile(rf"^\s*zero\((\d+)\)\s*=\s*({NUMBER}),\s*({NUMBER})\s*$")
_POLES_ONLY = re.compile(r"(?m)^pz inp 0 out 0 vol pol$")

# PSP values per device that the linearised deck needs
QUANTITIES = ("gm", "gmb", "gds", "cdd", "cdg", "cds", "cdb", "cgd", "cgg", "cgs", "cgb", "csd",
              "csg", "css", "csb", "cbd", "cbg", "cbs", "cbb", "cgsol", "cgdol", "cjs", "cjd")
TERMINALS = ("d", "g", "s", "b")

# criteria of the study, in rad/s and relative to |p|
DOMINANT_UGF = 10.0
GROWTH = 1e-6


class PoleError(ValueError):
    """A pole list that cannot be read."""


@dataclass
class Poles:
    poles: list[complex]
    partial: bool = False
    notes: list[str] = field(default_factory=list)

    @property
    def count(self) -> int:
        return len(self.poles)


def _entry(line: str, word: str, pattern, found: dict, what: str) -> None:
    """One word(k) = re,im line into found; a garbled, repeated or infinite value raises."""
    match = pattern.match(line)
    if not match:
        raise PoleError(f"{what}: cannot read '{line.strip()}'")
    k = int(match[1])
    if k in found:
        raise PoleError(f"{what}: {word}({k}) printed twice")
    value = complex(float(match[2]), float(match[3]))
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise PoleError(f"{what}: {word}({k}) is not finite")
    found[k] = value


def _listed(found: dict, word: str, what: str, empty: str) -> list[complex]:
    if not found:
        raise PoleError(f"{what}: {empty}")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise PoleError(f"{what}: the {word} numbers are not 1 to {len(found)}")
    return [found[k] for k in sorted(found)]


def read_poles(text: str, what: str = "pz") -> Poles:
    """Every pole(k) line of a run's output; a garbled, empty or broken list raises PoleError."""
    poles, notes, partial = {}, [], False
    for line in text.split("\n"):
        if _GAVE_UP.search(line):
            partial = True
            notes.append("ngspice's pole search gave up (iteration limit)")
            continue
        if lone := _LONE.match(line):
            if poles:
                raise PoleError(f"{what}: a lone pole beside a list")
            poles[1] = complex(float(lone[1]), float(lone[2]))
            continue
        if line.lstrip().lower().startswith("pole"):
            _entry(line, "pole", _POLE, poles, what)
    listed = _listed(poles, "pole", what, "no poles")
    unpaired = [p for p in listed if abs(p.imag) > 1e-9 * abs(p) and
                not any(abs(q - p.conjugate()) <= 1e-6 * abs(p) for q in listed)]
    if unpaired:
        partial = True
        notes.append(f"{len(unpaired)} complex pole(s) without a conjugate")
    return Poles(listed, partial, notes)


def read_zeros(text: str, what: str = "pz") -> list[complex]:
    """Every zero(k) line of a run's output; a garbled, partial or empty list raises."""
    zeros = {}
    for line in text.split("\n"):
        if _GAVE_UP.search(line):
            raise PoleError(f"{what}: ngspice's pole-zero search gave up (iteration limit)")
        if line.lstrip().lower().startswith("zero"):
            _entry(line, "zero", _ZERO, zeros, what)
    return _listed(zeros, "zero", what, "no zero printed")


def verdict(found: Poles, ugf_hz: float) -> Verdict:
    """Stable, unstable or undecided from the poles below 10 x 2 pi x UGF."""
    if not (ugf_hz > 0 and math.isfinite(ugf_hz)):
        return Verdict("undecided", f"no unity-gain frequency ({ugf_hz})")
    limit = DOMINANT_UGF * 2 * math.pi * ugf_hz
    dominant = [p for p in found.poles if abs(p) < limit]
    if found.partial:
        return Verdict("undecided", f"partial list of {found.count}: {'; '.join(found.notes)}")
    if not dominant:
        return Verdict("undecided", f"no pole below {limit:.3g} rad/s")
    growing = [p for p in dominant if p.real > GROWTH * abs(p)]
    worst = max(dominant, key=lambda p: p.real / abs(p))
    figure = f"{len(dominant)} of {found.count} poles below {limit:.3g} rad/s, " \
             f"least damped {_text(worst)}"
    if growing:
        return Verdict("unstable", figure, len(growing))
    return Verdict("stable", figure)


def _text(p: complex) -> str:
    return f"{p.real:.4g}{p.imag:+.4g}j" if p.imag else f"{p.real:.4g}"


def dominant_damping(found: Poles, ugf_hz: float) -> float | None:
    """Greatest Re(p)/|p| over the poles below 10 x 2 pi x UGF; None when there is none."""
    if not (ugf_hz > 0 and math.isfinite(ugf_hz)):
        return None
    dominant = [p for p in found.poles if abs(p) < DOMINANT_UGF * 2 * math.pi * ugf_hz]
    return max((p.real / abs(p) for p in dominant), default=None)


def damping(found: Poles) -> float:
    """Least -Re(p)/|p| over the list (the damping ratio of the worst pole)."""
    return min(-p.real / abs(p) for p in found.poles)


def linear_deck(title: str, devices: dict[str, tuple[str, ...]], values: dict[str, float],
                passives: list[str], cload: float, corner) -> str:
    """A deck of the buffer linearised at the printed operating point, with a pz and an ac.

    devices maps a name to its drain, gate, source and bulk nodes as the deck sees them, with
    the rails and the driven nodes already replaced. The intrinsic charges of each device are
    written as transcapacitances, because PSP's capacitance matrix is not symmetric (cdg is not
    cgd in saturation).
    """
    lines = [f"* {title}", f".lib cornerRES.lib res_{corner.res}", f".lib cornerCAP.lib cap_{corner.cap}",
             f".temp {corner.temp_c:g}", "", "Vinp inp 0 DC 0 AC 1", f"Cload out 0 {cload:.10g}"]
    lines += passives
    for name, nodes in devices.items():
        q = {k: values[f"{name}_{k}"] for k in QUANTITIES}
        node = dict(zip(TERMINALS, nodes))
        d, g, s, b = nodes
        lines += ["", f"* {name}",
                  f"G{name}m {d} {s} {g} {s} {q['gm']:.10g}",
                  f"G{name}b {d} {s} {b} {s} {q['gmb']:.10g}",
                  f"G{name}d {d} {s} {d} {s} {q['gds']:.10g}",
                  f"C{name}gsol {g} {s} {q['cgsol']:.10g}",
                  f"C{name}gdol {g} {d} {q['cgdol']:.10g}",
                  f"C{name}js {s} {b} {q['cjs']:.10g}",
                  f"C{name}jd {d} {b} {q['cjd']:.10g}"]
        # current into terminal i: s * sum over j of c_ij (v_i - v_j), one sensed 1 pF a pair
        for i, j in (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")):
            if node[i] == node[j]:
                continue
            aux = f"{name}_{i}{j}"
            lines += [f"E{aux} x{aux} 0 {node[i]} {node[j]} 1",
                      f"V{aux} x{aux} y{aux} 0",
                      f"C{aux} y{aux} 0 1p",
                      f"F{aux}{i} {node[i]} 0 V{aux} {q['c' + i + j] / 1e-12:.10g}",
                      f"F{aux}{j} {node[j]} 0 V{aux} {-q['c' + j + i] / 1e-12:.10g}"]
    # ac goes first, because an ac after pz stops ngspice with the OSDI passives in the deck
    lines += ["", ".control", "set numdgt=10",
              "ac dec 1 1e5 1e9", "let h_re = real(v(out))", "let h_im = imag(v(out))",
              "foreach k 0 1 2 3 4", "  let ac_re_{$k} = h_re[$k]", "  let ac_im_{$k} = h_im[$k]",
              "  print ac_re_{$k} ac_im_{$k}", "end",
              "pz inp 0 out 0 vol pol",
              # a search that gives up before its first pole leaves pz1 empty, and print all
              # would then print ngspice's constants
              "strcmp not_pz $curplot pz1", "if $not_pz = 0", "  let pz_plot = 1", "  print all",
              "else", "  echo pz made no pole list", "end", ".endc", "", ".end", ""]
    return "\n".join(lines)


def response_mismatch(real: dict[str, float], linear: dict[str, float]) -> float:
    """Greatest |H_linear - H_real| / |H_real| over the five ac points of both decks."""
    worst = 0.0
    for k in range(5):
        try:
            a = complex(real[f"ac_re_{k}"], real[f"ac_im_{k}"])
            b = complex(linear[f"ac_re_{k}"], linear[f"ac_im_{k}"])
        except KeyError as error:
            raise PoleError(f"no ac point {error}") from None
        if abs(a) == 0:
            raise PoleError(f"ac point {k} of the transistor-level deck is zero")
        worst = max(worst, abs(b - a) / abs(a))
    return worst


def zeros_deck(linear_text: str) -> str:
    """The stability study's linearised deck with its pole search asked for zeros too."""
    text, count = _POLES_ONLY.subn("pz inp 0 out 0 vol pz", linear_text)
    if count != 1:
        raise NgspiceError("the linearised deck has no single 'pz inp 0 out 0 vol pol' line")
    return text
