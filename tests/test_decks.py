import re
from collections import Counter
from pathlib import Path

import pytest

from marginsizer import probes
from marginsizer.errors import InputError

DIFFERENCE = re.compile(r"v\(([^)]+)\)\s*-\s*v\(([^)]+)\)")
CURRENT = re.compile(r"@q\.([\w.]+)\.qnpn13g2\[ic\]")

# the figures each deck works out itself: VCE or VCB as a node difference, or a collector current
LISTS = {
    "benches/op.sp": ("vce",),
    "benches/pd.sp": ("vcb", "ic"),
    "benches/p1db.sp": ("vce",),
    "benches/startup.sp": ("vce", "ic"),
}


def expected(deck, kind):
    """What the deck must list for each npn13G2 of the core and the bias block."""
    found = Counter()
    for hbt in probes.hbts(Path(deck).read_text()):
        if kind == "ic":
            found[hbt.path] += 1
        elif kind == "vce":
            found[(hbt.collector, hbt.emitter)] += 1
        else:
            found[(hbt.collector, hbt.base)] += 1
    return found


def listed(deck, kind):
    """What a deck lists under one kind: the node pairs of its vce or vcb lines, or the devices
    whose collector current it reads."""
    found = Counter()
    for line in Path(deck).read_text().lower().splitlines():
        if not re.match(rf"\s*let\s+{kind}(\[\d+\]|_\w+)\s*=", line):
            continue
        if kind == "ic":
            found.update(CURRENT.findall(line))
        else:
            found.update(DIFFERENCE.findall(line))
    return found


@pytest.mark.parametrize("deck, kind", [(deck, kind) for deck, kinds in LISTS.items() for kind in kinds])
def test_every_hbt_of_the_cells_is_in_the_deck(deck, kind):
    assert listed(deck, kind) == expected(deck, kind)


def test_an_hbt_added_to_a_cell_is_missed_by_the_deck(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    cells.mkdir()
    for cell in ("shm_core", "bias_dist"):
        text = Path(f"cells/{cell}.spice").read_text()
        if cell == "shm_core":
            text = text.replace(".ends shm_core", "XQX lp LOQP x1 VSS npn13G2 Nx=1\n.ends shm_core")
        (cells / f"{cell}.spice").write_text(text)
    deck = Path("benches/op.sp").resolve()
    monkeypatch.chdir(tmp_path)
    assert listed(deck, "vce") != expected(deck, "vce")


def test_a_swapped_node_is_found(tmp_path):
    deck = tmp_path / "op.sp"
    deck.write_text(Path("benches/op.sp").read_text().replace("v(xdut.x1)-v(xdut.c1)", "v(xdut.x1)-v(xdut.c2)"))
    assert listed(deck, "vce") != expected(deck, "vce")


def test_a_cell_without_its_subcircuit_fails(tmp_path):
    (tmp_path / "shm_core.spice").write_text("* empty\n")
    with pytest.raises(InputError, match="no .subckt shm_core"):
        probes.subcircuit(tmp_path / "shm_core.spice", "shm_core")


def test_a_deck_without_the_bias_block_fails():
    deck = Path("benches/op.sp").read_text().replace(" bias_dist", " nokit_bias")
    with pytest.raises(InputError, match="no instance of bias_dist"):
        probes.hbts(deck)


def test_hbts_from_one_netlist_of_every_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(Path(f"cells/{cell}.spice").read_text() for cell in probes.CELLS))
    deck = Path("benches/op.sp").read_text()
    assert probes.hbts(deck, netlist=netlist) == probes.hbts(deck)
    netlist.write_text(Path("cells/lo_polyphase.spice").read_text() + Path("cells/shm_core.spice").read_text())
    with pytest.raises(InputError, match="no .subckt bias_dist"):
        probes.hbts(deck, netlist=netlist)
