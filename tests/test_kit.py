import pytest

from marginsizer import kit, modelfile, simulate, specification
from marginsizer.errors import InputError

FULL = {"name": "hot", "process": "ss", "hbt": "wcs", "res": "wcs", "cap": "wcs", "temp": 85, "vdd": 3.3}


# corners

def test_complete_corner_reads():
    corner = kit.corner(FULL)
    assert (corner.name, corner.process, corner.hbt, corner.temp, corner.vdd) == ("hot", "ss", "wcs", 85, 3.3)
    header = simulate.corner_header(FULL)
    assert ".temp 85" in header and "hbt_wcs" in header and "mos_ss" in header


def test_misspelt_corner_key_fails():
    # the review's case: this once simulated .temp 27 with hbt_typ
    with pytest.raises(InputError, match="unknown corner key temperature"):
        kit.corner({"temperature": 85, "process": "ss"})
    with pytest.raises(InputError, match="unknown corner key temperature"):
        simulate.corner_header(dict(FULL, temperature=85))


@pytest.mark.parametrize("missing", kit.FIELDS)
def test_every_corner_field_is_required(missing):
    partial = {key: value for key, value in FULL.items() if key != missing}
    with pytest.raises(InputError, match=f"lacks {missing}"):
        kit.corner(partial)


@pytest.mark.parametrize("key, value, message", [
    ("temp", "hot", "temp must be a number"), ("vdd", -3.3, "vdd must be positive"),
    ("process", "xx", "MOS process"), ("hbt", "fast", "hbt corner"), ("res", "high", "res corner"),
])
def test_garbled_corner_values_fail(key, value, message):
    with pytest.raises(InputError, match=message):
        kit.corner(dict(FULL, **{key: value}))


def test_specification_corners_take_typ_where_signoff_does():
    corners = specification.corners(specification.MIXER)
    assert corners[0] == kit.TYPICAL
    assert [corner.name for corner in corners] == ["typical", "slow_hot", "fast_cold"]
    assert corners[1].res == "wcs" and corners[2].temp == -40


def test_misspelt_corner_in_a_limits_file_names_its_line(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n\n[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 3.3\n'
                    'temp = 27\n\n[[corner]]\nname = "slow_hot"\nprocess = "ss"\nvdd = 3.3\ntemperature = 85\n')
    with pytest.raises(InputError) as error:
        specification.corners(path)
    assert error.value.line == 10
    assert "temperature" in str(error.value)


def test_operating_range_crosses_temperature_and_supply():
    slow_hot = kit.corner(dict(FULL, name="slow_hot"))
    expanded = kit.operating_range([kit.TYPICAL, slow_hot])
    assert len(expanded) == 10
    names = [corner.name for corner in expanded]
    assert "typical@-40C/3.135V" in names and "slow_hot@85C/3.465V" in names
    crossing = expanded[names.index("slow_hot@-40C/3.465V")]
    assert crossing.hbt == "wcs" and crossing.temp == -40 and crossing.vdd == 3.465


# PCell side limits

@pytest.mark.parametrize("kind, side, refused", [
    ("rppd", 0.49, True), ("rppd", 0.5, False),
    ("cap_cmim", 1.13, True), ("cap_cmim", 1.14, False),
    ("cap_cmim", 75.0, False), ("cap_cmim", 75.01, True),
])
def test_pcell_side_limits(kind, side, refused):
    assert (kit.side_error(kind, side) is not None) == refused


# model files

MODELS = """* a model file
.model other_cap C (CJ=1e-15 CJSW=99E-18)
.model cmim_core C (TC1=3.6E-6 TNOM=27
+ CJ=cap_carea CJSW=40E-18)
.subckt rppd 1 2 bn
+rzspec=35e-6
+xw=0.006*2
.ends rppd
.LIB res_typ
  .param rsh_rppd  = 260.0
.ENDL res_typ
.LIB res_bad
  .param rsh_rppd  = 2x60
.ENDL res_bad
"""


@pytest.fixture
def models(tmp_path):
    path = tmp_path / "models.lib"
    path.write_text(MODELS)
    modelfile.lines.cache_clear()
    return path


def test_cjsw_comes_from_the_model_that_cap_cmim_uses(models):
    assert modelfile.read_param(models, "CJSW", model="cmim_core") == pytest.approx(40e-18)
    assert modelfile.read_param(models, "CJSW", model="other_cap") == pytest.approx(99e-18)


def test_kit_reads_cjsw_of_cmim_core():
    assert kit.passives().cmim_edge_f_per_um == pytest.approx(40e-18)


def test_parameters_by_section_and_subcircuit(models):
    assert modelfile.read_param(models, "rsh_rppd", section="res_typ") == 260.0
    assert modelfile.read_param(models, "xw", subckt="rppd") == pytest.approx(0.012)


def test_missing_parameter_fails(models):
    with pytest.raises(InputError, match="parameter rzspec not found in .LIB res_typ"):
        modelfile.read_param(models, "rzspec", section="res_typ")
    with pytest.raises(InputError, match=".LIB res_wcs not found"):
        modelfile.read_param(models, "rsh_rppd", section="res_wcs")


def test_garbled_parameter_names_its_line(models):
    with pytest.raises(InputError) as error:
        modelfile.read_param(models, "rsh_rppd", section="res_bad")
    assert error.value.line == 13
    assert "cannot read rsh_rppd = 2x60" in str(error.value)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(InputError, match="model file not found"):
        modelfile.read_param(tmp_path / "none.lib", "x")
