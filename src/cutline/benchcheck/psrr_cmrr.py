"""Second check of the psrr and cmrr benches, from the two_stage's open-loop gains."""
from __future__ import annotations

import math
from pathlib import Path

from cutline.benchcheck.common import CELL, committed, number, positive, run_at

BENCHES = Path("benches") / CELL
OPEN_LOOP = BENCHES / "check" / "psrr_cmrr_open_loop.sp"
GAINS = ("adm_1k", "acm_1k", "avdd_1k", "avss_1k")
FIGURES = {"psrr.sp": ("psrr_1k_db", "psrr_vss_1k_db"), "cmrr.sp": ("cmrr_1k_db",)}

# kind -> bench figure and the open-loop gain that adm_1k is set against
KINDS = {"psrr": ("psrr_1k_db", "avdd_1k", "Avdd"),
         "psrr_vss": ("psrr_vss_1k_db", "avss_1k", "Avss"),
         "cmrr": ("cmrr_1k_db", "acm_1k", "Acm")}
HOW = ("open-loop |Adm|/|{}| at 1 kHz with the loop closed at DC through 1 GH and the inputs "
       "driven through 1 F, ratio of the linear rejections bench/second")



def rejection_db(signal, leak) -> float:
    """20 log10(signal/leak) of two gain magnitudes in V/V."""
    signal, leak = number(signal, "gain"), number(leak, "gain")
    if signal <= 0 or leak <= 0:
        raise ValueError(f"gains {signal!r} and {leak!r} must both be positive")
    return 20 * math.log10(signal / leak)


def linear_ratio(bench_db, second_db) -> float:
    """Two rejections in dB as the linear ratio bench over second."""
    return 10 ** ((number(bench_db, "bench") - number(second_db, "second")) / 20)



def checks(root: Path, out: Path, corner_name: str = "tt_27") -> list[dict]:
    """The psrr and cmrr figures of the committed schematic beside the open-loop ones."""
    root = Path(root)
    corner, files, folder = committed(root, out, corner_name)

    bench = {}
    for deck, want in FIGURES.items():
        bench |= run_at(root / BENCHES / deck, files, corner, folder / Path(deck).stem, want)
    gains = run_at(root / OPEN_LOOP, files, corner, folder / "open_loop", GAINS)

    rows = []
    for kind, (figure, leak, symbol) in KINDS.items():
        second = rejection_db(gains["adm_1k"], gains[leak])
        rows.append({"kind": kind, "figure": figure, "corner": corner_name, "bench": bench[figure],
                     "second": second, "ratio": linear_ratio(bench[figure], second),
                     "how": HOW.format(symbol)})
    return rows
