"""What the second checks share: number checks, the corner and the committed design's files."""
from __future__ import annotations

import math
from pathlib import Path

from cutline.conditions import DesignFiles, corner_deck
from cutline.ngspice import run_deck
from cutline.spec import load_spec

CELL = "two_stage"


def number(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ValueError(f"{what} {x!r} is not a finite number")
    return float(x)


def positive(x, what: str) -> float:
    if (x := number(x, what)) <= 0:
        raise ValueError(f"{what} {x!r} is not positive")
    return x


def committed(root: Path, out: Path, corner_name: str, cell: str = CELL):
    """The corner of the cell's spec, the committed design's files and the corner's folder."""
    root, out = Path(root), Path(out)
    corners = {c.name: c for c in load_spec(root / "specs" / f"{cell}.yaml").judged}
    if corner_name not in corners:
        raise ValueError(f"no corner {corner_name} in specs/{cell}.yaml")
    files = DesignFiles.beside(root / "designs" / cell / f"{cell}.spice")
    folder = out / corner_name if cell == CELL else out / cell / corner_name
    return corners[corner_name], files, folder


def run_at(deck: Path, files: DesignFiles, corner, folder: Path, want, timeout_s: float = 600.0,
           cell: str = CELL) -> dict:
    """A bench or check deck at a corner on the design's files, in a folder of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / deck.name
    path.write_text(corner_deck(deck.read_text(), files, cell, corner))
    return run_deck(path, folder, want=want, timeout_s=timeout_s)
