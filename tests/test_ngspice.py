"""ngspice runs that read their figures, and runs that must fail."""

import pytest

from cutline.ngspice import NgspiceError, read_figures, run_deck

DIVIDER = """* divider: 1 V over 1k + 3k
V1 in 0 1
R1 in out 1k
R2 out 0 3k
.control
op
let vout_v = v(out)
print vout_v
{extra}
.endc
.end
"""


def deck(tmp_path, extra="", text=DIVIDER):
    path = tmp_path / "deck.sp"
    path.write_text(text.format(extra=extra))
    return path


def test_divider_prints_its_value(tmp_path):
    figures = run_deck(deck(tmp_path), tmp_path / "run", want=["vout_v"], timeout_s=60)
    assert figures["vout_v"] == pytest.approx(0.75, rel=1e-6)
    assert (tmp_path / "run" / ".spiceinit").is_file()
    assert (tmp_path / "run" / "run.log").is_file()


def test_include_resolves_from_the_deck_folder(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "div.spice").write_text(".subckt div a b\nR1 a b 1k\n.ends div\n")
    text = "* include\n.include cells/div.spice\nV1 in 0 1\nX1 in out div\nR2 out 0 1k\n.control\nop\nlet vout_v = v(out)\nprint vout_v\n.endc\n.end\n"
    figures = run_deck(deck(tmp_path, text=text), tmp_path / "run", want=["vout_v"], timeout_s=60)
    assert figures == {"vout_v": pytest.approx(0.5, rel=1e-6)}


def test_error_line_fails(tmp_path):
    with pytest.raises(NgspiceError, match="ngspice"):
        run_deck(deck(tmp_path, "let x = v(nonode)\nprint x"), tmp_path / "run", timeout_s=60)


def test_unknown_model_fails(tmp_path):
    text = DIVIDER.replace("R2 out 0 3k", "M1 out in 0 0 nomodel w=1u l=1u")
    with pytest.raises(NgspiceError):
        run_deck(deck(tmp_path, text=text), tmp_path / "run", want=["vout_v"], timeout_s=60)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(NgspiceError, match="no number"):
        run_deck(deck(tmp_path, 'echo "gain_db = 12.3.4"'), tmp_path / "run", timeout_s=60)


def test_empty_value_fails():
    with pytest.raises(NgspiceError, match="no number"):
        read_figures("gain_db = \n")


def test_nan_fails():
    with pytest.raises(NgspiceError, match="no number"):
        read_figures("gain_db = nan\n")


def test_complex_with_imaginary_part_fails():
    with pytest.raises(NgspiceError, match="no number"):
        read_figures("gain_db = 1.0e+01,2.0e-03\n")


def test_complex_with_zero_imaginary_part_reads():
    assert read_figures("gain_db = 1.0e+01,0.000000e+00\n") == {"gain_db": 10.0}


def test_missing_name_fails(tmp_path):
    with pytest.raises(NgspiceError, match="printed no ugf_mhz"):
        run_deck(deck(tmp_path), tmp_path / "run", want=["vout_v", "ugf_mhz"], timeout_s=60)


def test_no_output_fails(tmp_path):
    text = "* quiet\nV1 in 0 1\nR1 in 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(NgspiceError, match="no figure"):
        run_deck(deck(tmp_path, text=text), tmp_path / "run", timeout_s=60)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(NgspiceError, match="no deck"):
        run_deck(tmp_path / "none.sp", tmp_path / "run", timeout_s=60)


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(NgspiceError, match="exit code 3"):
        run_deck(deck(tmp_path, "quit 3"), tmp_path / "run", want=["vout_v"], timeout_s=60)


def test_name_printed_twice_fails():
    with pytest.raises(NgspiceError, match="twice"):
        read_figures("x = 1\nx = 2\n")


def test_failed_measure_fails_unless_may_fail(tmp_path):
    text = DIVIDER.replace("op\n", "tran 1u 10u\n").replace("let vout_v = v(out)", "let vout_v = v(out)[0]")
    path = deck(tmp_path, "meas tran never when v(out)=5", text)
    with pytest.raises(NgspiceError, match="never"):
        run_deck(path, tmp_path / "run1", timeout_s=60)
    figures = run_deck(path, tmp_path / "run2", want=["vout_v"], may_fail=["never"], timeout_s=60)
    assert "never" not in figures and figures["vout_v"] == pytest.approx(0.75, rel=1e-6)


def test_printed_failed_is_a_failed_measure():
    with pytest.raises(NgspiceError, match="gm_db"):
        read_figures("pm_deg = 6.0e+01\ngm_db = failed\n")
    assert read_figures("pm_deg = 6.0e+01\ngm_db = failed\n", may_fail=["gm_db"]) == {"pm_deg": 60.0}
    with pytest.raises(NgspiceError, match="printed no gm_db"):
        read_figures("pm_deg = 6.0e+01\ngm_db = failed\n", want=["gm_db"], may_fail=["gm_db"])


def test_watchdog_ends_a_long_run(tmp_path):
    text = "* long\nV1 in 0 sin(0 1 1meg)\nR1 in out 1k\nC1 out 0 1n\n.control\ntran 1p 10m\nprint v(out)[0]\n.endc\n.end\n"
    with pytest.raises(NgspiceError, match="watchdog"):
        run_deck(deck(tmp_path, text=text), tmp_path / "run", timeout_s=2)


def test_fixed_seed_repeats(tmp_path):
    text = "* seed\n.param r = agauss(0, 1, 1)\nV1 a 0 {{r}}\nR1 a 0 1k\n.control\nop\nlet va_v = v(a)\nprint va_v\n.endc\n.end\n"
    path = deck(tmp_path, text=text)
    one = run_deck(path, tmp_path / "run1", seed=3, timeout_s=60)["va_v"]
    two = run_deck(path, tmp_path / "run2", seed=3, timeout_s=60)["va_v"]
    other = run_deck(path, tmp_path / "run3", seed=4, timeout_s=60)["va_v"]
    assert one == two != other


def test_too_many_args_on_stderr_fails(tmp_path):
    # ngspice 45 drops a save line of too many names with only this line on stderr
    names = " ".join(f"v(n{i})" for i in range(5000))
    with pytest.raises(NgspiceError, match="too many args"):
        run_deck(deck(tmp_path, f"save {names}"), tmp_path / "run", want=["vout_v"], timeout_s=60)


def test_singular_matrix_solved_by_stepping_reads():
    err = ("Warning: singular matrix:  check node xdut.nz\n\nNote: Starting dynamic gmin stepping\n"
           "Note: Dynamic gmin stepping completed\n")
    assert read_figures("vos_mv = 1.0\n", err) == {"vos_mv": 1.0}


def test_singular_matrix_without_stepping_fails():
    with pytest.raises(NgspiceError, match="singular"):
        read_figures("vos_mv = 1.0\n", "Warning: singular matrix:  check node xdut.nz\n")
    # stepping that completed before the warning does not forgive it
    with pytest.raises(NgspiceError, match="singular"):
        read_figures("vos_mv = 1.0\n", "Note: Dynamic gmin stepping completed\n"
                     "Warning: singular matrix:  check node xdut.mir\n")


def test_singular_matrix_then_failed_stepping_fails():
    err = ("Warning: singular matrix:  check node xdut.nz\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting source stepping\nWarning: source stepping failed\n"
           "doAnalyses: op simulation(s) aborted\n")
    with pytest.raises(NgspiceError):
        read_figures("vos_mv = 1.0\n", err)
