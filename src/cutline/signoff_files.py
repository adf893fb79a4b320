"""The sign-off files of a spec without locked limits: NAME.limits.toml, NAME.toml and its decks."""
from __future__ import annotations

import os
import re
from pathlib import Path

from cutline.spec import KIT

# cells whose limits are locked and committed under signoff/; never written here
LOCKED = ("two_stage", "folded_cascode")
# benches the sign-off runs, by topology: deck name -> what the [[bench]] entry adds
BENCHES = {"two_stage": {"loop": "", "loop_ends": "", "supply": "", "offset": 'as_printed = ["vos_mv"]',
                         "psrr": "", "cmrr": "", "settle": "", "noise": "", "swing": ""}}
# benches that are commands, run with the cell's name: bench -> script
COMMANDS = {"two_stage": {"slew": "slew.py", "headroom": "headroom.py"}}
# figures without a limit in the specification, printed at every corner as stretch rows of the
# project's own without a bound: name, figure, unit, about
PRINTED = {"two_stage": (
    ("psrr_vss_1k", "psrr.psrr_vss_1k_db", "dB", "rejection of the vss rail at 1 kHz, unity-gain buffer"),
    ("cmrr_1k", "cmrr.cmrr_1k_db", "dB", "common-mode rejection at 1 kHz, open-loop differential over "
                                         "common-mode gain"),
    ("slew_rise", "slew.sr_rise_vus", "V/us", "rising edge of an inverting gain of -1, output slew_lo_v to "
                                              "slew_hi_v, read where the pair carries 0.95 of its current"),
    ("slew_fall", "slew.sr_fall_vus", "V/us", "falling edge of an inverting gain of -1, output slew_hi_v to "
                                              "slew_lo_v, read where the pair carries 0.95 of its current"),
    ("settling", "settle.ts_ns", "ns", "settling to 0.1 % after a small step, unity-gain buffer"),
    ("noise_1k", "noise.en_1k_nv", "nV/rtHz", "input-referred noise density at 1 kHz"),
    ("swing_low", "swing.vout_lo_v", "V", "lowest output of an inverting gain of -1 within 1 % of its "
                                          "ideal incremental gain"),
    ("swing_high", "swing.vout_hi_v", "V", "highest output of an inverting gain of -1 within 1 % of its "
                                           "ideal incremental gain"),
    ("input_low", "swing.vin_lo_v", "V", "lowest input of the unity-gain buffer within 1 % of its ideal "
                                         "incremental gain"),
    ("input_high", "swing.vin_hi_v", "V", "highest input of the unity-gain buffer within 1 % of its ideal "
                                          "incremental gain"))}
# faults planted in every two_stage block: netlist faults from scripts/fault-patches and the
# layout script's faults, each with the check that must catch it, or the make target and its words
FAULTS = {"two_stage": (("cc_quarter", "cc_quarter", "spec:phase_margin", True),
                        ("m6_half", "m6_half", "spec:dc_gain", True),
                        ("short_spacing", "short_spacing", "drc", False),
                        ("open_output_via", "open_output_via", "lvs", False),
                        ("no_guard_ring", "no_guard_ring", "drc", False),
                        ("no_guard_ring_check_layout", "no_guard_ring",
                         ("check-layout", "miss: no guard ring"), False),
                        ("open_output_via_klayout", "open_output_via", ("klayout-lvs", "netlists differ"), False))}
PORTS = {"two_stage": "inp inn out vdd vss ibias"}


class SignoffFilesError(Exception):
    """A spec whose sign-off files are not written, with the reason."""


def quoted(text: str) -> str:
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def number(x: float) -> str:
    return f"{x:g}"


def corner_lines(corner) -> list[str]:
    lines = ["[[corner]]", f"name = {quoted(corner.name)}", f"process = {quoted(corner.process)}",
             f"vdd = {number(corner.vdd_v)}", f"temp = {number(corner.temp_c)}"]
    if corner.res != "typ":
        lines.append(f"res = {quoted(corner.res)}")
    if corner.cap != "typ":
        lines.append(f"cap = {quoted(corner.cap)}")
    return lines + [""]


def figure_of(row, cell: str) -> str:
    """The row's figure, the block's area named after the cell."""
    if row.figure.endswith(".area_um2"):
        return f"{cell}.area_um2"
    return row.figure


def limits_text(spec, cell: str, source: str) -> str:
    """NAME.limits.toml: the spec's kit, corners and rows, nothing else."""
    lines = [f"# Specification limits of cell {cell}: written by cutline signoff-files from {source}.",
             "# Not locked: it is written again from the spec before each sign-off.",
             'kind = "analog"', f"kit = {quoted(KIT)}", ""]
    for corner in spec.corners:
        lines += corner_lines(corner)
    for row in spec.rows:
        lines += ["[[spec]]", f"name = {quoted(row.name)}",
                  f"figure = {quoted(figure_of(row, cell))}"]
        if row.min is not None:
            lines.append(f"min = {number(row.min)}")
        if row.max is not None:
            lines.append(f"max = {number(row.max)}")
        lines += [f"unit = {quoted(row.unit)}", f"about = {quoted(about(row, spec))}"]
        if row.samples is not None:
            lines.append(f"samples = {row.samples}")
        if row.statistic is not None:
            lines.append(f"statistic = {quoted(row.statistic)}")
        if row.samples is not None or row.corners is not None:
            names = row.corners or spec.corner_names()
            lines.append("corners = [" + ", ".join(quoted(n) for n in names) + "]")
        if row.stretch:
            lines.append("stretch = true")
        lines.append("")
    return "\n".join(lines)


ABOUT = {"dc_gain": "open-loop DC gain of the unity-gain buffer's loop gain",
         "ugf": "unity-gain frequency of the loop gain",
         "phase_margin": "phase margin of the loop gain at the unity-gain frequency",
         "supply_current": "all current drawn from the supply, the bias current fed to the block included",
         "offset_3sigma": "input offset of the unity-gain buffer, 3 sigma about the mean of the "
                          "fixed-seed mismatch samples",
         "area": "layout area of the whole block"}


def about(row, spec) -> str:
    words = ABOUT.get(row.name, f"{row.name}, as {row.figure.split('.')[0]} prints it")
    if row.figure.startswith(("loop.", "offset.")):
        words += f", {spec.load_pf:g} pF load, {spec.vcm_v:g} V common mode"
    return words


def bench_text(text: str, cell: str, topology: str, deck: Path, root: Path) -> str:
    """A bench of the topology with the cell's design files and instance."""
    design = os.path.relpath(root / "designs" / cell, deck.parent)
    text, count = re.subn(rf"\.\./\.\./designs/{topology}/{topology}\.spice", f"{design}/{cell}.spice", text)
    text, more = re.subn(rf"\.\./\.\./designs/{topology}/", f"{design}/", text)
    duts = len(re.findall(rf"(?im)^xdut\s.*\s{topology}\s*$", text))
    # every instance of the cell (swing.sp holds two) becomes the block's
    dut = re.sub(rf"(?im)^(x\w*\s.*\s){topology}\s*$", rf"\g<1>{cell}", text)
    if count != 1 or more != 2 or duts != 1:
        raise SignoffFilesError(f"{deck.name}: expected one netlist, bias and conditions include and "
                                f"one Xdut line of {topology}")
    return f"* written by cutline signoff-files for cell {cell}\n" + dut


def config_text(spec, cell: str, source: str, out: Path, root: Path) -> str:
    """NAME.toml: the written limits, the cell and its LEF, the design-centre rows, benches and faults."""
    topology = spec.topology
    centre = spec.search.centre
    rel = os.path.relpath(out, root)
    lines = [f"# sign-off of cell {cell}: written by cutline signoff-files from {source}",
             f'include = "{rel}/{cell}.limits.toml"', "",
             "[[cell]]", f"name = {quoted(cell)}", f'layout = "build/gds/{cell}.gds"',
             f'schematic = "designs/{cell}/{cell}.spice"', f"ports = {quoted(PORTS[topology])}",
             'parasitics = "rc"', f'lef = "designs/{cell}/{cell}.lef"', "",
             "# the committed LEF, written by make lef and copied by make adopt, against a fresh one",
             "[[rebuilt]]", f'committed = "designs/{cell}/{cell}.lef"', f'built = "build/lef/{cell}.lef"', "",
             "# the design centre the search holds, as rows of the project's own",
             "[[spec]]", 'name = "gain_margin"', 'figure = "loop.gm_db"',
             f"min = {number(centre.gain_margin_db)}", 'unit = "dB"',
             'about = "gain margin of the loop gain at the first -180 deg crossing, or at least the '
             'loop\'s attenuation at 10 GHz without one"', "",
             "[[spec]]", 'name = "headroom"', 'figure = "headroom.room_mv"',
             f"min = {number(centre.headroom_mv)}", 'unit = "mV"',
             'about = "least VDS - VDSsat of every device but the bias diode, at the common mode '
             'and both ends of the slew step"', ""]
    gain = next((row for row in spec.binding if row.name == "dc_gain"), None)
    if gain is not None and gain.min is not None:
        lines += ["# the dc_gain row's limit at both ends of the slew step, which the search does not judge",
                  "[[spec]]", 'name = "dc_gain_ends"', 'figure = "loop_ends.dc_gain_db"',
                  f"min = {number(gain.min)}", 'unit = "dB"',
                  'about = "lesser DC gain of the loop gain with the buffer\'s input at either end of the '
                  'slew step"', ""]
    lines.append("# figures without a limit in the spec, printed at every corner")
    for name, figure, unit, words in PRINTED[topology]:
        lines += ["[[spec]]", f"name = {quoted(name)}", f"figure = {quoted(figure)}",
                  f"unit = {quoted(unit)}", f"about = {quoted(words)}", "stretch = true", ""]
    for corner in centre.crossings:
        lines += corner_lines(corner)
    for name, extra in BENCHES[topology].items():
        lines += ["[[bench]]", f"name = {quoted(name)}", f'deck = "{rel}/{cell}.benches/{name}.sp"']
        lines += [extra] if extra else []
        lines.append("")
    for name, script in COMMANDS[topology].items():
        lines += ["[[bench]]", f"name = {quoted(name)}",
                  f'command = "python3 benches/{topology}/{script} {cell}"', f"cell = {quoted(cell)}", ""]
    for name, patch, fails, own in FAULTS[topology]:
        patch = f"tests/faults/{cell}/{patch}.patch" if own else f"tests/faults/{patch}.patch"
        lines += ["[[fault]]", f"name = {quoted(name)}", f"patch = {quoted(patch)}",
                  f'build = "make layout SPEC={source}"']
        if isinstance(fails, tuple):
            lines += [f'command = "make {fails[0]} SPEC={source}"', f"says = {quoted(fails[1])}", ""]
        else:
            lines += [f"fails = {quoted(fails)}", ""]
    return "\n".join(lines)


def write(spec, cell: str, source: str, out: Path, root: Path) -> list[Path]:
    """NAME.limits.toml, NAME.toml and NAME.benches/ under out; a locked cell is refused."""
    if cell in LOCKED:
        raise SignoffFilesError(f"{cell} is a locked cell: signoff/{cell}.toml and its locked limits "
                                "judge it, and the spec must equal them")
    if spec.topology not in BENCHES:
        raise SignoffFilesError(f"topology {spec.topology} has no sign-off benches yet")
    out = Path(out)
    benches = out / f"{cell}.benches"
    benches.mkdir(parents=True, exist_ok=True)
    written = []
    for name in BENCHES[spec.topology]:
        deck = benches / f"{name}.sp"
        text = (root / "benches" / spec.topology / f"{name}.sp").read_text()
        deck.write_text(bench_text(text, cell, spec.topology, deck, root))
        written.append(deck)
    for path, text in ((out / f"{cell}.limits.toml", limits_text(spec, cell, source)),
                       (out / f"{cell}.toml", config_text(spec, cell, source, out, root))):
        path.write_text(text)
        written.append(path)
    return written
