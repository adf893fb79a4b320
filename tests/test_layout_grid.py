"""The layout script refuses a finger off the 10 nm grid, naming the device, and lays out the design."""
from layout_run import DESIGN, layout


def test_off_grid_finger_is_refused(cases, tmp_path):
    gds = tmp_path / "off_grid.gds"
    run = layout(cases / "off_grid.spice", gds)
    assert run.returncode != 0
    assert "XM5" in run.stderr and "291.25 nm" in run.stderr
    assert not gds.exists()


def test_design_is_laid_out(tmp_path):
    gds = tmp_path / "two_stage.gds"
    run = layout(DESIGN, gds)
    assert run.returncode == 0, run.stderr
    assert gds.stat().st_size > 10000
