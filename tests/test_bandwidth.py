import math
import subprocess
import sys

import numpy as np
import pytest

from marginsizer.bandwidth import bandwidth, ifbw_figures
from marginsizer.errors import InputError

from records import edit, keep, printed

STEP_S = 0.25e-12
STOP_S = 1.5e-9
TONES_GHZ = list(range(2, 26, 2))
HALF_POWER = 10 ** 0.3


def single_pole(corner_ghz, peak=0.02, tones_ghz=TONES_GHZ):
    return [peak / math.sqrt(1 + (ghz / corner_ghz) ** 2) for ghz in tones_ghz]


def corner_for(f3db_ghz):
    """The pole that puts the -3 dB point, relative to the 2 GHz tone, at f3db_ghz."""
    return math.sqrt((f3db_ghz ** 2 - 4 * HALF_POWER) / (HALF_POWER - 1))


def record(path, peaks=None, offset=0.1, stop_s=STOP_S):
    """An ifbw.data file in the layout ngspice wrdata writes (nine digits), tones at Schroeder phases
    (a 10 GHz pole unless peaks are given), with the deck's stop time in tstop."""
    time_s = STEP_S * np.arange(round(stop_s / STEP_S) + 1)
    values = np.full_like(time_s, offset)
    for index, (ghz, peak) in enumerate(zip(TONES_GHZ, peaks or single_pole(10.0))):
        values += peak * np.cos(2 * np.pi * ghz * 1e9 * time_s - np.pi * index * (index + 1) / len(TONES_GHZ))
    rows = "".join(f" {t:.8e} {v: .8e} {stop_s: .8e} \n" for t, v in zip(time_s, values))
    path.write_text(" time            ifd             tstop          \n" + rows)
    return path
def post_script(folder):
    return subprocess.run([sys.executable, "benches/ifbw.py"], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)

# crossing

def test_single_pole_corner():
    # Against the 2 GHz tone the -3 dB point solves 1 + (f/fc)^2 = 1.04 * 10^0.3, so with
    # fc = 10 GHz it lies at 10 * sqrt(1.07507) = 10.369 GHz, 3.7 % above the pole.
    # The tones at 10 and 12 GHz sit at -2.8400 and -3.7036 dB, so the interpolation reads
    # 10 * 1.2^(0.1600 / 0.8636) = 10.344 GHz.
    result = bandwidth(TONES_GHZ, single_pole(10.0))
    assert not result.bound
    assert result.f3db_ghz == pytest.approx(10.369, rel=0.02)
    assert result.f3db_ghz == pytest.approx(10.344, abs=1e-3)
    assert dict(result.levels_db)[10.0] == pytest.approx(-2.8400, abs=1e-4)
    assert dict(result.levels_db)[12.0] == pytest.approx(-3.7036, abs=1e-4)


@pytest.mark.parametrize("f3db_ghz", [7.9, 8.1])
def test_either_side_of_8_ghz(f3db_ghz):
    result = bandwidth(TONES_GHZ, single_pole(corner_for(f3db_ghz)))
    assert not result.bound
    assert result.f3db_ghz == pytest.approx(f3db_ghz, rel=0.005)
    assert (result.f3db_ghz < 8) == (f3db_ghz < 8)


def test_order_of_the_tones_does_not_matter():
    peaks = dict(zip(TONES_GHZ, single_pole(10.0)))
    shuffled = [14, 2, 24, 8, 20, 6, 12, 4, 22, 10, 18, 16]
    ascending = bandwidth(TONES_GHZ, [peaks[ghz] for ghz in TONES_GHZ])
    assert bandwidth(shuffled, [peaks[ghz] for ghz in shuffled]) == ascending
    assert bandwidth(TONES_GHZ[::-1], [peaks[ghz] for ghz in TONES_GHZ[::-1]]) == ascending
    assert [ghz for ghz, _ in ascending.levels_db] == TONES_GHZ


def test_no_crossing_gives_the_highest_tone_as_a_bound():
    peaks = [10 ** (-ghz / 24 / 20) for ghz in TONES_GHZ]
    result = bandwidth(TONES_GHZ, peaks)
    assert result.bound
    assert result.f3db_ghz == 24.0
    assert dict(result.levels_db)[24.0] == pytest.approx(-1 + 1 / 12, abs=1e-12)


def test_first_crossing_counts():
    # 4 dB down at 6 GHz and back within 3 dB above it: 4 * (6/4)^(2/3) = 5.241 GHz
    levels = [0, -1, -4, -1, -2, -5]
    result = bandwidth([2, 4, 6, 8, 10, 12], [10 ** (db / 20) for db in levels])
    assert not result.bound
    assert result.f3db_ghz == pytest.approx(5.2415, abs=1e-4)


def test_tone_exactly_3_db_down_is_the_crossing():
    result = bandwidth([2, 4, 6], [1.0, 10 ** (-1 / 20), 10 ** (-3 / 20)])
    assert not result.bound
    assert result.f3db_ghz == pytest.approx(6.0, rel=1e-12)


@pytest.mark.parametrize("frequencies, peaks, message", [
    ([2], [1.0], "at least two"),
    ([], [], "at least two"),
    ([2, 4], [1.0], "amplitudes"),
    ([2, 4, 4], [1.0, 0.9, 0.8], "twice"),
    ([2, math.nan], [1.0, 0.9], "finite"),
    ([2, 4], [1.0, math.inf], "finite"),
    ([2, 4], [0.0, 0.9], "no level"),
    ([2, 4], [-1.0, 0.9], "no level"),
    ([4, 2], [0.9, 0.0], "no level"),
    ([0, 2], [1.0, 0.9], "above zero"),
])
def test_bad_tones_fail(frequencies, peaks, message):
    with pytest.raises(ValueError, match=message):
        bandwidth(frequencies, peaks)


# records

def test_record_gives_the_figure(tmp_path):
    peaks = single_pole(10.0)
    expected = bandwidth(TONES_GHZ, peaks)
    path = record(tmp_path / "ifbw.data", peaks, stop_s=2.5e-9)
    for periods in (1, 3):
        result = ifbw_figures(path, periods=periods)
        assert not result.bound
        assert result.f3db_ghz == pytest.approx(expected.f3db_ghz, abs=1e-4)
        for (ghz, level), (_, level_expected) in zip(result.levels_db, expected.levels_db):
            assert level == pytest.approx(level_expected, abs=1e-5), ghz

    result = post_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert set(figures) == {"f3db_ghz", "f3db_bound", "gain_24ghz_db"}
    assert figures["f3db_ghz"] == pytest.approx(10.344, abs=1e-3)
    assert figures["f3db_bound"] == 0
    assert figures["gain_24ghz_db"] == pytest.approx(-10 * math.log10(6.76 / 1.04), abs=1e-3)


def test_post_script_prints_a_bound(tmp_path):
    record(tmp_path / "ifbw.data", [0.02 * 10 ** (-ghz / 24 / 20) for ghz in TONES_GHZ])
    result = post_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["f3db_ghz"] == 24.0
    assert figures["f3db_bound"] == 1
    assert figures["gain_24ghz_db"] == pytest.approx(-1 + 1 / 12, abs=1e-3)


@pytest.mark.parametrize("silent_ghz, message", [([6], "tone 6 GHz is missing"),
                                                 (TONES_GHZ, "tone 2 GHz is missing")])
def test_missing_tone_fails(tmp_path, silent_ghz, message):
    peaks = [0.0 if ghz in silent_ghz else peak for ghz, peak in zip(TONES_GHZ, single_pole(10.0))]
    path = record(tmp_path / "ifbw.data", peaks)
    with pytest.raises(InputError, match=message) as error:
        ifbw_figures(path)
    assert error.value.path == str(path)

    result = post_script(tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("ifbw: error:") and message in result.stderr
    assert result.stdout == ""


def test_record_cut_short_fails(tmp_path):
    for rows in (3001, 5401, 6000):
        path = keep(record(tmp_path / "ifbw.data"), rows)
        with pytest.raises(InputError, match="ends at .* not at the 1.5 ns the deck asked for"):
            ifbw_figures(path)
        result = post_script(tmp_path)
        assert result.returncode == 1 and result.stdout == ""
        assert "ends at" in result.stderr


def test_window_longer_than_the_periods_after_settling_fails(tmp_path):
    with pytest.raises(InputError, match="fewer than the 2"):
        ifbw_figures(record(tmp_path / "ifbw.data"), periods=2)


def without_ifd(path):
    lines = record(path).read_text().splitlines()
    lines[0] = " time v(op) tstop"
    path.write_text("\n".join(lines) + "\n")
    return path


def without_tstop(path):
    lines = record(path).read_text().splitlines()
    path.write_text("".join(" " + " ".join(line.split()[:2]) + " \n" for line in lines))
    return path


BAD_FILES = [
    ("missing", None, "no data file", None),
    ("garbled", lambda path: edit(record(path), 4, 1, "1.99996052e-"), "not a row of numbers", 4),
    ("nan", lambda path: edit(record(path), 3, 1, "nan"), "not a row of numbers", 3),
    ("no ifd", without_ifd, "no ifd column", None),
    ("no tstop", without_tstop, "no tstop column", None),
    ("tstop changes", lambda path: edit(record(path), 4, 2, "1.60000000e-09"), "tstop changes", None),
    ("cut short", lambda path: keep(record(path), 3), "ends at 0.0005 ns", None),
]


@pytest.mark.parametrize("name, write, message, line", BAD_FILES, ids=[case[0] for case in BAD_FILES])
def test_bad_file_fails(tmp_path, name, write, message, line):
    path = tmp_path / "ifbw.data"
    if write:
        write(path)
    with pytest.raises(InputError, match=message) as error:
        ifbw_figures(path)
    assert error.value.path == str(path)
    assert error.value.line == line


@pytest.mark.parametrize("name, write, message, line", BAD_FILES, ids=[case[0] for case in BAD_FILES])
def test_post_script_fails_on_bad_file(tmp_path, name, write, message, line):
    if write:
        write(tmp_path / "ifbw.data")
    result = post_script(tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("ifbw: error:")
    assert "ifbw.data" in result.stderr and message in result.stderr
    assert result.stdout == ""
