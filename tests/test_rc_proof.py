import math
from pathlib import Path

import pytest

from marginsizer import kit, polyphase, predict, sizes, specification
from marginsizer.errors import InputError

NETLISTS = {
    "schematic": Path("cells/lo_polyphase.spice"),
    "extracted": Path("build/extracted/lo_polyphase.spice"),
}


@pytest.mark.parametrize("view", sorted(NETLISTS))
def test_balance_frequency_matches_ac(view, tmp_path):
    path = NETLISTS[view]
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract first")
    cell = sizes.read("design/sizes.toml")["lo_polyphase"]
    corner_list = specification.corners()
    simulated = predict.simulate_balance(path, corner_list, tmp_path)
    for corner in corner_list:
        resistance, capacitance = polyphase.drawn_values(cell, kit.passives(corner))
        predicted = 1 / (2 * math.pi * resistance * capacitance)
        assert simulated[corner.name] == pytest.approx(predicted, rel=0.10), corner.name


def rows(ratios, frequencies):
    return [{"frequency": frequency, "v(ip)": ratio / 2, "v(in)": -ratio / 2, "v(qp)": 0.5j, "v(qn)": -0.5j}
            for ratio, frequency in zip(ratios, frequencies)]


def test_crossing_is_interpolated():
    found = predict.balance_from_rows(rows([2.0, 0.5], [1e9, 4e9]))
    assert found == pytest.approx(2e9)


def test_crossing_on_a_point():
    assert predict.balance_from_rows(rows([2.0, 1.0, 0.5], [1e9, 2e9, 4e9])) == pytest.approx(2e9)


@pytest.mark.parametrize("ratios", [[2.0, 1.5], [0.5, 0.4], [0.5, 2.0]])
def test_no_crossing_fails(ratios):
    with pytest.raises(InputError, match="never cross"):
        predict.balance_from_rows(rows(ratios, [1e9, 4e9]))


def test_zero_output_fails():
    with pytest.raises(InputError, match="zero"):
        predict.balance_from_rows(rows([0.0, 0.5], [1e9, 4e9]))
