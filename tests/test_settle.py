import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from marginsizer.errors import InputError
from marginsizer.settle import BAND, FINAL_TOLERANCE, IC_FLOOR_A, startup_figures

CASES = Path(__file__).resolve().parent / "cases"
STEP_S = 0.2e-9
STOP_S = 16e-9
SUPPLY_V = 3.3
FINAL_A = 2e-3
TAU_S = 1.5e-9
TAIL_S = 4e-9

# req ramps from 0 at 1.0 ns to the supply at 1.2 ns, so it crosses half at 1.1 ns
REQUEST_NS = 1.1
WINDOW_NS = 16 - REQUEST_NS

# Linear interpolation over a 0.2 ns step misses an exponential's band entry by about
# tau (step / tau)^2 / 8, some 3 ps at tau = 1.5 ns.
INTERPOLATION_NS = 0.005

TAILS = {
    "first_order": lambda x: 1 - np.exp(-x),
    "two_poles": lambda x: 1 - (1 + x) * np.exp(-x),
    "ends_low": lambda x: 0.98 * (1 - np.exp(-x)),
    "from_above": lambda x: np.where(x > 0, 1 + 2 * np.exp(-x), 0),
    "band_outside": lambda x: np.where(x > 0, 1 - 0.01001, 0),
    "band_inside": lambda x: np.where(x > 0, 1 - 0.00999, 0),
    "stays_off": lambda x: np.full_like(x, 5e-10),
}


def ramp(time_s, start_s):
    return SUPPLY_V * np.clip((time_s - start_s) / STEP_S, 0, 1)


def record(path, shape, stop_s=STOP_S):
    """A startup.data file in the layout ngspice wrdata writes (nine digits). req and the three
    enables ramp up at 1, 2, 3 and 4 ns, and itail is FINAL_A * TAILS[shape](x), x = (t - 4 ns) / tau."""
    time_s = STEP_S * np.arange(round(stop_s / STEP_S) + 1)
    itail = FINAL_A * TAILS[shape](np.clip((time_s - TAIL_S) / TAU_S, 0, None))
    columns = {
        "time": time_s, "req": ramp(time_s, 1e-9),
        "en_ref": ramp(time_s, 2e-9), "en_base": ramp(time_s, 3e-9), "en_tail": ramp(time_s, TAIL_S),
        "itail": itail, "final": np.full_like(time_s, FINAL_A),
        "vce_qtail": np.where(itail > 0, 0.9, SUPPLY_V), "ic_qtail": itail,
        "vce_qrp": np.full_like(time_s, 1.5), "ic_qrp": itail / 2,
    }
    rows = "".join(f" {row[0]:.8e} " + " ".join(f"{value: .8e}" for value in row[1:]) + " \n"
                   for row in zip(*columns.values()))
    path.write_text("".join(f" {name:<15}" for name in columns) + "\n" + rows)
    return path


def case(name):
    return startup_figures(CASES / f"startup_{name}.data")


def shape(tmp_path, name):
    return startup_figures(record(tmp_path / "startup.data", name))


def post_script(folder):
    return subprocess.run([sys.executable, "benches/startup.py"], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


# settling

def test_first_order_step(tmp_path):
    # 4 ns + 1.5 ns ln(100) - 1.1 ns = 2.9 + 6.9078 = 9.8078 ns
    result = shape(tmp_path, "first_order")
    assert result.request_ns == pytest.approx(REQUEST_NS, abs=1e-9)
    assert result.settled
    assert result.settle_ns == pytest.approx(9.8078, abs=INTERPOLATION_NS)


def test_two_equal_poles(tmp_path):
    # (1 + x) e^-x = 0.01 at x = 6.638, so 2.9 ns + 6.638 * 1.5 ns = 12.857 ns
    result = shape(tmp_path, "two_poles")
    assert result.settled
    assert result.settle_ns == pytest.approx(12.857, abs=INTERPOLATION_NS)


def test_tail_from_above_settles_the_same_way(tmp_path):
    # 2 e^-x = 0.01 at x = ln(200) = 5.2983, so 2.9 ns + 7.9475 ns = 10.8475 ns
    result = shape(tmp_path, "from_above")
    assert result.settled
    assert result.settle_ns == pytest.approx(10.8475, abs=INTERPOLATION_NS)


def test_record_that_ends_low_never_settles(tmp_path):
    result = shape(tmp_path, "ends_low")
    assert not result.settled
    assert result.settle_ns is None
    assert result.window_ns == pytest.approx(WINDOW_NS, abs=1e-9)


def test_either_side_of_the_band(tmp_path):
    assert BAND == 0.01
    outside = shape(tmp_path, "band_outside")
    assert not outside.settled
    assert outside.settle_ns is None

    # enters the band 0.99 / 0.99001 of the way from 4.0 ns to 4.2 ns, so at 4.2 - 1.1 ns
    inside = shape(tmp_path, "band_inside")
    assert inside.settled
    assert inside.settle_ns == pytest.approx(3.1, abs=1e-4)


def test_settling_counts_from_the_last_entry():
    # the tail enters the band at 2.98 ns, dips to 0.95 mA at 4 ns and enters again at 4.8 ns;
    # req crosses half at 0.5 ns
    result = case("dip")
    assert result.request_ns == pytest.approx(0.5)
    assert result.settle_ns == pytest.approx(4.3)


def test_tail_in_band_before_the_request_is_clamped_at_zero():
    # entry at 0.99 ns, before the request at 1.5 ns
    result = case("early_tail")
    assert result.request_ns == pytest.approx(1.5)
    assert (result.settled, result.settle_ns) == (True, 0.0)


@pytest.mark.parametrize("name", ["req_just_high", "final_above_floor"])
def test_just_inside_the_input_limits(name):
    # req tops at 1.01 V in the one; final is 1.01 x the floor in the other. Both enter the
    # band at 2.98 ns and req crosses half at 0.5 ns.
    result = case(name)
    assert result.settled
    assert result.settle_ns == pytest.approx(2.48)


@pytest.mark.parametrize("change, passed", [(0.9 * FINAL_TOLERANCE, True), (1.1 * FINAL_TOLERANCE, False)])
def test_final_either_side_of_its_tolerance(tmp_path, change, passed):
    # final moves in the sixth row only, by 0.9 or 1.1 times the tolerance of the largest final
    assert FINAL_TOLERANCE == 1e-6
    path = record(tmp_path / "startup.data", "first_order")
    lines = path.read_text().splitlines(keepends=True)
    lines[6] = lines[6].replace(f"{FINAL_A: .8e}", f"{FINAL_A * (1 + change): .8e}")
    path.write_text("".join(lines))
    if passed:
        assert startup_figures(path).settle_ns == pytest.approx(9.8078, abs=INTERPOLATION_NS)
    else:
        with pytest.raises(InputError, match="final changes between rows") as error:
            startup_figures(path)
        assert error.value.line == 7


# peak VCE

@pytest.mark.parametrize("name", ["vce_ab", "vce_ba"])
def test_larger_vce_is_picked_in_either_column_order(name):
    result = case(name)
    assert (result.vce_peak_v, result.vce_peak_device) == (pytest.approx(1.8), "qa")


def test_device_below_the_floor_does_not_count():
    # qa: 2.0 V at 0.99 x floor, 1.0 V at 1 mA; qb: 1.5 V at 1.01 x floor; qoff: 3.3 V at 0 A
    assert IC_FLOOR_A == 10e-6
    result = case("vce_floor")
    assert (result.vce_peak_v, result.vce_peak_device) == (pytest.approx(1.5), "qb")

    raised = startup_figures(CASES / "startup_vce_floor.data", floor_a=2e-5)
    assert (raised.vce_peak_v, raised.vce_peak_device) == (pytest.approx(1.0), "qa")
    with pytest.raises(ValueError, match="floor"):
        startup_figures(CASES / "startup_vce_floor.data", floor_a=0)


def test_tail_device_held_off_at_the_supply_does_not_count(tmp_path):
    result = shape(tmp_path, "first_order")
    assert (result.vce_peak_v, result.vce_peak_device) == (pytest.approx(1.5), "qrp")


# bad files

BAD_FILES = [
    (None, "no data file", None),
    ("startup_garbled.data", "not a row of numbers", 4),
    ("startup_time_backwards.data", "time does not increase", 4),
    ("startup_repeated_column.data", "repeats final", 1),
    ("startup_no_req.data", "no req column", 1),
    ("startup_req_low.data", "req never rises above 1 V", None),
    ("startup_req_high_at_start.data", "already above half", 2),
    ("startup_no_en_tail.data", "no en_tail column", 1),
    ("startup_en_tail_low.data", "en_tail never rises", None),
    ("startup_final_zero.data", "carries no tail current", None),
    ("startup_final_at_floor.data", "carries no tail current", None),
    ("startup_final_changes.data", "final changes", 5),
    ("startup_always_in_band.data", "shows no start-up", None),
    ("startup_vce_unpaired.data", "vce_qb has no ic_qb", 1),
    ("startup_ic_unpaired.data", "ic_qb has no vce_qb", 1),
    ("startup_no_devices.data", "no vce_/ic_ pair", 1),
]


@pytest.mark.parametrize("name, message, line", BAD_FILES)
def test_bad_file_fails(tmp_path, name, message, line):
    path = tmp_path / "startup.data"
    if name:
        shutil.copy(CASES / name, path)
    with pytest.raises(InputError, match=message) as error:
        startup_figures(path)
    assert error.value.path == str(path)
    assert error.value.line == line


@pytest.mark.parametrize("name, message", [
    (None, "no data file"),
    ("startup_garbled.data", "not a row of numbers"),
    ("startup_no_en_tail.data", "no en_tail column"),
    ("startup_en_tail_low.data", "en_tail never rises"),
    ("startup_final_zero.data", "carries no tail current"),
])
def test_post_script_fails_on_bad_file(tmp_path, name, message):
    if name:
        shutil.copy(CASES / name, tmp_path / "startup.data")
    result = post_script(tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("startup: error:")
    assert "startup.data" in result.stderr and message in result.stderr
    assert result.stdout == ""


# A record no longer than the 200 ns of the startup row gives no figure, because its window as
# settle_ns could pass; a longer one prints its window, which misses the row.
@pytest.mark.parametrize("name, stop_s", [("ends_low", STOP_S), ("band_outside", STOP_S), ("ends_low", 150e-9),
                                          ("ends_low", 201.0e-9)])
def test_post_script_fails_a_short_record_that_never_settles(tmp_path, name, stop_s):
    record(tmp_path / "startup.data", name, stop_s)
    result = post_script(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    window_ns = 1e9 * stop_s - REQUEST_NS
    assert (f"never settles within 1 % of final in the {window_ns:.1f} ns after the request, a record no longer "
            "than the 200 ns of the startup row") in result.stderr


@pytest.mark.parametrize("stop_s", [201.4e-9, 400e-9])
def test_post_script_prints_the_window_of_a_longer_record(tmp_path, stop_s):
    record(tmp_path / "startup.data", "ends_low", stop_s)
    result = post_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_ns"]) == pytest.approx(1e9 * stop_s - REQUEST_NS, abs=1e-3)
    assert float(figures["settle_ns"]) > 200
    assert "so settle_ns is that window" in result.stderr


def test_post_script_prints_the_window_of_a_tail_that_never_comes_on(tmp_path):
    # the record of a reference stuck in its zero-current state: 1 pA of tail and no HBT above the
    # floor, which the fault startup_path_removed gives
    record(tmp_path / "startup.data", "stays_off", 400e-9)
    result = post_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "settle_ns = 398.9000\n"
    assert "never settles" in result.stderr and "vce_peak_v undecided" in result.stderr


def test_no_conducting_device_leaves_the_peak_undecided(tmp_path):
    shutil.copy(CASES / "startup_vce_no_current.data", tmp_path / "startup.data")
    assert startup_figures(tmp_path / "startup.data").vce_peak_v is None
    result = post_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == ["settle_ns"]
    assert "vce_peak_v undecided" in result.stderr


def test_post_script_prints_both_figures(tmp_path):
    record(tmp_path / "startup.data", "first_order")
    result = post_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name.strip(): float(value) for name, value in (line.split("=") for line in result.stdout.splitlines())}
    assert set(figures) == {"settle_ns", "vce_peak_v"}
    assert figures["settle_ns"] == pytest.approx(9.8078, abs=INTERPOLATION_NS)
    assert figures["vce_peak_v"] == 1.5
