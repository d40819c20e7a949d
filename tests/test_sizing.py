import errno
import os
import re
import shutil
import stat
import tempfile
from pathlib import Path

import pytest

from marginsizer import benches, cells, checks, cli, equations, faults, kit, mixer, netlist, polyphase, predict, search
from marginsizer import sizes
from marginsizer import specification
from marginsizer.errors import InputError
from marginsizer.wrdata import read_wrdata

SPEC = "design/spec.toml"


def test_source_voltage_for_zero_dbm():
    # 1 mW available from 100 ohm differential: 0.894 V peak open circuit, 0.447 V per side
    assert equations.source_peak_per_side_v(0.0, 100.0) == pytest.approx(0.4472, abs=1e-4)


def test_unloaded_input_admittance_and_swing():
    # omega R C = 1 at R = 100 ohm gives 10 + j10 mS per side, 0.283 V at the input, 0.2 V out
    frequency = 46e9
    capacitance = equations.balance_capacitance_f(frequency, 100.0)
    response = equations.polyphase_response(frequency, 100.0, capacitance, 0.0, 100.0)
    assert response.input_admittance_s == pytest.approx(0.01 + 0.01j)
    assert abs(response.input_v) == pytest.approx(0.2828, abs=1e-4)
    assert response.swing_v == pytest.approx(0.2, abs=1e-4)
    assert response.phase_deg == pytest.approx(90.0)


def test_loaded_swing_of_the_plan():
    # 2.6 mS and 32 fF per output leave 10 / |12.6 + j19.4| of the unloaded 0.283 V
    frequency = 46e9
    capacitance = equations.balance_capacitance_f(frequency, 100.0)
    load = equations.load_admittance_s(frequency, 2.6e-3, 32e-15)
    response = equations.polyphase_response(frequency, 100.0, capacitance, 0.0, 100.0, load)
    assert response.swing_v == pytest.approx(0.123, abs=0.002)


def test_balance_is_omega_rc_one():
    capacitance = equations.balance_capacitance_f(46e9, 100.0)
    assert capacitance == pytest.approx(34.6e-15, rel=1e-3)
    assert equations.balance_frequency_hz(100.0, capacitance) == pytest.approx(46e9)


def test_passive_formulas_invert():
    passives = kit.passives()
    length = passives.rppd_length_um(100.0, 4.0)
    assert passives.rppd_ohm(4.0, length) == pytest.approx(100.0)
    side = passives.cmim_side_um(35e-15)
    assert passives.cmim_f(side, side) == pytest.approx(35e-15)


def test_sized_network_balances_at_the_lo():
    spec = polyphase.read_spec(SPEC)
    passives = kit.passives()
    cell = polyphase.size(spec, passives)
    prediction = polyphase.predict(cell, spec, passives)
    assert prediction["balance_ghz"] == pytest.approx(46.0, rel=0.01)
    assert prediction["phase_error_deg"] < 0.01


def test_best_resistance_beats_its_neighbours():
    spec = polyphase.read_spec(SPEC)
    best = polyphase.best_resistance_ohm(spec)

    def swing(resistance):
        capacitance = equations.balance_capacitance_f(spec.frequency_hz, resistance)
        return equations.polyphase_response(spec.frequency_hz, resistance, capacitance, spec.power_dbm,
                                            spec.source_ohm, spec.load_s).swing_v

    assert swing(best) >= swing(best * 0.8)
    assert swing(best) >= swing(best * 1.25)


def test_doubled_fault_is_predicted_past_the_limit(tmp_path):
    spec = polyphase.read_spec(SPEC)
    text = open("design/sizes.toml").read()
    cell = sizes.read("design/sizes.toml")["lo_polyphase"]
    copy = faults.planted_sizes("tests/faults/polyphase_cap_doubled.patch", text, tmp_path / "copy")
    faulty = sizes.read(copy)["lo_polyphase"]
    assert (faulty.devices["CQP"].length_um, cell.devices["CQP"].length_um) == (9.48, 4.74)
    assert {name: device for name, device in faulty.devices.items() if name != "CQP"} == \
        {name: device for name, device in cell.devices.items() if name != "CQP"}
    limit = specification.Specification(specification.POLYPHASE).bound("phase_error", "max")
    for corner in specification.corners():
        passives = kit.passives(corner)
        assert polyphase.predict(faulty, spec, passives)["phase_error_deg"] > limit
        assert polyphase.predict(cell, spec, passives)["phase_error_deg"] < 1


def test_fault_meaning_comes_from_the_patch():
    assert faults.meaning("tests/faults/polyphase_shunt_doubled.patch") == \
        "the shunt capacitor on I+ (CIP) is doubled in the sizes file"


def test_patch_that_does_not_apply_fails(tmp_path):
    with pytest.raises(InputError, match="does not apply"):
        faults.planted_sizes("tests/faults/polyphase_cap_doubled.patch", "[lo_polyphase]\nx = 1\n", tmp_path / "c")
    with pytest.raises(InputError, match="fault patch not found"):
        faults.planted_sizes("tests/faults/none.patch", "", tmp_path / "d")


def test_committed_netlists_are_written_from_the_sizes_file():
    texts = cli.netlist_texts(sizes.read("design/sizes.toml"), "design/sizes.toml", "cells")
    assert sorted(map(str, texts)) == [benches.QUAD_LOAD, "benches/shm_core_noise.spice", "cells/bias_dist.spice",
                                       "cells/lo_polyphase.spice", "cells/shm_core.spice"]
    for path, text in texts.items():
        assert open(path).read() == text, path


def run_size(workspace, spec, *extra, runs="80"):
    return cli.main(["size", "--spec", str(spec), "--sizes", str(workspace / "sizes.toml"),
                     "--cells", str(workspace / "cells"), "--quad-load", str(workspace / "quad_load.spice"),
                     "--workdir", str(workspace / "run"), "--table", str(workspace / "predicted.md"),
                     "--faults", str(workspace / "faults"), "--runs", runs, *extra])


COMMITTED = cells.core_from(sizes.read("design/sizes.toml")["shm_core"], "design/sizes.toml")
FIGURES = {"gain_db": 5.0, "if_bandwidth_ghz": 30.0, "ip1db_dbm": -9.0, "core_ma": 5.0, "vce_min_v": 0.7,
           "vce_max_v": 1.0, "tail_margin_v": 0.2, "follower_share": 0.3,
           "vce_startup_v": 1.2}


def searched(gain_db):
    """The mixer sizing replaced by a result of the committed core, its slow_hot gain given."""
    rows = search.spec_rows()
    figures = {"typical": dict(FIGURES), "slow_hot": dict(FIGURES, gain_db=gain_db)}
    found = search.worst(figures, rows)
    trial = search.Trial(COMMITTED, found, True, 62, figures, figures)

    def size_mixer(spec_path, workdir, polyphase_text, runs=None, progress=True, previous=None):
        assert previous == COMMITTED
        return trial, COMMITTED.density_ma, search.read_spec(spec_path), rows, trial.meets

    return size_mixer


def refused(*arguments, **keywords):
    raise AssertionError("the mixer was sized")


def umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


def test_size_writes_every_output(workspace, capsys, monkeypatch):
    monkeypatch.setattr(cli, "size_mixer", searched(5.0))
    os.chmod(workspace / "sizes.toml", 0o640)
    assert run_size(workspace, SPEC) == 0
    assert (workspace / "sizes.toml").read_text() == open("design/sizes.toml").read()
    written = str(workspace / "sizes.toml")
    for path, committed in (("cells/lo_polyphase.spice", "cells/lo_polyphase.spice"),
                            ("cells/shm_core.spice", "cells/shm_core.spice"),
                            ("cells/bias_dist.spice", "cells/bias_dist.spice"), ("quad_load.spice", benches.QUAD_LOAD),
                            ("shm_core_noise.spice", "benches/shm_core_noise.spice")):
        assert (workspace / path).read_text() == open(committed).read().replace("design/sizes.toml", written)
    table = (workspace / "predicted.md").read_text()
    assert "Planted faults" in table and "Predicted table of shm_core" in table
    assert "The core of the existing sizes file was kept." in table
    assert stat.S_IMODE((workspace / "sizes.toml").stat().st_mode) == 0o640
    assert stat.S_IMODE((workspace / "predicted.md").stat().st_mode) == 0o666 & ~umask()
    errors = capsys.readouterr().err.splitlines()
    assert errors[0].startswith("polyphase: R = ")
    patches = [f"faults/{fault.name}.patch" for fault in faults.SIZED]
    assert errors[-13:-1] == [f"wrote {workspace / name}" for name in ("sizes.toml", "cells/lo_polyphase.spice",
                                                                        "cells/shm_core.spice", "cells/bias_dist.spice",
                                                                        "quad_load.spice", "shm_core_noise.spice",
                                                                        *patches, "predicted.md")]
    for fault in faults.SIZED:
        assert (workspace / "faults" / f"{fault.name}.patch").read_text() == open(fault.path).read()

    # every batch of ngspice runs is told, and the summary counts them all
    batches = [re.fullmatch(r"  ngspice runs? (\d+)(?: to (\d+))?: .+", line) for line in errors]
    counts = [int(found.group(2) or found.group(1)) - int(found.group(1)) + 1 for found in batches if found]
    assert len(counts) > 5
    worst = search.worst({"typical": FIGURES, "slow_hot": FIGURES}, search.spec_rows())
    summary = re.fullmatch(r"met every row, worst (\S+) at (\S+) with margin ([-+.\d]+) (\S+), "
                           r"(\d+) ngspice runs in \d+\.\d minutes", errors[-1])
    assert summary, errors[-1]
    assert summary.group(1, 2) == (worst.row, worst.corner)
    assert int(summary.group(5)) == sum(counts)


def test_size_that_misses_a_row_fails_and_writes_nothing(workspace, capsys, monkeypatch):
    monkeypatch.setattr(cli, "size_mixer", searched(1.99))
    before = (workspace / "sizes.toml").read_text()
    assert run_size(workspace, SPEC) == 1
    errors = capsys.readouterr().err.splitlines()
    assert "unmet: conversion_gain at slow_hot: 1.990, at least 2" in errors
    assert re.fullmatch(r"marginsizer: error: design/spec\.toml: missed conversion_gain at slow_hot with margin "
                        r"-0\.010 dB, \d+ ngspice runs in \d+\.\d minutes, nothing was written", errors[-1]), errors[-1]
    assert (workspace / "sizes.toml").read_text() == before
    assert not (workspace / "predicted.md").exists()
    assert not (workspace / "cells" / "lo_polyphase.spice").exists()
    assert not (workspace / "quad_load.spice").exists()
    assert not (workspace / "cells" / "bias_dist.spice").exists()


def test_mixer_sizing_progress_is_shown(tmp_path, capsys, monkeypatch):
    # the search itself is held to its budget by its own tests; here it finds nothing
    spec = search.read_spec(SPEC)
    monkeypatch.setattr(cli.devices, "peak_ft", lambda corner, vce, workdir: (2.608, 347.0))
    monkeypatch.setattr(search, "warm_search", lambda evaluator, start, seed=0: None)
    with pytest.raises(InputError, match="no candidate of the mixer core could be simulated in 80 runs"):
        cli.size_mixer(SPEC, tmp_path, open("cells/lo_polyphase.spice").read(), runs=80)
    errors = capsys.readouterr().err.splitlines()
    assert errors[0] == "fT sweep of npn13G2 at typical, VCE 1 V (20 ngspice runs)"
    assert errors[1] == "peak fT 347 GHz at 2.608 mA; searching the mixer core (at most 80 ngspice runs)"
    assert spec.search_runs > 80


@pytest.mark.parametrize("meets, searched_too", [(True, False), (False, True)])
def test_previous_core_is_judged_before_the_search(tmp_path, monkeypatch, meets, searched_too):
    seen = []
    monkeypatch.setattr(cli.devices, "peak_ft", lambda corner, vce, workdir: (2.608, 347.0))

    def evaluate(evaluator, core):
        seen.append(("judged", core))
        trial = search.Trial(core, search.Worst(0.5 if meets else -0.5, "conversion_gain", "slow_hot"), True, 34)
        evaluator.trials.append(trial)
        return trial

    def warm_search(evaluator, start, seed=0):
        seen.append(("searched", start))
        return None

    monkeypatch.setattr(search.Evaluator, "evaluate", evaluate)
    monkeypatch.setattr(search, "warm_search", warm_search)
    trial, *_, kept = cli.size_mixer(SPEC, tmp_path, open("cells/lo_polyphase.spice").read(), runs=80,
                                     progress=False, previous=COMMITTED)
    assert seen[0] == ("judged", COMMITTED)
    assert (seen[-1][0] == "searched") == searched_too
    assert trial.core == COMMITTED
    assert kept == meets


def test_unmet_rows_skip_figures_a_condition_lacks():
    rows = search.spec_rows()
    figures = {"typical": dict(FIGURES), "fast_cold": dict(FIGURES, ip1db_dbm=-12.5),
               "slow_hot": {name: value for name, value in FIGURES.items() if name != "ip1db_dbm"}}
    trial = search.Trial(COMMITTED, search.worst({"fast_cold": figures["fast_cold"]}, rows), True, 34, figures,
                         figures)
    assert cli.unmet(trial, rows) == ["ip1db at fast_cold: -12.500, at least -12"]


def test_previous_core_comes_from_the_sizes_file(tmp_path):
    assert cli.previous_core("design/sizes.toml") == COMMITTED
    assert cli.previous_core(tmp_path / "none.toml") is None
    garbled = tmp_path / "sizes.toml"
    garbled.write_text("[shm_core]\nrf_nx = \n")
    with pytest.raises(InputError, match="sizes.toml"):
        cli.previous_core(garbled)


def test_unwritable_table_fails_before_any_simulation(workspace, capsys):
    # /proc takes no new file, not even from root
    before = (workspace / "sizes.toml").read_text()
    code = cli.main(["size", "--sizes", str(workspace / "sizes.toml"), "--cells", str(workspace / "cells"),
                     "--workdir", str(workspace / "run"), "--table", "/proc/marginsizer/predicted.md"])
    assert code == 1
    assert "marginsizer: error: /proc/marginsizer/predicted.md: cannot write" in capsys.readouterr().err
    assert not (workspace / "run").exists()
    assert (workspace / "sizes.toml").read_text() == before


def test_table_path_under_a_file_fails_before_any_simulation(workspace, capsys):
    (workspace / "afile").write_text("")
    before = (workspace / "sizes.toml").read_text()
    code = cli.main(["size", "--sizes", str(workspace / "sizes.toml"), "--cells", str(workspace / "cells"),
                     "--workdir", str(workspace / "run"), "--table", str(workspace / "afile" / "predicted.md")])
    assert code == 1
    assert f"marginsizer: error: {workspace / 'afile' / 'predicted.md'}: cannot write" in capsys.readouterr().err
    assert not (workspace / "run").exists()
    assert (workspace / "sizes.toml").read_text() == before


def test_netlist_into_a_file_fails(tmp_path, capsys):
    (tmp_path / "cells").write_text("")
    assert cli.main(["netlist", "--cells", str(tmp_path / "cells")]) == 1
    assert f"marginsizer: error: {tmp_path / 'cells'}: is not a folder" in capsys.readouterr().err


@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o027, 0o640), (0o002, 0o664)])
def test_new_file_follows_the_umask_and_a_replaced_one_keeps_its_mode(tmp_path, mask, mode):
    old = tmp_path / "old.txt"
    old.write_text("a")
    os.chmod(old, 0o600)
    previous = os.umask(mask)
    try:
        sizes.write_all({old: "b", tmp_path / "new.txt": "c"})
    finally:
        os.umask(previous)
    assert stat.S_IMODE(old.stat().st_mode) == 0o600 and old.read_text() == "b"
    assert stat.S_IMODE((tmp_path / "new.txt").stat().st_mode) == mode


@pytest.fixture
def unwritable_cells(workspace, monkeypatch):
    """A cells folder that holds the netlists but takes no new file, as one without write permission
    does for anyone but root."""
    for name in ("lo_polyphase", "shm_core", "bias_dist"):
        shutil.copy(f"cells/{name}.spice", workspace / "cells")
    folder = workspace / "cells"
    original = tempfile.mkstemp

    def mkstemp(*arguments, dir=None, **keywords):
        if dir is not None and Path(dir) == folder:
            raise PermissionError(errno.EACCES, "Permission denied", str(folder / ".lo_polyphase.spice.k2x9"))
        return original(*arguments, dir=dir, **keywords)

    monkeypatch.setattr(tempfile, "mkstemp", mkstemp)
    return folder


def test_unwritable_cells_folder_fails_before_any_simulation(workspace, unwritable_cells, capsys, monkeypatch):
    monkeypatch.setattr(cli, "size_mixer", refused)
    before = (workspace / "sizes.toml").read_text()
    assert run_size(workspace, SPEC) == 1
    message = capsys.readouterr().err
    assert (f"marginsizer: error: {unwritable_cells / 'lo_polyphase.spice'}: cannot write: {unwritable_cells} "
            "takes no new file (Permission denied)") in message
    assert ".k2x9" not in message
    assert (workspace / "sizes.toml").read_text() == before
    assert not (workspace / "run").exists()


def test_failed_write_names_the_folder_and_keeps_every_file(workspace, unwritable_cells):
    before = (workspace / "sizes.toml").read_text()
    with pytest.raises(InputError) as error:
        sizes.write_all({workspace / "sizes.toml": "changed", unwritable_cells / "lo_polyphase.spice": "changed"})
    assert str(error.value) == (f"{unwritable_cells / 'lo_polyphase.spice'}: cannot write: {unwritable_cells} "
                                "takes no new file (Permission denied)")
    assert (workspace / "sizes.toml").read_text() == before
    assert sorted(path.name for path in workspace.iterdir()) == ["cells", "sizes.toml"]


# the LO of the specification input reaches every simulation

def changed_spec(tmp_path):
    text = open(SPEC).read().replace("frequency_ghz = 46.0", "frequency_ghz = 40.0")
    path = tmp_path / "spec.toml"
    path.write_text(text.replace("power_dbm = 0.0", "power_dbm = 3.0"))
    return path


def test_iq_bench_runs_at_the_input_lo(tmp_path):
    spec = polyphase.read_spec(changed_spec(tmp_path))
    subckt = open("cells/lo_polyphase.spice").read()
    typical = [kit.TYPICAL]
    default = benches.simulate_iq(subckt, typical, tmp_path / "default")["typical"]
    changed = benches.simulate_iq(subckt, typical, tmp_path / "changed", conditions=benches.lo_conditions(spec))
    assert read_wrdata(tmp_path / "changed" / "typical" / "iq.data")[0]["frequency"] == pytest.approx(40e9)
    louder = benches.simulate_iq(subckt, typical, tmp_path / "louder", conditions={"lo_dbm": 3.0})
    assert louder["typical"].swing_mv / default.swing_mv == pytest.approx(10 ** (3 / 20), rel=1e-4)
    # balanced at 46 GHz, the network leaves I and Q apart at 40 GHz
    assert louder["typical"].amplitude_error_db < 0.2
    assert changed["typical"].amplitude_error_db > 0.8


def test_table_swing_follows_the_input(tmp_path):
    # the review's case: 182 mV predicted against 139 mV simulated at 46 GHz and 0 dBm; the fault
    # patches are written for the committed sizes, so none is planted here
    path = changed_spec(tmp_path)
    spec = polyphase.read_spec(path)
    cell = polyphase.size(spec, kit.passives(), path)
    subckt = netlist.subcircuit(cell, "sizes.toml")
    table = predict.polyphase_table(cell, spec, subckt, tmp_path / "table", "sizes.toml", benches.quad_load(COMMITTED),
                                    {})
    row = next(line for line in table.splitlines() if line.startswith("| typical |"))
    predicted, simulated = (float(value) for value in row.strip("| ").split(" | ")[-2:])
    direct = benches.simulate_iq(subckt, [kit.TYPICAL], tmp_path / "iq",
                                 conditions=dict(benches.lo_conditions(spec), **benches.quad_load(COMMITTED)))
    assert simulated == round(direct["typical"].swing_mv)
    assert predicted == pytest.approx(simulated, rel=0.25)
    assert "at 40 GHz and 3 dBm of LO" in table


def test_switching_runs_take_the_input_lo(tmp_path):
    mixer_spec = search.read_spec(changed_spec(tmp_path))
    assert mixer_spec.lo_hz == 40e9
    deck = checks.corner_decks(mixer.Core(), kit.TYPICAL, 0.2, mixer_spec.lo_hz, kinds=("fast",))["fast"]
    assert ".param lo_hz=40000000000.0" in deck
    assert re.search(r"^tran 6\.25e-14 1\.5e-10 5e-11$", deck, re.M)


@pytest.mark.parametrize("case, line, words", [
    ("tests/cases/spec_garbled_number.toml", 2, "must be a number"),
    ("tests/cases/spec_bad_syntax.toml", 6, "not valid TOML"),
    ("tests/cases/spec_narrow_resistor.toml", 11, "outside"),
    ("tests/cases/spec_missing_key.toml", 1, "missing key source_ohm"),
    ("tests/cases/no_such_spec.toml", None, "file not found"),
])
def test_bad_specification_keeps_the_sizes(workspace, capsys, case, line, words):
    before = (workspace / "sizes.toml").read_text()
    assert run_size(workspace, case) == 1
    message = capsys.readouterr().err
    where = f"{case}:{line}:" if line else f"{case}:"
    assert where in message
    assert words in message
    assert (workspace / "sizes.toml").read_text() == before
    assert not (workspace / "cells" / "lo_polyphase.spice").exists()


def test_missing_models_keep_the_sizes(workspace, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    before = (workspace / "sizes.toml").read_text()
    assert run_size(workspace, SPEC) == 1
    assert "nokit" in capsys.readouterr().err
    assert (workspace / "sizes.toml").read_text() == before


def test_ngspice_error_keeps_the_sizes(workspace, capsys, monkeypatch):
    monkeypatch.setattr(benches, "IQ", "tests/cases/bench_ngspice_error.sp")
    before = (workspace / "sizes.toml").read_text()
    assert run_size(workspace, SPEC) == 1
    message = capsys.readouterr().err
    assert "iq.sp:" in message and "npn13g2_nosuch" in message.lower()
    assert (workspace / "sizes.toml").read_text() == before


def test_cap_below_the_pcell_limit_is_refused(capsys, tmp_path):
    assert cli.main(["netlist", "--sizes", "tests/cases/sizes_small_cap.toml", "--cells", str(tmp_path)]) == 1
    message = capsys.readouterr().err
    assert "tests/cases/sizes_small_cap.toml:11:" in message
    assert "1.13" in message


def test_unknown_device_is_refused(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text('[lo_polyphase.RIP]\ndevice = "rhigh"\nw_um = 1\nl_um = 1\n')
    with pytest.raises(InputError) as error:
        sizes.read(path)
    assert error.value.line == 1


def changed_input(tmp_path, old, new):
    path = tmp_path / "spec.toml"
    text = open(SPEC).read()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def phase_errors(table, fault):
    return [float(line.split(" | ")[2]) for line in table.splitlines() if line.startswith(f"| {fault}: ")]


# a new specification draws a new polyphase, and its fault patches are written again for it
@pytest.mark.parametrize("old, new", [("frequency_ghz = 46.0", "frequency_ghz = 47.0"),
                                      ("capacitance_ff = 32.0", "capacitance_ff = 30.0")])
def test_a_changed_specification_sizes_again(workspace, tmp_path, monkeypatch, old, new):
    monkeypatch.setattr(cli, "size_mixer", searched(5.0))
    path = changed_input(tmp_path, old, new)
    assert run_size(workspace, path) == 0
    written = (workspace / "sizes.toml").read_text()
    assert written != open("design/sizes.toml").read()
    for fault in faults.SIZED:
        patch = workspace / "faults" / f"{fault.name}.patch"
        lines = patch.read_text().splitlines()
        assert lines[0].startswith(faults.TITLE) and lines[1] == faults.GENERATED
        copy = faults.planted_sizes(patch, written, tmp_path / fault.name)
        assert sizes.read(copy)[fault.cell].devices != sizes.read(workspace / "sizes.toml")[fault.cell].devices
    limit = specification.Specification(specification.POLYPHASE).bound("phase_error", "max")
    assert min(phase_errors((workspace / "predicted.md").read_text(), "polyphase_cap_doubled")) > limit


# design review, O4: doubling the shunt capacitor is predicted under the phase limit
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the doubled shunt capacitor moves the predicted phase by about 4 degrees, "
                          "under the 5 degree limit (polyphase_shunt_doubled on signoff/pending)")
def test_the_doubled_shunt_is_predicted_past_the_phase_limit(tmp_path):
    cell = sizes.read("design/sizes.toml")["lo_polyphase"]
    planted = faults.fault("polyphase_shunt_doubled").planted({"lo_polyphase": cell})["lo_polyphase"]
    spec = polyphase.read_spec(SPEC)
    limit = specification.Specification(specification.POLYPHASE).bound("phase_error", "max")
    worst = min(polyphase.predict(planted, spec, kit.passives(corner))["phase_error_deg"]
                for corner in specification.corners(specification.POLYPHASE))
    assert worst > limit


def test_committed_fault_patches_are_the_ones_size_writes():
    cells_found = sizes.read("design/sizes.toml")
    for fault in faults.SIZED:
        assert open(fault.path).read() == faults.patch_text(fault, cells_found, SPEC), fault.name


@pytest.mark.parametrize("name, device, values", [
    ("tail_narrowed", "MT", {"w_um": 40.0, "l_um": 1.0}),
    ("tail_shorter_channel", "MT", {"w_um": 160.0, "l_um": 0.45}),
])
def test_a_fault_changes_only_its_own_value(name, device, values):
    cells_found = sizes.read("design/sizes.toml")
    planted = faults.fault(name).planted(cells_found)["shm_core"].devices[device].values
    assert {key: planted[key] for key in values} == values
    assert cells_found["shm_core"].devices[device].values["w_um"] == 160.0


def test_a_fault_without_its_device_fails():
    cells_found = sizes.read("design/sizes.toml")
    del cells_found["bias_dist"].devices["MNSU1"]
    with pytest.raises(InputError, match="no device MNSU1 in \\[bias_dist\\]"):
        faults.patch_text(faults.fault("startup_path_removed"), cells_found, SPEC)


def test_unknown_fault_fails():
    with pytest.raises(InputError, match="no fault named 'nokit_fault'"):
        faults.fault("nokit_fault")


def test_table_says_what_was_done_to_the_core():
    rows = search.spec_rows()
    figures = {"typical": dict(FIGURES), "slow_hot": dict(FIGURES)}
    trial = search.Trial(COMMITTED, search.worst(figures, rows), True, 37, figures, figures)
    spec = search.read_spec(SPEC)
    kept = predict.mixer_table(trial, 2.608, spec, {"typical": 120.0}, rows, kept=True)
    assert ("The core of the existing sizes file was kept. It was judged by simulation (37 ngspice runs) and meets "
            "every row, so no search was run.") in kept
    assert "search from the equations" not in kept
    searched = predict.mixer_table(trial, 2.608, spec, {"typical": 120.0}, rows, kept=False)
    assert "The core was sized by the simulated search from the equations (37 ngspice runs) and meets every row." \
        in searched


# the phase limit is the specification's, not the input's

def test_phase_error_just_past_the_limit_is_a_miss():
    limit = specification.Specification(specification.POLYPHASE).bound("phase_error", "max")
    assert cli.phase_misses({"typical": limit - 0.01, "slow_hot": 0.3}) == {}
    for case in ({"typical": 0.3, "slow_hot": limit + 0.01}, {"slow_hot": limit + 0.01, "typical": 0.3}):
        assert cli.phase_misses(case) == {"slow_hot": f"phase error {limit + 0.01:.2f} degrees, at most {limit:g}"}


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_a_phase_error_that_is_not_a_number_fails(value):
    with pytest.raises(InputError, match=f"the phase error at typical is {value}, not a number"):
        cli.phase_misses({"slow_hot": 0.3, "typical": value})


def test_a_tighter_phase_row_stops_size_and_writes_nothing(workspace, tmp_path, capsys, monkeypatch):
    text = open(specification.POLYPHASE).read()
    tighter = text.replace('figure = "iq.phase_error_deg"\nmax = 5', 'figure = "iq.phase_error_deg"\nmax = 0.1', 1)
    assert tighter != text
    limits = tmp_path / "polyphase.limits.toml"
    limits.write_text(tighter)
    monkeypatch.setattr(specification, "POLYPHASE", str(limits))
    monkeypatch.setattr(cli, "size_mixer", searched(5.0))
    before = (workspace / "sizes.toml").read_text()
    assert run_size(workspace, SPEC) == 1
    errors = capsys.readouterr().err.splitlines()
    assert any(re.fullmatch(r"unmet: lo_polyphase at typical: phase error 0\.\d\d degrees, at most 0\.1", line)
               for line in errors)
    assert errors[-1] == "marginsizer: error: design/spec.toml: missed phase_error of lo_polyphase at typical, " \
                         "nothing was written"
    assert (workspace / "sizes.toml").read_text() == before
    assert not (workspace / "predicted.md").exists()
