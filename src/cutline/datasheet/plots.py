"""The datasheet's PNGs, small enough to commit."""
from __future__ import annotations

from pathlib import Path

from cutline.datasheet.report import DatasheetError

SIZE = (6.4, 4.0)
DPI = 80
COLOURS = ("#1f4e9a", "#c0392b", "#2e8b57", "#b7791f", "#6c3483", "#555555", "#17a2b8")
# two corners can give nearly the same curve, so each curve has a dash of its own as well
DASHES = ("-", "--", ":", "-.", "-", "--", ":")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def save(figure, path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    # no creation date in the file, so a run that draws the same curves writes the same bytes
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot().close(figure)
    return path


def loop(curves: list[tuple[str, dict]], path, title: str) -> Path:
    """Loop gain magnitude and phase; curves holds (label, wrdata columns of the loop bench)."""
    plt = pyplot()
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 5.0), sharex=True)
    for (label, columns), colour, dash in zip(curves, COLOURS, DASHES):
        magnitude.semilogx(columns["frequency"], columns["tdb"], color=colour, ls=dash, lw=1.2, label=label)
        phase.semilogx(columns["frequency"], columns["tph"], color=colour, ls=dash, lw=1.2)
    magnitude.axhline(0, color="black", lw=0.6)
    phase.axhline(-180, color="black", lw=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_ylim(-60, None)
    phase.set_ylim(-270, 10)
    phase.set_yticks([-270, -180, -90, 0])
    for axes in (magnitude, phase):
        axes.grid(True, which="major", lw=0.3)
    magnitude.legend(fontsize=7, loc="lower left")
    magnitude.set_title(title, fontsize=9)
    return save(figure, path)


def offset(by_corner: dict[str, list[float]], long: list[float] | None, path, title: str) -> Path:
    """A histogram of signoff's samples by corner, stacked, and the long run's beside it."""
    plt = pyplot()
    panels = 2 if long else 1
    figure, axes = plt.subplots(1, panels, figsize=(SIZE[0], 3.6), squeeze=False)
    everything = [v for values in by_corner.values() for v in values] + list(long or [])
    lo, hi = min(everything), max(everything)
    step = (hi - lo) / 24 or 0.1
    bins = [lo + i * step for i in range(25)]
    left = axes[0][0]
    corners = list(by_corner)
    left.hist([by_corner[c] for c in corners], bins=bins, stacked=True, color=COLOURS[:len(corners)],
              label=corners)
    count = sum(len(v) for v in by_corner.values())
    left.set_title(f"signoff: {count} samples, {len(corners)} corners", fontsize=8)
    left.set_ylim(0, left.get_ylim()[1] * 1.5)
    left.legend(fontsize=6, ncol=4, loc="upper center")
    if long:
        right = axes[0][1]
        right.hist(long, bins=bins, color=COLOURS[0])
        right.set_title(f"make mc400: {len(long)} samples, tt_27", fontsize=8)
    for axes_one in axes[0]:
        axes_one.set_xlabel("input offset (mV)")
        axes_one.set_ylabel("samples")
        axes_one.axvline(0, color="black", lw=0.6)
    figure.suptitle(title, fontsize=9)
    return save(figure, path)


def noise(curves: list[tuple[str, dict]], limit: tuple[float, float] | None, path, title: str) -> Path:
    """Input-referred noise density; limit is the stretch row's (frequency, nV/rtHz)."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for (label, columns), colour, dash in zip(curves, COLOURS, DASHES):
        density = [v * 1e9 for v in columns["inoise_spectrum"]]
        axes.loglog(columns["frequency"], density, color=colour, ls=dash, lw=1.2, label=label)
    if limit:
        axes.plot([limit[0]], [limit[1]], marker="v", color="black", ls="none", label="stretch limit")
    for frequency in (1e3, 1e6):
        axes.axvline(frequency, color="grey", lw=0.5, ls=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.grid(True, which="major", lw=0.3)
    axes.legend(fontsize=7)
    axes.set_title(title, fontsize=9)
    return save(figure, path)


def crossing(times, values, level, rising: bool, after: float = float("-inf")) -> float:
    """The first time after `after` that the waveform crosses level in the given sense."""
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        a, b = values[i - 1], values[i]
        if (a < level <= b) if rising else (a > level >= b):
            return times[i - 1] + (level - a) * (times[i] - times[i - 1]) / (b - a)
    raise DatasheetError(f"the output never {'rises' if rising else 'falls'} through {level:g} V")


def slew(edges: list[tuple[str, dict, dict]], swing: tuple[float, float], path, title: str) -> Path:
    """The rising and falling edges of the slew bench's output; edges holds (label, wrdata
    columns, printed figures) of each corner. The markers are the ends of the 0.95 window and the
    dashed line its slew rate."""
    plt = pyplot()
    figure, panes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    bottom, top = swing
    for (label, columns, figures), colour, dash in zip(edges, COLOURS, DASHES):
        times, out = columns["time"], columns["v(out)"]
        start = None
        for pane, sense in zip(panes, ("rise", "fall")):
            rising = sense == "rise"
            rate = figures[f"sr_{sense}_vus"] * 1e6
            low, high = figures[f"{sense}_from_v"], figures[f"{sense}_to_v"]
            t_from = crossing(times, out, low, rising, after=start if start is not None else float("-inf"))
            t_to = crossing(times, out, high, rising, after=t_from)
            start = t_to
            span = (swing[1] - swing[0]) / rate
            window = [(t - t_from) * 1e9 for t in times if t_from - 0.6 * span <= t <= t_from + 2.0 * span]
            shown = [v for t, v in zip(times, out) if t_from - 0.6 * span <= t <= t_from + 2.0 * span]
            bottom, top = min(bottom, *shown), max(top, *shown)
            pane.plot(window, shown, color=colour, ls=dash, lw=1.2, label=f"{label}, {rate / 1e6:.3g} V/us")
            pane.plot([0, (t_to - t_from) * 1e9], [low, high], "o", color=colour, ms=3)
            reach = (abs(high - low) + 0.1) / rate
            sign = 1 if rising else -1
            pane.plot([-0.05 / rate * 1e9, reach * 1e9], [low - sign * 0.05, low + sign * (reach * rate)],
                      ls="--", color=colour, lw=0.7)
    for pane, name in zip(panes, ("rising edge", "falling edge")):
        pane.set_title(name, fontsize=8)
        pane.set_xlabel("time from the window's start (ns)")
        pane.grid(True, lw=0.3)
        pane.legend(fontsize=7, loc="center right")
    panes[0].set_ylabel("output (V)")
    panes[0].set_ylim(bottom - 0.05, top + 0.05)
    figure.suptitle(title, fontsize=9)
    return save(figure, path)
