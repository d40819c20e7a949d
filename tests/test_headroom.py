import math

import pytest

from marginsizer import headroom, kit
from marginsizer.errors import InputError
from marginsizer.mixer import Core

TYPICAL = kit.TYPICAL
SLOW_HOT = kit.Corner("slow_hot", "ss", "wcs", "wcs", "wcs", 85, 3.3)
FAST_COLD = kit.Corner("fast_cold", "ff", "bcs", "bcs", "bcs", -40, 3.3)
WCS_COLD = kit.Corner("wcs_cold", "ss", "wcs", "typ", "typ", -40, 3.3)

VT_27 = 8.617333262e-5 * 300.15


RULES = headroom.Rules(vce_max_v=1.4)


STACK = {"upper quad": 0.9, "lower quad": 0.75, "RF pair": 0.75, "follower": 1.0}


@pytest.mark.parametrize("vce, accepted", [(0.49, False), (0.5, True), (0.51, True)])
def test_smallest_vce_limit(vce, accepted):
    reasons = RULES.refusals(dict(STACK, **{"lower quad": vce}), 0.35, 0.2)
    assert (not reasons) == accepted
    if not accepted:
        assert "smallest VCE 0.490 V (lower quad)" in reasons[0]


@pytest.mark.parametrize("vce, accepted", [(1.41, False), (1.4, True), (1.39, True)])
def test_largest_vce_limit(vce, accepted):
    reasons = RULES.refusals(dict(STACK, follower=vce), 0.35, 0.2)
    assert (not reasons) == accepted
    if not accepted:
        assert "largest VCE 1.410 V (follower)" in reasons[0]


def test_largest_vce_follows_the_given_limit():
    assert RULES.refusals(dict(STACK, follower=1.3), 0.35, 0.2) == []
    reasons = headroom.Rules(vce_max_v=1.2).refusals(dict(STACK, follower=1.3), 0.35, 0.2)
    assert reasons == ["largest VCE 1.300 V (follower) exceeds 1.2 V"]


@pytest.mark.parametrize("vdsat, accepted", [(0.26, False), (0.25, True), (0.24, True)])
def test_tail_margin_limit(vdsat, accepted):
    reasons = RULES.refusals(STACK, 0.35, vdsat)
    assert (not reasons) == accepted
    if not accepted:
        assert "0.090 V above VDSAT" in reasons[0]


@pytest.mark.parametrize("low, high", [("upper quad", "RF pair"), ("RF pair", "upper quad")])
def test_worst_vce_found_whichever_device_has_it(low, high):
    reasons = RULES.refusals({low: 0.45, high: 1.45, "lower quad": 0.8}, 0.35, 0.2)
    assert f"smallest VCE 0.450 V ({low})" in reasons[0]
    assert f"largest VCE 1.450 V ({high})" in reasons[1]


def test_every_broken_rule_is_given():
    assert len(RULES.refusals({"a": 0.3, "b": 1.5}, 0.2, 0.2)) == 3


@pytest.mark.parametrize("vce, vds, vdsat, message", [
    ({}, 0.35, 0.2, "no HBT VCE"),
    ({"a": "high"}, 0.35, 0.2, "VCE of a"),
    (STACK, None, 0.2, "tail VDS .* missing"),
    (STACK, 0.35, math.inf, "VDSAT .* finite"),
])
def test_refusals_refuse_bad_input(vce, vds, vdsat, message):
    with pytest.raises(ValueError, match=message):
        RULES.refusals(vce, vds, vdsat)


def test_budget_arithmetic():
    budget = headroom.headroom(Core(), TYPICAL)
    node = budget.node
    assert node("IF load nodes") == pytest.approx(3.3 - 200 * 2.5e-3)
    assert node("upper quad emitters") == pytest.approx(2.9 - budget.vbe["upper quad"])
    assert node("lower quad emitters") == pytest.approx(2.15 - budget.vbe["lower quad"])
    assert node("RF pair emitters") == pytest.approx(node("RF pair base") - budget.vbe["RF pair"])
    assert node("tail drain") == pytest.approx(node("RF pair emitters") - 20 * 2.5e-3)
    assert budget.vce["upper quad"] == pytest.approx(node("IF load nodes") - node("upper quad emitters"))
    assert budget.vce["RF pair"] == pytest.approx(node("lower quad emitters") - node("RF pair emitters"))
    assert budget.tail_vds_v == node("tail drain")
    assert budget.refusals(0.2, RULES) == []


def test_budget_near_the_node_table():
    # LO_Q and LO_I sit 0.1 V above the plan's levels, because both follow VCC down to 3.135 V
    node = headroom.headroom(Core(), TYPICAL).node
    table = {"IF load nodes": 2.80, "upper quad emitters": 1.95, "lower quad emitters": 1.20,
             "RF pair base": 1.35, "RF pair emitters": 0.40, "tail drain": 0.35}
    for name, volts in table.items():
        assert node(name) == pytest.approx(volts, abs=0.07), name


def test_replica_keeps_the_tail_in_saturation_at_cold():
    # a fixed RF base leaves the tail drain falling as VBE rises at -40 C
    fixed = Core(rf_base_v=1.35)
    assert headroom.headroom(fixed, TYPICAL).refusals(0.2, RULES) == []
    cold = headroom.headroom(fixed, WCS_COLD)
    reasons = cold.refusals(0.2, RULES)
    assert len(reasons) == 1 and "above VDSAT" in reasons[0]
    assert min(cold.vce.values()) > 0.5
    replica = headroom.headroom(Core(), WCS_COLD)
    assert replica.refusals(0.2, RULES) == []
    assert replica.tail_vds_v == pytest.approx(0.35, abs=0.02)


def test_low_lo_bias_refuses_on_vce():
    reasons = headroom.headroom(Core(lo_i_bias_v=1.6), TYPICAL).refusals(0.2, RULES)
    assert len(reasons) == 1
    assert "smallest VCE" in reasons[0] and "(RF pair)" in reasons[0]


def test_saturated_stack_is_refused_without_a_math_error():
    # a 20.9 mA tail through 387 ohm puts the load node below ground, far past the device law
    core = Core(rf_nx=4, density_ma=2.608, emitter_ohm=1.337, load_ohm=387.085, quad_nx=1, follower_nx=3,
                follower_ma=4.424)
    for corner in (TYPICAL, SLOW_HOT, FAST_COLD):
        budget = headroom.headroom(core, corner)
        assert budget.vce["upper quad"] < 0
        assert "smallest VCE" in budget.refusals(0.2, RULES)[0]


def test_device_law_refuses_a_negative_vce():
    from marginsizer import hbt
    with pytest.raises(ValueError, match="VCE .* positive"):
        hbt.hbt_bias(hbt.hbt(1, FAST_COLD), 2.5, -2.3)


@pytest.mark.parametrize("order", [(TYPICAL, SLOW_HOT), (SLOW_HOT, TYPICAL)])
def test_table_refuses_when_any_corner_refuses(order):
    rows, verdict = headroom.headroom_table(Core(), list(order), lambda corner: 0.3 if corner.temp > 50 else 0.2,
                                            RULES)
    assert [row.corner for row in rows] == [corner.name for corner in order]
    assert verdict.startswith("refused: slow_hot:")
    rows, verdict = headroom.headroom_table(Core(), list(order), 0.2, RULES)
    assert verdict == "accepted"


def test_supply_moves_the_load_node():
    low = headroom.headroom(Core(), kit.Corner("low", "tt", "typ", "typ", "typ", 27, 3.135))
    assert low.node("IF load nodes") == pytest.approx(3.135 - 0.5)


def test_lo_bias_follows_the_supply():
    low = headroom.headroom(Core(), kit.Corner("low", "tt", "typ", "typ", "typ", 27, 3.135))
    high = headroom.headroom(Core(), kit.Corner("high", "tt", "typ", "typ", "typ", 27, 3.465))
    assert low.node("upper quad base") == pytest.approx(2.9 - 0.165)
    assert high.node("lower quad base") == pytest.approx(2.15 + 0.165)
    assert low.vce["lower quad"] == pytest.approx(high.vce["lower quad"], abs=0.01)


def test_partial_corner_fails():
    with pytest.raises(InputError, match="lacks"):
        headroom.headroom(Core(), {"name": "hot", "temp": 85})
