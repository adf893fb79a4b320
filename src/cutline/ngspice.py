"""Run one ngspice deck in a folder of its own and read the figures it prints."""

import os
import re
import signal
import subprocess
from pathlib import Path

from cutline import kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# printed figure, "name = value [rest]"
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
# ngspice prints a complex scalar as "real,imag". We read it only when the imaginary part is 0.
_REAL = re.compile(rf"({NUMBER})(?:,([-+]?0(?:\.0*)?(?:[eE][-+]?\d+)?))?")
_INCLUDE = re.compile(r"""^(\s*\.(?:inc\w*|lib)\s+)(['"]?)([^'"\s]+)\2(.*)$""", re.I)
_FAILED_MEASURE = re.compile(r"^\s*(?:error:\s*measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!)", re.I)
# any of these lines fails the run
_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|Undefined parameter|"
    r"Unable to open|[Cc]an't open|Message: .*(failed to|cannot open|mismatched)|"
    r"^Too (few|many) parameters for subcircuit|singular matrix|too many args|"
    r"^Warning: ((upper|lower) limit|IC on non-existent node)")


# a singular matrix at the first Newton step that gmin or source stepping then solved
_SINGULAR = re.compile(r"^\s*Warning: singular matrix")
_STEPPED = re.compile(r"^\s*Note: (Dynamic gmin|gmin|Source|source) stepping completed", re.I)


class NgspiceError(RuntimeError):
    """The run gives no figures that can be trusted."""


def run_copy(deck, seed):
    """The deck as run.sp in another folder, with a fixed seed and absolute include paths."""
    # .option seed goes after the title line, because ngspice takes the first line as the title.
    # Only a relative .include or .lib path that names a file beside the deck is made absolute.
    title, *lines = Path(deck).read_text(errors="replace").split("\n")

    def absolute(line):
        match = _INCLUDE.match(line)
        if match and not Path(match[3]).is_absolute() and (Path(deck).parent / match[3]).is_file():
            return f"{match[1]}{match[2]}{(Path(deck).parent / match[3]).resolve()}{match[2]}{match[4]}"
        return line

    return "\n".join([title, f".option seed={int(seed)}", *map(absolute, lines)])


def run_deck(deck, folder, want=(), may_fail=(), seed=1, timeout_s=600.0, pdk_root=None, osdi=()):
    """Run deck in folder and return its printed figures, with timeout_s as a wall-clock watchdog.
    osdi names compiled Verilog-A models loaded beside the kit's."""
    deck, folder = Path(deck).resolve(), Path(folder).resolve()
    if not deck.is_file():
        raise NgspiceError(f"no deck {deck}")
    try:
        kit.copy_spiceinit(folder, root=pdk_root, osdi=osdi)
        env = kit.ngspice_env(root=pdk_root)
    except kit.KitError as error:
        raise NgspiceError(str(error)) from None
    env["SPICE_USERINIT_DIR"] = str(folder)
    (folder / "run.sp").write_text(run_copy(deck, seed))
    command = ["ngspice", "-b", "run.sp"]
    process = subprocess.Popen(command, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, errors="replace",
                               start_new_session=True)

    # the watchdog kills the whole process group, ngspice and anything it started
    try:
        out, err = process.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise NgspiceError(f"{deck.name}: no end after {timeout_s:g} s (watchdog)") from None
    (folder / "run.log").write_text(out + ("\n* stderr\n" + err if err else ""))
    return read_figures(out, err, process.returncode, want, may_fail, deck.name)


def read_figures(out, err="", returncode=0, want=(), may_fail=(), what="deck"):
    """The figures of one run's stdout, where stderr is read for errors only."""
    # A run fails on an error line, a non-zero exit, a value that is not a real number, a name
    # printed twice, a failed measure not in may_fail, no figure at all or a wanted name missing.
    # We never return 0 or None in place of a figure. A name in may_fail that failed (ngspice's
    # failed measure, or "name = failed") is left out of the result.
    # A singular-matrix warning is forgiven only when a stepping method completed after it.
    allowed = {name.lower() for name in may_fail}
    failed, errors, singular = set(), [], []
    for line in (out + "\n" + err).split("\n"):
        if match := _FAILED_MEASURE.match(line):
            failed.add((match[1] or match[2]).lower())
        elif _SINGULAR.match(line):
            singular.append(line.strip())
        elif _STEPPED.match(line):
            singular.clear()
        elif _ERROR.search(line):
            errors.append(line.strip())
    errors += singular
    if errors:
        raise NgspiceError(f"{what}: ngspice: {errors[0]}")
    if returncode != 0:
        raise NgspiceError(f"{what}: ngspice exit code {returncode}")
    figures = {}
    for line in out.split("\n"):
        if not (match := _FIGURE.match(line)):
            continue
        name, value = match[1].lower(), match[2]
        if value.lower() == "failed" and not match[3].strip():
            failed.add(name)
            continue
        real = _REAL.fullmatch(value)
        if not real:
            raise NgspiceError(f"{what}: '{line.strip()}' holds no number")
        if name in figures or name in failed:
            raise NgspiceError(f"{what}: {name} printed twice")
        figures[name] = float(real[1])
    if bad := sorted(failed - allowed):
        raise NgspiceError(f"{what}: the measure {', '.join(bad)} failed")
    if not figures:
        raise NgspiceError(f"{what}: printed no figure")
    if missing := [name for name in want if name.lower() not in figures]:
        raise NgspiceError(f"{what}: printed no {', '.join(missing)}")
    return figures
