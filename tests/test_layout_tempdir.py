"""Every KLayout run has a temporary folder of its own, and the layout stops without one."""
import os
import subprocess

from layout_run import DESIGN, LAUNCHER, ROOT, arguments, layout_bare


def test_six_builds_at_once_all_succeed(tmp_path):
    runs = [subprocess.Popen([str(LAUNCHER), *arguments(DESIGN, tmp_path / f"run{k}.gds")], cwd=ROOT,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for k in range(6)]
    logs = [run.communicate(timeout=600)[0] for run in runs]
    failed = [(k, log) for k, (run, log) in enumerate(zip(runs, logs))
              if run.returncode != 0 or not (tmp_path / f"run{k}.gds").is_file()]
    assert not failed, f"{len(failed)} of 6 failed; first:\n{failed[0][1] if failed else ''}"


def test_missing_tmpdir_stops_the_layout(tmp_path):
    env = dict(os.environ, TMPDIR=str(tmp_path / "absent"))
    run = layout_bare(DESIGN, tmp_path / "x.gds", env)
    assert run.returncode != 0
    assert "not $TMPDIR" in run.stderr
    assert not (tmp_path / "x.gds").exists()


def test_unset_tmpdir_stops_the_layout(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "TMPDIR"}
    run = layout_bare(DESIGN, tmp_path / "x.gds", env)
    assert run.returncode != 0
    assert "not $TMPDIR" in run.stderr
    assert not (tmp_path / "x.gds").exists()


def test_launcher_removes_its_folder(tmp_path):
    before = set((ROOT / "build" / "tmp").glob("klayout.*"))
    run = subprocess.run([str(LAUNCHER), *arguments(DESIGN, tmp_path / "y.gds")], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    assert set((ROOT / "build" / "tmp").glob("klayout.*")) <= before
