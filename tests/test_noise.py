import math
import subprocess
import sys

import numpy as np
import pytest

from marginsizer.errors import InputError
from marginsizer.noise import band_psd, nf_figures

STEP = 0.25e-12


def white(count, density, seed):
    """White noise of a one-sided density (V^2/Hz) at the bench's step."""
    return np.random.default_rng(seed).normal(0, math.sqrt(density / (2 * STEP)), count)


def write(path, values):
    rows = [" time ifd"] + [f" {index * STEP:.8e} {value:.8e}" for index, value in enumerate(values)]
    path.write_text("\n".join(rows) + "\n")


def test_density_of_white_noise_by_hand():
    # 1e-17 V^2/Hz at a 0.25 ps step is a variance of 1e-17 / 0.5e-12 = 2e-5 V^2
    density, bins = band_psd(np.arange(80000) * STEP, white(80000, 1e-17, 3), 0.5e9, 4e9)
    assert bins == 71
    assert density == pytest.approx(1e-17, rel=0.25)


def test_ten_times_the_source_noise_is_10_db(tmp_path):
    source = white(80000, 1e-18, 5)
    extra = white(80000, 9e-18, 6)
    write(tmp_path / "noise_source.data", source)
    write(tmp_path / "noise_all.data", white(80000, 1e-18, 7) + extra)
    result = nf_figures(tmp_path)
    assert result.nf_dsb_db == pytest.approx(10.0, abs=1.0)


def test_records_in_the_wrong_order_read_negative(tmp_path):
    write(tmp_path / "noise_all.data", white(80000, 1e-18, 5))
    write(tmp_path / "noise_source.data", white(80000, 1e-17, 6))
    assert nf_figures(tmp_path).nf_dsb_db == pytest.approx(-10.0, abs=1.0)


def test_short_record_fails(tmp_path):
    write(tmp_path / "noise_all.data", white(4000, 1e-17, 1))
    write(tmp_path / "noise_source.data", white(4000, 1e-18, 2))
    with pytest.raises(InputError, match="fewer than 20"):
        nf_figures(tmp_path)


def test_uneven_step_fails():
    time = np.arange(80000) * STEP
    time[100] += 0.1 * STEP
    with pytest.raises(ValueError, match="not uniform"):
        band_psd(time, white(80000, 1e-17, 1), 0.5e9, 4e9)


@pytest.mark.parametrize("text, message", [
    (" time ifd\n 0 1e-3\n 2.5e-13 nan\n", "not a row of numbers"),
    (" time v(op)\n 0 1e-3\n 2.5e-13 1e-3\n", "needs time and ifd"),
])
def test_garbled_records_fail(tmp_path, text, message):
    (tmp_path / "noise_all.data").write_text(text)
    write(tmp_path / "noise_source.data", white(80000, 1e-18, 2))
    with pytest.raises(InputError, match=message):
        nf_figures(tmp_path)


def test_post_script_fails_on_a_missing_record(tmp_path):
    write(tmp_path / "noise_all.data", white(80000, 1e-18, 2))
    result = subprocess.run([sys.executable, "benches/noise.py"], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 1 and "noise: error:" in result.stderr
