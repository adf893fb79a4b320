"""The layout script refuses a finger or an Rz off the 10 nm grid, naming the device, and lays out the design."""
import pytest

from layout_run import DESIGN, layout


@pytest.mark.parametrize("case, device, words", [("off_grid", "XM5", "291.25 nm"),
                                                  ("off_grid_rz", "XRz", "10 nm grid")])
def test_off_grid_size_is_refused(cases, tmp_path, case, device, words):
    gds = tmp_path / f"{case}.gds"
    run = layout(cases / f"{case}.spice", gds)
    assert run.returncode != 0
    assert device in run.stderr and words in run.stderr
    assert not gds.exists()


def test_design_is_laid_out(tmp_path):
    gds = tmp_path / "two_stage.gds"
    run = layout(DESIGN, gds)
    assert run.returncode == 0, run.stderr
    assert gds.stat().st_size > 10000


def test_rz_pieces_sum_to_the_netlist_length():
    from cutline.layout.plan import Rz
    for total, pieces in ((26170, 3), (26160, 3), (218010, 11), (5000, 1), (15010, 3)):
        lengths = Rz(pieces, total, "strip", False).lengths
        assert sum(lengths) == total and len(lengths) == pieces
        assert max(lengths) - min(lengths) <= 10 and all(v % 10 == 0 for v in lengths)
