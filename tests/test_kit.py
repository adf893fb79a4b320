"""Paths, ngspice environment and corner sections of the ihp-sg13g2 kit."""
import re

import pytest

from cutline import kit
from cutline.spec import load_spec


@pytest.fixture
def corners(default_spec_path):
    return load_spec(default_spec_path).corners


@pytest.mark.parametrize("corner, sections", [
    ("tt_27", ["mos_tt", "res_typ", "cap_typ"]),
    ("ss_125", ["mos_ss", "res_wcs", "cap_wcs"]),
    ("ff_m40", ["mos_ff", "res_bcs", "cap_bcs"]),
])
def test_corner_maps_to_sections(corners, corner, sections):
    models = kit.models_dir()
    files = ["cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"]
    assert kit.corner_lib_lines(corner, corners) == [
        f".lib {models / f} {s}" for f, s in zip(files, sections)]


def test_every_section_is_in_the_kit():
    models = kit.models_dir()
    for table in (kit.MOS_SECTIONS, kit.RES_SECTIONS, kit.CAP_SECTIONS):
        for name, section in table.values():
            text = (models / name).read_text(errors="replace")
            assert re.search(rf"^\.lib\s+{section}\s*$", text, re.I | re.M), (name, section)


def test_unknown_corner_raises(corners):
    with pytest.raises(kit.KitError, match="xx_99: unknown corner"):
        kit.corner_lib_lines("xx_99", corners)


def test_wrong_kit_raises():
    with pytest.raises(kit.KitError, match="nokit: unknown kit"):
        kit.kit_dir("nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.ngspice_env(kit="nokit")


def test_kit_not_installed_raises(tmp_path):
    with pytest.raises(kit.KitError, match="not found"):
        kit.kit_dir(root=tmp_path)


def test_ngspice_env():
    env = kit.ngspice_env(base={"PATH": "/usr/bin", "PDK": "other"})
    assert env["PDK"] == "ihp-sg13g2"
    assert env["OMP_NUM_THREADS"] == "1"
    assert env["PATH"] == "/usr/bin"
    assert (kit.pdk_root() / "ihp-sg13g2").samefile(f"{env['PDK_ROOT']}/ihp-sg13g2")


def test_spiceinit_copied(tmp_path):
    run = tmp_path / "run" / "tt_27"
    copy = kit.copy_spiceinit(run)
    assert copy == run / ".spiceinit"
    text = copy.read_text()
    assert text.startswith((kit.ngspice_dir() / ".spiceinit").read_text())
    assert text.rstrip().endswith("set num_threads=1")
