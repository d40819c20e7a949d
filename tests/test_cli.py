import fcntl
import os
import re
import shutil
import signal
import subprocess
import sys
import time

import pytest

from marginsizer import checks, cli, devices, equations, kit, polyphase, predict, sizes
from marginsizer.checks import Tolerance
from marginsizer.devices import FtPoint


def test_help_shows_defaults_and_the_version(capsys):
    with pytest.raises(SystemExit) as done:
        cli.main(["size", "--help"])
    assert done.value.code == 0
    text = capsys.readouterr().out
    assert "(default: design/spec.toml)" in text and "search_runs of the input" in text
    with pytest.raises(SystemExit):
        cli.main(["--version"])
    assert capsys.readouterr().out.strip() == "marginsizer 0.1.0"


def test_jobs_limit_the_parallel_runs(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(cli.simulate, "JOBS", 8)
    monkeypatch.setattr(cli.sizes, "read", lambda path: seen.append(cli.simulate.JOBS) or {})
    cli.main(["--jobs", "2", "netlist", "--cells", str(tmp_path)])
    assert seen == [2]
    assert cli.main(["--jobs", "0", "netlist"]) == 2


@pytest.fixture
def quiet_check(monkeypatch):
    """check with every simulation replaced, the mixer's comparisons given by the test."""
    found = {}
    monkeypatch.setattr(checks, "run_checks", lambda *arguments, **keywords: list(found["rows"]))
    monkeypatch.setattr(checks, "bias_rows", lambda *arguments, **keywords: [])
    cell = sizes.read("design/sizes.toml")["lo_polyphase"]

    def balance(netlist, corners, workdir):
        return {corner.name: equations.balance_frequency_hz(*polyphase.drawn_values(cell, kit.passives(corner)))
                for corner in corners}

    monkeypatch.setattr(predict, "simulate_balance", balance)
    monkeypatch.setattr(devices, "peak_ft", lambda corner, vce, workdir: (2.6, 350.0))
    monkeypatch.setattr(devices, "ft_sweep", lambda corner, vce, currents, workdir: [FtPoint(2.6, 350.0, 351.0)])
    return found


def test_check_fails_when_a_comparison_misses(quiet_check, tmp_path, capsys):
    quiet_check["rows"] = [checks.compare("gain with follower, typical", 3.0, 1.0, "dB", Tolerance(1.5, unit="dB")),
                           checks.compare("IF pole, typical", 40.0, 39.0, "GHz", Tolerance(10, relative=True))]
    assert cli.main(["check", "--workdir", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "outside tolerance: gain with follower, typical" in lines
    assert "outside tolerance: IF pole, typical" not in lines
    assert lines[-1] == "7 of 8 comparisons within tolerance"


def test_check_passes_when_every_comparison_holds(quiet_check, tmp_path, capsys):
    quiet_check["rows"] = [checks.compare("IF pole, typical", 40.0, 39.0, "GHz", Tolerance(10, relative=True))]
    assert cli.main(["check", "--workdir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert not [line for line in lines if line.startswith("outside tolerance")]
    assert lines[-1] == "7 of 7 comparisons within tolerance"


def test_jobs_after_the_command(tmp_path, monkeypatch):
    seen = []
    read = cli.sizes.read
    monkeypatch.setattr(cli.simulate, "JOBS", 8)
    monkeypatch.setattr(cli.sizes, "read", lambda path: seen.append(cli.simulate.JOBS) or read(path))
    assert cli.main(["netlist", "--jobs", "3", "--cells", str(tmp_path)]) == 0
    assert cli.main(["--jobs", "5", "netlist", "--cells", str(tmp_path)]) == 0
    assert seen == [3, 5]
    assert cli.main(["netlist", "--jobs", "0"]) == 2
    for command in ("size", "check"):
        assert cli.parser().parse_args([command, "--jobs", "3"]).jobs == 3


@pytest.mark.parametrize("target", ["size", "check"])
def test_make_passes_jobs_only_when_given(target):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("JOBS", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    def recipe(*extra):
        done = subprocess.run(["make", "-n", target, "PYTHON=python3", *extra], env=environment,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        return done.stdout.splitlines()

    assert f"python3 -m marginsizer.cli {target} --jobs 3" in recipe("JOBS=3")
    assert f"python3 -m marginsizer.cli {target}" in recipe()


# one run per work folder

@pytest.fixture
def no_search(no_simulation, monkeypatch):
    def refuse(*arguments, **keywords):
        raise no_simulation()

    monkeypatch.setattr(cli, "size_mixer", refuse)
    return no_simulation


@pytest.mark.parametrize("command", ["size", "check"])
def test_second_run_in_a_work_folder_stops_at_once(tmp_path, capsys, no_search, command):
    workdir = tmp_path / "run"
    workdir.mkdir()
    outputs = ["--sizes", str(tmp_path / "sizes.toml"), "--cells", str(tmp_path / "cells"),
               "--quad-load", str(tmp_path / "quad_load.spice"), "--table", str(tmp_path / "predicted.md")]
    if command == "size":
        shutil.copy("design/sizes.toml", tmp_path / "sizes.toml")
    arguments = [command, "--workdir", str(workdir)] + (outputs if command == "size" else [])
    with open(workdir / "marginsizer.lock", "a") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        assert cli.main(arguments) == 1
    message = capsys.readouterr().err
    assert (f"marginsizer: error: {workdir}: another marginsizer run is using this work folder; wait for it to "
            "end or give another --workdir") in message
    assert not (tmp_path / "predicted.md").exists()
    # the lock goes with the run that held it
    with pytest.raises(no_search):
        cli.main(arguments)


# Ctrl-C

FAKE_NGSPICE = """#!/bin/sh
echo $$ >> "$FAKE_NGSPICE_LOG"
exec sleep 600
"""


def alive(pid):
    try:
        state = open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


@pytest.mark.parametrize("command, started", [
    # check starts its first batch of runs on the worker threads, two at a time
    (["check", "--jobs", "2"], 2),
    # size starts with the base sweep of the fT sweep, one run on the main thread
    (["size", "--jobs", "2"], 1),
])
def test_interrupt_ends_the_runs_and_writes_nothing(tmp_path, command, started):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(FAKE_NGSPICE)
    (folder / "ngspice").chmod(0o755)
    log = tmp_path / "ngspice.pids"
    log.touch()
    shutil.copy("design/sizes.toml", tmp_path / "sizes.toml")
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}", FAKE_NGSPICE_LOG=str(log))
    # check reads the committed netlists, and size writes its own
    cells = tmp_path / "cells" if command[0] == "size" else "cells"
    outputs = ["--sizes", str(tmp_path / "sizes.toml"), "--cells", str(cells), "--workdir", str(tmp_path / "run")]
    if command[0] == "size":
        outputs += ["--quad-load", str(tmp_path / "quad_load.spice"), "--table", str(tmp_path / "predicted.md")]
    # a background job of a non-interactive shell starts with SIGINT ignored, and its children inherit that
    process = subprocess.Popen([sys.executable, "-m", "marginsizer.cli", *command, *outputs], env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        # wait, with a generous guard, until the fake runs have started
        for _ in range(1200):
            if len(log.read_text().split()) >= started or process.poll() is not None:
                break
            time.sleep(0.1)
        assert process.poll() is None, process.communicate()[1]
        process.send_signal(signal.SIGINT)
        out, err = process.communicate(timeout=120)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
        pids = [int(pid) for pid in log.read_text().split()]
        for pid in pids:
            if alive(pid):
                os.kill(pid, signal.SIGKILL)
    assert process.returncode == 130
    assert err.splitlines()[-1] == "marginsizer: interrupted"
    assert "Traceback" not in err
    assert len(pids) == started
    assert not [pid for pid in pids if alive(pid)]
    assert (tmp_path / "sizes.toml").read_text() == open("design/sizes.toml").read()
    assert not (tmp_path / "predicted.md").exists() and not (tmp_path / "cells").exists()


# bench files of a trial written elsewhere

def test_netlist_elsewhere_leaves_the_benches_alone(tmp_path, monkeypatch, capsys):
    # run from the test's own folder, so that a bench file written by default lands there, not in the project
    sizes_path = str(tmp_path / "sizes.toml")
    shutil.copy("design/sizes.toml", sizes_path)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["netlist", "--sizes", sizes_path, "--cells", "trial"]) == 0
    assert not (tmp_path / "benches").exists()
    assert sorted(path.name for path in (tmp_path / "trial").iterdir()) == [
        "bias_dist.spice", "lo_polyphase.spice", "quad_load.spice", "shm_core.spice", "shm_core_noise.spice"]
    assert "wrote trial/quad_load.spice" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("command", ["size", "netlist"])
@pytest.mark.parametrize("cells, quad_load, expected", [
    (None, None, "benches/quad_load.spice"),
    ("./cells/", None, "benches/quad_load.spice"),
    ("build/trial", None, "build/trial/quad_load.spice"),
    ("build/trial", "build/load.spice", "build/load.spice"),
])
def test_quad_load_goes_beside_cells_written_elsewhere(command, cells, quad_load, expected):
    given = [command] + (["--cells", cells] if cells else []) + (["--quad-load", quad_load] if quad_load else [])
    assert cli.quad_load_path(cli.parser().parse_args(given)) == expected


# a Python without the project's packages

def test_make_names_the_missing_package(tmp_path):
    hidden = tmp_path / "hidden" / "scipy"
    hidden.mkdir(parents=True)
    (hidden / "__init__.py").write_text("raise ModuleNotFoundError(\"No module named 'scipy'\", name='scipy')\n")
    python = tmp_path / "python"
    python.write_text(f"#!/bin/sh\nPYTHONPATH={hidden.parent}:{os.getcwd()} exec {sys.executable} \"$@\"\n")
    python.chmod(0o755)
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("PYTHON", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    done = subprocess.run(["make", "-s", "-f", os.path.abspath("Makefile"), "netlist", f"PYTHON={python}",
                           f"SIZES={os.path.abspath('design/sizes.toml')}"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "Traceback" not in done.stderr
    assert (f"marginsizer: error: {sys.executable} has no module scipy; PYTHON must name a Python with the "
            "project's packages (pyproject.toml), or be left unset so that make uses .venv") in done.stderr
    assert not (tmp_path / "cells").exists()


# help texts

def test_top_level_help_points_to_the_options_of_each_command(capsys):
    with pytest.raises(SystemExit):
        cli.main(["--help"])
    assert "marginsizer COMMAND --help" in " ".join(capsys.readouterr().out.split())


def plain_make(*arguments):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", *arguments], env=environment, capture_output=True, text=True)


def make_help():
    done = plain_make("-s", "help")
    assert done.returncode == 0, done.stderr
    return {line.split()[1]: line for line in done.stdout.splitlines()}


def test_make_help_names_what_size_and_netlist_write():
    lines = make_help()
    assert "bias block" in lines["size"]
    assert "benches/quad_load.spice" in lines["netlist"] and "benches/shm_core_noise.spice" in lines["netlist"]


def test_install_time_of_make_and_readme_agree():
    done = plain_make("-n", "-B", ".venv/.installed")
    found = re.search(r"which takes about (\d+) s", done.stdout)
    assert found, done.stdout
    assert f"That first run takes about {found.group(1)} s" in open("README.md").read()


def test_search_line_and_summary_print_the_same_margin(tmp_path, capsys):
    rows = cli.search.spec_rows()
    evaluator = cli.search.Evaluator([kit.TYPICAL], tmp_path, 100, polyphase="", rows=rows, progress=True)
    trial = cli.search.Trial(cli.search.mixer.Core(), cli.search.Worst(0.0001, "if_bandwidth", "typical"), True, 34)
    evaluator.record(trial)
    searched = re.search(r"worst (\S+) ", capsys.readouterr().err).group(1)
    summary = re.search(r"with margin (\S+)", cli.outcome(trial, rows, 34, time.monotonic())).group(1)
    assert searched == summary
