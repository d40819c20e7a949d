import pytest

from marginsizer import cli, sizes
from marginsizer.errors import InputError

DEVICES = """[shm_core]

[shm_core.MT]
device = "sg13_hv_nmos"
w_um = 160.0
l_um = 1.0
ng = {ng}
m = {m}

[shm_core.QRP]
device = "npn13G2"
nx = {nx}
"""


def written(tmp_path, ng=16, m=20, nx=1):
    path = tmp_path / "sizes.toml"
    path.write_text(DEVICES.format(ng=ng, m=m, nx=nx))
    return path


@pytest.mark.parametrize("key, value", [("m", 100), ("ng", 100), ("nx", 10), ("m", 1), ("m", "2.0")])
def test_counts_inside_their_range_read(tmp_path, key, value):
    devices = sizes.read(written(tmp_path, **{key: value}))["shm_core"].devices
    device = devices["QRP" if key == "nx" else "MT"]
    assert device.values[key] == int(float(value))


@pytest.mark.parametrize("key, value, line, words", [
    ("m", 101, 8, "shm_core.MT.m must be a whole number from 1 to 100, not 101"),
    ("m", "1e9", 8, "shm_core.MT.m must be a whole number from 1 to 100, not 1e+09"),
    ("m", 0, 8, "shm_core.MT.m must be a whole number from 1 to 100, not 0"),
    ("m", "2.5", 8, "shm_core.MT.m must be a whole number from 1 to 100, not 2.5"),
    ("m", "inf", 8, "shm_core.MT.m must be a finite number, not inf"),
    ("m", "nan", 8, "shm_core.MT.m must be a finite number, not nan"),
    ("ng", 101, 7, "shm_core.MT.ng must be a whole number from 1 to 100, not 101"),
    ("nx", 11, 12, "shm_core.QRP.nx must be a whole number from 1 to 10, not 11"),
])
def test_counts_outside_their_range_fail(tmp_path, key, value, line, words):
    with pytest.raises(InputError) as error:
        sizes.read(written(tmp_path, **{key: value}))
    assert error.value.line == line
    assert error.value.message == words


def test_huge_multiplier_reaches_no_netlist(tmp_path, capsys):
    case = "tests/cases/sizes_huge_multiplier.toml"
    assert cli.main(["netlist", "--sizes", case, "--cells", str(tmp_path / "cells"),
                     "--quad-load", str(tmp_path / "quad_load.spice")]) == 1
    assert f"marginsizer: error: {case}:9: shm_core.MT.m must be a whole number from 1 to 100" in \
        capsys.readouterr().err
    assert not list(tmp_path.iterdir())
