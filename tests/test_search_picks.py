import pytest

from marginsizer import bandwidth, cells, compression, kit, search, sizes, specification

CORE = cells.core_from(sizes.read("design/sizes.toml")["shm_core"], "design/sizes.toml")


@pytest.fixture
def stand_ins(monkeypatch):
    """The benches of a trial with fixed figures, and the corner that the p1db bench ran at."""
    found = {"gains": {}, "p1db": []}

    corners = {corner.name for corner in specification.corners(specification.MIXER)}

    def cg_gains(files, at, workdir, conditions):
        # the other conditions read below every corner, so only the corners compete
        return {corner.name: found["gains"][corner.name] if corner.name in corners else 0.0 for corner in at}

    def ip1db(files, corner, workdir, conditions):
        name = kit.corner(corner).name
        found["p1db"].append(name)
        return compression.OneDbPoint(-20.0 + found["gains"][name], False)

    stand_ins = {
        "mixer_files": lambda *arguments, **keywords: [],
        "op_figures": lambda files, at, workdir: {corner.name: {} for corner in at},
        "cg_gains": cg_gains,
        "ifbw": lambda files, at, workdir, conditions: {corner.name: bandwidth.Bandwidth(10.0, False, ())
                                                        for corner in at},
        "ip1db": ip1db,
    }
    for name, stand_in in stand_ins.items():
        monkeypatch.setattr(search.benches, name, stand_in)
    return found


@pytest.mark.parametrize("gains, highest", [
    ({"typical": 9.0, "slow_hot": 3.0, "fast_cold": 7.0}, "typical"),
    ({"typical": 7.0, "slow_hot": 9.0, "fast_cold": 3.0}, "slow_hot"),
    ({"typical": 3.0, "slow_hot": 7.0, "fast_cold": 9.0}, "fast_cold"),
    ({"typical": 7.0, "slow_hot": 3.0, "fast_cold": 9.0}, "fast_cold"),
])
def test_p1db_runs_at_the_corner_of_highest_gain_wherever_it_stands(stand_ins, tmp_path, gains, highest):
    stand_ins["gains"] = gains
    evaluator = search.Evaluator(specification.corners(specification.MIXER), tmp_path, budget=100)
    assert [corner.name for corner in evaluator.corners] == ["typical", "slow_hot", "fast_cold"]

    figures = search.simulate_candidate(CORE, evaluator, tmp_path)
    assert stand_ins["p1db"] == [highest]
    assert {name: values["ip1db_dbm"] for name, values in figures.items() if "ip1db_dbm" in values} == \
        {highest: -11.0}
