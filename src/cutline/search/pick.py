"""The best few trials simulated at every judged corner, their offset sampled, laid out, and the
least measured box written out."""
from __future__ import annotations

import dataclasses
import hashlib
import json
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from cutline.conditions import DesignFiles, corner_deck
from cutline.models import two_stage
from cutline.models.common import worst
from cutline.search.batch import Outcome, Pool, Run
from cutline.search.judge import evaluate, write_design
from cutline.search.rules import Limit, SearchError, Trial, limits, rules
from cutline.search.screen import history_of, learned_offsets
from cutline.search.space import Inputs, design_vars
from cutline.search.study import complete, ranked, workers_of

CANDIDATES = 3
# written into the study's folder by a search that kept no design, with the reason
NO_DESIGN = "no_design.txt"


# the candidates laid out

@dataclass
class Candidate:
    number: int
    estimate: float
    netlist: Path
    bias: Path
    box: float | None = None
    box_wh: tuple = ()
    offset: dict = field(default_factory=dict)   # corner -> vos statistics
    reason: str = ""
    trial: Trial | None = None                   # judged by ngspice at every judged corner


def least_box(candidates: list[Candidate]) -> Candidate | None:
    """The kept design: least measured box among those with no reason, then the lower trial."""
    good = [c for c in candidates if not c.reason and c.box is not None]
    return min(good, key=lambda c: (c.box, c.number)) if good else None


def offset_runs(candidate: Candidate, inputs: Inputs, folder: Path, samples: int) -> list[Run]:
    text = (inputs.benches / "offset.sp").read_text()
    out = []
    for corner in inputs.spec.corners:
        deck = corner_deck(text, DesignFiles(candidate.netlist, candidate.bias, inputs.conditions),
                           inputs.cell, corner, mismatch=True)
        for seed in range(1, samples + 1):
            out.append(Run((candidate.number, corner.name, seed), deck,
                           folder / "offset" / corner.name / f"{seed:03d}", "offset", ("vos_mv",),
                           seed=seed))
    return out


def offset_statistics(values: list[float]) -> dict:
    """|mean| + 3 sigma of the samples, the form the model predicts."""
    if len(values) < 2:
        raise SearchError("under two offset samples")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return {"mean_mv": mean, "sigma_mv": sigma, "vos_mv": abs(mean) + 3 * sigma, "samples": len(values)}


def judge_offset(candidate: Candidate, outcomes: list[Outcome], row: Limit, corners):
    by_corner = {c: [] for c in corners}
    for outcome in outcomes:
        if not outcome.ok:
            candidate.reason = candidate.reason or f"offset run failed: {outcome.reason}"
            continue
        by_corner[outcome.key[1]].append(outcome.figures["vos_mv"])
    if candidate.reason:
        return
    candidate.offset = {c: offset_statistics(v) for c, v in by_corner.items()}
    corner, value = worst({c: s["vos_mv"] for c, s in candidate.offset.items()}, "max")
    if row.margin(value) < 0:
        candidate.reason = (f"simulated offset {value:.3g} mV at {corner} misses {row.guarded:g} mV "
                            f"(limit {row.limit:g}, guard band {row.guard:g})")


def lay_out(candidate: Candidate, root: Path, folder: Path, area_limit: float,
            cell: str = "two_stage"):
    import re
    import subprocess

    gds = folder / f"{cell}.gds"
    command = [str(root / "scripts" / "klayout-run"), "-r", str(root / "src/cutline/layout/two_stage.py"),
               "-rd", f"netlist={candidate.netlist}", "-rd", f"gds={gds}", "-rd", f"cell={cell}"]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "layout.log").write_text(done.stdout + done.stderr)
    match = re.search(rf"(?m)^{re.escape(cell)}: ([0-9.]+) x ([0-9.]+) um = ", done.stdout)
    if done.returncode != 0 or not match or not gds.is_file():
        tail = (done.stderr or done.stdout).strip().split("\n")[-1:]
        candidate.reason = f"layout failed (exit {done.returncode}): {' '.join(tail)}"
        return
    width, height = float(match[1]), float(match[2])
    candidate.box, candidate.box_wh = width * height, (width, height)
    if candidate.box > area_limit:
        candidate.reason = f"measured box {candidate.box:.0f} um2 is over {area_limit:g} um2"


def pick(study, inputs: Inputs, pool: Pool, root: Path, count: int = CANDIDATES, log=print,
         include=()):
    """Simulate the best few at every judged corner, lay them out and simulate their offset;
    keep the least measured box. include names trials that are candidates whatever their rank."""
    rows = {r.row: r for r in limits(inputs.spec)}
    samples = inputs.spec.row("offset_3sigma").samples or 40
    corners = [c.name for c in inputs.spec.corners]
    before = pool.count
    frozens = ranked(complete(study))
    chosen = frozens[:count] + [t for t in frozens[count:] if t.number in include]
    candidates = []
    for frozen in chosen:
        folder = inputs.out / "candidates" / f"{frozen.number:04d}"
        trial = Trial(frozen.number, dict(frozen.params), everywhere=True)
        sizing = two_stage.size(design_vars(frozen.params), inputs.tables, inputs.passives,
                                inputs.cond, inputs.design_corner)
        netlist, bias = write_design(sizing, folder, f"trial {frozen.number} of {inputs.out.name}",
                                     inputs.cell)
        candidates.append(Candidate(frozen.number, frozen.value, netlist, bias, trial=trial))
    # every judged corner, crossings the trials left to the model included
    evaluate([c.trial for c in candidates], inputs, pool, rules(inputs.spec),
             folder=lambda trial: inputs.out / "candidates" / f"{trial.number:04d}" / "corners")
    for candidate in candidates:
        if not candidate.trial.feasible:
            candidate.reason = f"at every judged corner: {candidate.trial.reason}"
    good = [c for c in candidates if not c.reason]
    runs = [r for c in good for r in offset_runs(c, inputs, inputs.out / "candidates" /
                                                 f"{c.number:04d}", samples)]
    outcomes = pool.run(runs)
    for candidate in candidates:
        if candidate in good:
            judge_offset(candidate, [o for o in outcomes if o.key[0] == candidate.number],
                         rows["offset_3sigma"], corners)
            lay_out(candidate, root, inputs.out / "candidates" / f"{candidate.number:04d}",
                    rows["area"].limit, inputs.cell)
        box = f"{candidate.box:.0f} um2" if candidate.box is not None else "none"
        log(f"size: candidate trial {candidate.number}: box estimate {candidate.estimate:.0f} um2, "
            f"measured {box}" + (f", dropped: {candidate.reason}" if candidate.reason else ""))
    return candidates, least_box(candidates), pool.count - before


# what make size writes

def sizing_json(inputs: Inputs, name: str, trials: int, study, kept: Candidate, candidates,
                pick_runs: int, begun: dict) -> dict:
    frozen = next(t for t in complete(study) if t.number == kept.number)
    rows = limits(inputs.spec)
    margins = dict(kept.trial.margins)
    offset_corner, offset = worst({c: s["vos_mv"] for c, s in kept.offset.items()}, "max")
    offset_row = next(r for r in rows if r.row == "offset_3sigma")
    margins["offset_3sigma"] = {"corner": offset_corner, "value": offset,
                                "margin": offset_row.margin(offset, False),
                                "guarded_margin": offset_row.margin(offset), "by": "ngspice, 40 samples"}
    area_row = next(r for r in rows if r.row == "area")
    margins["area"] = {"corner": "layout", "value": kept.box, "margin": area_row.margin(kept.box, False),
                       "guarded_margin": area_row.margin(frozen.value), "by": "layout box",
                       "box_estimate": frozen.value}
    figures = {c: dict(f) for c, f in kept.trial.figures.items()}
    for corner, stats in kept.offset.items():
        figures.setdefault(corner, {})["offset"] = stats
    return {
        "written_by": "cutline size",
        "cell": inputs.cell,
        "spec": str(inputs.spec.path),
        "spec_read_sha256": inputs.spec.digest(),
        "seed": inputs.spec.search.seed,
        "trials": trials,
        "batch": inputs.spec.search.batch,
        "study": name,
        "trial": kept.number,
        "variables": frozen.params,
        "objective_box_estimate_um2": frozen.value,
        "measured_box_um2": kept.box,
        "measured_box_wh_um": list(kept.box_wh),
        "area": frozen.user_attrs["area"],
        "figures": figures,
        "margins": margins,
        "candidates": [{"trial": c.number, "box_estimate_um2": c.estimate, "measured_box_um2": c.box,
                        "dropped": c.reason} for c in candidates],
        # counted from the study, so a resumed search writes what an uninterrupted one does
        "ngspice_runs": sum(int(t.user_attrs.get("runs", 0)) for t in complete(study)) + pick_runs
        + int(begun.get("bench_runs", 0)),
        "begun": begun,
        # a study of one worker repeats from its seed; several workers interleave their asks
        "workers": workers_of(study),
        "repeatable": len(workers_of(study)) <= 1,
        "asked_again": sorted(t.user_attrs["asked_again_for"] for t in complete(study)
                              if "asked_again_for" in t.user_attrs),
        "feasible_trials": len(ranked(complete(study))),
        # bench - model learned from every trial the benches ran, as the next trial would read it
        "model_offsets": learned_offsets(history_of(complete(study))),
        "netlist_sha256": hashlib.sha256(kept.netlist.read_bytes()).hexdigest(),
        "bias_sha256": hashlib.sha256(kept.bias.read_bytes()).hexdigest(),
        "conditions_sha256": hashlib.sha256(inputs.conditions.read_bytes()).hexdigest(),
        "space": {k: list(v) for k, v in inputs.space.items()},
        "judged_corners": [c.name for c in inputs.spec.judged],
        "simulated_each_trial": [c.name for c in inputs.spec.simulated],
    }


def write_result(inputs: Inputs, name: str, trials: int, study, kept: Candidate, candidates,
                 pick_runs: int, begun: dict) -> Path:
    """CELL.spice, bias.spice and sizing.json of the kept design, in the study's folder.

    conditions.spice, written from the spec when the study started, is beside them.
    """
    run = (f"sized by cutline size from {inputs.spec.path}, seed {inputs.spec.search.seed}, "
           f"{trials} trials, study {name}, trial {kept.number}")
    netlist, bias = inputs.out / f"{inputs.cell}.spice", inputs.out / "bias.spice"

    # the files laid out and simulated, under a title that names this run
    def body(path):
        return path.read_text().split("\n", 1)[1]

    netlist.write_text(f"* {inputs.cell}: {run}\n" + body(kept.netlist))
    bias.write_text(f"* bias current of {inputs.cell}: {run}\n" + body(kept.bias))
    kept = dataclasses.replace(kept, netlist=netlist, bias=bias)
    data = sizing_json(inputs, name, trials, study, kept, candidates, pick_runs, begun)
    path = inputs.out / "sizing.json"
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    (inputs.out / NO_DESIGN).unlink(missing_ok=True)
    return path
