import pytest

from marginsizer import cli, specification
from marginsizer.errors import InputError


def copy(tmp_path, locked, old, new):
    text = open(locked).read()
    assert text.count(old) == 1
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("locked", [specification.MIXER, specification.POLYPHASE])
def test_other_kit_fails(tmp_path, locked):
    with pytest.raises(InputError) as error:
        specification.Specification(copy(tmp_path, locked, 'kit = "ihp-sg13g2"', 'kit = "nokit"'))
    assert error.value.line == 3
    assert "kit must be ihp-sg13g2, not 'nokit'" in error.value.message


def test_missing_kit_fails(tmp_path):
    with pytest.raises(InputError, match="kit must be ihp-sg13g2"):
        specification.Specification(copy(tmp_path, specification.MIXER, 'kit = "ihp-sg13g2"\n', ""))


def test_locked_limits_read():
    for locked in (specification.MIXER, specification.POLYPHASE):
        assert specification.Specification(locked).corner("typical").process == "tt"


def test_limits_without_typical_fail(tmp_path):
    limits = specification.Specification(copy(tmp_path, specification.MIXER, 'name = "typical"', 'name = "nominal"'))
    with pytest.raises(InputError) as error:
        limits.corner("typical")
    assert error.value.path == str(tmp_path / "limits.toml")
    assert "no [[corner]] named typical" in error.value.message


def run_size(workspace):
    return cli.main(["size", "--sizes", str(workspace / "sizes.toml"), "--cells", str(workspace / "cells"),
                     "--quad-load", str(workspace / "quad_load.spice"), "--workdir", str(workspace / "run"),
                     "--table", str(workspace / "predicted.md")])


@pytest.mark.parametrize("name, old, new, words", [
    ("MIXER", 'kit = "ihp-sg13g2"', 'kit = "nokit"', ":3: kit must be ihp-sg13g2, not 'nokit'"),
    ("POLYPHASE", 'kit = "ihp-sg13g2"', 'kit = "nokit"', ":3: kit must be ihp-sg13g2, not 'nokit'"),
    ("MIXER", 'name = "typical"', 'name = "nominal"', ": no [[corner]] named typical"),
    ("MIXER", 'name = "ip1db"', 'name = "ip1db_old"', ": no [[spec]] row named ip1db"),
])
def test_size_refuses_bad_limits_before_any_simulation(workspace, tmp_path, capsys, monkeypatch, no_simulation,
                                                       name, old, new, words):
    limits = copy(tmp_path, getattr(specification, name), old, new)
    monkeypatch.setattr(specification, name, str(limits))
    assert run_size(workspace) == 1
    message = capsys.readouterr().err
    assert f"marginsizer: error: {limits}{words}" in message
    assert "Traceback" not in message
    assert (workspace / "sizes.toml").read_text() == open("design/sizes.toml").read()
    assert not (workspace / "predicted.md").exists()
