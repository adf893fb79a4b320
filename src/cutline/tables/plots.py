"""gm/ID plots of the device tables for doc/tables.md."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from cutline.tables.lookup import RangeError, Tables
from cutline.tables.sweep import DEVICES, FULL

TEMPS = (-40, 27, 125)
LENGTHS = (0.13, 0.5, 2.0, 8.0)
COLOURS = {-40: "tab:blue", 27: "tab:green", 125: "tab:red"}
STYLES = {0.13: ":", 0.5: "-.", 2.0: "--", 8.0: "-"}


def curves(tables: Tables, device: str, temp_c: float, l_um: float, vds=0.6, vsb=0.0):
    """ID/W, gm/gds and fT against gm/ID at tt, from the lookup itself."""
    low, high = tables.table(device, "tt", temp_c).gm_id_range(l_um, vds, vsb)
    gm_id = np.linspace(max(low, 2.0), high * 0.999, 60)
    points = []
    for value in gm_id:
        try:
            points.append(tables.at(device, "tt", temp_c, l_um, vds, vsb, gm_id=float(value)))
        except RangeError:
            continue
    return ([p.gm_id for p in points], [p.id_w for p in points],
            [p.gm_gds for p in points], [p.ft_hz for p in points])


def write_all(folder, out) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    tables = Tables(folder, FULL)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in DEVICES:
        figure, axes = pyplot.subplots(1, 3, figsize=(11, 3.6), dpi=80)
        for temp in TEMPS:
            for l_um in LENGTHS:
                gm_id, id_w, gain, ft = curves(tables, device, temp, l_um)
                style = dict(color=COLOURS[temp], linestyle=STYLES[l_um], linewidth=1.2)
                label = f"{temp:g} C, L {l_um:g} um"
                # A/m and uA/um are the same number
                axes[0].semilogy(gm_id, id_w, label=label, **style)
                axes[1].semilogy(gm_id, gain, **style)
                axes[2].semilogy(gm_id, np.array(ft) / 1e9, **style)
        for axis, name in zip(axes, ("ID/W (uA/um)", "gm/gds", "fT (GHz)")):
            axis.set_xlabel("gm/ID (S/A)")
            axis.set_ylabel(name)
            axis.grid(True, which="both", linewidth=0.3)
        axes[0].legend(fontsize=6, ncol=1)
        figure.suptitle(f"{device}, tt, VDS 0.6 V, VSB 0 (cutline tables --plots)", fontsize=9)
        figure.tight_layout()
        path = out / f"{device}.png"
        figure.savefig(path)
        pyplot.close(figure)
        written.append(path)
    return written
