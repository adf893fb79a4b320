"""Spec files, malformed cases and the locked signoff limits."""
import pytest

from cutline.spec import BINDING_ROWS, Difference, SpecError, compare_with_limits, load_spec


def test_default_spec_loads(default_spec_path):
    spec = load_spec(default_spec_path)
    assert spec.topology == "two_stage"
    assert (spec.supply_v, spec.load_pf, spec.vcm_v) == (1.2, 2.0, 0.6)
    assert spec.slew_step_v == (0.6, 0.75)
    assert spec.slew_output_v == (0.3, 0.9)
    assert [r.name for r in spec.binding] == list(BINDING_ROWS)
    assert [r.name for r in spec.stretch] == ["psrr_1k", "slew_rate", "noise_1m"]
    assert spec.corner_names() == ("tt_27", "tt_m40", "tt_125", "ss_m40", "ss_125",
                                   "ff_m40", "ff_125")
    offset = spec.row("offset_3sigma")
    assert (offset.samples, offset.statistic, offset.max) == (40, "3sigma", 10.0)
    s = spec.search
    assert (s.trials, s.ci_trials, s.batch) == (2000, 24, 8)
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


# supply, common mode and guard bands

def edited(tmp_path, default_spec_path, *changes):
    text = default_spec_path.read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "two_stage.yaml"
    path.write_text(text)
    return path


def test_a_nominal_supply_no_corner_runs_at_is_refused(tmp_path, default_spec_path):
    path = edited(tmp_path, default_spec_path, ("supply_v: 1.2 ", "supply_v: 1.3 "))
    with pytest.raises(SpecError, match=r"supply_v: 1.3 V: no corner runs at the nominal supply"):
        load_spec(path)


def test_the_design_corner_is_tt_at_27_c_and_the_nominal_supply(tmp_path, default_spec_path):
    assert load_spec(default_spec_path).design_corner.name == "tt_27"
    path = edited(tmp_path, default_spec_path,
                  ("tt_27:  {process: tt, temp_c:  27, vdd_v: 1.2,", "tt_27:  {process: tt, temp_c:  27, vdd_v: 1.08,"))
    assert load_spec(path).design_corner.name == "tt_m40"


def test_a_slew_step_over_a_corner_supply_is_refused(tmp_path, default_spec_path):
    path = edited(tmp_path, default_spec_path, ("slew_step_v: [0.6, 0.75]", "slew_step_v: [0.6, 1.1]"),
                  ("ss_125: {process: ss, temp_c: 125, vdd_v: 1.2,", "ss_125: {process: ss, temp_c: 125, vdd_v: 1.08,"))
    with pytest.raises(SpecError, match=r"corners.ss_125.vdd_v"):
        load_spec(path)


def test_the_slew_output_step_defaults_to_a_quarter_and_three_quarters_of_the_supply(tmp_path, default_spec_path):
    path = edited(tmp_path, default_spec_path, ("slew_output_v: [0.3, 0.9]", "# slew_output_v left out"))
    assert load_spec(path).slew_output_v == pytest.approx((0.3, 0.9))
    assert load_spec(path).canonical() == load_spec(default_spec_path).canonical()


@pytest.mark.parametrize("value, says", [("[0.9, 0.3]", "0 < low < high"), ("[0.3]", "expected \\[low, high\\]"),
                                         ("[0.3, 1.2]", "0 < low < high < supply"),
                                         ("[0.3, 1.08]", "corners.ss_m40_x.vdd_v|crossings.tt_m40_1v08.vdd_v")])
def test_a_slew_output_step_out_of_the_supply_is_refused(tmp_path, default_spec_path, value, says):
    path = edited(tmp_path, default_spec_path, ("slew_output_v: [0.3, 0.9]", f"slew_output_v: {value}"))
    with pytest.raises(SpecError, match=says):
        load_spec(path)


@pytest.mark.parametrize("guard, refused", [(150, True), (149.99, False), (160, True)])
def test_a_guard_band_that_leaves_no_room_is_refused(tmp_path, default_spec_path, guard, refused):
    path = edited(tmp_path, default_spec_path, ("supply_current: 10 ", f"supply_current: {guard} "))
    if refused:
        with pytest.raises(SpecError, match=r"search.guard_band.supply_current: .* leaves no room"):
            load_spec(path)
    else:
        assert load_spec(path).search.guard_band["supply_current"] == guard


def test_equal_specs_read_equal_and_one_edit_differs(tmp_path, default_spec_path, cases):
    yaml_spec, toml_spec = load_spec(default_spec_path), load_spec(cases / "spec_two_stage.toml")
    assert yaml_spec.canonical() == toml_spec.canonical() and yaml_spec.digest() == toml_spec.digest()
    path = edited(tmp_path, default_spec_path, ("load_pf: 2 ", "load_pf: 5 "))
    assert load_spec(path).digest() != yaml_spec.digest()


# the design centre of the search section

CENTRE_REFUSED = [
    (("headroom_mv: 50 ", "headroom_mv: 49.9 "), r"search.centre.headroom_mv: 49.9 mV: the least headroom is 50 mV"),
    (("gain_margin_db: 10 ", "gain_margin_db: 9.9 "), r"search.centre.gain_margin_db: 9.9 dB"),
    (("guard_band: {headroom: 5, gain_margin: 1}", "guard_band: {headroom: 5}"),
     r"search.centre.guard_band.gain_margin: missing"),
    (("ss_bcs_m40:   {process: ss", "tt_27:   {process: ss"), r"search.centre.crossings.tt_27: a crossing cannot"),
    (("simulated: [ss_125_1v08,", "simulated: [ss_125_1v09,"), r"search.centre.simulated: 'ss_125_1v09': no such"),
    (("ss_m40_1v08:  {process: ss, temp_c: -40, vdd_v: 1.08,", "ss_m40_1v08:  {process: ss, temp_c: -40, vdd_v: 0.7,"),
     r"search.centre.crossings.ss_m40_1v08.vdd_v: 0.7 V"),
    (("crossing_guard_band: {dc_gain: 0.5, ugf: 1,", "crossing_guard_band: {dc_gain: 0.5,"),
     r"search.centre.crossing_guard_band.ugf: missing"),
]


@pytest.mark.parametrize("change, says", CENTRE_REFUSED, ids=[c[1].split(":")[0] + str(k) for k, c in
                                                          enumerate(CENTRE_REFUSED)])
def test_a_malformed_centre_is_refused(tmp_path, default_spec_path, change, says):
    path = edited(tmp_path, default_spec_path, change)
    with pytest.raises(SpecError, match=says):
        load_spec(path)


def test_the_centre_of_the_default_spec(default_spec_path):
    spec = load_spec(default_spec_path)
    centre = spec.search.centre
    assert (centre.headroom_target_mv, centre.gain_margin_target_db) == (55, 11)
    assert len(centre.crossings) == 28 and len(spec.judged) == 35
    assert [c.name for c in spec.simulated][:7] == list(spec.corner_names())
    assert {c.name for c in spec.simulated[7:]} == set(centre.simulated)


def test_a_spec_without_a_centre_holds_the_least_one(tmp_path, default_spec_path):
    text = default_spec_path.read_text()
    path = tmp_path / "plain.yaml"
    path.write_text(text[:text.index("  # The design centre")])
    centre = load_spec(path).search.centre
    assert (centre.headroom_mv, centre.gain_margin_db, centre.crossings) == (50, 10, ())
    assert centre.guard_band == {"headroom": 0.0, "gain_margin": 0.0}


def test_a_settle_row_is_taken_with_its_unit_and_refused_with_another(tmp_path, default_spec_path):
    # DR13: a stretch row of a bench the project may add, in ns
    row = "  settle_1mv:     {figure: settle.ts_ns,       max: 50,   unit: ns}\n"
    path = edited(tmp_path, default_spec_path, ("  noise_1m:", row + "  noise_1m:"))
    assert load_spec(path).row("settle_1mv").unit == "ns"
    path = edited(tmp_path, default_spec_path, ("  noise_1m:", row.replace("unit: ns", "unit: us") + "  noise_1m:"))
    with pytest.raises(SpecError, match="wrong unit: settle.ts_ns is in ns"):
        load_spec(path)


def test_the_area_may_name_the_cell_or_the_topology(tmp_path, default_spec_path):
    text = default_spec_path.read_text()
    for name, figure in (("buf_a", "buf_a.area_um2"), ("buf_a", "two_stage.area_um2")):
        path = tmp_path / f"{name}.yaml"
        path.write_text(text.replace("two_stage.area_um2", figure))
        assert load_spec(path).row("area").figure == figure
    path.write_text(text.replace("two_stage.area_um2", "other.area_um2"))
    with pytest.raises(SpecError, match="the area of this spec is buf_a.area_um2"):
        load_spec(path)
