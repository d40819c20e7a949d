import math
import subprocess
import sys

import numpy as np
import pytest

from marginsizer.compression import LEVELS_DBM, p1db_figures
from marginsizer.errors import InputError

STEP = 0.25e-12
TIME = np.arange(6001) * STEP


def write_level(folder, level, gain_db, vce=None, rows=len(TIME)):
    """A p1db record: the IF tone for gain_db at this level into 100 ohm, flat VCE columns and the
    deck's stop time, with its first rows only where rows is given."""
    power = 1e-3 * 10 ** ((level + gain_db) / 10)
    amplitude = math.sqrt(2 * 100 * power)
    vce = {"qrp": 0.8, "qfp": 1.0} if vce is None else vce
    names = ["ifd", "rfdbm", "tstop"] + [f"vce_{name}" for name in vce]
    lines = [" time " + " ".join(names)]
    for t in TIME[:rows]:
        values = [amplitude * math.cos(2 * math.pi * 2e9 * t), level, TIME[-1]] + list(vce.values())
        lines.append(f" {t:.8e} " + " ".join(f"{value:.8e}" for value in values))
    (folder / f"p1db{level:g}.data").write_text("\n".join(lines) + "\n")


def sweep(folder, gains, vce_by_level=None):
    """Every level of the bench, gains by level (dB) or one gain for all."""
    for level in LEVELS_DBM:
        gain = gains if isinstance(gains, float) else gains[level]
        write_level(folder, level, gain, (vce_by_level or {}).get(level))


COMPRESSING = {-30.0: 10.0, -12.0: 9.5, -9.0: 8.5, -6.0: 6.0}


def test_known_one_db_point(tmp_path):
    # 10 dB small-signal, 9.5 dB at -12 dBm and 8.5 dB at -9 dBm: 9 dB half way, -10.5 dBm
    sweep(tmp_path, COMPRESSING)
    result = p1db_figures(tmp_path)
    assert result.point.dbm == pytest.approx(-10.5, abs=1e-3)
    assert result.small_signal_gain_db == pytest.approx(10.0, abs=1e-4)
    assert not result.point.bound


@pytest.mark.parametrize("gain_at_minus_12, below", [(8.99, True), (9.01, False)])
def test_just_past_minus_12_dbm(tmp_path, gain_at_minus_12, below):
    sweep(tmp_path, {-30.0: 10.0, -12.0: gain_at_minus_12, -9.0: 8.0, -6.0: 6.0})
    assert (p1db_figures(tmp_path).point.dbm < -12) == below


def test_peak_vce_is_found_whichever_device_and_level_has_it(tmp_path):
    high = {-12.0: {"qrp": 0.8, "qfp": 1.45}, -30.0: {"qrp": 1.2, "qfp": 1.0}}
    sweep(tmp_path, 10.0, high)
    result = p1db_figures(tmp_path)
    assert (result.vce_peak_v, result.vce_peak_device) == (pytest.approx(1.45), "qfp")
    swapped = {-12.0: {"qfp": 0.8, "qrp": 1.45}, -30.0: {"qfp": 1.2, "qrp": 1.0}}
    sweep(tmp_path, 10.0, swapped)
    result = p1db_figures(tmp_path)
    assert (result.vce_peak_v, result.vce_peak_device) == (pytest.approx(1.45), "qrp")


def test_peak_vce_counts_levels_up_to_minus_12_dbm(tmp_path):
    # the vce_peak row holds the sweep up to -12 dBm, so a higher VCE at -9 dBm is not its figure
    sweep(tmp_path, 10.0, {-9.0: {"qrp": 0.8, "qfp": 1.6}, -12.0: {"qrp": 0.8, "qfp": 1.3}})
    result = p1db_figures(tmp_path)
    assert (result.vce_peak_v, result.vce_peak_device) == (pytest.approx(1.3), "qfp")


def post_script(folder):
    return subprocess.run([sys.executable, "benches/p1db.py"], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_sweep_that_never_compresses_prints_a_bound(tmp_path):
    sweep(tmp_path, {-30.0: 10.0, -12.0: 9.8, -9.0: 9.6, -6.0: 9.3})
    result = post_script(tmp_path)
    assert result.returncode == 0
    assert "ip1db_dbm = -6.000" in result.stdout and "ip1db_bound = 1" in result.stdout
    assert "never fell 1 dB" in result.stderr


def test_missing_level_fails(tmp_path):
    sweep(tmp_path, COMPRESSING)
    (tmp_path / "p1db-12.data").unlink()
    with pytest.raises(InputError, match="no data file"):
        p1db_figures(tmp_path)
    result = post_script(tmp_path)
    assert result.returncode == 1 and "p1db: error:" in result.stderr


def test_level_of_the_wrong_file_fails(tmp_path):
    sweep(tmp_path, COMPRESSING)
    other = tmp_path / "other"
    other.mkdir()
    write_level(other, -9.0, 8.5)
    (other / "p1db-9.data").replace(tmp_path / "p1db-6.data")
    with pytest.raises(InputError, match="carries -9 dBm, not -6 dBm"):
        p1db_figures(tmp_path)


def test_record_without_vce_fails(tmp_path):
    sweep(tmp_path, 10.0, {level: {} for level in LEVELS_DBM})
    with pytest.raises(InputError, match="no vce_ column"):
        p1db_figures(tmp_path)


@pytest.mark.parametrize("level", [LEVELS_DBM[0], LEVELS_DBM[-1]])
def test_level_cut_short_fails(tmp_path, level):
    sweep(tmp_path, COMPRESSING)
    write_level(tmp_path, level, 10.0, rows=len(TIME) - 600)
    with pytest.raises(InputError, match="ends at 1.35 ns, not at the 1.5 ns") as error:
        p1db_figures(tmp_path)
    assert error.value.path.endswith(f"p1db{level:g}.data")
    result = post_script(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "p1db: error:" in result.stderr and "ends at" in result.stderr
