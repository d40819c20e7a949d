import pytest

from marginsizer import cli, polyphase, search
from marginsizer.errors import InputError


def run_size(workspace, spec, *extra):
    return cli.main(["size", "--spec", str(spec), "--sizes", str(workspace / "sizes.toml"),
                     "--cells", str(workspace / "cells"), "--quad-load", str(workspace / "quad_load.spice"),
                     "--workdir", str(workspace / "run"), "--table", str(workspace / "predicted.md"), *extra])


def assert_nothing_written(workspace):
    assert (workspace / "sizes.toml").read_text() == open("design/sizes.toml").read()
    assert not (workspace / "predicted.md").exists()
    assert not list((workspace / "cells").iterdir())


@pytest.mark.parametrize("case, line, words", [
    ("tests/cases/spec_unknown_mixer_key.toml", 19, "unknown key search_run in [mixer]"),
    ("tests/cases/spec_unknown_lo_key.toml", 4, "unknown key powr_dbm in [lo]"),
    ("tests/cases/spec_unknown_table.toml", 20, "unknown table [mixr]"),
    ("tests/cases/spec_unknown_top_key.toml", 1, "unknown key search_run outside the tables"),
    ("tests/cases/spec_nan_frequency.toml", 2, "lo.frequency_ghz must be a finite number, not nan"),
    ("tests/cases/spec_fractional_runs.toml", 17, "mixer.search_runs must be a whole number from 1 to 100000, "
                                                  "not 10.9"),
    ("tests/cases/spec_retired_phase_key.toml", 16, "polyphase.phase_error_max_deg is no longer read: the phase limit is "
                                                    "the phase_error row of the specification"),
    ("tests/cases/spec_too_few_runs.toml", 17, "search_runs = 36 is fewer than the 74 ngspice runs"),
])
def test_bad_input_fails_before_any_simulation(workspace, capsys, no_simulation, case, line, words):
    assert run_size(workspace, case) == 1
    message = capsys.readouterr().err
    assert f"marginsizer: error: {case}:{line}: " in message
    assert words in message
    assert_nothing_written(workspace)


def test_unknown_key_names_the_known_ones():
    with pytest.raises(InputError) as error:
        search.read_spec("tests/cases/spec_unknown_mixer_key.toml")
    assert error.value.line == 19
    assert "[mixer] takes tail_vdsat_v, density_vce_v, search_runs and seed" in error.value.message
    with pytest.raises(InputError) as error:
        polyphase.read_spec("tests/cases/spec_unknown_lo_key.toml")
    assert error.value.line == 4


def test_every_reader_refuses_an_unknown_table():
    for reader in (polyphase.read_spec, search.read_spec):
        with pytest.raises(InputError, match=r"unknown table \[mixr\]"):
            reader("tests/cases/spec_unknown_table.toml")


@pytest.mark.parametrize("old, new, line", [
    ("power_dbm = 0.0", "power_dbm = nan", 3),
    ("source_ohm = 100.0", "source_ohm = -nan", 4),
    ("resistor_range_ohm = [25.0, 400.0]", "resistor_range_ohm = [nan, 400.0]", 12),
    ("resistor_range_ohm = [25.0, 400.0]", "resistor_range_ohm = [25.0, inf]", 12),
    ("tail_vdsat_v = 0.2", "tail_vdsat_v = nan", 15),
])
def test_values_that_are_not_finite_fail(tmp_path, old, new, line):
    text = open("tests/cases/spec_too_few_runs.toml").read()
    assert old in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(InputError) as error:
        polyphase.read_spec(path)
        search.read_spec(path)
    assert error.value.line == line


def test_byte_that_is_not_utf8_names_its_line(workspace, capsys, no_simulation):
    path = workspace / "spec.toml"
    text = open("tests/cases/spec_too_few_runs.toml").read().replace("search_runs = 36", "search_runs = 360")
    path.write_bytes(text.encode().replace(b"power_dbm = 0.0", b"power_dbm = 0.0 # \xff dBm"))
    assert run_size(workspace, path) == 1
    message = capsys.readouterr().err
    assert f"marginsizer: error: {path}:3: byte 0xff is not UTF-8" in message
    assert "Traceback" not in message
    assert_nothing_written(workspace)


@pytest.mark.parametrize("runs, code, words", [
    ("0", 2, "--runs must be at least 1, not 0"),
    ("-5", 2, "--runs must be at least 1, not -5"),
    ("36", 1, "--runs: 36 is fewer than the 74 ngspice runs that judging one core takes"),
])
def test_runs_too_few_to_judge_a_core_fail(workspace, capsys, no_simulation, runs, code, words):
    assert run_size(workspace, "design/spec.toml", "--runs", runs) == code
    assert f"marginsizer: error: {words}" in capsys.readouterr().err
    assert_nothing_written(workspace)


def test_runs_enough_to_judge_a_core_reach_the_simulations(workspace, no_simulation, tmp_path):
    with pytest.raises(no_simulation):
        run_size(workspace, "design/spec.toml", "--runs", "74")
    path = tmp_path / "spec.toml"
    path.write_text(open("tests/cases/spec_too_few_runs.toml").read().replace("search_runs = 36", "search_runs = 74"))
    with pytest.raises(no_simulation):
        run_size(workspace, path)


def test_fractional_runs_on_the_command_line_fail(workspace, capsys, no_simulation):
    with pytest.raises(SystemExit) as done:
        run_size(workspace, "design/spec.toml", "--runs", "10.9")
    assert done.value.code == 2
    assert "invalid int value: '10.9'" in capsys.readouterr().err


def test_a_polyphase_key_that_is_not_a_table_fails(tmp_path):
    path = tmp_path / "spec.toml"
    text = open("design/spec.toml").read()
    start = text.index("[polyphase]")
    end = text.index("[mixer]")
    path.write_text("polyphase = 3\n" + text[:start] + text[end:])
    with pytest.raises(InputError, match="polyphase"):
        polyphase.read_spec(path)
