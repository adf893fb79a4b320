"""Every bench's second check at one corner, as one table."""
from __future__ import annotations

import json
import math
from pathlib import Path

from cutline.benchcheck import psrr_cmrr, slew_settle, swing_noise

MODULES = (psrr_cmrr, slew_settle, swing_noise)


def run(root: Path, out: Path, corner: str = "tt_27") -> list[dict]:
    rows = []
    for module in MODULES:
        rows += module.checks(root, out / module.__name__.rsplit(".", 1)[1], corner)
    for row in rows:
        if not all(math.isfinite(row[key]) for key in ("bench", "second", "ratio")):
            raise ValueError(f"{row['kind']}: a figure is not a number: {row}")
    (out / "checks.json").write_text(json.dumps(rows, indent=1) + "\n")
    return rows


def table(rows: list[dict]) -> str:
    lines = ["| kind | figure | corner | bench | second | ratio | second figure |", "|" + "---|" * 7]
    for r in rows:
        lines.append(f"| {r['kind']} | {r['figure']} | {r['corner']} | {r['bench']:.4g} | {r['second']:.4g} "
                     f"| {r['ratio']:.3f} | {r['how']} |")
    return "\n".join(lines) + "\n"
