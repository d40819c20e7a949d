import shutil

import pytest

from marginsizer import benches, checks, cli, polyphase, predict


def size_arguments(tmp_path, *extra):
    shutil.copy("design/sizes.toml", tmp_path / "sizes.toml")
    return ["size", "--sizes", str(tmp_path / "sizes.toml"), "--cells", str(tmp_path / "cells"),
            "--workdir", str(tmp_path / "run"), "--table", str(tmp_path / "predicted.md"),
            "--faults", str(tmp_path / "faults"), *extra]


def check_arguments(tmp_path, *extra):
    return ["check", "--workdir", str(tmp_path / "run"), *extra]


# empty path options

@pytest.mark.parametrize("option", ["--workdir", "--cells", "--sizes", "--spec", "--quad-load"])
def test_empty_path_fails_and_leaves_the_root_alone(tmp_path, capsys, monkeypatch, no_simulation, option):
    arguments = size_arguments(tmp_path)
    # run from the test's own folder, so that a lock or faults folder left by the command would show
    monkeypatch.chdir(tmp_path)
    if option in arguments:
        arguments[arguments.index(option) + 1] = ""
    else:
        arguments += [option, ""]
    with pytest.raises(SystemExit) as done:
        cli.main(arguments)
    assert done.value.code == 2
    assert f"argument {option}: must name a file or folder, not an empty string" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["sizes.toml"]


def test_empty_workdir_of_check_fails(tmp_path, capsys, no_simulation):
    with pytest.raises(SystemExit) as done:
        cli.main(["check", "--workdir", ""])
    assert done.value.code == 2
    assert "argument --workdir: must name a file or folder" in capsys.readouterr().err


# the LO swing of check

@pytest.mark.parametrize("value", ["nan", "inf", "-1", "0", "1.001", "abc"])
def test_lo_swing_outside_its_range_fails(tmp_path, capsys, no_simulation, value):
    with pytest.raises(SystemExit) as done:
        cli.main(check_arguments(tmp_path, f"--lo-peak-v={value}"))
    assert done.value.code == 2
    assert "argument --lo-peak-v: must " in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("value", ["0.001", "1"])
def test_lo_swing_inside_its_range_reaches_the_runs(tmp_path, no_simulation, value):
    with pytest.raises(no_simulation):
        cli.main(check_arguments(tmp_path, f"--lo-peak-v={value}"))


# inputs of check before its first run

def test_missing_sizes_file_fails_before_any_run(tmp_path, capsys, no_simulation):
    missing = tmp_path / "none.toml"
    assert cli.main(check_arguments(tmp_path, "--sizes", str(missing))) == 1
    assert f"marginsizer: error: {missing}: file not found" in capsys.readouterr().err


@pytest.fixture
def cells_copy(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree("cells", folder)
    return folder


@pytest.mark.parametrize("name, text, words", [
    ("lo_polyphase", "", "the netlist of lo_polyphase is empty"),
    ("lo_polyphase", "* cut off\n", "holds no .subckt lo_polyphase"),
    ("bias_dist", None, "netlist of bias_dist not found"),
])
def test_bad_cell_netlist_fails_before_any_run(tmp_path, capsys, no_simulation, cells_copy, name, text, words):
    path = cells_copy / f"{name}.spice"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    assert cli.main(check_arguments(tmp_path, "--cells", str(cells_copy))) == 1
    assert f"marginsizer: error: {path}: {words}" in capsys.readouterr().err


def test_sizes_without_the_polyphase_fail_before_any_run(tmp_path, capsys, no_simulation):
    path = tmp_path / "sizes.toml"
    text = open("design/sizes.toml").read()
    path.write_text(text[text.index("[shm_core]"):])
    assert cli.main(check_arguments(tmp_path, "--sizes", str(path))) == 1
    assert f"marginsizer: error: {path}: holds no [lo_polyphase], which check needs" in capsys.readouterr().err


# benches

@pytest.mark.parametrize("bench, words", [
    ("tests/cases/bench_empty.sp", "the bench is empty"),
    ("tests/cases/bench_comments_only.sp", "the bench holds a title line and comments, and nothing to simulate"),
    ("benches/balance.sp", "the bench writes balance.data, not the iq.data that the tool reads"),
    ("tests/cases/no_such_bench.sp", "bench not found"),
])
def test_size_refuses_a_bad_iq_bench_before_any_run(tmp_path, capsys, monkeypatch, no_simulation, bench, words):
    monkeypatch.setattr(benches, "IQ", bench)
    assert cli.main(size_arguments(tmp_path)) == 1
    assert f"marginsizer: error: {bench}: {words}" in capsys.readouterr().err
    assert open(tmp_path / "sizes.toml").read() == open("design/sizes.toml").read()
    assert not (tmp_path / "cells").exists() and not (tmp_path / "predicted.md").exists()


def test_check_refuses_a_bad_bench_before_any_run(tmp_path, capsys, monkeypatch, no_simulation):
    monkeypatch.setattr(predict, "BALANCE", "tests/cases/bench_empty.sp")
    assert cli.main(check_arguments(tmp_path)) == 1
    assert "marginsizer: error: tests/cases/bench_empty.sp: the bench is empty" in capsys.readouterr().err
    monkeypatch.setitem(checks.BENCHES, "pole", "benches/balance.sp")
    monkeypatch.setattr(predict, "BALANCE", "benches/balance.sp")
    assert cli.main(check_arguments(tmp_path)) == 1
    assert "benches/balance.sp: the bench writes balance.data, not the pole.data" in capsys.readouterr().err


def test_bench_with_an_ngspice_error_still_runs(tmp_path, monkeypatch, no_simulation):
    # no wrdata line at all: ngspice's own error names the cause, so the bench goes to the run
    monkeypatch.setattr(benches, "IQ", "tests/cases/bench_ngspice_error.sp")
    with pytest.raises(no_simulation):
        cli.main(size_arguments(tmp_path))


# specification input

@pytest.mark.parametrize("command", [size_arguments, check_arguments])
@pytest.mark.parametrize("case, line, words", [
    ("tests/cases/spec_misspelt_lo_key.toml", 5, "unknown key powr_dbm in [lo]; [lo] takes frequency_ghz, power_dbm "
                                                 "and source_ohm"),
    ("tests/cases/spec_byte_order_mark.toml", 1, "starts with a UTF-8 byte-order mark, which TOML does not allow"),
])
def test_specification_fault_names_its_cause(tmp_path, capsys, no_simulation, command, case, line, words):
    assert cli.main(command(tmp_path, "--spec", case)) == 1
    message = capsys.readouterr().err
    assert f"marginsizer: error: {case}:{line}: {words}" in message
    assert "missing key" not in message


def test_misspelt_key_is_unknown_to_the_reader():
    with pytest.raises(cli.InputError, match=r"unknown key powr_dbm in \[lo\]"):
        polyphase.read_spec("tests/cases/spec_misspelt_lo_key.toml")
