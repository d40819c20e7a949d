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


# sides of the kit's largest devices

SIDES = """[lo_polyphase]

[lo_polyphase.RIP]
device = "rppd"
w_um = {rppd_w}
l_um = {rppd_l}

[shm_core]

[shm_core.MT]
device = "sg13_hv_nmos"
w_um = {mos_w}
l_um = {mos_l}
ng = 16
m = 20
"""


def sides(tmp_path, rppd_w=4.0, rppd_l=1.28, mos_w=160.0, mos_l=1.0):
    path = tmp_path / "sizes.toml"
    path.write_text(SIDES.format(rppd_w=rppd_w, rppd_l=rppd_l, mos_w=mos_w, mos_l=mos_l))
    return path


@pytest.mark.parametrize("key, value", [("rppd_w", 1000.0), ("rppd_l", 1000.0), ("mos_w", 160.0), ("mos_l", 10.0)])
def test_sides_at_the_kit_largest_read(tmp_path, key, value):
    sizes.read(sides(tmp_path, **{key: value}))


@pytest.mark.parametrize("key, value, line, words", [
    ("rppd_w", 1000.01, 5, "lo_polyphase.RIP.w_um = 1000.01 lies above the rppd maximum of 1000 um"),
    ("rppd_l", 1000.01, 6, "lo_polyphase.RIP.l_um = 1000.01 lies above the rppd maximum of 1000 um"),
    ("mos_w", 160.16, 12, "shm_core.MT.w_um = 160.16 is 10.01 um per finger (ng = 16), above the sg13_hv_nmos "
                          "maximum of 10 um per finger"),
    ("mos_l", 10.01, 13, "shm_core.MT.l_um = 10.01 lies above the sg13_hv_nmos maximum of 10 um"),
])
def test_sides_past_the_kit_largest_fail(tmp_path, key, value, line, words):
    with pytest.raises(InputError) as error:
        sizes.read(sides(tmp_path, **{key: value}))
    assert error.value.line == line
    assert error.value.message == words


def without_core(tmp_path):
    """The committed sizes file with every table of shm_core left out."""
    kept, inside = [], False
    for line in open("design/sizes.toml").read().splitlines(keepends=True):
        if line.startswith("["):
            inside = line.startswith("[shm_core")
        if not inside:
            kept.append(line)
    path = tmp_path / "no_core.toml"
    path.write_text("".join(kept))
    return path


@pytest.mark.parametrize("case, words", [
    ("tests/cases/sizes_wide_tail.toml", ":6: shm_core.MT.w_um = 1e+09 is 6.25e+07 um per finger (ng = 16), above the "
                                         "sg13_hv_nmos maximum of 10 um per finger"),
    ("tests/cases/sizes_long_resistor.toml", ":7: lo_polyphase.RIP.l_um = 1e+09 lies above the rppd maximum of "
                                             "1000 um"),
    ("tests/cases/sizes_garbled_note.toml", ":3: lo_polyphase.resistance_ohm must be a number, not 'abc'"),
    ("design/spec.toml", ":3: [lo] is not a cell; a sizes file holds lo_polyphase, shm_core and bias_dist"),
    (without_core, ": holds no [shm_core], which netlist needs"),
])
def test_netlist_refuses_bad_sizes_and_writes_nothing(tmp_path, capsys, case, words):
    case = str(case(tmp_path) if callable(case) else case)
    out = tmp_path / "out"
    assert cli.main(["netlist", "--sizes", case, "--cells", str(out / "cells"),
                     "--quad-load", str(out / "quad_load.spice")]) == 1
    message = capsys.readouterr().err
    assert f"marginsizer: error: {case}{words}" in message
    assert "Traceback" not in message
    assert not out.exists()
