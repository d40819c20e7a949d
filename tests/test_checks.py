import math
from pathlib import Path

import numpy as np
import pytest

from marginsizer import checks, kit, mixer, simulate, specification, wrdata
from marginsizer.checks import Tolerance
from marginsizer.errors import InputError, SimulationError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = [corner.name for corner in specification.corners(ROOT / specification.POLYPHASE)]
CHECKS = [
    "tail current", "IF pole", "gain with follower", "gain with follower, gm = Ic/VT",
    "switching loss, LO at 1 GHz", "switching loss, LO at 46 GHz",
    "VBE RF pair", "VBE lower quad", "VBE upper quad",
    "smallest stack VCE", "largest stack VCE", "tail drain above VDSAT",
]

LISTED_MISSES = {
    ("gain with follower, gm = Ic/VT", "slow_hot"):
        "listed miss: gm = Ic/VT leaves out the knee of ikf (2.25 mA at Nx = 1, under the 2.5 mA density) "
        "and self-heating, and reads the gain about 1.9 dB high at slow_hot",
    ("switching loss, LO at 46 GHz", "slow_hot"):
        "listed miss: the switching-loss equation is quasi-static, and charging the quads at 46 GHz "
        "adds about 1.8 dB at slow_hot (0.9 dB at typical, 0.4 dB at fast_cold)",
}


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        found = checks.run_checks(tmp_path_factory.mktemp("checks"))
    return {row.name: row for row in found}


def cases():
    for check in CHECKS:
        for corner in CORNERS:
            name = f"{check}, {corner}"
            reason = LISTED_MISSES.get((check, corner))
            marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)] if reason else []
            yield pytest.param(name, marks=marks, id=name)


@pytest.mark.parametrize("name", list(cases()))
def test_check_within_tolerance(rows, name):
    if name not in rows:
        raise LookupError(f"no comparison named {name}")
    row = rows[name]
    assert row.passed, checks.format_table([row])


def test_every_row_is_a_case(rows):
    assert sorted(rows) == sorted(f"{check}, {corner}" for check in CHECKS for corner in CORNERS)


def test_table_lists_every_row(rows):
    text = checks.format_table(list(rows.values()))
    lines = text.splitlines()
    assert lines[0].split()[:3] == ["check", "predicted", "simulated"]
    assert len(lines) == len(rows) + 2
    assert "tail current, typical" in text


# comparison and table

@pytest.mark.parametrize("predicted, simulated, error", [(11.0, 10.0, 10.0), (9.0, 10.0, -10.0)])
def test_relative_error_in_both_directions(predicted, simulated, error):
    row = checks.compare("x", predicted, simulated, "GHz", Tolerance(10, relative=True))
    assert row.error == pytest.approx(error)
    assert row.passed


@pytest.mark.parametrize("predicted, simulated, passed", [(3.0, 1.49, False), (1.49, 3.0, False), (3.0, 1.6, True)])
def test_absolute_error_in_both_directions(predicted, simulated, passed):
    row = checks.compare("x", predicted, simulated, "dB", Tolerance(1.5, unit="dB"))
    assert row.error == pytest.approx(predicted - simulated)
    assert row.passed == passed


@pytest.mark.parametrize("predicted, passed", [(11.001, False), (10.999, True), (8.999, False), (9.001, True)])
def test_relative_limit_just_past_and_inside(predicted, passed):
    # 10.01 % and 9.99 % off a simulated 10
    assert checks.compare("x", predicted, 10.0, "GHz", Tolerance(10, relative=True)).passed == passed


def test_relative_error_of_zero_fails():
    with pytest.raises(InputError, match="zero"):
        checks.compare("x", 1.0, 0.0, "mA", Tolerance(10, relative=True))


def test_table_marks_a_failing_row():
    rows = [checks.compare("gain, typical", 3.0, 1.0, "dB", Tolerance(1.5, unit="dB")),
            checks.compare("pole, typical", 40.0, 39.0, "GHz", Tolerance(10, relative=True))]
    lines = checks.format_table(rows).splitlines()
    assert lines[2].endswith("FAIL") and "+2.00 dB" in lines[2] and "1.5 dB" in lines[2]
    assert lines[3].endswith("pass") and "+2.56 %" in lines[3] and "10 %" in lines[3]


# reading the runs

def write_pole_data(path, resistance, capacitance):
    lines = [" frequency v(ld) v(ld)"]
    for frequency in np.geomspace(1e8, 1e12, 401):
        z = resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)
        lines.append(f" {frequency:.9e} {z.real:.9e} {z.imag:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_pole_of_an_rc_by_hand(tmp_path):
    write_pole_data(tmp_path / "pole.data", 200, 20e-15)
    assert checks.pole_ghz(tmp_path / "pole.data") == pytest.approx(1 / (2 * math.pi * 200 * 20e-15) / 1e9, rel=5e-3)


def test_pole_without_its_column_fails(tmp_path):
    (tmp_path / "pole.data").write_text(" frequency v(x) v(x)\n 1e8 200 0\n 1e12 1 0\n")
    with pytest.raises(InputError, match="no v\\(ld\\) column"):
        checks.pole_ghz(tmp_path / "pole.data")


def test_pole_never_crossed_fails(tmp_path):
    write_pole_data(tmp_path / "pole.data", 200, 1e-18)
    with pytest.raises(InputError, match="never falls 3 dB"):
        checks.pole_ghz(tmp_path / "pole.data")


def write_switch_data(path, values):
    path.write_text(" time difference\n" + "".join(f" {1e-13 * index:.6e} {value:.9e}\n"
                                                   for index, value in enumerate(values)))


def test_ideal_switching_reads_no_loss(tmp_path):
    core = mixer.Core()
    count = checks.SWITCH_PERIODS * checks.SWITCH_POINTS
    phase = 2 * np.pi * checks.SWITCH_PERIODS * (np.arange(count) + 0.5) / count
    difference = 2 * core.rf_device_ma * 1e-3 * checks.IMBALANCE * np.sign(np.sin(2 * phase))
    write_switch_data(tmp_path / "switch.data", np.append(difference, 0.0))
    assert checks.switching_loss_simulated_db(tmp_path / "switch.data", core) == pytest.approx(0.0, abs=1e-3)


def test_short_switching_run_fails(tmp_path):
    write_switch_data(tmp_path / "switch.data", [0.0] * 10)
    with pytest.raises(InputError, match="expected 1600 points"):
        checks.switching_loss_simulated_db(tmp_path / "switch.data", mixer.Core())


@pytest.mark.parametrize("points, passed", [(1600, True), (1599, False)])
def test_switching_run_either_side_of_its_length(tmp_path, points, passed):
    core = mixer.Core()
    count = checks.SWITCH_PERIODS * checks.SWITCH_POINTS
    assert count == 1600
    phase = 2 * np.pi * checks.SWITCH_PERIODS * (np.arange(count) + 0.5) / count
    difference = 2 * core.rf_device_ma * 1e-3 * checks.IMBALANCE * np.sign(np.sin(2 * phase))
    write_switch_data(tmp_path / "switch.data", difference[:points])
    if passed:
        assert checks.switching_loss_simulated_db(tmp_path / "switch.data", core) == pytest.approx(0.0, abs=1e-3)
    else:
        with pytest.raises(InputError, match="expected 1600 points"):
            checks.switching_loss_simulated_db(tmp_path / "switch.data", core)


@pytest.mark.parametrize("text, line", [
    (" time difference\n 1e-13 2e-4 7\n", 2),
    (" time difference\n 1e-13 abc\n", 2),
    (" time difference\n 1e-13 2e-4\n 2e-13 nan\n", 3),
    (" time difference\n 1e-13 inf\n", 2),
    (" time difference\n", 1),
])
def test_garbled_switching_data_fails(tmp_path, text, line):
    path = tmp_path / "switch.data"
    path.write_text(text)
    with pytest.raises(InputError) as error:
        wrdata.read_columns(path)
    assert error.value.line == line


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(InputError, match="no data file"):
        wrdata.read_columns(tmp_path / "switch.data")


def test_missing_figure_fails(tmp_path):
    run = simulate.Run("check_tail", tmp_path, "", {})
    with pytest.raises(InputError, match="printed no tail_ma"):
        checks.figure(run, "tail_ma")


# decks

def test_deck_carries_the_core_and_the_corner(project_root):
    corner = specification.corners()[1]
    core = mixer.Core(rf_nx=2, density_ma=1.5)
    text = checks.deck("tail", corner, checks.core_values(core, corner))
    assert text.startswith("check_tail at slow_hot\n")
    assert ".lib cornerHBT.lib hbt_wcs" in text and ".temp 85" in text
    assert ".param tail_ma=6.0" in text and ".param rf_nx=2" in text


def test_broken_bench_fails_the_check(project_root, tmp_path, monkeypatch):
    bench = tmp_path / "check_tail.sp"
    bench.write_text("check_tail with a device the kit lacks\nXQ c b e 0 npn13G2_nosuch Nx=1\n"
                     ".control\nop\n.endc\n")
    monkeypatch.setitem(checks.BENCHES, "tail", str(bench))
    corner = specification.corners()[0]
    with pytest.raises(SimulationError, match="check_tail"):
        simulate.run(checks.deck("tail", corner, checks.core_values(mixer.Core(), corner)), tmp_path / "run",
                     "check_tail")


def test_no_corner_fails(tmp_path):
    with pytest.raises(InputError, match="no corner"):
        checks.run_checks(tmp_path, corners=[])


# the stack rows pick the smallest and largest VCE wherever they stand

def fake_runs(folder, stack):
    core = mixer.Core()
    write_pole_data(folder / "pole.data", 200, 20e-15)
    count = checks.SWITCH_PERIODS * checks.SWITCH_POINTS
    phase = 2 * np.pi * checks.SWITCH_PERIODS * (np.arange(count) + 0.5) / count
    write_switch_data(folder / "switch.data", 2 * core.rf_device_ma * 1e-3 * checks.IMBALANCE
                      * np.sign(np.sin(2 * phase)))
    figures = dict(stack, tail_ma=5.0, static_gain_db=6.0, tail_vdsat_v=0.2, tail_drain_v=0.35,
                   vbe_rf_v=0.9, vbe_lower_v=0.9, vbe_upper_v=0.9)
    run = simulate.Run("check", folder, "", figures)
    return core, [run] * 6


@pytest.mark.parametrize("stack", [
    {"vce_upper_v": 0.6, "vce_lower_v": 0.8, "vce_rf_v": 0.7},
    {"vce_upper_v": 0.8, "vce_lower_v": 0.7, "vce_rf_v": 0.6},
])
def test_stack_rows_take_the_extremes_in_either_order(tmp_path, stack):
    core, runs = fake_runs(tmp_path, stack)
    rows = {row.name: row for row in checks.check_rows(core, kit.TYPICAL, runs, 0.2, 46e9)}
    assert rows["smallest stack VCE, typical"].simulated == pytest.approx(600)
    assert rows["largest stack VCE, typical"].simulated == pytest.approx(800)
    assert rows["switching loss, LO at 46 GHz, typical"].simulated == pytest.approx(0.0, abs=1e-3)


# tail leg settling

LEG_EDGE_S = 5e-9
LEG_FINAL_A = 5e-3
LEG_TAU_S = 1e-9


def leg_record(path, enable_high=3.3, finals=None):
    time_s = 10e-12 * np.arange(4001)
    enable = np.where(time_s >= LEG_EDGE_S, enable_high, 0.0)
    step = np.clip(time_s - LEG_EDGE_S, 0, None)
    current = LEG_FINAL_A * (1 - np.exp(-step / LEG_TAU_S)) * (time_s >= LEG_EDGE_S)
    final = np.full_like(time_s, LEG_FINAL_A)
    for index, value in (finals or {}).items():
        final[index] = value
    rows = "".join(f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}\n" for a, b, c, d in zip(time_s, enable, current, final))
    path.write_text("time en_tail itail final\n" + rows)
    return path


def test_en_tail_just_above_its_limit_is_an_edge(tmp_path):
    found = checks.leg_settle_ns(leg_record(tmp_path / "leg.data", enable_high=1.01))
    assert found == pytest.approx(1e9 * LEG_TAU_S * math.log(100), abs=0.02)


@pytest.mark.parametrize("enable_high", [1.0, 0.99])
def test_en_tail_at_or_just_below_its_limit_fails(tmp_path, enable_high):
    with pytest.raises(InputError, match="en_tail never rises"):
        checks.leg_settle_ns(leg_record(tmp_path / "leg.data", enable_high=enable_high))


@pytest.mark.parametrize("finals", [
    {0: 1.02 * LEG_FINAL_A},
    {0: 0.98 * LEG_FINAL_A},
    {-1: 1.02 * LEG_FINAL_A},
    {2000: 0.98 * LEG_FINAL_A},
])
def test_a_final_value_that_changes_between_rows_fails(tmp_path, finals):
    with pytest.raises(InputError, match="final changes between rows"):
        checks.leg_settle_ns(leg_record(tmp_path / "leg.data", finals=finals))
