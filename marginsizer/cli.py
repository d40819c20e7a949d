import argparse
import sys
from pathlib import Path

from . import kit, netlist, polyphase, predict, sizes
from .errors import InputError, SimulationError


def write_netlists(sizes_path, cells_dir):
    cells = sizes.read(sizes_path)
    written = []
    for cell in cells.values():
        target = Path(cells_dir) / f"{cell.name}.spice"
        sizes.write_atomic(target, netlist.subcircuit(cell, sizes_path))
        written.append(target)
    return written


def command_size(arguments):
    spec = polyphase.read_spec(arguments.spec)
    passives = kit.passives()
    cell = polyphase.size(spec, passives, arguments.spec)
    text = sizes.render({cell.name: cell}, arguments.spec)
    subckt = netlist.subcircuit(cell, arguments.sizes)
    table = predict.polyphase_table(cell, spec, subckt, arguments.workdir, arguments.sizes)
    sizes.write_atomic(arguments.sizes, text)
    sizes.write_atomic(Path(arguments.cells) / f"{cell.name}.spice", subckt)
    for target in arguments.table:
        sizes.write_atomic(target, table)
    print(table, end="")


def command_netlist(arguments):
    for target in write_netlists(arguments.sizes, arguments.cells):
        print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="marginsizer")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size the cells from the specification input")
    size.add_argument("--spec", default="design/spec.toml")
    size.add_argument("--sizes", default="design/sizes.toml")
    size.add_argument("--cells", default="cells")
    size.add_argument("--workdir", default="build/size")
    size.add_argument("--table", nargs="*", default=["build/predicted.md", "doc/predicted.md"])
    size.set_defaults(run=command_size)

    net = commands.add_parser("netlist", help="write the cell netlists from the sizes file")
    net.add_argument("--sizes", default="design/sizes.toml")
    net.add_argument("--cells", default="cells")
    net.set_defaults(run=command_netlist)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (InputError, SimulationError) as error:
        print(f"marginsizer: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
