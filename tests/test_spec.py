"""Spec files, malformed cases and the locked signoff limits."""
import pytest

from cutline.spec import BINDING_ROWS, Difference, SpecError, compare_with_limits, load_spec


def test_default_spec_loads(default_spec_path):
    spec = load_spec(default_spec_path)
    assert spec.topology == "two_stage"
    assert (spec.supply_v, spec.load_pf, spec.vcm_v) == (1.2, 2.0, 0.6)
    assert spec.slew_step_v == (0.5, 0.7)
    assert [r.name for r in spec.binding] == list(BINDING_ROWS)
    assert [r.name for r in spec.stretch] == ["psrr_1k", "slew_rate", "noise_1m"]
    assert spec.corner_names() == ("tt_27", "tt_m40", "tt_125", "ss_m40", "ss_125",
                                   "ff_m40", "ff_125")
    offset = spec.row("offset_3sigma")
    assert (offset.samples, offset.statistic, offset.max) == (40, "3sigma", 10.0)
    s = spec.search
    assert (s.trials, s.ci_trials, s.batch) == (300, 24, 8)
    assert set(s.guard_band) == set(BINDING_ROWS)


def test_toml_copy_equals_yaml(default_spec_path, cases):
    assert load_spec(cases / "spec_two_stage.toml") == load_spec(default_spec_path)


# case file, key, words of the reason
REFUSED = [
    ("spec_unknown_key.yaml", "binding.ugf.mni", "unknown key"),
    ("spec_missing_row.yaml", "binding.phase_margin", "missing binding row"),
    ("spec_wrong_unit.yaml", "binding.ugf.unit", "wrong unit"),
    ("spec_negative_max.yaml", "binding.supply_current.max", "wrong sign"),
    ("spec_negative_min.yaml", "binding.ugf.min", "wrong sign"),
    ("spec_garbled.yaml", "line 11", "flow mapping from line 10"),
    ("spec_garbled.toml", "line 2", "garbled TOML"),
    ("spec_absent.yaml", "(file)", "no such file"),
]


@pytest.mark.parametrize("name, key, reason", REFUSED, ids=[c[0] for c in REFUSED])
def test_malformed_spec_is_refused(cases, name, key, reason):
    path = cases / name
    with pytest.raises(SpecError) as e:
        load_spec(path)
    assert (e.value.path, e.value.key) == (str(path), key)
    assert reason in e.value.reason
    assert str(e.value).startswith(f"{path}: {key}: ")


def test_absent_case_really_is_absent(cases):
    assert not (cases / "spec_absent.yaml").exists()


def test_spec_equals_locked_limits(default_spec_path, limits_path):
    assert compare_with_limits(load_spec(default_spec_path), limits_path) == []


def test_limit_one_unit_off_is_a_difference(cases, limits_path):
    spec = load_spec(cases / "spec_dc_gain_59.yaml")
    assert compare_with_limits(spec, limits_path) == [Difference("dc_gain.min", 59.0, 60.0)]
