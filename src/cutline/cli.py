"""cutline command line."""
from __future__ import annotations

import argparse
import os
import sys
import time


def tables(args) -> int:
    from cutline.tables import mismatch, passives, sweep
    from cutline.tables.sweep import TableError

    grid = sweep.GRIDS[args.grid]
    started = time.monotonic()
    try:
        counts = sweep.build(grid, args.out, jobs=args.jobs)
        if args.grid == "full":
            mismatch.build(args.out)
            passives.build(args.out)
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

    args = parser.parse_args(argv)
    if getattr(args, "jobs", 1) < 1:
        parser.error("--jobs must be at least 1")
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
