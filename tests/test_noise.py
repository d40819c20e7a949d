import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from marginsizer.errors import InputError
from marginsizer.netlist import NOISE_STEP_S
from marginsizer.noise import FEWEST_BINS, UNIFORM, band_psd, nf_figures

STEP = 0.25e-12

# the bench records 10 ns after 1 ns of settling
START = 1e-9
COUNT = 40001


def white(count, density, seed):
    """White noise of a one-sided density (V^2/Hz) at the bench's step."""
    return np.random.default_rng(seed).normal(0, math.sqrt(density / (2 * STEP)), count)


def write(path, values, start=START, tstop=None):
    """A noise record from start at the bench's step, with the deck's stop time (by default the
    record's own end) in tstop."""
    time = start + STEP * np.arange(len(values))
    tstop = time[-1] if tstop is None else tstop
    rows = [" time ifd tstop"] + [f" {t:.8e} {value:.8e} {tstop:.8e}" for t, value in zip(time, values)]
    path.write_text("\n".join(rows) + "\n")


def post_script(folder):
    return subprocess.run([sys.executable, "benches/noise.py"], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_density_of_white_noise_by_hand():
    # 1e-17 V^2/Hz at a 0.25 ps step is a variance of 1e-17 / 0.5e-12 = 2e-5 V^2
    density, bins = band_psd(np.arange(80000) * STEP, white(80000, 1e-17, 3), 0.5e9, 4e9)
    assert bins == 71
    assert density == pytest.approx(1e-17, rel=0.25)


def test_ten_times_the_source_noise_is_10_db(tmp_path):
    source = white(COUNT, 1e-18, 5)
    write(tmp_path / "noise_source.data", source)
    write(tmp_path / "noise_all.data", math.sqrt(10) * source)
    result = nf_figures(tmp_path)
    assert result.nf_dsb_db == pytest.approx(10.0, abs=1e-5)
    assert result.bins == 35

    printed = post_script(tmp_path)
    assert printed.returncode == 0, printed.stderr
    assert printed.stdout.splitlines() == [f"nf_dsb_db = {result.nf_dsb_db:.3f}", "noise_bins = 35"]


def test_records_in_the_wrong_order_fail(tmp_path):
    source = white(COUNT, 1e-18, 5)
    write(tmp_path / "noise_all.data", source)
    write(tmp_path / "noise_source.data", source + white(COUNT, 9e-18, 6))
    with pytest.raises(InputError, match="below the .* of the RF source's alone"):
        nf_figures(tmp_path)
    result = post_script(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "noise: error:" in result.stderr


@pytest.mark.parametrize("ratio, passed", [(1.001, True), (0.999, False)])
def test_total_either_side_of_the_source_alone(tmp_path, ratio, passed):
    source = white(COUNT, 1e-18, 5)
    write(tmp_path / "noise_source.data", source)
    write(tmp_path / "noise_all.data", math.sqrt(ratio) * source)
    if passed:
        assert nf_figures(tmp_path).nf_dsb_db == pytest.approx(10 * math.log10(ratio), abs=1e-5)
    else:
        with pytest.raises(InputError, match="below"):
            nf_figures(tmp_path)


@pytest.mark.parametrize("count, bins", [(21500, 19), (22500, 20)])
def test_bins_either_side_of_the_fewest(count, bins):
    # a record of count samples puts its bins 4 THz / count apart
    assert FEWEST_BINS == 20
    time = np.arange(count) * STEP
    if bins < FEWEST_BINS:
        with pytest.raises(ValueError, match=f"only {bins} FFT bins .* fewer than 20"):
            band_psd(time, white(count, 1e-17, 1), 0.5e9, 4e9)
    else:
        assert band_psd(time, white(count, 1e-17, 1), 0.5e9, 4e9)[1] == bins


@pytest.mark.parametrize("periods, bins", [(10, 18), (11, 20)])
def test_bins_of_a_shorter_bench_record(tmp_path, periods, bins):
    # 5 ns after settling leaves 18 bins, 5.5 ns 20
    count = periods * 2000 + 1
    write(tmp_path / "noise_source.data", white(count, 1e-18, 5))
    write(tmp_path / "noise_all.data", white(count, 1e-17, 6))
    if bins < FEWEST_BINS:
        with pytest.raises(InputError, match=f"only {bins} FFT bins"):
            nf_figures(tmp_path)
    else:
        assert nf_figures(tmp_path).bins == bins


def test_uneven_step_fails():
    time = np.arange(80000) * STEP
    time[100] += 0.1 * STEP
    with pytest.raises(ValueError, match="not uniform"):
        band_psd(time, white(80000, 1e-17, 1), 0.5e9, 4e9)


@pytest.mark.parametrize("shift, passed", [(0.9 * UNIFORM, True), (1.1 * UNIFORM, False)])
def test_step_either_side_of_its_tolerance(shift, passed):
    # one sample moved by the shift (in steps) moves two steps by it
    assert UNIFORM == 1e-6
    time = np.arange(80000) * STEP
    time[40000] += shift * STEP
    if passed:
        assert band_psd(time, white(80000, 1e-17, 1), 0.5e9, 4e9)[1] == 71
    else:
        with pytest.raises(ValueError, match="not uniform"):
            band_psd(time, white(80000, 1e-17, 1), 0.5e9, 4e9)


@pytest.mark.parametrize("name", ["noise_all.data", "noise_source.data"])
@pytest.mark.parametrize("count, start, message", [
    (COUNT - 4000, START, "ends at 10 ns, not at the 11 ns the deck asked for"),
    (COUNT + 4000, 0.0, "starts at 0 ns, not at the 1 ns"),
])
def test_record_other_than_the_deck_asked_fails(tmp_path, name, count, start, message):
    write(tmp_path / "noise_source.data", white(COUNT, 1e-18, 5))
    write(tmp_path / "noise_all.data", white(COUNT, 1e-17, 6))
    write(tmp_path / name, white(count, 1e-17, 7), start=start, tstop=11e-9)
    with pytest.raises(InputError, match=message) as error:
        nf_figures(tmp_path)
    assert error.value.path == str(tmp_path / name)
    result = post_script(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "noise: error:" in result.stderr and message in result.stderr


@pytest.mark.parametrize("text, message", [
    (" time ifd tstop\n 1e-9 1e-3 1.1e-8\n 1.00025e-9 nan 1.1e-8\n", "not a row of numbers"),
    (" time v(op) tstop\n 1e-9 1e-3 1.1e-8\n 1.00025e-9 1e-3 1.1e-8\n", "needs time and ifd"),
    (" time ifd\n 1e-9 1e-3\n 1.00025e-9 1e-3\n", "no tstop column"),
])
def test_garbled_records_fail(tmp_path, text, message):
    (tmp_path / "noise_all.data").write_text(text)
    write(tmp_path / "noise_source.data", white(COUNT, 1e-18, 2))
    with pytest.raises(InputError, match=message):
        nf_figures(tmp_path)


def test_post_script_fails_on_a_missing_record(tmp_path):
    write(tmp_path / "noise_all.data", white(COUNT, 1e-18, 2))
    result = post_script(tmp_path)
    assert result.returncode == 1 and "noise: error:" in result.stderr


# the unit sources of shm_core_noise are held for one step, so every noise deck must step there
def steps_of(text):
    """Hold times of every trrandom source, the steps of every tran, and the unit noise parameter (s)."""
    held = [float(value.rstrip("p")) * (1e-12 if value.endswith("p") else 1)
            for value in re.findall(r"trrandom\(2 (\S+) \1", text)]
    trans = [float(step.rstrip("p")) * 1e-12 for step in re.findall(r"^tran (\S+p) \S+ \S+ \1$", text, re.M)]
    units = [float(value) for value in re.findall(r"unit_noise=\{sqrt\(1/\(2\*([\d.e-]+)\)\)\}", text)]
    return held, trans, units


@pytest.mark.parametrize("deck", ["benches/noise.sp", "tests/cases/noise_static_tran.sp"])
def test_noise_decks_step_at_the_hold_of_their_sources(deck):
    held, trans, units = steps_of(Path(deck).read_text())
    generated, _, _ = steps_of(Path("benches/shm_core_noise.spice").read_text())
    assert held and trans and units and generated
    assert held + trans + units + generated == [pytest.approx(NOISE_STEP_S, rel=1e-9, abs=0)] * len(
        held + trans + units + generated)


def test_a_deck_at_another_step_is_found():
    text = Path("benches/noise.sp").read_text().replace("tran 0.5p $tstop 1n 0.5p", "tran 0.25p $tstop 1n 0.25p", 1)
    _, trans, _ = steps_of(text)
    assert trans != [pytest.approx(NOISE_STEP_S, rel=1e-9, abs=0)] * len(trans)
