"""Paths and ngspice set-up of the ihp-sg13g2 kit."""
from __future__ import annotations

import os
import shutil
from pathlib import Path
from typing import Iterable

KIT = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"

# corner -> (model file, section)
MOS_SECTIONS = {p: ("cornerMOSlv.lib", f"mos_{p}") for p in ("tt", "ss", "ff", "sf", "fs")}
RES_SECTIONS = {r: ("cornerRES.lib", f"res_{r}") for r in ("typ", "wcs", "bcs")}
CAP_SECTIONS = {c: ("cornerCAP.lib", f"cap_{c}") for c in ("typ", "wcs", "bcs")}


class KitError(Exception):
    """An unknown kit or corner, or a kit that is not on the machine."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def kit_dir(kit: str = KIT, root=None) -> Path:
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
    """The environment of one ngspice run, from base (default os.environ)."""
    path = kit_dir(kit, root)
    env = dict(os.environ if base is None else base)
    # Set PDK on every run, because the machine's default PDK is another kit.
    env.update(PDK=kit, PDK_ROOT=str(path.parent), OMP_NUM_THREADS="1")
    return env


def copy_spiceinit(run_dir, kit: str = KIT, root=None, osdi=()) -> Path:
    """Copy the kit's .spiceinit into run_dir, with a load line for each further OSDI file."""
    # Every run folder needs this copy. Without it ngspice loads no PSP models (OSDI) and
    # cannot find the model files through PDK and PDK_ROOT.
    src = ngspice_dir(kit, root) / ".spiceinit"
    if not src.is_file():
        raise KitError(f"{src}: the kit has no .spiceinit")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    dest = run_dir / ".spiceinit"
    shutil.copyfile(src, dest)
    # ngspice 45 starts two OpenMP threads by default, which spin while they wait. Eight such
    # runs on eight cores took 2.8 s where one took 0.3 s, so every run here gets one thread.
    with dest.open("a") as init:
        init.write("\n* one thread a run\nset num_threads=1\n")
        for path in osdi:
            path = Path(path).resolve()
            if not path.is_file():
                raise KitError(f"{path}: no such OSDI file")
            if "'" in str(path):
                raise KitError(f"{path}: a quote in the path would end the osdi line")
            init.write(f"osdi '{path}'\n")
    return dest


def lib_lines(process: str, res: str = "typ", cap: str = "typ",
              kit: str = KIT, root=None) -> list[str]:
    """The .lib lines of a MOS, resistor and MIM corner, with absolute paths."""
    models = models_dir(kit, root)
    out = []
    for part, value, table in (("process", process, MOS_SECTIONS), ("res", res, RES_SECTIONS),
                               ("cap", cap, CAP_SECTIONS)):
        if value not in table:
            raise KitError(f"{part} {value!r}: expected one of {', '.join(table)}")
        name, section = table[value]
        out.append(f".lib {models / name} {section}")
    return out


def corner_lib_lines(name: str, corners: Iterable, kit: str = KIT,
                     root=None) -> list[str]:
    """The .lib lines of the named corner (any object with name, process, res and cap)."""
    corners = list(corners)
    for c in corners:
        if c.name == name:
            return lib_lines(c.process, c.res, c.cap, kit, root)
    raise KitError(f"{name}: unknown corner (known: {', '.join(c.name for c in corners)})")
