from dataclasses import dataclass
from pathlib import Path

from .errors import InputError

CELLS = ("lo_polyphase", "shm_core", "bias_dist")


@dataclass(frozen=True)
class Hbt:
    """An npn13G2 of a cell as a bench sees it: its instance path and the bench nets of its
    collector, base and emitter."""

    path: str
    collector: str
    base: str
    emitter: str
    nx: int


def subcircuit(path, name):
    """Ports and npn13G2 instances (name: collector, base, emitter, Nx) of one subcircuit."""
    ports, devices, inside = None, {}, False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.lower().split()
        if fields[:2] == [".subckt", name.lower()]:
            ports, inside = fields[2:], True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0].startswith("x") and "npn13g2" in fields:
            if fields.index("npn13g2") != 5:
                raise InputError(path, f"{fields[0]} is not an npn13G2 of four terminals", number)
            counts = [field.split("=", 1)[1] for field in fields[6:] if field.startswith("nx=")]
            if len(counts) != 1 or not counts[0].isdigit():
                raise InputError(path, f"{fields[0]} has no whole Nx", number)
            devices[fields[0]] = (*fields[1:4], int(counts[0]))
    if ports is None:
        raise InputError(path, f"no .subckt {name}")
    return ports, devices


def instances(deck_text, cells=CELLS):
    """Instances of the project's cells in a deck: cell name to (instance, nets)."""
    found = {}
    for line in deck_text.splitlines():
        fields = line.lower().split()
        if fields and fields[0].startswith("x") and fields[-1] in cells:
            if fields[-1] in found:
                raise InputError("deck", f"{fields[-1]} is placed twice ({found[fields[-1]][0]} and {fields[0]})")
            found[fields[-1]] = (fields[0], fields[1:-1])
    return found


def hbts(deck_text, folder="cells", cells=("shm_core", "bias_dist"), netlist=None):
    """Every npn13G2 of the given cells in a deck, with the bench nets of its terminals, from the
    cells' netlists in folder, or from one netlist that holds them all (a run's cells.spice)."""
    placed = instances(deck_text, cells)
    missing = [cell for cell in cells if cell not in placed]
    if missing:
        raise InputError("deck", f"no instance of {', '.join(missing)}")
    found = []
    for cell in cells:
        instance, nets = placed[cell]
        ports, devices = subcircuit(netlist or Path(folder) / f"{cell}.spice", cell)
        if len(nets) != len(ports):
            raise InputError("deck", f"{instance} has {len(nets)} nets for the {len(ports)} ports of {cell}")
        outer = dict(zip(ports, nets))

        def net(node):
            return outer.get(node, f"{instance}.{node}")

        for name, (collector, base, emitter, nx) in devices.items():
            found.append(Hbt(f"{instance}.{name}", net(collector), net(base), net(emitter), nx))
    return found
