import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from marginsizer import simulate, specification
from marginsizer.coherent import EDGE, RFDBM_TOLERANCE, TOLERANCE, amplitude, cg_figures, span, window
from marginsizer.errors import InputError

from records import edit, keep, printed

STEP_S = 0.25e-12
STOP_S = 1.5e-9
IF_PERIOD_S = 0.5e-9
PER_PERIOD = 2000
LIMIT_DB = specification.Specification(Path(__file__).resolve().parent.parent / specification.MIXER).bound(
    "conversion_gain", "min")


def tones(time_s, if_peak, lo2_peak, rf_peak=0.05, offset=0.1, phase=0.7):
    return (if_peak * np.cos(2 * np.pi * 2e9 * time_s + phase)
            + lo2_peak * np.cos(2 * np.pi * 92e9 * time_s)
            + rf_peak * np.cos(2 * np.pi * 94e9 * time_s - 1.2)
            + offset)


def record(path, if_peak=0.02, lo2_peak=0.005, rfdbm=-30.0, step_s=STEP_S, stop_s=STOP_S, tstop_s=None):
    """A cg.data file in the layout ngspice wrdata writes (nine digits), with the deck's stop time
    in tstop (stop_s, the record's own end, unless tstop_s is given)."""
    time_s = step_s * np.arange(round(stop_s / step_s) + 1)
    tstop_s = stop_s if tstop_s is None else tstop_s
    rows = "".join(f" {t:.8e} {v: .8e} {rfdbm: .8e} {tstop_s: .8e} \n"
                   for t, v in zip(time_s, tones(time_s, if_peak, lo2_peak)))
    path.write_text(" time            ifd             rfdbm           tstop          \n" + rows)
    return path

def drop(path, column):
    lines = path.read_text().splitlines()
    path.write_text("".join(" " + " ".join(fields[:column] + fields[column + 1:]) + " \n"
                            for fields in map(str.split, lines)))
    return path

def post_script(folder):
    return subprocess.run([sys.executable, "benches/cg.py"], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)

def peak_for_gain(gain_db, rfdbm=-30.0, load_ohm=100.0):
    power_w = 1e-3 * 10 ** ((rfdbm + gain_db) / 10)
    return math.sqrt(2 * load_ohm * power_w)


# figures

def test_hand_computed_gain_and_leak(tmp_path):
    # P_avail = 1 mW * 10^(-30/10) = 1e-6 W
    # IF: P = 0.02^2 / 200 = 2e-6 W, gain = 10 log10(2e-6 / 1e-6) = 3.0103 dB
    # LO2: P = 0.005^2 / 200 = 1.25e-7 W = 1.25e-4 mW, leak = 10 log10(1.25e-4) = -39.0309 dBm
    path = record(tmp_path / "cg.data", if_peak=0.02, lo2_peak=0.005, stop_s=2.5e-9)
    for periods in (1, 3):
        result = cg_figures(path, periods=periods)
        assert result.gain_db == pytest.approx(3.0103, abs=1e-4)
        assert result.lo2_leak_dbm == pytest.approx(-39.0309, abs=1e-4)
        assert result.if_peak_v == pytest.approx(0.02, rel=1e-6)


def test_tones_are_read_at_their_own_bins(tmp_path):
    time_s = STEP_S * np.arange(6001)
    samples = window(time_s, tones(time_s, if_peak=0.03, lo2_peak=0.007), IF_PERIOD_S, 1)
    assert amplitude(samples, 1) == pytest.approx(0.03, rel=1e-9)
    assert amplitude(samples, 46) == pytest.approx(0.007, rel=1e-9)
    assert amplitude(samples, 47) == pytest.approx(0.05, rel=1e-9)

    result = cg_figures(record(tmp_path / "cg.data", if_peak=0.03, lo2_peak=0.007))
    assert result.if_peak_v == pytest.approx(0.03, rel=1e-6)
    assert result.lo2_leak_dbm == pytest.approx(10 * math.log10(0.007 ** 2 / 200 / 1e-3), abs=1e-5)


@pytest.mark.parametrize("gain_db", [1.99, 2.01])
def test_either_side_of_the_limit(tmp_path, gain_db):
    record(tmp_path / "cg.data", if_peak=peak_for_gain(gain_db), lo2_peak=0.001)
    result = post_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert set(figures) == {"gain_db", "lo2_leak_dbm", "if_peak_mv"}
    assert figures["gain_db"] == pytest.approx(gain_db, abs=1e-3)
    assert (figures["gain_db"] < LIMIT_DB) == (gain_db < LIMIT_DB)
    assert figures["if_peak_mv"] == pytest.approx(1e3 * peak_for_gain(gain_db), abs=1e-4)


# window

def test_window_ends_at_the_last_sample():
    time_s = STEP_S * np.arange(5001)
    samples = window(time_s, np.arange(5001.0), IF_PERIOD_S, 2)
    assert len(samples) == 2 * PER_PERIOD
    assert samples[0] == 5001 - 2 * PER_PERIOD
    assert samples[-1] == 5000


def test_window_holds_whole_periods():
    # a window one sample too long would spread the IF tone into its neighbours
    time_s = STEP_S * np.arange(PER_PERIOD + 1)
    samples = window(time_s, np.cos(2 * np.pi * 2e9 * time_s + 0.3), IF_PERIOD_S, 1)
    assert amplitude(samples, 1) == pytest.approx(1.0, rel=1e-12)
    assert amplitude(samples, 2) == pytest.approx(0.0, abs=1e-12)
    assert amplitude(samples, 46) == pytest.approx(0.0, abs=1e-12)


def test_shortest_record_is_one_window():
    time_s = STEP_S * np.arange(PER_PERIOD)
    assert len(window(time_s, np.ones(PER_PERIOD), IF_PERIOD_S, 1)) == PER_PERIOD
    with pytest.raises(ValueError, match="shorter"):
        window(time_s[1:], np.ones(PER_PERIOD - 1), IF_PERIOD_S, 1)


def test_step_that_does_not_divide_the_period_fails(tmp_path):
    time_s = 0.3e-12 * np.arange(5001)
    with pytest.raises(ValueError, match="not a whole number"):
        window(time_s, np.ones(5001), IF_PERIOD_S, 1)
    with pytest.raises(InputError, match="not a whole number"):
        cg_figures(record(tmp_path / "cg.data", if_peak=0.02, lo2_peak=0.005, step_s=0.3e-12))


def test_uneven_step_fails(tmp_path):
    time_s = STEP_S * np.arange(6001)
    time_s[3000] += 0.01 * STEP_S
    with pytest.raises(ValueError, match="not uniform"):
        window(time_s, np.ones(6001), IF_PERIOD_S, 1)
    with pytest.raises(ValueError, match="not uniform"):
        span(time_s, STOP_S)

    path = record(tmp_path / "cg.data", if_peak=0.02, lo2_peak=0.005)
    lines = path.read_text().splitlines(keepends=True)
    lines[3001] = lines[3001].replace("7.50000000e-10", "7.50010000e-10", 1)
    path.write_text("".join(lines))
    with pytest.raises(InputError, match="not uniform"):
        cg_figures(path)


@pytest.mark.parametrize("shift, passed", [(0.49 * TOLERANCE, True), (0.51 * TOLERANCE, False)])
def test_step_either_side_of_its_tolerance(shift, passed):
    # one sample moved by the shift (in steps) makes one step longer and the next shorter by it,
    # a spread of twice the shift
    assert TOLERANCE == 1e-6
    time_s = STEP_S * np.arange(6001)
    time_s[3000] += shift * STEP_S
    if passed:
        assert len(window(time_s, np.ones(6001), IF_PERIOD_S, 1)) == PER_PERIOD
        span(time_s, STOP_S)
    else:
        with pytest.raises(ValueError, match="not uniform"):
            window(time_s, np.ones(6001), IF_PERIOD_S, 1)
        with pytest.raises(ValueError, match="not uniform"):
            span(time_s, STOP_S)


@pytest.mark.parametrize("values", [[0.0, math.nan, 0.0], [0.0, math.inf, 0.0]])
def test_window_rejects_values_that_are_not_finite(values):
    with pytest.raises(ValueError, match="finite"):
        window(STEP_S * np.arange(3), values, 2 * STEP_S, 1)


@pytest.mark.parametrize("cycles", [0, 1000, 1.5])
def test_amplitude_needs_a_bin_inside_the_band(cycles):
    with pytest.raises(ValueError):
        amplitude(np.ones(PER_PERIOD), cycles)


@pytest.mark.parametrize("change, passed", [(0.9 * RFDBM_TOLERANCE, True), (1.1 * RFDBM_TOLERANCE, False)])
def test_rfdbm_either_side_of_its_tolerance(tmp_path, change, passed):
    assert RFDBM_TOLERANCE == 1e-9
    path = edit(record(tmp_path / "cg.data"), 3001, 2, f"{-30 + change:.12f}")
    if passed:
        assert cg_figures(path).gain_db == pytest.approx(10 * math.log10(0.02 ** 2 / 200 / 1e-6), abs=1e-4)
    else:
        with pytest.raises(InputError, match="rfdbm changes"):
            cg_figures(path)


# span of the record

def test_record_cut_short_fails(tmp_path):
    # the first half of the cg bench's record at typical reads the LO2 leak at -106.9 dBm, against
    # -129.0 dBm from the whole record, so a record cut anywhere must give no figure
    for rows in (3001, 5401, 6000):
        path = keep(record(tmp_path / "cg.data", if_peak=0.02, lo2_peak=1e-6), rows)
        with pytest.raises(InputError, match="ends at .* not at the 1.5 ns the deck asked for"):
            cg_figures(path)
        result = post_script(tmp_path)
        assert result.returncode == 1 and result.stdout == ""
        assert "ends at" in result.stderr


def test_record_longer_than_asked_fails(tmp_path):
    with pytest.raises(InputError, match="ends at 1.50025 ns"):
        cg_figures(record(tmp_path / "cg.data", stop_s=STOP_S + STEP_S, tstop_s=STOP_S))


@pytest.mark.parametrize("offset, passed", [(0.9 * EDGE, True), (1.1 * EDGE, False)])
def test_end_either_side_of_its_tolerance(tmp_path, offset, passed):
    # tstop lies the offset (in steps) past the last sample
    assert EDGE == 0.01
    time_s = STEP_S * np.arange(6001)
    path = record(tmp_path / "cg.data", tstop_s=STOP_S + offset * STEP_S)
    if passed:
        span(time_s, STOP_S + offset * STEP_S)
        span(time_s, STOP_S - offset * STEP_S)
        assert cg_figures(path).if_peak_v == pytest.approx(0.02, rel=1e-6)
    else:
        for stop_s in (STOP_S + offset * STEP_S, STOP_S - offset * STEP_S):
            with pytest.raises(ValueError, match="ends at"):
                span(time_s, stop_s)
        with pytest.raises(InputError, match="ends at"):
            cg_figures(path)


@pytest.mark.parametrize("offset, passed", [(0.9 * EDGE, True), (1.1 * EDGE, False)])
def test_start_either_side_of_its_tolerance(offset, passed):
    time_s = STEP_S * np.arange(6001) + offset * STEP_S
    if passed:
        span(time_s, STOP_S + offset * STEP_S)
    else:
        with pytest.raises(ValueError, match="starts at"):
            span(time_s, STOP_S + offset * STEP_S)


@pytest.mark.parametrize("offset, passed", [(0.9 * EDGE, True), (1.1 * EDGE, False)])
def test_whole_periods_either_side_of_the_tolerance(offset, passed):
    # a record from 0 to 1.5 ns and the offset (in steps) more, whose stop time is its own end
    stop_s = STOP_S + offset * STEP_S
    time_s = np.linspace(0, stop_s, 6001)
    if passed:
        span(time_s, stop_s)
    else:
        with pytest.raises(ValueError, match="not a whole number"):
            span(time_s, stop_s)


def test_window_longer_than_the_periods_after_settling_fails(tmp_path):
    span(STEP_S * np.arange(10001), 2.5e-9, periods=3)
    with pytest.raises(ValueError, match="1 IF period.* fewer than the 2"):
        span(STEP_S * np.arange(6001), STOP_S, periods=2)
    with pytest.raises(InputError, match="fewer than the 2"):
        cg_figures(record(tmp_path / "cg.data"), periods=2)


def test_stop_time_that_is_not_whole_periods_fails(tmp_path):
    path = record(tmp_path / "cg.data", stop_s=1.4e-9)
    with pytest.raises(InputError, match="0.8 IF periods .* not a whole number"):
        cg_figures(path)


# bad files

BAD_FILES = [
    ("missing", None, "no data file", None),
    ("garbled", lambda path: edit(record(path), 4, 1, "1.99996052e-"), "not a row of numbers", 4),
    ("nan", lambda path: edit(record(path), 3, 1, "nan"), "not a row of numbers", 3),
    ("no rfdbm", lambda path: drop(record(path), 2), "no rfdbm column", None),
    ("no tstop", lambda path: drop(record(path), 3), "no tstop column", None),
    ("rfdbm changes", lambda path: edit(record(path), 4, 2, "-2.95000000e+01"), "rfdbm changes", None),
    ("tstop changes", lambda path: edit(record(path), 4, 3, "1.60000000e-09"), "tstop changes", None),
    ("cut short", lambda path: keep(record(path), 3), "ends at 0.0005 ns", None),
]


@pytest.mark.parametrize("name, write, message, line", BAD_FILES, ids=[case[0] for case in BAD_FILES])
def test_bad_file_fails(tmp_path, name, write, message, line):
    path = tmp_path / "cg.data"
    if write:
        write(path)
    with pytest.raises(InputError, match=message) as error:
        cg_figures(path)
    assert error.value.path == str(path)
    assert error.value.line == line


@pytest.mark.parametrize("name, write, message, line", BAD_FILES, ids=[case[0] for case in BAD_FILES])
def test_post_script_fails_on_bad_file(tmp_path, name, write, message, line):
    if write:
        write(tmp_path / "cg.data")
    result = post_script(tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("cg: error:")
    assert "cg.data" in result.stderr and message in result.stderr
    assert result.stdout == ""


def test_silent_record_fails(tmp_path):
    path = record(tmp_path / "cg.data")
    header, *rows = path.read_text().splitlines()
    rows = [" ".join(fields[:1] + ["0"] + fields[2:]) for fields in map(str.split, rows)]
    path.write_text("\n".join([header] + rows) + "\n")
    with pytest.raises(InputError, match="no IF tone"):
        cg_figures(path)


# through ngspice

IDEAL_MIXER = """
Vp ifp 0 dc 0.1 sin(0.1 0.01 2e9 0 0 40)
Vn ifn 0 dc 0.1 sin(0.1 -0.01 2e9 0 0 40)
Vrf rf 0 dc -30
Rp ifp 0 50
Rn ifn 0 50
Rrf rf 0 1k
.control
set wr_singlescale
set wr_vecnames
set tstop = 1.5n
tran 0.25p $tstop 0 0.25p
linearize
let ifd = v(ifp) - v(ifn)
let rfdbm = v(rf)
let tstop = ifd*0+$tstop
wrdata cg.data ifd rfdbm tstop
.endc
"""


def test_ideal_mixer_through_ngspice(tmp_path):
    # 20 mV peak across 100 ohm is 2e-6 W against 1e-6 W available, so 3.0103 dB
    deck = simulate.deck_text("ideal cg record", "", [], IDEAL_MIXER)
    run = simulate.run(deck, tmp_path / "run", "cg")
    result = cg_figures(run.folder / "cg.data")
    assert result.gain_db == pytest.approx(3.0103, abs=1e-3)
    assert result.if_peak_v == pytest.approx(0.02, rel=1e-4)
    assert result.lo2_leak_dbm < -150
