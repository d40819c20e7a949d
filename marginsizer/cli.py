import argparse
import sys
from pathlib import Path

from . import checks, devices, equations, kit, mixer, netlist, polyphase, predict, search, sizes
from .errors import InputError, SimulationError


def write_netlists(sizes_path, cells_dir):
    cells = sizes.read(sizes_path)
    written = []
    for cell in cells.values():
        if not cell.devices:
            continue
        target = Path(cells_dir) / f"{cell.name}.spice"
        sizes.write_atomic(target, netlist.subcircuit(cell, sizes_path))
        written.append(target)
    return written


def size_mixer(spec_path, workdir, runs=None, progress=True):
    """The mixer core from the equations and the simulated search; returns its trial and the density."""
    mixer_spec = search.read_spec(spec_path)
    corner_list = predict.corners()
    typical = next(corner for corner in corner_list if corner["name"] == "typical")
    density_ma, _ = devices.peak_ft(typical, mixer_spec.density_vce_v, Path(workdir) / "ft")
    evaluator = search.Evaluator(corner_list, Path(workdir) / "search", runs or mixer_spec.search_runs,
                                 mixer_spec.lo_peak_v, mixer_spec.tail_vdsat_v, progress=progress)
    found = search.warm_search(evaluator, mixer.Core(density_ma=round(density_ma, 3)), seed=mixer_spec.seed)
    if found is None:
        simulated = [trial for trial in evaluator.trials if trial.simulated]
        if not simulated:
            raise InputError(spec_path, f"no candidate of the mixer core could be simulated in "
                                        f"{evaluator.budget} runs", None)
        found = max(simulated, key=lambda trial: trial.worst.margin)
    return found, density_ma, mixer_spec


def core_cell(trial):
    notes = {free.name: getattr(trial.core, free.name) for free in search.SPACE}
    notes["density_ma"] = trial.core.density_ma
    return sizes.Cell("shm_core", {}, notes)


def command_size(arguments):
    spec = polyphase.read_spec(arguments.spec)
    passives = kit.passives()
    cell = polyphase.size(spec, passives, arguments.spec)
    subckt = netlist.subcircuit(cell, arguments.sizes)
    table = predict.polyphase_table(cell, spec, subckt, arguments.workdir, arguments.sizes)
    swing = predict.simulate_iq(subckt, predict.corners(), Path(arguments.workdir) / "swing")["typical"].swing_mv
    trial, density_ma, mixer_spec = size_mixer(arguments.spec, Path(arguments.workdir) / "mixer", arguments.runs)
    table += predict.mixer_table(trial, density_ma, mixer_spec, swing)
    text = sizes.render({cell.name: cell, "shm_core": core_cell(trial)}, arguments.spec)
    sizes.write_atomic(arguments.sizes, text)
    sizes.write_atomic(Path(arguments.cells) / f"{cell.name}.spice", subckt)
    for target in arguments.table:
        sizes.write_atomic(target, table)
    print(table, end="")


def command_check(arguments):
    workdir = Path(arguments.workdir)
    corner_list = predict.corners()
    rows = checks.run_checks(workdir / "mixer", corners=corner_list, lo_peak_v=arguments.lo_peak_v)

    cell = sizes.read(arguments.sizes)["lo_polyphase"]
    balance = predict.simulate_balance(arguments.cells + "/lo_polyphase.spice", corner_list, workdir / "balance")
    for corner in corner_list:
        resistance, capacitance = polyphase.drawn_values(cell, kit.passives(corner))
        rows.append(checks.compare(f"polyphase balance, {corner['name']}",
                                   equations.balance_frequency_hz(resistance, capacitance) / 1e9,
                                   balance[corner["name"]] / 1e9, "GHz", checks.Tolerance(10, relative=True)))

    for corner in corner_list:
        current_ma, _ = devices.peak_ft(corner, 1.0, workdir / "ft" / corner["name"])
        point, = devices.ft_sweep(corner, 1.0, [current_ma], workdir / "ft" / corner["name"] / "peak")
        rows.append(checks.compare(f"fT by unity crossing against slope, {corner['name']}", point.ft_slope_ghz,
                                   point.ft_unity_ghz, "GHz", checks.Tolerance(10, relative=True)))

    print(checks.format_table(rows), end="")
    missed = [row.name for row in rows if not row.passed]
    print(f"{len(rows) - len(missed)} of {len(rows)} comparisons within tolerance")
    for name in missed:
        print(f"outside tolerance: {name}")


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
    size.add_argument("--runs", type=int, help="simulation budget of the mixer search (default: the input's)")
    size.set_defaults(run=command_size)

    check = commands.add_parser("check", help="compare every equation with a small simulation")
    check.add_argument("--sizes", default="design/sizes.toml")
    check.add_argument("--cells", default="cells")
    check.add_argument("--workdir", default="build/check")
    check.add_argument("--lo-peak-v", type=float, default=0.2)
    check.set_defaults(run=command_check)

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
