"""Two workers on one study in a real PostgreSQL server on loopback, and a server that stops
under a worker."""
import glob
import json
import os
import pwd
import shutil
import socket
import subprocess
import sys
import tempfile
from pathlib import Path

import optuna
import pytest
from optuna.trial import TrialState

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "search_stub.py"


def server_bin(name):
    """A PostgreSQL server program: on PATH, else Debian's newest under /usr/lib/postgresql."""
    found = shutil.which(name) or next(iter(sorted(glob.glob(f"/usr/lib/postgresql/*/bin/{name}"),
                                                   reverse=True)), None)
    if found is None:
        pytest.fail(f"no {name}: .ci/run installs PostgreSQL's server (Debian's postgresql)")
    return found


class Server:
    """initdb and pg_ctl in a temporary folder, as the postgres user when run as root."""

    def __init__(self):
        self.folder = Path(tempfile.mkdtemp(prefix="cutline-pg-", dir="/tmp"))
        self.data = self.folder / "data"
        self.prefix = []
        if os.geteuid() == 0:
            user = pwd.getpwnam("postgres")
            os.chown(self.folder, user.pw_uid, user.pw_gid)
            # runuser lives in sbin, which a CI's PATH may leave out
            runuser = shutil.which("runuser", path=os.environ.get("PATH", "") + ":/usr/sbin:/sbin")
            if runuser is None:
                pytest.fail("no runuser to start PostgreSQL as the postgres user (util-linux)")
            self.prefix = [runuser, "-u", "postgres", "--"]
        with socket.socket() as probe:
            probe.bind(("127.0.0.1", 0))
            self.port = probe.getsockname()[1]
        self.url = f"postgresql://cutline@127.0.0.1:{self.port}/cutline"

    def run(self, *args):
        done = subprocess.run(self.prefix + list(args), capture_output=True, text=True, cwd=self.folder)
        assert done.returncode == 0, done.stdout + done.stderr
        return done

    def stop_command(self):
        return " ".join(self.prefix + [server_bin("pg_ctl"), "-D", str(self.data), "-m", "fast", "-w",
                                       "stop"])

    def start(self):
        self.run(server_bin("pg_ctl"), "-D", str(self.data), "-l", str(self.folder / "server.log"), "-w",
                 "-o", f"-p {self.port} -k {self.folder} -c listen_addresses=127.0.0.1", "start")

    def __enter__(self):
        self.run(server_bin("initdb"), "-D", str(self.data), "-A", "trust", "-U", "cutline", "--no-sync")
        self.start()
        import psycopg
        with psycopg.connect(host="127.0.0.1", port=self.port, user="cutline", dbname="postgres",
                             autocommit=True) as connection:
            connection.execute("CREATE DATABASE cutline")
        return self

    def __exit__(self, *exc):
        subprocess.run(self.prefix + [server_bin("pg_ctl"), "-D", str(self.data), "-m", "immediate",
                                      "stop"], capture_output=True)
        shutil.rmtree(self.folder, ignore_errors=True)


def worker(out, server, k, evaluated, *args):
    return subprocess.Popen([sys.executable, str(STUB), str(out), "--storage", server.url, "--worker",
                             str(k), "--evaluated", str(evaluated), *args],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, cwd=ROOT)


def evaluated_of(path):
    return [line.split(" ", 2) for line in Path(path).read_text().splitlines()]


def test_two_workers_run_the_budget_once(tmp_path):
    with Server() as server:
        evaluated = tmp_path / "evaluated"
        runs = [worker(tmp_path / f"w{k}", server, k, evaluated, "--trials", "40") for k in (0, 1)]
        for run in runs:
            out, err = run.communicate()
            assert run.returncode == 0, out + err
        trials = optuna.load_study(study_name="stub", storage=server.url).get_trials(deepcopy=False)
        complete = [t for t in trials if t.state == TrialState.COMPLETE]
        assert len(complete) == 40
        numbers = [int(n) for _, n, _ in evaluated_of(evaluated)]
        # no trial ran twice, and every complete trial ran once
        assert len(numbers) == len(set(numbers))
        assert sorted(t.number for t in complete) == sorted(numbers)
        # both workers took part, each with its own seed, and the start design ran once
        assert {int(t.user_attrs["worker"]) for t in complete} == {0, 1}
        start = json.loads((ROOT / "designs" / "two_stage" / "sizing.json").read_text())["variables"]
        assert sum(t.params == start for t in trials) == 1
        # a trial asked past the budget is told FAIL unrun, never evaluated
        assert all(t.number not in numbers for t in trials if t.state == TrialState.FAIL)


def test_a_stopped_server_loses_no_told_trial(tmp_path):
    with Server() as server:
        evaluated = tmp_path / "evaluated"
        first = worker(tmp_path / "w0", server, 0, evaluated, "--trials", "24", "--stop-after", "3",
                       "--stop-command", server.stop_command())
        out, err = first.communicate()
        assert first.returncode == 1, out + err
        assert f"search_stub: storage postgresql://cutline@127.0.0.1:{server.port}/cutline lost" in err
        server.start()
        trials = optuna.load_study(study_name="stub", storage=server.url).get_trials(deepcopy=False)
        # two batches of 8 were told before the server stopped in the third, whose trials
        # stay running until worker 0 starts again
        assert sum(t.state == TrialState.COMPLETE for t in trials) == 16
        assert sum(t.state == TrialState.RUNNING for t in trials) == 8
        again = worker(tmp_path / "w0", server, 0, evaluated, "--trials", "24")
        out, err = again.communicate()
        assert again.returncode == 0, out + err
        trials = optuna.load_study(study_name="stub", storage=server.url).get_trials(deepcopy=False)
        assert sum(t.state == TrialState.COMPLETE for t in trials) == 24
        assert sum(t.state == TrialState.FAIL for t in trials) == 8
