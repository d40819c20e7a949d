import math

import pytest

from marginsizer import hbt, kit, modelfile
from marginsizer.errors import InputError

TYPICAL = kit.TYPICAL
SLOW_HOT = kit.Corner("slow_hot", "ss", "wcs", "wcs", "wcs", 85, 3.3)
FAST_COLD = kit.Corner("fast_cold", "ff", "bcs", "bcs", "bcs", -40, 3.3)
SLOW_HOT_27 = kit.Corner("wcs_27", "tt", "wcs", "typ", "typ", 27, 3.3)
FAST_27 = kit.Corner("bcs_27", "tt", "bcs", "typ", "typ", 27, 3.3)
COLD_TYPICAL = kit.Corner("typ_cold", "tt", "typ", "typ", "typ", -40, 3.3)
WCS_COLD = kit.Corner("wcs_cold", "ss", "wcs", "typ", "typ", -40, 3.3)

VT_27 = 8.617333262e-5 * 300.15


# model card

def test_emitter_resistance_from_the_model():
    assert hbt.emitter_resistance_ohm(1) == pytest.approx(7.13 * 4)
    assert hbt.emitter_resistance_ohm(4) == pytest.approx(7.13)
    assert hbt.emitter_resistance_ohm(1, SLOW_HOT_27) == pytest.approx(7.13 * 4 * 1.27)
    assert hbt.emitter_resistance_ohm(1, FAST_27) == pytest.approx(7.13 * 4 * 0.73)
    cold = (233.15 / 300.15) ** -0.42
    assert hbt.emitter_resistance_ohm(2, COLD_TYPICAL) == pytest.approx(7.13 * 2 * cold)


def test_card_values_of_the_kit():
    card = hbt.hbt(1)
    assert card.cjc == pytest.approx(1.53e-15 * 0.25)
    assert card.cjcp == pytest.approx(4.56e-15 * 0.25 ** 0.8)
    assert card.rsub == pytest.approx(400)
    assert card.csub == pytest.approx(23e-15 - 1.5e-15)
    assert card.ikf == pytest.approx(0.009 * 0.25)
    assert hbt.hbt(4, SLOW_HOT_27).cjc == pytest.approx(1.53e-15 * 1.13)


def test_expression_evaluation():
    names = {"Nx": 1.0, "vbic_re": 1.27}
    assert modelfile.evaluate("7.13E+00*(4/Nx)**1*vbic_re", names) == pytest.approx(7.13 * 4 * 1.27)
    assert modelfile.evaluate(".00E-04*(Nx*0.25)", names) == 0.0
    assert modelfile.evaluate("-2*-3", names) == 6.0
    with pytest.raises(KeyError):
        modelfile.evaluate("7*unknown", names)
    with pytest.raises(ValueError):
        modelfile.evaluate("__import__('os').getcwd()", names)


def fake_kit(tmp_path, card_text):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    real = kit.models_dir()
    (models / "cornerHBT.lib").write_text((real / "cornerHBT.lib").read_text())
    (models / hbt.HBT_LIBRARY).write_text(card_text)
    return tmp_path


def garbled_card(expression):
    real = (kit.models_dir() / hbt.HBT_LIBRARY).read_text(encoding="latin-1")
    return real.replace("+ re = '7.13E+00*(4/Nx)**1*vbic_re'", f"+ re = '{expression}'", 1)


def test_garbled_model_fails_with_its_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, garbled_card("7.13E+00*(4/Nx)**1*no_such_factor"))))
    with pytest.raises(InputError, match="cannot evaluate re") as error:
        hbt.hbt(1)
    assert error.value.line is not None
    assert hbt.HBT_LIBRARY in str(error.value)


def test_model_without_the_device_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, "* nothing here\n")))
    with pytest.raises(InputError, match="npn13G2 not found"):
        hbt.hbt(1)


def test_model_missing_a_parameter_fails(tmp_path, monkeypatch):
    real = (kit.models_dir() / hbt.HBT_LIBRARY).read_text(encoding="latin-1")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, real.replace("+ ikf = ", "+ ikx = ", 1))))
    with pytest.raises(InputError, match="lacks ikf"):
        hbt.hbt(1)


def test_unknown_hbt_corner_fails():
    with pytest.raises(InputError, match="hbt corner"):
        hbt.hbt(1, dict(name="odd", process="tt", hbt="fast", res="typ", cap="typ", temp=27, vdd=3.3))


# VBE

def test_vbe_at_2_5_ma():
    # about 0.95 V at 27 C and 1.02 V at -40 C with wcs, for Nx = 1 at 2.5 mA
    assert hbt.vbe_v(2.5, 1) == pytest.approx(0.95, abs=0.015)
    assert hbt.vbe_v(2.5, 1, WCS_COLD) == pytest.approx(1.02, abs=0.015)
    bias = hbt.hbt_bias(hbt.hbt(1), 2.5, self_heating=False)
    assert 2.5e-3 * hbt.emitter_resistance_ohm(1) == pytest.approx(0.071, abs=0.001)
    assert bias.vbe_v - bias.vbei_v == pytest.approx(0.071, abs=0.002)


def test_vbe_at_low_current_is_the_ideal_law():
    card = hbt.hbt(1)
    low, high = (hbt.hbt_bias(card, current, self_heating=False) for current in (0.001, 0.002))
    assert high.vbei_v - low.vbei_v == pytest.approx(card.nf * VT_27 * math.log(2), rel=0.01)


def test_self_heating_lowers_vbe_and_raises_temperature():
    card = hbt.hbt(1)
    hot = hbt.hbt_bias(card, 2.5, 1.0)
    cold = hbt.hbt_bias(card, 2.5, 1.0, self_heating=False)
    assert hot.vbe_v < cold.vbe_v
    assert hot.device_temp_c - 27 == pytest.approx(card.rth * (2.5e-3 * 1.0 + hot.base_a * hot.vbe_v), rel=1e-3)


def test_model_gm_has_the_knee():
    # at the knee current Ic = ikf, d ln Itf / d ln Ic = 1 + Ic / (q1 Ikf + Ic), a bit under 1.5
    card = hbt.hbt(1)
    bias = hbt.hbt_bias(card, card.ikf * 1e3, self_heating=False)
    plain = bias.collector_a / (card.nf * VT_27)
    assert 1.4 < plain / bias.gm_s < 1.5


