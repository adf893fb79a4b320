"""The process kit ihp-sg13g2: its paths, the environment of an ngspice run, and the .lib
lines of a corner.

PDK_ROOT comes from the environment (default /opt/pdk). The kit's .spiceinit loads the PSP
models (OSDI) and finds the model files through PDK_ROOT and PDK, so each run folder gets a
copy of it and each run PDK=ihp-sg13g2 (the machine's default PDK is another kit) and one
thread.
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path
from typing import TYPE_CHECKING, Iterable

if TYPE_CHECKING:
    from cutline.spec import Corner

KIT = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"

# corner part -> (file under libs.tech/ngspice/models, section)
MOS_SECTIONS = {p: ("cornerMOSlv.lib", f"mos_{p}") for p in ("tt", "ss", "ff", "sf", "fs")}
RES_SECTIONS = {r: ("cornerRES.lib", f"res_{r}") for r in ("typ", "wcs", "bcs")}
CAP_SECTIONS = {c: ("cornerCAP.lib", f"cap_{c}") for c in ("typ", "wcs", "bcs")}


class KitError(Exception):
    """An unknown kit or corner, or a kit that is not on the machine."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def kit_dir(kit: str = KIT, root=None) -> Path:
    """$PDK_ROOT/ihp-sg13g2; any other kit name, or a kit not installed, raises KitError."""
    if kit != KIT:
        raise KitError(f"{kit}: unknown kit (this project uses {KIT})")
    path = Path(root) if root is not None else pdk_root()
    path = path / kit
    if not path.is_dir():
        raise KitError(f"{path}: kit {kit} not found (set PDK_ROOT)")
    return path


def ngspice_dir(kit: str = KIT, root=None) -> Path:
    return kit_dir(kit, root) / "libs.tech" / "ngspice"


def models_dir(kit: str = KIT, root=None) -> Path:
    return ngspice_dir(kit, root) / "models"


def ngspice_env(kit: str = KIT, root=None, base=None) -> dict[str, str]:
    """The environment of one ngspice run: base (default os.environ) with PDK, PDK_ROOT and
    OMP_NUM_THREADS=1."""
    path = kit_dir(kit, root)
    env = dict(os.environ if base is None else base)
    env.update(PDK=kit, PDK_ROOT=str(path.parent), OMP_NUM_THREADS="1")
    return env


def copy_spiceinit(run_dir, kit: str = KIT, root=None) -> Path:
    """Copy the kit's .spiceinit into run_dir (made if absent); returns the copy."""
    src = ngspice_dir(kit, root) / ".spiceinit"
    if not src.is_file():
        raise KitError(f"{src}: the kit has no .spiceinit")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    dest = run_dir / ".spiceinit"
    shutil.copyfile(src, dest)
    return dest


def lib_lines(process: str, res: str = "typ", cap: str = "typ",
              kit: str = KIT, root=None) -> list[str]:
    """.lib lines for MOS process, resistor and MIM corners, with absolute paths."""
    models = models_dir(kit, root)
    out = []
    for part, value, table in (("process", process, MOS_SECTIONS), ("res", res, RES_SECTIONS),
                               ("cap", cap, CAP_SECTIONS)):
        if value not in table:
            raise KitError(f"{part} {value!r}: expected one of {', '.join(table)}")
        name, section = table[value]
        out.append(f".lib {models / name} {section}")
    return out


def corner_lib_lines(name: str, corners: Iterable[Corner], kit: str = KIT,
                     root=None) -> list[str]:
    """.lib lines of the corner called name, from a spec's corners."""
    corners = list(corners)
    for c in corners:
        if c.name == name:
            return lib_lines(c.process, c.res, c.cap, kit, root)
    raise KitError(f"{name}: unknown corner (known: {', '.join(c.name for c in corners)})")
