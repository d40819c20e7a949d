import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

from marginsizer import iq, simulate, specification
from marginsizer.errors import InputError
from marginsizer.iq import figures_from_file, quadrature, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LIMIT_DEG = specification.Specification(ROOT / specification.POLYPHASE).bound("phase_error", "max")


def rc_cr(omega_rc):
    """Hand solution of an unloaded RC-CR stage driven by +-1 V."""
    low = 1 / (1 + 1j * omega_rc)
    high = 1j * omega_rc / (1 + 1j * omega_rc)
    return low, -low, high, -high


def test_balanced_stage_is_in_quadrature():
    result = quadrature(*rc_cr(1.0))
    assert result.phase_deg == pytest.approx(90.0, abs=1e-9)
    assert result.phase_error_deg == pytest.approx(0.0, abs=1e-9)
    assert result.amplitude_error_db == pytest.approx(0.0, abs=1e-9)
    assert result.swing_mv == pytest.approx(1e3 / math.sqrt(2))


def test_twice_the_balance_frequency():
    # |I| / |Q| = 1 / (omega R C) = 1/2, and the phase stays at 90 degrees
    result = quadrature(*rc_cr(2.0))
    assert result.phase_error_deg == pytest.approx(0.0, abs=1e-9)
    assert result.amplitude_error_db == pytest.approx(20 * math.log10(2), abs=1e-9)


def rotated(degrees, ratio=1.0):
    i = 1.0 + 0j
    q = ratio * cmath.exp(1j * math.radians(degrees))
    return i / 2, -i / 2, q / 2, -q / 2


@pytest.mark.parametrize("angle", [95.01, 84.99, -95.01, -84.99])
def test_just_past_the_limit(angle):
    assert quadrature(*rotated(angle)).phase_error_deg == pytest.approx(5.01, abs=1e-9)
    assert quadrature(*rotated(angle)).phase_error_deg > LIMIT_DEG


@pytest.mark.parametrize("angle", [94.99, -85.01])
def test_just_inside_the_limit(angle):
    assert quadrature(*rotated(angle)).phase_error_deg < LIMIT_DEG


def test_unequal_i_and_q_in_both_orders():
    ip, in_, qp, qn = rotated(93.0, ratio=0.5)
    forward = quadrature(ip, in_, qp, qn)
    swapped = quadrature(qp, qn, ip, in_)
    assert forward.amplitude_error_db == pytest.approx(swapped.amplitude_error_db)
    assert forward.amplitude_error_db == pytest.approx(20 * math.log10(2))
    assert forward.phase_error_deg == pytest.approx(3.0)
    assert swapped.phase_error_deg == pytest.approx(3.0)
    assert forward.swing_mv == pytest.approx(swapped.swing_mv) == pytest.approx(250.0)


def test_swing_takes_the_smallest_side():
    assert quadrature(0.3 + 0j, -0.2 + 0j, 0.25j, -0.4j).swing_mv == pytest.approx(200.0)
    assert quadrature(0.2 + 0j, -0.3 + 0j, 0.4j, -0.25j).swing_mv == pytest.approx(200.0)


@pytest.mark.parametrize("values", [(0j, 0j, 1j, -1j), (1, -1, 0j, 0j), (complex(math.nan, 0), -1, 1j, -1j)])
def test_degenerate_outputs_fail(values):
    with pytest.raises(ValueError):
        quadrature(*values)


HEADER = " frequency v(ip) v(ip) v(in) v(in) v(qp) v(qp) v(qn) v(qn)\n"


def test_reads_wrdata(tmp_path):
    path = tmp_path / "iq.data"
    path.write_text(HEADER + " 4.6e10 0.5 0 -0.5 0 0 0.5 0 -0.5\n")
    result = figures_from_file(path)
    assert result.phase_error_deg == pytest.approx(0.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(InputError, match="no data file"):
        figures_from_file(tmp_path / "iq.data")


@pytest.mark.parametrize("text, line", [
    ("", None),
    (HEADER, 1),
    (HEADER + " 4.6e10 0.5 0 -0.5 nan 0 0.5 0 -0.5\n", 2),
    (HEADER + " 4.6e10 0.5 0 -0.5 0 0 0.5 0\n", 2),
    (" time v(ip) v(ip)\n 1 2 3\n", 1),
    (" frequency v(ip) v(ip) v(in) v(in)\n 4.6e10 1 0 -1 0\n", 1),
])
def test_garbled_file_fails(tmp_path, text, line):
    path = tmp_path / "iq.data"
    path.write_text(text)
    with pytest.raises(InputError) as error:
        figures_from_file(path)
    assert error.value.line == line
    assert str(path) in str(error.value)


def test_post_script_fails_without_data(tmp_path):
    result = subprocess.run([sys.executable, "benches/iq.py"], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "iq.data" in result.stderr
    assert "phase_error_deg" not in result.stdout


IDEAL_STAGE = """
.param r=100 c={1/(2*3.141592653589793*46e9*100)}
Vp lop 0 dc 0 ac 1 0
Vn lon 0 dc 0 ac 1 180
Rip lop ip {r}
Rin lon in {r}
Cip ip 0 {c}
Cin in 0 {c}
Cqp lop qp {c}
Cqn lon qn {c}
Rqp qp 0 {r}
Rqn qn 0 {r}
.control
set wr_singlescale
set wr_vecnames
ac lin 47 46e9 92e9
wrdata iq.data v(ip) v(in) v(qp) v(qn)
.endc
"""


def test_ideal_stage_through_ngspice(tmp_path):
    deck = simulate.deck_text("ideal RC-CR stage", "", [], IDEAL_STAGE)
    run = simulate.run(deck, tmp_path / "run", "iq")
    rows = read_wrdata(run.folder / "iq.data")
    balanced = quadrature(*(rows[0][name] for name in iq.OUTPUTS))
    doubled = quadrature(*(rows[-1][name] for name in iq.OUTPUTS))
    assert balanced.phase_error_deg == pytest.approx(0.0, abs=1e-6)
    assert balanced.amplitude_error_db == pytest.approx(0.0, abs=1e-6)
    assert doubled.amplitude_error_db == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert figures_from_file(run.folder / "iq.data").phase_error_deg == pytest.approx(0.0, abs=1e-6)
