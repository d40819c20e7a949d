import re
import tomllib
from pathlib import Path

import pytest

from marginsizer import benches, cells, kit, netlist, sizes
from marginsizer.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
SIZES = "design/sizes.toml"
CONFIGURATIONS = ("signoff/polyphase.toml", "signoff/mixer.toml")


def kit_subcircuits():
    names = set()
    for library in kit.models_dir().glob("*.lib"):
        for line in library.read_text(errors="replace").splitlines():
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                names.add(fields[1])
    return names


def elements(path):
    """(line number, fields) of every element line inside the subcircuits of a netlist, with
    continuation lines joined."""
    found = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and found:
            found[-1] = (found[-1][0], found[-1][1] + text[1:].split())
        elif not text.startswith("."):
            found.append((number, text.split()))
    return found


def model_of(fields):
    """The subcircuit that an X line instantiates: the last field before the parameters."""
    plain = [field for field in fields[1:] if "=" not in field]
    return plain[-1]


def foreign_elements(path, known):
    return [f"{path}:{number}: {fields[0]}" for number, fields in elements(path)
            if not fields[0].upper().startswith("X") or model_of(fields) not in known]


@pytest.fixture(scope="module")
def known():
    return kit_subcircuits() | {path.stem for path in Path("cells").glob("*.spice")}


@pytest.mark.parametrize("path", sorted(f"cells/{path.name}" for path in (ROOT / "cells").glob("*.spice")))
def test_every_element_of_a_cell_is_a_kit_device(path, known):
    assert not foreign_elements(path, known)


def test_an_ideal_capacitor_in_a_cell_is_found(tmp_path, known):
    cell = tmp_path / "shm_core.spice"
    cell.write_text(Path("cells/shm_core.spice").read_text().replace(
        ".ends shm_core", "Cwire_c1 c1 VSS 4.4e-15\n.ends shm_core"))
    assert foreign_elements(cell, known) == [f"{cell}:{len(cell.read_text().splitlines()) - 1}: Cwire_c1"]


def test_a_subcircuit_of_no_kit_is_found(tmp_path, known):
    cell = tmp_path / "lo_polyphase.spice"
    cell.write_text(Path("cells/lo_polyphase.spice").read_text().replace(" rppd ", " nokit_rppd ", 1))
    assert len(foreign_elements(cell, known)) == 1


def test_the_kit_devices_are_found(known):
    assert {"rppd", "cap_cmim", "npn13G2", "sg13_hv_nmos", "sg13_hv_pmos"} <= known


def test_the_wiring_allowance_stays_in_the_bench(tmp_path):
    # the search's candidate core is the cell as drawn; its allowance is a bench-side file
    core = sizes.read(SIZES)["shm_core"]
    files = benches.mixer_files(cells.core_from(core, SIZES), Path("cells/lo_polyphase.spice").read_text(),
                                tmp_path)
    known = kit_subcircuits() | {"lo_polyphase", "shm_core", "bias_dist"}
    for path in files:
        if Path(path).name != benches.WIRING_FILE:
            assert not foreign_elements(path, known)
    allowance = [fields for _, fields in elements(tmp_path / benches.WIRING_FILE)]
    assert len(allowance) == len(netlist.HIGH_FREQUENCY["shm_core"])
    assert {fields[3] for fields in allowance} == {f"{cells.WIRING_ALLOWANCE_F:.4g}"}


def test_the_searched_benches_place_the_core_alike():
    # one allowance file serves every bench that the search runs, so their high-frequency ports must agree
    high = [port for port in netlist.PORTS["shm_core"] if port in netlist.HIGH_FREQUENCY["shm_core"]]
    placed = {}
    for bench in benches.SEARCHED:
        instance, nets = benches.core_instance(bench)
        placed[bench] = (instance, [net for port, net in zip(netlist.PORTS["shm_core"], nets) if port in high])
    assert len(set(map(str, placed.values()))) == 1, placed
    assert len(high) == 4


def test_a_bench_without_the_core_fails():
    with pytest.raises(InputError, match="places no shm_core"):
        benches.core_instance(benches.IQ)


def subcircuit_ports(path, name):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return fields[2:]
    raise InputError(path, f"no .subckt {name}")


def configured_cells(path):
    data = tomllib.loads(Path(path).read_text())
    return {cell["name"]: cell.get("ports", "").split() for cell in data.get("cell", [])}


@pytest.mark.parametrize("configuration", CONFIGURATIONS)
def test_ports_of_the_signoff_cells_match_the_netlists(configuration):
    found = configured_cells(configuration)
    assert found
    for name, ports in found.items():
        assert ports == subcircuit_ports(f"cells/{name}.spice", name), name
        assert ports == netlist.PORTS[name], name


def test_a_port_left_out_is_found(tmp_path):
    configuration = tmp_path / "mixer.toml"
    configuration.write_text(re.sub(r"VGK ", "", Path("signoff/mixer.toml").read_text()))
    found = configured_cells(configuration)
    assert found["shm_core"] != subcircuit_ports("cells/shm_core.spice", "shm_core")
