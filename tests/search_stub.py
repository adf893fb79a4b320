"""A search whose trials are scored by a formula in place of the model and ngspice, run as a
process of its own so that a test can stop it the way a kill does."""
import argparse
import json
import os
import signal
import subprocess
import sys
from pathlib import Path

from cutline.search import judge, rules, space, study
from cutline.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("--trials", type=int, default=20)
    parser.add_argument("--storage")
    parser.add_argument("--worker", type=int, default=0)
    parser.add_argument("--kill-at", type=int, default=0, help="the batch this process stops in")
    parser.add_argument("--stop-after", type=int, default=0, help="run --stop-command in this batch")
    parser.add_argument("--stop-command", help="a command that stops the storage's server")
    parser.add_argument("--evaluated", required=True, help="a file each evaluated trial is added to")
    args = parser.parse_args()

    spec = load_spec(ROOT / "specs" / "two_stage.yaml")
    inputs = space.Inputs(spec, "two_stage", None, None, {}, ROOT / "benches" / "two_stage", Path(args.out))
    sizing = json.loads((ROOT / "designs" / "two_stage" / "sizing.json").read_text())
    batches = []

    def scored(trials, inputs, pool, rows, workers=None, folder=None):
        batches.append(len(trials))
        if args.kill_at and len(batches) == args.kill_at:
            os.kill(os.getpid(), signal.SIGKILL)
        if args.stop_after and len(batches) == args.stop_after:
            subprocess.run(args.stop_command, shell=True, check=True, capture_output=True)
        with open(args.evaluated, "a") as out:
            for trial in trials:
                out.write(f"{args.worker} {trial.number} {json.dumps(trial.params, sort_keys=True)}\n")
        for trial in trials:
            p = trial.params
            trial.objective = 1000 * p["cc_pf"] + 10 * p["l_um.pair"] + p["ibias_ua"]
            trial.constraints = {"pair": p["gm_id.pair"] - 17.0, "stability": 0.0}
            trial.runs = 3
            if p["gm_id.pair"] > 17.0:
                trial.infeasible("gm_id.pair over 17", "pair")

    judge.evaluate = scored
    try:
        found = study.search(inputs, args.trials, 1, "stub", log=print, start=sizing["variables"],
                             storage=args.storage, worker=args.worker)
    except rules.SearchError as error:
        print(f"search_stub: {error}", file=sys.stderr)
        return 1
    print(f"complete {len(study.complete(found['study']))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
