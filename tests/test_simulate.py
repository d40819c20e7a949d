import shutil
import threading

import pytest
from spicelib.simulators import ngspice_simulator

from marginsizer import simulate, specification
from marginsizer.errors import InputError, NonConvergence, SimulationError

RC = """V1 a 0 dc 1 ac 1
R1 a b 1k
C1 b 0 1p
"""


def test_figures_are_read(tmp_path):
    deck = simulate.deck_text("rc", "", [], RC + ".control\nop\nlet vb = v(b)\nprint vb\n.endc\n")
    run = simulate.run(deck, tmp_path / "run", "rc")
    assert run.figures["vb"] == pytest.approx(1.0)


def test_failed_measurement_is_an_error(tmp_path):
    deck = simulate.deck_text("rc", "", [], RC + ".control\nac dec 10 1e6 1e9\n"
                                               "meas ac fc when vdb(b)=-300\nprint fc\n.endc\n")
    with pytest.raises(SimulationError, match="measure"):
        simulate.run(deck, tmp_path / "run", "rc")


def test_unknown_device_names_the_deck_and_line(tmp_path):
    deck = simulate.deck_text("rc", "", [], RC + "X1 a b nosuch\n.control\nop\n.endc\n")
    with pytest.raises(SimulationError) as error:
        simulate.run(deck, tmp_path / "run", "rc")
    assert error.value.line == 5
    assert str(tmp_path / "run" / "rc.sp") in str(error.value)


def test_garbled_figure_line_is_an_error():
    with pytest.raises(SimulationError) as error:
        simulate.parse_figures("gain_db = 3.0\nphase_deg = nan(ind)\n", "run.log")
    assert error.value.line == 2


def test_other_lines_are_not_figures():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\nx = -1.5e-3\n"
    assert simulate.parse_figures(text) == {"x": -1.5e-3}


def test_runs_keep_their_order(tmp_path):
    jobs = [(simulate.deck_text("v", "", [], f"V1 a 0 {value}\nR1 a 0 1k\n.control\nop\nlet va = v(a)\n"
                                           "print va\n.endc\n"), tmp_path / str(value), "v")
            for value in (3, 1, 2)]
    assert [run.figures["va"] for run in simulate.run_many(jobs, workers=3)] == [3, 1, 2]


def test_unknown_process_corner():
    fields = {"name": "odd", "process": "xx", "hbt": "typ", "res": "typ", "cap": "typ", "temp": 27, "vdd": 3.3}
    with pytest.raises(InputError, match="MOS process .* not 'xx'"):
        simulate.corner_header(fields)


def test_hung_run_times_out_naming_its_deck(tmp_path):
    deck = simulate.deck_text("slow", "", [], RC + ".control\ntran 1f 10u\n.endc\n")
    with pytest.raises(SimulationError, match="did not finish within 1 s") as error:
        simulate.run(deck, tmp_path / "run", "slow", timeout_s=1)
    assert str(tmp_path / "run" / "slow.sp") in str(error.value)
    assert not isinstance(error.value, NonConvergence)


def test_every_run_has_a_time_limit():
    assert 60 <= simulate.TIMEOUT_S <= 3600


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        simulate.run(simulate.deck_text("rc", "", [], RC), tmp_path / "run", "rc")


@pytest.mark.parametrize("text, kind", [
    ("Error: Transient op failed, timestep too small\n", NonConvergence),
    ("Warning: singular matrix:  check node x\ndoAnalyses: iteration limit reached\n"
     "run simulation(s) aborted\n", NonConvergence),
    ("Error: unknown subckt: x1 a b nosuch\n", SimulationError),
])
def test_failures_are_told_apart(text, kind):
    with pytest.raises(SimulationError) as error:
        simulate.check_output("deck.sp", text, 1)
    assert type(error.value) is kind


def test_gmin_stepping_note_of_a_good_run_is_no_failure():
    simulate.check_output("deck.sp", "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                                     "Note: Transient op finished successfully\n", 0)


def test_conditions_replace_the_bench_parameters(tmp_path):
    body = ".param level=1\nV1 a 0 {level}\nR1 a 0 1k\n.control\nop\nlet va = v(a)\nprint va\n.endc\n"
    run = simulate.run(simulate.deck_text("p", "", [], body, {"level": 3}), tmp_path / "run", "p")
    assert run.figures["va"] == pytest.approx(3.0)


def test_each_run_holds_ngspice_to_one_thread(tmp_path):
    run = simulate.run(simulate.deck_text("rc", "", [], RC + ".control\nop\n.endc\n"), tmp_path / "run", "rc")
    lines = (run.folder / ".spiceinit").read_text().splitlines()
    assert lines[-1] == "set num_threads=1"
    assert any(line.startswith("osdi") for line in lines)


def test_each_batch_is_told_with_its_run_count(tmp_path, monkeypatch):
    lines = []
    monkeypatch.setattr(simulate, "REPORT", lines.append)
    monkeypatch.setattr(simulate, "RUNS", 40)
    monkeypatch.setattr(simulate, "run", lambda deck, folder, name, *rest: simulate.Run(name, folder, "", {}))
    simulate.run_bench("op", "benches/op.sp", [], specification.corners(), tmp_path)
    assert lines == ["  ngspice runs 41 to 43: op at 3 conditions"]
    assert simulate.RUNS == 43
    simulate.run_bench("op", "benches/op.sp", [], specification.corners()[:1], tmp_path)
    assert lines[-1] == "  ngspice run 44: op at 1 condition"


def test_a_single_run_is_told_with_its_title(tmp_path, monkeypatch):
    lines = []
    monkeypatch.setattr(simulate, "REPORT", lines.append)
    monkeypatch.setattr(simulate, "RUNS", 7)
    simulate.run(simulate.deck_text("rc divider", "", [], RC + ".control\nop\n.endc\n"), tmp_path / "run", "rc")
    assert lines == ["  ngspice run 8: rc divider"]
    assert simulate.RUNS == 8


def test_runs_are_not_told_without_a_listener(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(simulate, "RUNS", 0)
    simulate.run(simulate.deck_text("rc", "", [], RC + ".control\nop\n.endc\n"), tmp_path / "run", "rc")
    assert capsys.readouterr() == ("", "")
    assert simulate.RUNS == 1


def test_spicelib_starts_the_plain_batch_command(tmp_path, monkeypatch):
    commands = []

    def spy(command, **options):
        commands.append((command, options["cwd"]))
        return call(command, **options)

    call = ngspice_simulator.run_function
    monkeypatch.setattr(ngspice_simulator, "run_function", spy)
    run = simulate.run(simulate.deck_text("rc", "", [], RC + ".control\nop\n.endc\n"), tmp_path / "run", "rc")
    deck = run.folder / "rc.sp"
    assert commands == [([shutil.which("ngspice"), "-b", "-o", str(deck.with_suffix(".log")),
                          "-r", str(deck.with_suffix(".raw")), str(deck)], run.folder)]


@pytest.mark.parametrize("count, told", [
    (7, ["  ngspice: 3 of 7 runs done", "  ngspice: 6 of 7 runs done"]),
    (3, []),
])
def test_a_long_batch_tells_its_progress(tmp_path, monkeypatch, count, told):
    lines = []
    now = [0.0]
    looked = threading.Event()

    def clock():
        looked.set()
        return now[0]

    # each run takes 10 s of the clock, and only after the batch has read the clock since the
    # run before, so that every progress line sees exactly the runs before it
    def run(deck, folder, name, *rest):
        looked.wait(10)
        looked.clear()
        now[0] += 10
        return simulate.Run(name, folder, "", {})

    monkeypatch.setattr(simulate, "REPORT", lines.append)
    monkeypatch.setattr(simulate, "RUNS", 0)
    monkeypatch.setattr(simulate, "CLOCK", clock)
    monkeypatch.setattr(simulate, "run", run)
    simulate.run_many([("", tmp_path / str(index), "cg") for index in range(count)], workers=1)
    assert lines == [f"  ngspice runs 1 to {count}: cg at {count} conditions", *told]
