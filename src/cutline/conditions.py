"""Operating conditions written from a spec, and benches made into decks at one corner."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from cutline.ngspice import NgspiceError

FILE = "conditions.spice"
# the parameters every bench reads from conditions.spice
PARAMS = ("cload_pf", "vcm_v", "step_lo_v", "step_hi_v", "slew_lo_v", "slew_hi_v")


@dataclass(frozen=True)
class DesignFiles:
    """The three files a bench includes: the sized netlist, its bias and the conditions."""
    netlist: Path
    bias: Path
    conditions: Path

    @classmethod
    def beside(cls, netlist, bias=None, conditions=None):
        netlist = Path(netlist)
        return cls(netlist, Path(bias) if bias else netlist.with_name("bias.spice"),
                   Path(conditions) if conditions else netlist.with_name(FILE))


def conditions_text(spec, cell: str, load_pf: float | None = None) -> str:
    """conditions.spice of a spec; load_pf replaces the spec's load (the stability study's grid)."""
    lo, hi = spec.slew_step_v
    out_lo, out_hi = spec.slew_output_v
    load = spec.load_pf if load_pf is None else load_pf
    return (f"* operating conditions of {cell}: written by cutline from its spec\n"
            f".param cload_pf={load:.6g}\n"
            f".param vcm_v={spec.vcm_v:.6g}\n"
            f".param step_lo_v={lo:.6g}\n"
            f".param step_hi_v={hi:.6g}\n"
            f".param slew_lo_v={out_lo:.6g}\n"
            f".param slew_hi_v={out_hi:.6g}\n")


def write_conditions(spec, cell: str, folder, load_pf: float | None = None) -> Path:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / FILE
    path.write_text(conditions_text(spec, cell, load_pf))
    return path


def read_conditions(path) -> dict[str, float]:
    """The parameters of a conditions.spice; a missing or garbled one is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NgspiceError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.split("\n"):
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*", line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise NgspiceError(f"{path}: {line.strip()!r} holds no number") from None
    if missing := [p for p in PARAMS if p not in found]:
        raise NgspiceError(f"{path}: no .param {', '.join(missing)}")
    return found


# benches at a corner

_LIB = re.compile(r"(?im)^\.lib\s+(cornerMOSlv|cornerRES|cornerCAP)\.lib\s+\S+\s*$")
_DESIGN = re.compile(r"(?m)^\.include\s+\S*designs/\w+/(\w+)\.spice\s*$")
_FILES = re.compile(r"(?im)^\.(?:include|inc|lib)\s+['\"]?([^\s'\"]+)")
_LIB_NAME = re.compile(r"corner\w+\.lib")
_DUT = re.compile(r"(?im)^(xdut\s.*\s)(\w+)\s*$")
_TEMP = re.compile(r"(?im)^\.temp\b.*$")
_VDD = re.compile(r"(?im)^\.param\s+vdd\s*=.*$")


def corner_deck(text: str, files: DesignFiles, cell: str, corner, mismatch=False,
                passive_mismatch=False) -> str:
    """A bench with the corner's sections, temperature and supply, and the design's files."""
    # Every rppd instance of a mismatch section draws from the same random stream as the MOS
    # devices, so only a deck with the passives' mismatch sections too repeats signoff's samples.
    passive = "_mismatch" if passive_mismatch else ""
    sections = {"cornerMOSlv": f"mos_{corner.process}" + ("_mismatch" if mismatch else ""),
                "cornerRES": f"res_{corner.res}{passive}", "cornerCAP": f"cap_{corner.cap}{passive}"}
    found = set()

    def lib(match):
        found.add(match[1])
        return f".lib {match[1]}.lib {sections[match[1]]}"

    text = _LIB.sub(lib, text)
    if found != set(sections):
        raise NgspiceError(f"the bench lacks a .lib line of {', '.join(sorted(set(sections) - found))}")

    includes = []

    def include(match):
        includes.append(match[1])
        path = {"bias": files.bias, "conditions": files.conditions}.get(match[1], files.netlist)
        return f".include {Path(path).resolve()}"

    text = _DESIGN.sub(include, text)
    kinds = sorted("netlist" if k not in ("bias", "conditions") else k for k in includes)
    if kinds != ["bias", "conditions", "netlist"]:
        raise NgspiceError(f"the bench includes {', '.join(kinds) or 'no design file'}; expected the "
                           "netlist, bias.spice and conditions.spice once each")
    # ngspice reads a relative path against the working folder first, so only the kit's own
    # library names may stay relative.
    for path in _FILES.findall(text):
        if not Path(path).is_absolute() and not _LIB_NAME.fullmatch(path):
            raise NgspiceError(f"the bench reads {path} by a relative path, which the run folder "
                               "would resolve")
    duts = _DUT.findall(text)
    if len(duts) != 1:
        raise NgspiceError("the bench has no single Xdut line")
    # every instance of the bench's cell (the op bench holds three buffers) becomes the design's
    text = re.sub(rf"(?im)^(x\w*\s.*\s){re.escape(duts[0][1])}\s*$", lambda m: m[1] + cell, text)
    text, count = _VDD.subn(f".param vdd={corner.vdd_v:g}", text)
    if count != 1:
        raise NgspiceError(f"the bench has {count} '.param vdd' lines, expected one")
    # A deck's own .temp would win over ours (ngspice takes the last), so it goes.
    title, rest = text.split("\n", 1)
    rest = _TEMP.sub("* .temp set by the corner above", rest)
    return f"{title}\n.temp {corner.temp_c:g}\n{rest}"
