"""cutline command line."""
from __future__ import annotations

import argparse
import json
import os
import statistics
import sys
import time


def tables(args) -> int:
    from cutline.tables import geometry, mismatch, passives, sweep
    from cutline.tables.sweep import TableError

    grid = sweep.GRIDS[args.grid]
    started = time.monotonic()
    try:
        counts = sweep.build(grid, args.out, jobs=args.jobs)
        if args.grid == "full":
            mismatch.build(args.out)
            passives.build(args.out)
            geometry.build(args.out)
    except TableError as error:
        print(f"cutline tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: {counts['built']} built ({counts['decks']} decks), {counts['up_to_date']} "
          f"up to date, {time.monotonic() - started:.0f} s on {args.jobs} jobs", file=sys.stderr)
    if args.plots:
        from cutline.tables import plots
        for path in plots.write_all(args.out, args.plots):
            print(f"tables: wrote {path}", file=sys.stderr)
    return 0


BINDING = (("dc_gain", "dc_gain_db", "min"), ("ugf", "ugf_mhz", "min"),
           ("phase_margin", "pm_deg", "min"), ("supply_current", "idd_ua", "max"),
           ("offset_3sigma", "vos_mv", "max"))
SHOWN = ("dc_gain_db", "ugf_mhz", "pm_deg", "gm_db", "idd_ua", "vos_mv", "slew_vus", "en_1meg_nv",
         "vin_lo_v", "vin_hi_v", "out_lo_v", "out_hi_v", "tail_headroom_mv")


def model_module(topology):
    import importlib
    return importlib.import_module(f"cutline.models.{topology}")


def model(args) -> int:
    from pathlib import Path

    from cutline.conditions import DesignFiles, write_conditions
    from cutline.models import fidelity
    from cutline.models.common import Conditions, ModelError
    from cutline.spec import SpecError, load_spec
    from cutline.tables import mismatch
    from cutline.tables.lookup import Tables
    from cutline.tables.passives import Passives
    from cutline.tables.sweep import TableError

    try:
        spec = load_spec(args.spec)
        cell = Path(args.spec).stem
        module = model_module(spec.topology)
        tables = Tables(args.tables)
        passives = Passives(Path(args.tables) / "passives.json")
        pelgrom = mismatch.load(Path(args.tables) / "mismatch.json")
        if args.vars:
            design = spec.design_corner
            sizing = module.size(module.read(args.vars), tables, passives,
                                 Conditions.from_spec(spec).at(design), design)
            source = f"sized by cutline model from {args.vars}"
        else:
            sizing = module.from_netlist(args.netlist, args.bias)
            source = f"read from {args.netlist}"
        prediction = module.predict(sizing, spec, tables, passives, pelgrom)
    except (SpecError, ModelError, TableError) as error:
        print(f"cutline model: {error}", file=sys.stderr)
        return 1

    print(f"{cell}: {source}")
    print(f"conditions: {conditions_line(spec)}")
    print(module.netlist_text(sizing, source))
    print("area (um2): " + ", ".join(f"{k} {v:.0f}" for k, v in prediction.area.items()))
    print("\n| corner | " + " | ".join(SHOWN) + " |")
    print("|---" * (len(SHOWN) + 1) + "|")
    for name, result in prediction.corners.items():
        cells = [f"{result.figures[k]:.4g}" if k in result.figures else "-" for k in SHOWN]
        print(f"| {name} | " + " | ".join(cells) + " |")
    print()
    for row, figure, sense in BINDING:
        try:
            corner, value = prediction.worst(figure, sense)
            print(f"worst {row}: {value:.4g} at {corner}")
        except ModelError as error:
            print(f"worst {row}: {error}")
    for violation in prediction.violations:
        print(f"violation: {violation}")
    print("feasible" if prediction.feasible else f"not feasible: {len(prediction.violations)} violations")

    written = None
    if args.write or args.simulate:
        folder = Path(args.write or args.simulate)
        # build/ only: designs/ is written by make adopt
        if "designs" in folder.resolve().parts:
            print(f"cutline model: {folder}: the model never writes under designs/", file=sys.stderr)
            return 1
        folder.mkdir(parents=True, exist_ok=True)
        written = DesignFiles(folder / f"{cell}.spice", folder / "bias.spice",
                              write_conditions(spec, cell, folder))
        written.netlist.write_text(module.netlist_text(sizing, source))
        written.bias.write_text(module.bias_text(sizing, source))
        print(f"wrote {written.netlist}, {written.bias} and {written.conditions}")
    if args.simulate:
        root = Path(__file__).resolve().parents[2]
        benches = root / "benches" / "two_stage"
        range_bench = root / "benches" / spec.topology / "range.sp"
        simulated = fidelity.simulate(benches, written, spec.topology, spec.corners,
                                      Path(args.simulate) / "runs", jobs=args.jobs,
                                      range_bench=range_bench)
        text = fidelity.table(prediction, simulated)
        failed = fidelity.failures(simulated)
        samples = ", ".join(f"{k} {v['vos_samples']}" for k, v in simulated.items())
        report = (f"Model and ngspice at the same conditions: {conditions_line(spec)}.\n\n" + text
                  + f"\noffset samples that ran: {samples}\n"
                  + "".join(f"failed run: {line}\n" for line in failed))
        (Path(args.simulate) / "fidelity.md").write_text(report)
        print(report)
        if failed:
            print(f"cutline model: {len(failed)} runs failed, so the comparison is incomplete",
                  file=sys.stderr)
            return 1
    return 0


def elements(args) -> int:
    from pathlib import Path

    from cutline.conditions import DesignFiles
    from cutline.models import two_stage
    from cutline.models.common import ModelError
    from cutline.ngspice import NgspiceError
    from cutline.spec import SpecError, load_spec
    from cutline.stability import elements as compare
    from cutline.stability import pz
    from cutline.tables import mismatch
    from cutline.tables.lookup import Tables
    from cutline.tables.passives import Passives
    from cutline.tables.sweep import TableError

    root = Path(__file__).resolve().parents[2]
    out = Path(args.out)
    try:
        spec = load_spec(args.spec)
        if spec.topology != "two_stage":
            raise SpecError(args.spec, "topology", f"{spec.topology}: only two_stage has its elements compared")
        corners = {c.name: c for c in spec.judged}
        unknown = [name for name in args.corner if name not in corners]
        if unknown:
            raise SpecError(args.spec, "corners", f"no corner {', '.join(unknown)}")
        sizing = two_stage.from_netlist(args.netlist, args.bias)
        tables = Tables(args.tables)
        passives = Passives(Path(args.tables) / "passives.json")
        pelgrom = mismatch.load(Path(args.tables) / "mismatch.json")
        files = DesignFiles.beside(args.netlist, args.bias)
        parts = [f"# two_stage elements: {args.netlist}, written by cutline elements\n"]
        for name in args.corner:
            found = compare.compare(sizing, spec, tables, passives, pelgrom, corners[name], files,
                                    root, out)
            parts.append(compare.report(found))
    except (SpecError, ModelError, TableError, NgspiceError, pz.PoleError, OSError) as error:
        print(f"cutline elements: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    text = "\n".join(parts)
    (out / "elements.md").write_text(text)
    print(text)
    print(f"wrote {out / 'elements.md'}")
    return 0


def conditions_line(spec) -> str:
    lo, hi = spec.slew_step_v
    supplies = ", ".join(sorted({f"{c.vdd_v:g}" for c in spec.corners}))
    return (f"load {spec.load_pf:g} pF, common mode {spec.vcm_v:g} V, slew step {lo:g} V to {hi:g} V, "
            f"each corner at its own supply ({supplies} V)")


def conditions(args) -> int:
    from pathlib import Path

    from cutline.conditions import write_conditions
    from cutline.spec import SpecError, load_spec

    try:
        spec = load_spec(args.spec)
    except SpecError as error:
        print(f"cutline conditions: {error}", file=sys.stderr)
        return 1
    folder = Path(args.out)
    if "designs" in folder.resolve().parts:
        print(f"cutline conditions: {folder}: designs/ is written by make adopt", file=sys.stderr)
        return 1
    print(f"wrote {write_conditions(spec, Path(args.spec).stem, folder)}")
    return 0


def stability(args) -> int:
    import sympy as sp

    from cutline.stability import routh
    from cutline.stability import smallsignal as ss

    if args.study and args.grid:
        print("cutline stability: give --study or --grid, not both", file=sys.stderr)
        return 1
    if args.study or args.grid:
        return stability_study(args)
    if not args.conditions:
        print("cutline stability: give --conditions, --study or --grid", file=sys.stderr)
        return 1
    for with_rz, title in ((False, "Rz = 0, third order"), (True, "with Rz, fourth order")):
        coefficients = ss.two_stage_polynomial(with_rz)
        order = len(coefficients) - 1
        print(f"two_stage closed loop, {title}: a{order} s^{order} + ... + a0")
        for k, c in enumerate(coefficients):
            print(f"  a{order - k} = {c}")
        print("  every root in the left half-plane when: " + "; ".join(routh.hurwitz_conditions(order)))
    names = dict(zip(ss.TWO_STAGE_NAMES, ss.TWO_STAGE))
    full = ss.two_stage_polynomial(False)
    # the textbook limit: no output conductances, no gate-drain coupling or transcapacitance
    limit = {names[k]: 0 for k in ("g1", "g2", "Cgd6", "Cdg1", "Cdg6")}
    reduced = [sp.factor(c.subs(limit)) for c in full]
    for title, coefficients, tidy in (
            ("with g1 = g2 = Cgd6 = Cdg1 = Cdg6 = 0", reduced, sp.factor), ("in full", full, lambda x: x)):
        if coefficients is reduced:
            print(f"two_stage closed loop, Rz = 0, {title}:")
            for k, c in enumerate(coefficients):
                print(f"  a{3 - k} = {c}")
        for name, meaning in (("Cc", "Cc"), ("C2", "C2 = CL + the output node's own capacitance")):
            roots = routh.boundary(coefficients, names[name])
            print(f"boundary a2*a1 = a3*a0 at Rz = 0, {title}, solved for {meaning}:")
            for root in roots:
                print(f"  {name} = {tidy(root)}")
    return 0


def stability_study(args) -> int:
    from pathlib import Path

    from cutline.conditions import DesignFiles
    from cutline.spec import SpecError, load_spec
    from cutline.stability import study
    from cutline.tables.passives import Passives

    root = Path(__file__).resolve().parents[2]
    try:
        spec = load_spec(args.spec)
        corners = {c.name: c for c in spec.judged}
        if args.corner not in corners:
            print(f"cutline stability: no corner {args.corner} in {args.spec} (it has "
                  f"{', '.join(corners)})", file=sys.stderr)
            return 1
        corner = corners[args.corner]
        if args.grid:
            label = Path(args.grid).stem
            points = study.grid(study.read_grid(args.grid), corner)
            per_point = study.RUNS_PER_POINT["study"]
        else:
            label = args.study
            points = study.grid(args.study, corner)
            per_point = study.RUNS_PER_POINT[args.study]
        passives = Passives(Path(args.tables) / "passives.json")
    except (SpecError, study.GridError, OSError, ValueError) as error:
        print(f"cutline stability: {error}", file=sys.stderr)
        return 1
    netlist = Path(args.netlist)
    out = Path(args.out) / label
    print(f"stability study {label}: {netlist} at {corner.name}, {len(points)} points, "
          f"{len(points) * per_point} ngspice runs, {args.jobs} at once")

    def progress(done, total, row):
        print(f"  {done}/{total} {row['name']}: Routh {row.get('routh', {}).get('state', '-')}, "
              f"study {row['verdict']}, {row['agreement']}"
              + (f" ({row['error']})" if "error" in row else ""), flush=True)

    started = time.monotonic()
    rows = study.run_study(points, root / "benches" / "two_stage", DesignFiles.beside(netlist), out,
                           passives, jobs=args.jobs, progress=progress,
                           transient=args.study != "prescan")
    seconds = time.monotonic() - started
    (out / "table.md").write_text(study.table(rows))
    study.picture(rows, out / "grid.png")
    found = study.counts(rows)
    errors = study.damping_errors(rows)
    print(f"wrote {out / 'table.md'}, {out / 'grid.png'} and {out / 'study.json'}")
    print(f"{found['runs']} ngspice runs in {seconds:.0f} s; {found['failed']} points failed a run")
    print(f"Routh band: {found['routh_stable']} stable, {found['routh_unstable']} unstable, "
          f"{found['routh_marginal']} marginal, {found['routh_undecided']} undecided")
    print(f".pz: {found['pz_stable']} stable, {found['pz_unstable']} unstable, "
          f"{found['pz_undecided']} undecided; study verdict: {found['verdict_stable']} stable, "
          f"{found['verdict_unstable']} unstable, {found['verdict_undecided']} undecided")
    if errors:
        print(f"least damped root, the Routh model minus .pz, Re(p)/|p| over {len(errors)} points: median "
              f"{statistics.median(errors):+.2e}, model more damped at "
              f"{sum(e < 0 for e in errors)}")
    own = study.nodal_errors(rows)
    if own:
        print(f"least damped root, the nodal matrix on the same values minus .pz, over {len(own)} "
              f"points: median {statistics.median(own):+.2e}, greatest {max(own, key=abs):+.2e}")
    print(f"agreement: {found['agree']} of {found['points']} points agree, {found['disagree']} "
          f"disagree, {found['undecided']} undecided")
    status = 0
    if args.study != "prescan" and (found["verdict_stable"] == 0 or found["verdict_unstable"] == 0):
        print("cutline stability: the grid must hold stable and unstable points", file=sys.stderr)
        status = 1
    if args.pending:
        problems = study.check_pending(rows, Path(args.pending).read_text(), label)
        for line in problems:
            print(f"cutline stability: {line}", file=sys.stderr)
        if problems:
            print("rows for signoff/pending:\n" + "\n".join(study.pending_rows(rows, label)),
                  file=sys.stderr)
            status = 1
    return status


def check_spec(args) -> int:
    from cutline.spec import SpecError, compare_with_limits, load_spec

    try:
        spec = load_spec(args.spec)
        differences = compare_with_limits(spec, args.limits)
    except (SpecError, OSError) as error:
        print(f"cutline check-spec: {error}", file=sys.stderr)
        return 1
    if differences:
        print(f"cutline check-spec: {args.spec} differs from {args.limits}, which will judge it; "
              "nothing is sized or signed off:", file=sys.stderr)
        for difference in differences:
            print(f"  {difference}", file=sys.stderr)
        return 1
    print(f"{args.spec} equals {args.limits}")
    return 0


def signoff_files(args) -> int:
    from pathlib import Path

    from cutline import signoff_files as files
    from cutline.spec import SpecError, load_spec

    root = Path(__file__).resolve().parents[2]
    cell = Path(args.spec).stem
    try:
        spec = load_spec(args.spec)
        written = files.write(spec, cell, args.spec, Path(args.out).resolve(), root)
    except (SpecError, files.SignoffFilesError, OSError) as error:
        print(f"cutline signoff-files: {error}", file=sys.stderr)
        return 1
    print("wrote " + ", ".join(os.path.relpath(p, root) for p in written))
    return 0


def search_inputs(args):
    """What a search reads, its study's name and where it begins. A search from nothing (no
    --start, no smoke) names its phase-two study by phase one's stored pick, and has none until
    phase one has picked."""
    import dataclasses
    from pathlib import Path
    from types import SimpleNamespace

    from cutline.search import phase_one, study
    from cutline.search.rules import SearchError
    from cutline.search.space import Inputs
    from cutline.spec import load_spec
    from cutline.tables import mismatch
    from cutline.tables.lookup import Tables
    from cutline.tables.passives import Passives

    spec = load_spec(args.spec)
    if spec.topology != "two_stage":
        raise SearchError(f"{args.spec}: topology {spec.topology} has no search space yet")
    if getattr(args, "seed", None) is not None:
        spec = dataclasses.replace(spec, search=dataclasses.replace(spec.search, seed=args.seed))
    cell = Path(args.spec).stem
    root = Path(__file__).resolve().parents[2]
    benches = root / "benches" / spec.topology
    trials = args.trials or (spec.search.ci_trials if args.smoke else spec.search.trials)
    start = start_of(args, cell, root)
    inputs = Inputs(spec, cell, Tables(args.tables), Passives(Path(args.tables) / "passives.json"),
                    mismatch.load(Path(args.tables) / "mismatch.json"), benches, Path(args.out))
    found = SimpleNamespace(inputs=inputs, name=None, trials=trials, root=root, start=start,
                            first=None, first_name=None, pick=None)
    if start is None and not args.smoke:
        found.first_name = study.study_name(cell, spec, Path(args.tables), benches,
                                            spec.search.phase_one.trials, phase="p1")
        found.first = dataclasses.replace(inputs, out=Path(args.out) / found.first_name)
        found.pick = phase_one.read_pick(found.first.out)
        if found.pick is None:
            return found
        found.start = found.pick["variables"]
    name_phase_two(found, args)
    return found


def name_phase_two(found, args):
    """The study's name and folder, once its start is known."""
    import dataclasses
    from pathlib import Path

    from cutline.search import study

    inputs = found.inputs
    tag = f"p1t{found.pick['trial']}" if found.pick else ""
    found.name = study.study_name(inputs.cell, inputs.spec, Path(args.tables), inputs.benches,
                                  found.trials, found.start, tag=tag)
    found.inputs = dataclasses.replace(inputs, out=Path(args.out) / found.name)


def start_of(args, cell, root):
    """The search parameters of the design trial 0 takes: a committed design's sizing.json or a
    file of design variables (--start), the committed design for CI's smoke search, or none
    (also --start none)."""
    from pathlib import Path

    from cutline.models import two_stage
    from cutline.search.adopt import AdoptError, read_sizing
    from cutline.search.rules import SearchError
    from cutline.search.space import start_params

    path = getattr(args, "start", None)
    if path == "none" or (path is None and not args.smoke):
        return None
    if path is None and not (root / "designs" / cell / "sizing.json").is_file():
        # a new cell's first smoke search has no committed design to begin from
        return None
    if path is None or Path(path).name == "sizing.json":
        folder = Path(path).parent if path else root / "designs" / cell
        try:
            # judged under the spec as it is now, whatever version sized it
            return read_sizing(folder, cell, Path(args.spec), same_spec=False)["variables"]
        except AdoptError as error:
            raise SearchError(f"the design to start from: {error}") from None
    return start_params(two_stage.read(path))


def size(args) -> int:
    from cutline.models.common import ModelError
    from cutline.search import phase_one, pick, study
    from cutline.search.batch import Pool
    from cutline.search.rules import SearchError
    from cutline.spec import SpecError
    from cutline.tables.sweep import TableError

    started = time.monotonic()
    try:
        found = search_inputs(args)
    except (SpecError, TableError, ModelError, SearchError, OSError) as error:
        print(f"cutline size: {error}", file=sys.stderr)
        return 1
    inputs, trials, root = found.inputs, found.trials, found.root
    if args.name:
        print(found.first.out if found.name is None else found.inputs.out)
        return 0
    if "designs" in inputs.out.resolve().parts:
        print(f"cutline size: {inputs.out}: the search never writes under designs/", file=sys.stderr)
        return 1
    spec = inputs.spec
    centre = spec.search.centre
    print(f"size: {trials} trials in batches of {spec.search.batch}, seed {spec.search.seed}, "
          f"{args.jobs} ngspice runs at once", flush=True)
    print(f"size: judged at {len(spec.corners)} corners and {len(centre.crossings)} crossings "
          f"({len(spec.simulated)} simulated in every trial, the rest by the model until the "
          f"candidates), headroom {centre.headroom_target_mv:g} mV, gain margin "
          f"{centre.gain_margin_target_db:g} dB, guard bands included", flush=True)

    # the tables cover every corner and the space reaches every row, or nothing is searched
    from cutline.search import reach
    try:
        probe = reach.reach(inputs, jobs=args.jobs)
    except (SearchError, ModelError, TableError) as error:
        print(f"cutline size: {error}", file=sys.stderr)
        return 1
    if not probe.ok:
        print(f"cutline size: {args.spec} is refused before any trial:", file=sys.stderr)
        for line in probe.refused:
            print(f"  {line}", file=sys.stderr)
        return 1
    print(f"size: the model's best over {probe.probes} designs of the space: "
          f"{reach.summary(probe, spec)}", flush=True)
    log = lambda line: print(line, flush=True)  # noqa: E731

    # from nothing: phase one on the model, its least boxes on the benches
    if found.first is not None:
        settings = spec.search.phase_one
        held = ", ".join(f"{k} {v:g}" for k, v in sorted(settings.hold.items()))
        print(f"size: from nothing, phase one {found.first_name}: the model alone until "
              f"{settings.feasible} designs meet every rule (held past the guarded limits by "
              f"{held}) or {settings.trials} trials are spent, then the {settings.benched} least "
              f"box estimates at every judged corner", flush=True)
        try:
            found.pick = phase_one.start(found.first, found.first_name, args.jobs, log=log)
        except (SearchError, ModelError, TableError, OSError) as error:
            print(f"cutline size: {error}", file=sys.stderr)
            return 1
        found.start = found.pick["variables"]
        name_phase_two(found, args)
        inputs = found.inputs
    name, start = found.name, found.start
    print(f"size: study {name}", flush=True)
    if found.pick is not None:
        print(f"size: trial 0 is trial {found.pick['trial']} of phase one "
              f"({found.first_name}), simulated at all {len(spec.judged)} judged corners")
    elif start is not None:
        where = args.start or f"designs/{inputs.cell}/sizing.json, the committed design"
        print(f"size: trial 0 is {where}, simulated at all {len(spec.judged)} judged corners")
    elif args.smoke:
        print(f"size: designs/{inputs.cell}/sizing.json does not exist: no committed design to "
              "begin from, so the smoke search starts without one")
    if args.worker is not None:
        print(f"size: worker {args.worker} on {study.redacted(args.storage)}, sampler seed "
              f"{spec.search.seed} + {args.worker}", flush=True)
    try:
        searched = study.search(inputs, trials, args.jobs, name, log=log, start=start,
                                storage=args.storage, worker=args.worker or 0)
        done = len(study.complete(searched["study"]))
        if args.worker is not None:
            print(f"size: worker {args.worker} stops: the study holds {done} of {trials} complete "
                  f"trials; `cutline size {args.spec} --storage URL` picks the design once all are "
                  f"complete")
            return 0
        if done != trials:
            print(f"cutline size: the study holds {done} of {trials} complete trials; other workers "
                  "still hold the rest, so no design is picked yet", file=sys.stderr)
            return 1
        if args.smoke and start is not None:
            # the committed design must meet the search's own rules, or a new rule landed
            # without a design that meets it
            first = next((t for t in study.complete(searched["study"]) if t.number == 0), None)
            if first is None or not study.feasible(first):
                misses = (first.user_attrs.get("misses") or {}) if first else {"trial 0": "not complete"}
                print(f"cutline size: smoke search: trial 0, the committed design, is infeasible under "
                      f"the search's rules:", file=sys.stderr)
                for why in misses.values() or ["no reason recorded"]:
                    print(f"  {why}", file=sys.stderr)
                return 1
        with Pool(args.jobs) as pool:
            candidates, kept, pick_runs = pick.pick(searched["study"], inputs, pool, root, log=log,
                                                    include=(0,) if start is not None else ())
        if args.smoke and start is not None:
            zero = next((c for c in candidates if c.number == 0), None)
            if zero is None or zero.reason or zero.box is None:
                why = zero.reason if zero else "not picked"
                print(f"cutline size: smoke search: trial 0, the committed design, was not laid out and "
                      f"kept: {why}", file=sys.stderr)
                return 1
            print(f"size: smoke search: trial 0 met every rule at every judged corner and was laid out "
                  f"at {zero.box:.0f} um2")
        if kept is None:
            why = ("no trial met every row" if not candidates else
                   "no laid-out candidate met the offset and area rows and every judged corner")
            detail = study.shortfall(study.complete(searched["study"])) if not candidates else "\n".join(
                f"candidate trial {c.number}: {c.reason}" for c in candidates)
            text = f"no feasible design in {trials} trials of {name}: {why}\n{detail}"
            # what adopt says when it is asked for this study
            (inputs.out / pick.NO_DESIGN).write_text(text + "\n")
            print(f"cutline size: {text}", file=sys.stderr)
            return 1
        begun = ({"phase_one": found.first_name, "trial": found.pick["trial"],
                  "bench_runs": found.pick["bench_runs"]} if found.pick is not None else
                 {"design": args.start or f"designs/{inputs.cell}/sizing.json"} if start is not None
                 else {"nothing": "no phase one (smoke search)"})
        path = pick.write_result(inputs, name, trials, searched["study"], kept, candidates,
                                 pick_runs, begun)
        runs = json.loads(path.read_text())["ngspice_runs"]
    except (SearchError, ModelError, TableError, OSError) as error:
        print(f"cutline size: {error}", file=sys.stderr)
        return 1
    if searched["resumed"]:
        print(f"size: {name} was resumed; sizing.json lists the trials asked again")
    print(f"size: kept trial {kept.number}, box estimate {kept.estimate:.0f} um2, measured "
          f"{kept.box:.0f} um2; {runs} ngspice runs in all, {time.monotonic() - started:.0f} s on "
          f"{args.jobs} jobs")
    print(f"wrote {path} with {inputs.cell}.spice, bias.spice and conditions.spice beside it")
    return 0


def phase_one(args) -> int:
    """Phase one alone, on the model, for a fixed count of trials; fails when none is feasible."""
    import dataclasses
    from pathlib import Path

    from cutline.models.common import ModelError
    from cutline.search import phase_one as first
    from cutline.search import study
    from cutline.search.rules import SearchError
    from cutline.spec import SpecError
    from cutline.tables.sweep import TableError

    args.smoke, args.start = False, "none"
    started = time.monotonic()
    try:
        found = search_inputs(args)
        spec = found.inputs.spec
        trials = args.trials or spec.search.phase_one.trials
        name = study.study_name(found.inputs.cell, spec, Path(args.tables), found.inputs.benches,
                                trials, phase="p1")
        if args.stop is not None and args.stop < 1:
            raise SearchError(f"--stop {args.stop}: at least one trial must meet every rule")
        if args.stop:
            # CI needs one design that meets every rule, not the search's count
            spec = dataclasses.replace(spec, search=dataclasses.replace(
                spec.search, phase_one=dataclasses.replace(spec.search.phase_one, feasible=args.stop)))
        inputs = dataclasses.replace(found.inputs, out=Path(args.out) / name, spec=spec)
        print(f"phase-one: {args.spec}, study {name}, at most {trials} model trials in batches of "
              f"{spec.search.batch}, seed {spec.search.seed}, stopping at {spec.search.phase_one.feasible} "
              f"that meet every rule", flush=True)
        result = first.run(inputs, name, args.jobs, trials=trials, log=lambda line: print(line, flush=True))
    except (SpecError, TableError, ModelError, SearchError, OSError) as error:
        print(f"cutline phase-one: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started
    if not result["feasible"]:
        print(f"cutline phase-one: no design met every rule by the model in {result['trials']} trials\n"
              + first.closest(study.complete(result["study"])),
              file=sys.stderr)
        return 1
    for frozen in result["feasible"][:spec.search.phase_one.benched]:
        print(f"phase-one: trial {frozen.number}, box estimate {frozen.user_attrs['box_estimate_um2']:.0f} um2")
    print(f"phase-one: {len(result['feasible'])} of {result['trials']} trials meet every rule by the "
          f"model, {seconds:.0f} s on {args.jobs} jobs")
    return 0


def compare(args) -> int:
    from pathlib import Path

    from cutline.search import compare as arms
    from cutline.search.rules import SearchError
    from cutline.spec import SpecError

    try:
        inputs = search_inputs(args).inputs
    except (SpecError, SearchError, OSError) as error:
        print(f"cutline compare: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    trials = args.trials or inputs.spec.search.trials
    started = time.monotonic()
    print(f"compare: {args.spec}, {trials} trials an arm in batches of {inputs.spec.search.batch}, seeds "
          f"{', '.join(map(str, args.seeds))}, {args.jobs} ngspice runs at once", flush=True)
    try:
        found = arms.compare(inputs, trials, args.seeds, args.jobs, out,
                             log=lambda line: print(line, flush=True))
    except SearchError as error:
        print(f"cutline compare: {error}", file=sys.stderr)
        return 1
    text = (f"cutline compare {args.spec} --trials {trials} --seeds {' '.join(map(str, args.seeds))}, "
            f"{time.monotonic() - started:.0f} s on {args.jobs} jobs\n\n" + arms.table(found["results"]))
    (out / "compare.md").write_text(text)
    print(text)
    print(f"wrote {out / 'compare.md'} and {out / 'compare.json'}")
    return 0


def bench_checks(args) -> int:
    from pathlib import Path

    from cutline.benchcheck import report
    from cutline.ngspice import NgspiceError

    root = Path(__file__).resolve().parents[2]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        rows = report.run(root, out, args.corner)
    except (NgspiceError, ValueError, KeyError, OSError) as error:
        print(f"cutline bench-checks: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    text = report.table(rows)
    (out / "checks.md").write_text(text)
    print(text)
    print(f"wrote {out / 'checks.md'} and {out / 'checks.json'}")
    return 0


def adopt(args) -> int:
    from pathlib import Path

    from cutline.models.common import ModelError
    from cutline.search import phase_one
    from cutline.search.adopt import AdoptError, adopt as copy
    from cutline.search.rules import SearchError
    from cutline.spec import SpecError
    from cutline.tables.sweep import TableError

    root = Path(__file__).resolve().parents[2]
    try:
        if args.source:
            folder = Path(args.source)
        else:
            found = search_inputs(args)
            if found.name is None:
                raise SearchError(f"{found.first.out}: phase one has picked no start (no "
                                  f"{phase_one.PICK}); run `make size` with the same spec, seed "
                                  "and trials first")
            folder = found.inputs.out
        cell = Path(args.spec).stem
        copied = copy(folder, Path(args.designs) if args.designs else root / "designs", cell,
                      Path(args.spec))
    except (AdoptError, SpecError, TableError, ModelError, SearchError, OSError) as error:
        print(f"cutline adopt: {error}", file=sys.stderr)
        return 1
    print("adopted " + ", ".join(str(p) for p in copied) + f" from {folder}")
    return 0


def check_layout(args) -> int:
    from cutline.layout.check import check
    from cutline.layout.extract import LayoutError

    try:
        report = check(args.gds, args.cell)
    except LayoutError as error:
        print(f"cutline check-layout: {error}", file=sys.stderr)
        return 2
    for line in report.lines:
        print(line)
    for line in report.misses:
        print(f"miss: {line}")
    if report.misses:
        print(f"check-layout {args.cell}: {len(report.misses)} miss{'es' if len(report.misses) > 1 else ''}")
        return 1
    print(f"check-layout {args.cell}: pass")
    return 0


def klayout_lvs(args) -> int:
    from cutline.layout.klayout_lvs import LvsError, run

    try:
        passed, lines = run(args.gds, args.netlist, args.cell, args.out)
    except (LvsError, OSError) as error:
        print(f"cutline klayout-lvs: {error}", file=sys.stderr)
        return 2
    print("\n".join(f"klayout-lvs: {line}" if k == 0 else f"  {line}" for k, line in enumerate(lines)))
    return 0 if passed else 1


def lef(args) -> int:
    from cutline.lef import LefError, write

    try:
        out = write(args.gds, args.cell, args.netlist, args.map, args.out)
    except (LefError, OSError) as error:
        print(f"cutline lef: {error}", file=sys.stderr)
        return 1
    print(f"lef: wrote {out}")
    return 0


def views(args) -> int:
    from pathlib import Path

    from cutline.spec import SpecError, load_spec
    from cutline.views import xschem

    root = Path(__file__).resolve().parents[2]
    cell = Path(args.spec).stem
    designs = Path(args.designs) if args.designs else root / "designs"
    sized = designs / cell / f"{cell}.spice"
    try:
        spec = load_spec(args.spec)
        if spec.topology != "two_stage":
            raise xschem.ViewError(f"{args.spec}: topology {spec.topology} has no schematic drawing yet")
        folder = Path(args.out) if args.out else sized.parent
        written = xschem.write(sized, cell, folder, shown_path(sized, root))
        if args.pictures:
            schematic, symbol = written
            written += (xschem.picture(schematic, Path(args.pictures) / f"{cell}.sch.svg",
                                       source=shown_path(schematic, root)),
                        xschem.picture(symbol, Path(args.pictures) / f"{cell}.sym.svg", 300, 220,
                                       source=shown_path(symbol, root)))
    except (SpecError, xschem.ViewError, ValueError, OSError) as error:
        print(f"cutline views: {error}", file=sys.stderr)
        return 1
    print("wrote " + ", ".join(shown_path(p, root) for p in written))
    return 0


def views_check(args) -> int:
    from pathlib import Path

    from cutline.views import compare, xschem

    root = Path(__file__).resolve().parents[2]
    cell = Path(args.spec).stem
    designs = Path(args.designs) if args.designs else root / "designs"
    schematic, sized = designs / cell / f"{cell}.sch", designs / cell / f"{cell}.spice"
    try:
        if not schematic.is_file():
            raise xschem.ViewError(f"{schematic}: no such file; `make views SPEC={args.spec}` writes it")
        written = xschem.netlist_of(schematic, Path(args.out) / cell)
        found = compare.compare_files(written, sized, cell)
        counts = compare.counts(compare.read(sized, cell))
    except (xschem.ViewError, ValueError, OSError) as error:
        print(f"cutline views-check: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(f"difference: {line}")
    if found:
        print(f"views-check {cell}: xschem's netlist of {shown_path(schematic, root)} differs from "
              f"{shown_path(sized, root)} in {len(found)} place{'s' if len(found) > 1 else ''}")
        return 1
    print(f"views-check {cell}: xschem's netlist of {shown_path(schematic, root)} equals "
          f"{shown_path(sized, root)} ({counts})")
    return 0


def views_loop(args) -> int:
    from pathlib import Path

    from cutline.ngspice import NgspiceError
    from cutline.spec import SpecError, load_spec
    from cutline.views import loop, xschem

    root = Path(__file__).resolve().parents[2]
    cell = Path(args.spec).stem
    designs = Path(args.designs) if args.designs else root / "designs"
    testbench = Path(args.testbench) if args.testbench else root / loop.TESTBENCH
    try:
        spec = load_spec(args.spec)
        if spec.topology != "two_stage":
            raise xschem.ViewError(f"{args.spec}: topology {spec.topology} has no loop-gain testbench")
        if not testbench.is_file():
            raise xschem.ViewError(f"{testbench}: no such file; `make views-loop-draw` writes it")
        out = Path(args.out) / cell / "loop"
        drawn, simulated, deck = loop.run(spec, cell, testbench, designs, out, root)
    except (SpecError, xschem.ViewError, NgspiceError, ValueError, OSError) as error:
        print(f"cutline views-loop: {error}", file=sys.stderr)
        return 2
    print(f"views-loop {cell}: {shown_path(testbench, root)} netlisted by xschem into "
          f"{shown_path(deck, root)}, beside {loop.BENCH} at tt_27")
    print("\n".join(loop.table(drawn, simulated)))
    found = loop.differences(drawn, simulated)
    for line in found:
        print(f"difference: {line}")
    if found:
        names = ", ".join(line.split(":")[0] for line in found)
        print(f"views-loop {cell}: the testbench differs from the loop bench in {names}")
        return 1
    print(f"views-loop {cell}: the testbench gives the loop bench's figures")
    return 0


def views_loop_draw(args) -> int:
    from pathlib import Path

    from cutline.views import loop, xschem

    root = Path(__file__).resolve().parents[2]
    out = Path(args.out) if args.out else root / loop.TESTBENCH
    try:
        text = loop.testbench_text((root / loop.BENCH).read_text())
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        written = [out]
        # A square picture, because xschem's fit cuts off the title of this tall sheet at 1200 by 800.
        if args.picture:
            written.append(xschem.picture(out, args.picture, 1000, 1000, source=shown_path(out, root)))
    except (xschem.ViewError, OSError) as error:
        print(f"cutline views-loop-draw: {error}", file=sys.stderr)
        return 1
    print("wrote " + ", ".join(shown_path(p, root) for p in written))
    return 0


def datasheet(args) -> int:
    from pathlib import Path

    from cutline.datasheet import write
    from cutline.datasheet.report import DatasheetError
    from cutline.spec import SpecError, load_spec

    root = Path(__file__).resolve().parents[2]
    cell = Path(args.spec).stem
    signoff = Path(args.signoff) if args.signoff else root / "build" / "signoff" / cell
    run_command = args.run_command or (f"signoff run signoff/{cell}.toml"
                                       if (root / "signoff" / f"{cell}.toml").is_file()
                                       else f"make signoff SPEC={args.spec}")
    try:
        spec = load_spec(args.spec)
        path = write.write(spec, cell, root, signoff, Path(args.out), Path(args.reruns) / cell,
                           Path(args.mc) / cell, args.run_commit, args.run_date, run_command,
                           args.command or "cutline datasheet " + " ".join(sys.argv[2:]),
                           log=lambda line: print(line, file=sys.stderr))
    except (SpecError, DatasheetError, OSError) as error:
        print(f"cutline datasheet: {error}", file=sys.stderr)
        return 1
    pictures = sorted((Path(args.out) / cell).glob("*.png"))
    print(f"wrote {shown_path(path, root)} and " + ", ".join(f"{p.name} ({p.stat().st_size // 1024} KB)"
                                                            for p in pictures))
    return 0


def mc400(args) -> int:
    from pathlib import Path

    from cutline.datasheet.offset import long_run
    from cutline.datasheet.report import DatasheetError
    from cutline.spec import SpecError, load_spec

    root = Path(__file__).resolve().parents[2]
    cell = Path(args.spec).stem
    signoff = Path(args.signoff) if args.signoff else root / "build" / "signoff" / cell
    command = args.command or "cutline mc400 " + " ".join(sys.argv[2:])
    try:
        spec = load_spec(args.spec)
        summary = long_run(spec, cell, args.corner, args.samples, root, signoff, Path(args.out) / cell,
                           command, log=lambda line: print(line, file=sys.stderr))
    except (SpecError, DatasheetError, OSError) as error:
        print(f"cutline mc400: {error}", file=sys.stderr)
        return 1
    ours, theirs = summary["statistics"], summary["signoff"]
    print(f"mc400 {cell} at {args.corner}: {ours['samples']} samples (seeds 1 to {args.samples}, the first "
          f"{summary['repeated']} equal to signoff's) in {summary['seconds']:.0f} s")
    for label, s in ((f"{ours['samples']} samples", ours), (f"signoff's {theirs['samples']}", theirs)):
        print(f"  {label}: mean {s['mean_mv']:+.3f} mV, sigma {s['sigma_mv']:.3f} mV "
              f"(95 % {s['sigma_low_mv']:.3f} to {s['sigma_high_mv']:.3f}), mean +- 3 sigma "
              f"{s['low_mv']:+.3f} to {s['high_mv']:+.3f} mV")
    print(f"wrote {shown_path(Path(args.out) / cell / 'summary.json', root)}")
def veriloga(args) -> int:
    from pathlib import Path

    from cutline.spec import SpecError, load_spec
    from cutline.veriloga import figures, fit, model

    root = Path(__file__).resolve().parents[2]
    cell = Path(args.spec).stem
    designs = Path(args.designs) if args.designs else root / "designs"
    folder = Path(args.signoff) if args.signoff else root / "build" / "signoff" / cell
    out = Path(args.out) if args.out else designs / cell / f"{cell}.va"
    try:
        spec = load_spec(args.spec)
        corner = {c.name: c for c in spec.judged}.get(figures.CORNER)
        if corner is None:
            raise figures.ReportError(f"{args.spec}: no corner {figures.CORNER}")
        if not (folder / "report.json").is_file():
            raise figures.ReportError(f"{shown_path(folder / 'report.json', root)}: no such file; `make signoff "
                                      f"SPEC={args.spec}` signs the block off")
        signed = figures.signed(folder, designs / cell, cell)
        loop = fit.fit(signed.figures["dc_gain_db"], signed.figures["ugf_mhz"], signed.figures["pm_deg"],
                       signed.figures["gm_db"])
        text = model.va_text(signed, loop, corner.vdd_v, shown_path(folder, root))
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        found = model.differences(text, Path(args.against).read_text(),
                                  amounts=model.within(signed)) if args.against else []
    except (SpecError, figures.ReportError, fit.FitError, OSError) as error:
        print(f"cutline veriloga: {error}", file=sys.stderr)
        return 1
    if found:
        print(f"cutline veriloga: {shown_path(out, root)} is not {args.against} within 1e-6 (offset_v within 1e-6 "
              "of its larger 3-sigma figure, the output ends within 2 mV):", file=sys.stderr)
        print("\n".join(found), file=sys.stderr)
        return 1
    print(f"wrote {shown_path(out, root)}: poles at {loop.pole1_hz:.5g} Hz and {loop.pole2_hz / 1e6:.5g} MHz, "
          f"right-half-plane zero at {loop.zero_hz / 1e6:.5g} MHz")
    return 0


def va_check(args) -> int:
    from pathlib import Path

    from cutline.spec import SpecError, load_spec
    from cutline.veriloga import check

    root = Path(__file__).resolve().parents[2]
    cell = Path(args.spec).stem
    designs = Path(args.designs) if args.designs else root / "designs"
    va = Path(args.va) if args.va else designs / cell / f"{cell}.va"
    try:
        scale = {}
        for item in args.scale:
            name, _, factor = item.partition("=")
            try:
                scale[name] = float(factor)
            except ValueError:
                raise ValueError(f"--scale {item}: expected NAME=FACTOR") from None
            if not scale[name] > 0:
                raise ValueError(f"--scale {item}: the factor must be positive")
        spec = load_spec(args.spec)
        if spec.topology != "two_stage":
            raise ValueError(f"{args.spec}: topology {spec.topology} has no macromodel")
        transistor, modelled, osdi = check.run(root, spec, cell, va, designs, Path(args.out), scale)
    except (SpecError, check.CheckError, ValueError, OSError) as error:
        print(f"cutline va-check: {error}", file=sys.stderr)
        return 2
    scaled = "".join(f", {name} times {factor:g}" for name, factor in scale.items())
    print(f"va-check {cell}: {shown_path(va, root)} compiled into {shown_path(osdi, root)}{scaled}, beside "
          f"{shown_path(designs / cell / f'{cell}.spice', root)} at {check.CORNER}")
    print("\n".join(check.table(modelled, transistor)))
    found = check.differences(modelled, transistor)
    for line in found:
        print(f"difference: {line}")
    if found:
        names = ", ".join(line.split(":")[0] for line in found)
        print(f"va-check {cell}: the macromodel differs from the transistor level in {names}")
        return 1
    print(f"va-check {cell}: the macromodel holds the transistor level's figures")
    return 0


def shown_path(path, root) -> str:
    """A path inside the project from its root, any other in full."""
    from pathlib import Path

    path = Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="cutline")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("tables", help="build the device tables, mismatch.json and passives.json")
    command.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")),
                         help="ngspice runs at once, one thread each")
    command.add_argument("--out", default="build/tables")
    command.add_argument("--grid", choices=("full", "tiny"), default="full",
                         help="tiny is the tests' own small table")
    command.add_argument("--plots", metavar="FOLDER", help="also write the PNG plots there")
    command.set_defaults(run=tables)

    command = commands.add_parser("model", help="size or read a design and predict it per corner")
    command.add_argument("spec")
    source = command.add_mutually_exclusive_group(required=True)
    source.add_argument("--vars", help="design variables (YAML or TOML)")
    source.add_argument("--netlist", help="a sized netlist, with bias.spice beside it")
    command.add_argument("--bias", help="bias.spice of --netlist, if not beside it")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--write", metavar="FOLDER", help="write the sized netlist and bias.spice")
    command.add_argument("--simulate", metavar="FOLDER",
                         help="also run the benches at every corner and compare (writes FOLDER)")
    command.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    command.set_defaults(run=model)

    command = commands.add_parser("elements", help="the two_stage model beside ngspice's operating "
                                  "point, element by element, with its loop and poles")
    command.add_argument("spec")
    command.add_argument("--netlist", default="designs/two_stage/two_stage.spice")
    command.add_argument("--bias", help="bias.spice of --netlist, if not beside it")
    command.add_argument("--corner", nargs="+", default=["tt_27", "ss_m40", "ff_m40"])
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--out", default="build/elements")
    command.set_defaults(run=elements)

    command = commands.add_parser("conditions", help="write conditions.spice of a spec into a folder")
    command.add_argument("spec")
    command.add_argument("--out", required=True, help="the folder, never under designs/")
    command.set_defaults(run=conditions)

    command = commands.add_parser("stability", help="Routh-Hurwitz conditions of two_stage and the study")
    command.add_argument("--conditions", action="store_true",
                         help="print the characteristic polynomial and its conditions")
    command.add_argument("--study", choices=("study", "prescan"),
                         help="run the Routh verdict against .pz and a step over a built-in grid")
    command.add_argument("--grid", metavar="FILE",
                         help="run the study over the grid in FILE (lines cc_pf, cl_pf, rz_kohm), "
                              "labelled by its file name")
    command.add_argument("--corner", default="tt_27",
                         help="the corner of --spec to simulate at; Cc and Rz are drawn at tt_27")
    command.add_argument("--netlist", default="tests/cases/hand/two_stage.spice",
                         help="the sized netlist, with bias.spice and conditions.spice beside it")
    command.add_argument("--spec", default="specs/two_stage.yaml", help="where --corner is named")
    command.add_argument("--out", default="build/stability")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--pending", metavar="FILE",
                         help="fail unless FILE lists exactly the points that do not agree")
    command.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    command.set_defaults(run=stability)

    command = commands.add_parser("check-spec", help="compare a spec with the limits that will judge it")
    command.add_argument("spec")
    command.add_argument("--limits", required=True, help="the signoff limits file")
    command.set_defaults(run=check_spec)

    command = commands.add_parser("signoff-files", help="write NAME.limits.toml, NAME.toml and the "
                                  "benches of a spec without locked limits")
    command.add_argument("spec")
    command.add_argument("--out", default="build/signoff")
    command.set_defaults(run=signoff_files)

    command = commands.add_parser("size", help="search the least-area sizing into build/size/STUDY/")
    command.add_argument("spec")
    command.add_argument("--smoke", action="store_true", help="the spec's ci_trials, not its trials")
    command.add_argument("--trials", type=int, help="a budget of complete trials other than the spec's")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--out", default="build/size")
    command.add_argument("--name", action="store_true", help="print the study's folder and stop")
    command.add_argument("--start", help="trial 0: a sizing.json or a file of design variables, "
                         "which skips phase one; none (the default) begins from nothing, and the "
                         "smoke search begins at the committed design")
    command.add_argument("--seed", type=int, help="the sampler's seed in place of the spec's")
    command.add_argument("--storage", help="an Optuna storage URL, postgresql://USER@HOST:PORT/DB "
                         "for workers on several machines (default: SQLite in the study's folder)")
    command.add_argument("--worker", type=int, metavar="K",
                         help="run trials as worker K (sampler seed + K) and stop without picking")
    command.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    command.set_defaults(run=size)

    command = commands.add_parser("phase-one", help="phase one of a search from nothing alone, on "
                                  "the model; fails when no trial meets every rule")
    command.add_argument("spec")
    command.add_argument("--trials", type=int, help="model trials at most (default: the spec's)")
    command.add_argument("--stop", type=int, help="stop at this many trials that meet every rule "
                         "(default: the spec's search.phase_one.feasible)")
    command.add_argument("--seed", type=int, help="the sampler's seed in place of the spec's")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--out", default="build/phase-one")
    command.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    command.set_defaults(run=phase_one, smoke=False, start="none")

    command = commands.add_parser("compare", help="the model-guided search against plain Optuna over "
                                  "raw widths and lengths, on one budget and seed after seed")
    command.add_argument("spec")
    command.add_argument("--trials", type=int, help="complete trials an arm (default: the spec's)")
    command.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--out", default="build/compare")
    command.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    command.set_defaults(run=compare, smoke=False, start=None)

    command = commands.add_parser("bench-checks", help="each bench of the committed design beside a "
                                  "second simulation or a hand calculation, at one corner")
    command.add_argument("--corner", default="tt_27")
    command.add_argument("--out", default="build/benchcheck")
    command.set_defaults(run=bench_checks)

    command = commands.add_parser("check-layout", help="guard rings, matched centroids and dummies of a "
                                  "laid-out cell, from its GDS")
    command.add_argument("gds")
    command.add_argument("--cell", required=True)
    command.set_defaults(run=check_layout)

    command = commands.add_parser("klayout-lvs", help="the kit's KLayout LVS of a laid-out cell against "
                                  "its sized netlist")
    command.add_argument("gds")
    command.add_argument("--netlist", required=True)
    command.add_argument("--cell", required=True)
    command.add_argument("--out", required=True, help="the run folder")
    command.set_defaults(run=klayout_lvs)

    command = commands.add_parser("lef", help="block LEF of a laid-out cell, from its GDS")
    command.add_argument("gds")
    command.add_argument("--cell", required=True)
    command.add_argument("--netlist", required=True, help="the sized netlist, whose .subckt line gives the ports")
    command.add_argument("--map", required=True, help="the kit's KLayout LEF/DEF layer map (sg13g2.map)")
    command.add_argument("--out", required=True)
    command.set_defaults(run=lef)

    command = commands.add_parser("views", help="xschem schematic and symbol of an adopted block from "
                                  "its sized netlist")
    command.add_argument("spec")
    command.add_argument("--out", help="the folder of CELL.sch and CELL.sym (default: designs/CELL)")
    command.add_argument("--designs", help="the designs folder read (default: the project's)")
    command.add_argument("--pictures", metavar="FOLDER", help="also write CELL.sch.svg and CELL.sym.svg there")
    command.set_defaults(run=views)

    command = commands.add_parser("views-check", help="xschem's netlist of a block's schematic against "
                                  "its sized netlist")
    command.add_argument("spec")
    command.add_argument("--designs", help="the designs folder read (default: the project's)")
    command.add_argument("--out", default="build/views", help="xschem's netlist goes to OUT/CELL/")
    command.set_defaults(run=views_check)

    command = commands.add_parser("views-loop", help="the loop-gain testbench of a block's symbol, "
                                  "netlisted by xschem, beside the loop bench at tt_27")
    command.add_argument("spec")
    command.add_argument("--testbench", help="the testbench schematic (default: the project's)")
    command.add_argument("--designs", help="the designs folder read (default: the project's)")
    command.add_argument("--out", default="build/views", help="the runs go to OUT/CELL/loop/")
    command.set_defaults(run=views_loop)

    command = commands.add_parser("views-loop-draw", help="draw the loop-gain testbench from the loop bench")
    command.add_argument("--out", help="the schematic written (default: the project's testbench)")
    command.add_argument("--picture", metavar="SVG", help="also write its SVG there")
    command.set_defaults(run=views_loop_draw)

    command = commands.add_parser("veriloga", help="write a signed-off block's Verilog-A macromodel from "
                                  "its signoff run")
    command.add_argument("spec")
    command.add_argument("--signoff", help="the signoff run's folder (default: build/signoff/CELL)")
    command.add_argument("--designs", help="the designs folder read (default: the project's)")
    command.add_argument("--out", help="the model written (default: designs/CELL/CELL.va)")
    command.add_argument("--against", metavar="FILE", help="fail unless the model written equals FILE but "
                         "for its first line, numbers within 1e-6 (offset_v within 1e-6 of its larger "
                         "3-sigma figure, the output ends within 2 mV)")
    command.set_defaults(run=veriloga)

    command = commands.add_parser("va-check", help="compile a block's macromodel and run it beside the "
                                  "transistor level at tt_27")
    command.add_argument("spec")
    command.add_argument("--va", help="the model compiled (default: designs/CELL/CELL.va)")
    command.add_argument("--designs", help="the designs folder read (default: the project's)")
    command.add_argument("--scale", action="append", default=[], metavar="NAME=FACTOR",
                         help="multiply a parameter of the model for this run")
    command.add_argument("--out", default="build/va", help="OUT/CELL.osdi, its wrapper OUT/CELL.spice and "
                         "the runs in OUT/CELL/")
    command.set_defaults(run=va_check)

    command = commands.add_parser("adopt", help="copy a sized design into designs/CELL/")
    command.add_argument("spec")
    command.add_argument("--from", dest="source", help="the study's folder (default: the full budget's)")
    command.add_argument("--designs", help="the designs folder (default: the project's)")
    command.add_argument("--trials", type=int)
    command.add_argument("--start", help="the design the study began with, as given to size")
    command.add_argument("--seed", type=int, help="the seed given to size")
    command.add_argument("--smoke", action="store_true")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--out", default="build/size")
    command.set_defaults(run=adopt)

    command = commands.add_parser("datasheet", help="datasheets/CELL.md and its plots from the report "
                                  "of the last sign-off run")
    command.add_argument("spec")
    command.add_argument("--signoff", help="the sign-off run folder (default: build/signoff/CELL)")
    command.add_argument("--run-commit", help="the run's commit, when report.json records none")
    command.add_argument("--run-date", help="the run's date (YYYY-MM-DD), when report.json records none")
    command.add_argument("--run-command", help="the command of the run (default: signoff run "
                         "signoff/CELL.toml for a locked cell, else make signoff SPEC=...)")
    command.add_argument("--out", default="datasheets")
    command.add_argument("--reruns", default="build/datasheet", help="decks run again go to RERUNS/CELL/")
    command.add_argument("--mc", default="build/mc400", help="the long offset run is read from MC/CELL/")
    command.add_argument("--command", help="the command recorded as the datasheet's (default: this one)")
    command.set_defaults(run=datasheet)

    command = commands.add_parser("mc400", help="the offset bench over fixed-seed mismatch samples at "
                                  "one corner, on the extracted netlist of the last sign-off")
    command.add_argument("spec")
    command.add_argument("--samples", type=int, default=400, help="the count of samples (seeds 1 to N)")
    command.add_argument("--corner", default="tt_27")
    command.add_argument("--signoff", help="the sign-off run folder (default: build/signoff/CELL)")
    command.add_argument("--out", default="build/mc400", help="the runs go to OUT/CELL/")
    command.add_argument("--command", help="the command recorded as the run's (default: this one)")
    command.set_defaults(run=mc400)

    args = parser.parse_args(argv)
    if getattr(args, "jobs", 1) < 1:
        parser.error("--jobs must be at least 1")
    if getattr(args, "worker", None) is not None and (args.worker < 0 or not args.storage):
        parser.error("--worker takes a number of 0 or more and needs --storage")
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
