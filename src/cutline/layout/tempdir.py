"""The temporary folder of a KLayout run."""
import os
import tempfile


def require_own_tempdir(fail):
    # Python's tempfile falls back to /tmp without a word when $TMPDIR is unset or missing, and
    # there parallel runs delete each other's PCell modules; scripts/klayout-run makes one a run.
    wanted = os.environ.get("TMPDIR", "")
    used = tempfile.gettempdir()
    if not wanted or not os.path.isdir(wanted) or not os.path.samefile(wanted, used):
        fail(f"the temporary folder in use is {used}, not $TMPDIR ({wanted or 'unset'}); "
             "start KLayout through scripts/klayout-run")
