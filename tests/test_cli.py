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
