"""A pool of ngspice runs, one thread each, every run in a folder of its own."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from cutline.ngspice import NgspiceError, run_deck

# a watchdog for a hung run; a bench on this cell takes well under a second
WATCHDOG_S = 300.0


@dataclass(frozen=True)
class Run:
    key: tuple                  # (trial, corner, bench) or the like, for the caller
    deck: str                   # deck text, written as NAME.sp in folder
    folder: Path
    name: str
    want: tuple = ()
    may_fail: tuple = ()
    seed: int = 1


@dataclass
class Outcome:
    key: tuple
    figures: dict[str, float] | None = None
    reason: str = ""            # why there are no figures

    @property
    def ok(self) -> bool:
        return self.figures is not None


@dataclass
class Pool:
    """ngspice runs on jobs workers; count is the number of runs started so far."""
    jobs: int
    count: int = 0
    failed: int = 0
    _executor: ThreadPoolExecutor | None = field(default=None, repr=False)

    def __post_init__(self):
        if self.jobs < 1:
            raise ValueError(f"jobs {self.jobs}: at least one worker is needed")

    def __enter__(self):
        # ngspice runs as a child process, so threads are enough to keep the cores busy
        self._executor = ThreadPoolExecutor(max_workers=self.jobs)
        return self

    def __exit__(self, *exc):
        self._executor.shutdown(wait=True)
        self._executor = None

    def run(self, runs: list[Run]) -> list[Outcome]:
        """Every run, outcomes in the order given."""
        if self._executor is None:
            raise RuntimeError("use the pool in a with block")
        self.count += len(runs)
        outcomes = list(self._executor.map(run_one, runs))
        self.failed += sum(not o.ok for o in outcomes)
        return outcomes


def run_one(run: Run) -> Outcome:
    """One deck; any failure is an outcome with its reason, never a figure."""
    try:
        folder = Path(run.folder)
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{run.name}.sp"
        deck.write_text(run.deck)
        figures = run_deck(deck, folder, want=run.want, may_fail=run.may_fail, seed=run.seed,
                           timeout_s=WATCHDOG_S)
    except NgspiceError as error:
        return Outcome(run.key, None, str(error))
    except OSError as error:
        return Outcome(run.key, None, f"{run.name}: {error}")
    return Outcome(run.key, figures)
