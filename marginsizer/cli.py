import argparse
import fcntl
import math
import os
import re
import sys
import time
from contextlib import contextmanager
from dataclasses import replace
from pathlib import Path


def missing_module(name):
    """The error for a Python without one of the project's packages. make exports PYTHON, so a
    run from make is told about it."""
    if "PYTHON" in os.environ:
        fix = "PYTHON must name a Python with the project's packages (pyproject.toml), or be left unset so " \
              "that make uses .venv"
    else:
        fix = "run marginsizer with a Python that has the project's packages (pyproject.toml), such as the " \
              ".venv/bin/python that make venv installs"
    return f"marginsizer: error: {sys.executable} has no module {name}; {fix}"


try:
    from . import (__version__, benches, bias, checks, devices, equations, faults, kit, mixer, netlist, polyphase,
                   predict, search, simulate, sizes, specification)
    from . import cells as cells_module
except ModuleNotFoundError as error:
    if (error.name or "").split(".")[0] == __package__:
        raise
    sys.exit(missing_module(error.name))
from .errors import InputError, SimulationError


def say(text):
    print(text, file=sys.stderr, flush=True)


def cells_folder(path):
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise InputError(path, "is not a folder")
    return path


# An empty path stands for the folder the command runs in, which is the project's root under make.
def named_path(text):
    if not text.strip():
        raise argparse.ArgumentTypeError("must name a file or folder, not an empty string")
    return text


# largest LO swing per side: at 1 V the upper quad's bases (LO_Q near 2.8 V) already swing past the 3.3 V supply
LARGEST_SWING_V = 1.0


def swing_v(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a number in V, not {text!r}") from None
    if not 0 < value <= LARGEST_SWING_V:
        raise argparse.ArgumentTypeError(f"must lie above 0 and at most {LARGEST_SWING_V:g} V, not {text}")
    return value


def input_text(path, what):
    """Text of an input file; a missing, unreadable or empty one is an error naming it."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(path, f"{what} not found") from None
    except UnicodeDecodeError:
        raise InputError(path, f"the {what} is not UTF-8 text") from None
    except OSError as error:
        raise InputError(path, f"cannot read the {what}: {error.strerror}") from None
    if not text.strip():
        raise InputError(path, f"the {what} is empty")
    return text


WRDATA = re.compile(r"^\s*wrdata\s+(\S+)", re.I | re.M)


def bench_deck(path, data=None):
    """Refuse a bench that ngspice would run without a word and without the data the tool reads
    afterwards: an empty one, one of comments alone, or one whose wrdata lines write other files."""
    text = input_text(path, "bench")
    body = [line for line in text.splitlines()[1:] if line.strip() and not line.lstrip().startswith("*")]
    if not body:
        raise InputError(path, "the bench holds a title line and comments, and nothing to simulate")
    written = WRDATA.findall(text)
    if data and written and not any(name.startswith(data) for name in written):
        raise InputError(path, f"the bench writes {', '.join(written)}, not the {data} that the tool reads")


def size_benches():
    return [(predict.BALANCE, "balance.data"), (benches.IQ, "iq.data"), (benches.OP, None), (benches.CG, "cg.data"),
            (benches.IFBW, "ifbw.data"), (benches.P1DB, "p1db")]


def check_benches():
    return [(checks.BENCHES["tail"], None), (checks.BENCHES["pole"], "pole.data"), (checks.BENCHES["gain"], None),
            (checks.BENCHES["stack"], None), (checks.BENCHES["switch"], None),
            (checks.BIAS_BENCH, "check_bias.data"), (predict.BALANCE, "balance.data")]


def cell_netlist(folder, name):
    path = Path(folder) / f"{name}.spice"
    text = input_text(path, f"netlist of {name}")
    if not re.search(rf"^\s*\.subckt\s+{name}\s", text, re.I | re.M):
        raise InputError(path, f"holds no .subckt {name}; marginsizer netlist writes it from the sizes file")
    return path


def require_cells(found, path, needed, command):
    missing = [name for name in needed if name not in found]
    if missing:
        raise InputError(path, f"holds no {' or '.join(f'[{name}]' for name in missing)}, which {command} needs")


LOCK = "marginsizer.lock"


@contextmanager
def locked(workdir):
    """Hold the work folder for one run. A second run in the same folder would clear the first
    one's run folders under it, so it stops at once instead."""
    folder = Path(workdir)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        stream = open(folder / LOCK, "a")
    except OSError as error:
        raise InputError(folder, f"cannot write in this work folder ({error.strerror})") from None
    with stream:
        try:
            fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise InputError(folder, "another marginsizer run is using this work folder; wait for it to end or "
                                     "give another --workdir") from None
        yield folder


QUAD_LOAD = benches.QUAD_LOAD
NOISE_NETLIST = "shm_core_noise.spice"
CELLS_FOLDER = "cells"


def quad_load_path(arguments):
    """The quad load to write: the one given, the project's own while the cells go to cells/, and
    otherwise one beside the cells, so that a trial written elsewhere leaves benches/ alone."""
    if arguments.quad_load is not None:
        return arguments.quad_load
    if Path(arguments.cells).resolve() == Path(CELLS_FOLDER).resolve():
        return QUAD_LOAD
    return str(Path(arguments.cells) / Path(QUAD_LOAD).name)


def netlist_texts(cells, sizes_path, cells_dir, quad_load=QUAD_LOAD):
    """Every netlist written from a sizes file: the cells, the iq bench's quad load and the noise
    bench's copy of the core."""
    folder = cells_folder(cells_dir)
    texts = {folder / f"{cell.name}.spice": netlist.subcircuit(cell, sizes_path)
             for cell in cells.values() if cell.devices}
    if "shm_core" in cells:
        cell = cells["shm_core"]
        core = cells_module.core_from(cell, sizes_path)
        texts[Path(quad_load)] = cells_module.quad_load(core, sizes_path)
        texts[Path(quad_load).with_name(NOISE_NETLIST)] = netlist.noisy_subcircuit(
            cell, sizes_path, cells_module.resistances_ohm(cell), cells_module.hbt_series_ohm(cell, core))
    return texts


def write_netlists(sizes_path, cells_dir, quad_load=QUAD_LOAD):
    found = sizes.read(sizes_path)
    require_cells(found, sizes_path, sizes.CELLS, "netlist")
    texts = netlist_texts(found, sizes_path, cells_dir, quad_load)
    for target in texts:
        sizes.writable(target)
    return sizes.write_all(texts)


def size_mixer(spec_path, workdir, polyphase_text, runs=None, progress=True, previous=None):
    """The mixer core from the equations and the simulated search, driven through the given
    polyphase; returns its trial, the density, the input, the rows and whether the core of the
    sizes file was kept. A previous core that still meets every row is kept, so a design is not
    moved without cause."""
    mixer_spec = search.read_spec(spec_path)
    limits = specification.Specification(specification.MIXER)
    typical = limits.corner("typical")
    evaluator = search.Evaluator(limits.corners, Path(workdir) / "search", runs or mixer_spec.search_runs,
                                 mixer_spec.lo, mixer_spec.tail_vdsat_v, polyphase_text, rows=search.spec_rows(limits),
                                 progress=progress)
    if evaluator.budget < evaluator.runs_to_judge:
        shortfall = f"is fewer than the {evaluator.runs_to_judge} ngspice runs that judging one core takes"
        if runs:
            raise InputError("--runs", f"{runs} {shortfall}")
        raise InputError(spec_path, f"search_runs = {mixer_spec.search_runs} {shortfall}", mixer_spec.search_runs_line)

    if progress:
        say(f"fT sweep of npn13G2 at {typical.name}, VCE {mixer_spec.density_vce_v:g} V (20 ngspice runs)")
    density_ma, ft_ghz = devices.peak_ft(typical, mixer_spec.density_vce_v, Path(workdir) / "ft")
    if progress:
        say(f"peak fT {ft_ghz:.0f} GHz at {density_ma:.3f} mA; searching the mixer core "
            f"(at most {evaluator.budget} ngspice runs)")
    found = None
    if previous is not None:
        if progress:
            say("judging the core of the sizes file first")
        kept = evaluator.evaluate(replace(previous, density_ma=round(density_ma, 3)))
        found = kept if kept.meets else None
    if found is not None:
        return found, density_ma, mixer_spec, evaluator.rows, True
    found = search.warm_search(evaluator, mixer.Core(density_ma=round(density_ma, 3)), seed=mixer_spec.seed)
    if found is None:
        simulated = [trial for trial in evaluator.trials if trial.simulated]
        if not simulated:
            raise InputError(spec_path, f"no candidate of the mixer core could be simulated in "
                                        f"{evaluator.budget} runs")
        found = max(simulated, key=lambda trial: trial.worst.margin)
    return found, density_ma, mixer_spec, evaluator.rows, False


def core_cell(trial):
    notes = {free.name: getattr(trial.core, free.name) for free in search.SPACE}
    notes["density_ma"] = trial.core.density_ma
    return cells_module.shm_core(trial.core, notes)


def previous_core(path):
    """The core of an existing sizes file, or None where there is none."""
    if not Path(path).is_file():
        return None
    found = sizes.read(path)
    return cells_module.core_from(found["shm_core"], path) if "shm_core" in found else None


def phase_misses(phase_error_deg):
    """{corner: 'figure against limit'} for every corner whose simulated phase error, loaded by the
    sized core's quads, is past the specification's phase_error row."""
    limit = specification.Specification(specification.POLYPHASE).bound("phase_error", "max")
    missed = {}
    for corner, value in phase_error_deg.items():
        if not math.isfinite(value):
            raise InputError(benches.IQ, f"the phase error at {corner} is {value}, not a number")
        if value > limit:
            missed[corner] = f"phase error {value:.2f} degrees, at most {limit:g}"
    return missed


def unmet(trial, rows):
    """'row at corner: figure against limit' for every row that the trial misses, where the row
    has a figure (ip1db is simulated at one corner only)."""
    missed = []
    for corner, figures in trial.figures.items():
        for row in rows:
            if row.figure in figures and row.margin(figures[row.figure]) < 0:
                limit = f"at least {row.minimum:g}" if row.minimum is not None else f"at most {row.maximum:g}"
                missed.append(f"{row.name} at {corner}: {figures[row.figure]:.3f}, {limit}")
    return missed


def outcome(trial, rows, runs, start):
    """'met every row, worst ...' or 'missed ...', with the worst row's margin and corner, the
    ngspice runs and the minutes since start."""
    worst = trial.worst
    margin = search.margin_text(worst, rows)
    where = worst.corner.splitlines()[0]
    verdict = f"met every row, worst {worst.row}" if trial.meets else f"missed {worst.row}"
    minutes = (time.monotonic() - start) / 60
    return f"{verdict} at {where} with margin {margin}, {runs} ngspice runs in {minutes:.1f} minutes"


def command_size(arguments):
    start, first_run = time.monotonic(), simulate.RUNS
    arguments.quad_load = quad_load_path(arguments)
    netlists = [Path(arguments.cells) / f"{name}.spice" for name in ("lo_polyphase", "shm_core", "bias_dist")]
    netlists += [Path(arguments.quad_load), Path(arguments.quad_load).with_name(NOISE_NETLIST)]
    patches = [Path(arguments.faults) / f"{fault.name}.patch" for fault in faults.SIZED]
    outputs = [Path(arguments.sizes), *netlists, *map(Path, arguments.table), *patches]
    cells_folder(arguments.cells)
    for path in [*outputs, Path(arguments.workdir) / LOCK]:
        sizes.writable(path)

    with locked(arguments.workdir) as workdir:
        spec = polyphase.read_spec(arguments.spec)
        search.read_spec(arguments.spec)
        specification.Specification(specification.POLYPHASE)
        for bench, data in size_benches():
            bench_deck(bench, data)
        cell = polyphase.size(spec, kit.passives(), arguments.spec)
        planted = predict.planted_faults(cell, arguments.spec, workdir / "faults")
        subckt = netlist.subcircuit(cell, arguments.sizes)
        say(f"polyphase: R = {cell.notes['resistance_ohm']} ohm, C = {cell.notes['capacitance_ff']} fF")
        trial, density_ma, mixer_spec, rows, kept = size_mixer(arguments.spec, workdir / "mixer", subckt,
                                                               arguments.runs, previous=previous_core(arguments.sizes))
        say("predicted tables: balance, iq and planted faults at every corner")
        load = benches.quad_load(trial.core)
        corners = specification.corners(specification.POLYPHASE)
        table = predict.polyphase_table(cell, spec, subckt, workdir, arguments.sizes, load, planted)
        swing = benches.simulate_iq(subckt, corners, workdir / "swing",
                                    conditions=dict(benches.lo_conditions(spec), **load))
        table += predict.mixer_table(trial, density_ma, mixer_spec,
                                     {name: result.swing_mv for name, result in swing.items()}, rows, kept)
        bias_cell = bias.bias_dist(trial.core, workdir / "threshold")
        table += predict.bias_table(bias_cell, trial.core, corners, workdir / "bias")
        print(table, end="")

        summary = outcome(trial, rows, simulate.RUNS - first_run, start)
        missed = phase_misses({name: result.phase_error_deg for name, result in swing.items()})
        if missed or not trial.meets:
            lines = [f"lo_polyphase at {corner}: {text}" for corner, text in missed.items()]
            for line in lines + (unmet(trial, rows) if trial.figures else []):
                say(f"unmet: {line}")
            verdict = summary if not trial.meets else f"missed phase_error of lo_polyphase at {next(iter(missed))}"
            raise InputError(arguments.spec, f"{verdict}, nothing was written")
        written = {cell.name: cell, "shm_core": core_cell(trial), "bias_dist": bias_cell}
        texts = {outputs[0]: sizes.render(written, arguments.spec)}
        texts.update(netlist_texts(written, arguments.sizes, arguments.cells, arguments.quad_load))
        texts.update({path: faults.patch_text(fault, written, arguments.spec)
                      for path, fault in zip(patches, faults.SIZED)})
        texts.update({path: table for path in map(Path, arguments.table)})
        for path in sizes.write_all(texts):
            say(f"wrote {path}")
        say(summary)


def command_check(arguments):
    sizes.writable(Path(arguments.workdir) / LOCK)
    spec = polyphase.read_spec(arguments.spec)

    # every input before the first run
    cells = sizes.read(arguments.sizes)
    biased = "bias_dist" in cells
    require_cells(cells, arguments.sizes, ["lo_polyphase", *(["shm_core"] if biased else [])], "check")
    core = cells_module.core_from(cells["shm_core"], arguments.sizes) if biased else None
    polyphase_netlist = cell_netlist(arguments.cells, "lo_polyphase")
    bias_netlist = cell_netlist(arguments.cells, "bias_dist") if biased else None
    for bench, data in check_benches():
        bench_deck(bench, data)

    with locked(arguments.workdir) as workdir:
        corners = specification.corners(specification.POLYPHASE)
        rows = checks.run_checks(workdir / "mixer", corners=corners, lo_peak_v=arguments.lo_peak_v,
                                 lo_hz=spec.frequency_hz)

        if biased:
            rows += checks.bias_rows(cells["bias_dist"], core, corners, workdir / "bias", bias_netlist)

        cell = cells["lo_polyphase"]
        balance = predict.simulate_balance(polyphase_netlist, corners, workdir / "balance")
        for corner in corners:
            resistance, capacitance = polyphase.drawn_values(cell, kit.passives(corner))
            rows.append(checks.compare(f"polyphase balance, {corner.name}",
                                       equations.balance_frequency_hz(resistance, capacitance) / 1e9,
                                       balance[corner.name] / 1e9, "GHz", checks.Tolerance(10, relative=True)))

        for corner in corners:
            current_ma, _ = devices.peak_ft(corner, 1.0, workdir / "ft" / corner.name)
            point, = devices.ft_sweep(corner, 1.0, [current_ma], workdir / "ft" / corner.name / "peak")
            rows.append(checks.compare(f"fT by unity crossing against slope, {corner.name}", point.ft_slope_ghz,
                                       point.ft_unity_ghz, "GHz", checks.Tolerance(10, relative=True)))

    print(checks.format_table(rows), end="")
    missed = [row.name for row in rows if not row.passed]
    for name in missed:
        print(f"outside tolerance: {name}")
    print(f"{len(rows) - len(missed)} of {len(rows)} comparisons within tolerance")
    return 1 if missed else 0


def command_netlist(arguments):
    for target in write_netlists(arguments.sizes, arguments.cells, quad_load_path(arguments)):
        print(f"wrote {target}")


def netlist_outputs(command):
    command.add_argument("--cells", type=named_path, default=CELLS_FOLDER,
                         help="folder of the cell netlists (default: %(default)s)")
    command.add_argument("--quad-load", type=named_path,
                         help="the iq bench's quad load to write; the noise bench's copy of the core goes beside "
                              f"it (default: {QUAD_LOAD}, or beside the cells when --cells names another folder)")


def parser():
    top = argparse.ArgumentParser(prog="marginsizer",
                                  description="Sizes and checks the 94 GHz subharmonic mixer on IHP SG13G2.",
                                  epilog="Each command takes options of its own, which marginsizer COMMAND --help "
                                         "lists.")
    top.add_argument("--version", action="version", version=f"marginsizer {__version__}")
    top.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                     help="ngspice runs at once (default: %(default)s, the cores this process may use)")
    commands = top.add_subparsers(dest="command", required=True)

    # --jobs is taken after the command as well, where its absence must not undo one given before it
    def command(name, help):
        found = commands.add_parser(name, help=help)
        found.add_argument("--jobs", type=int, default=argparse.SUPPRESS,
                           help="ngspice runs at once (default: the cores this process may use)")
        return found

    size = command("size", "size the cells from the specification input")
    size.add_argument("--spec", type=named_path, default="design/spec.toml",
                      help="specification input (default: %(default)s)")
    size.add_argument("--sizes", type=named_path, default="design/sizes.toml",
                      help="sizes file to write (default: %(default)s)")
    netlist_outputs(size)
    size.add_argument("--workdir", type=named_path, default="build/size",
                      help="folder of the simulation runs (default: %(default)s)")
    size.add_argument("--faults", type=named_path, default=faults.FOLDER,
                      help="folder of the fault patches planted in the sizes file, written for the new sizes "
                           "(default: %(default)s)")
    size.add_argument("--table", nargs="*", type=named_path, default=["build/predicted.md", "doc/predicted.md"],
                      help="predicted tables to write (default: build/predicted.md doc/predicted.md)")
    size.add_argument("--runs", type=int,
                      help="ngspice runs the mixer search may spend (default: search_runs of the input)")
    size.set_defaults(run=command_size)

    check = command("check", "compare every equation with a small simulation")
    check.add_argument("--spec", type=named_path, default="design/spec.toml",
                       help="specification input, for the LO frequency (default: %(default)s)")
    check.add_argument("--sizes", type=named_path, default="design/sizes.toml",
                       help="sizes file (default: %(default)s)")
    check.add_argument("--cells", type=named_path, default=CELLS_FOLDER,
                       help="folder of the cell netlists (default: %(default)s)")
    check.add_argument("--workdir", type=named_path, default="build/check",
                       help="folder of the simulation runs (default: %(default)s)")
    check.add_argument("--lo-peak-v", type=swing_v, default=0.2,
                       help="LO swing per side at the quad bases in V, above 0 and at most 1 (default: %(default)s)")
    check.set_defaults(run=command_check)

    net = command("netlist", "write the cell netlists from the sizes file")
    net.add_argument("--sizes", type=named_path, default="design/sizes.toml", help="sizes file (default: %(default)s)")
    netlist_outputs(net)
    net.set_defaults(run=command_netlist)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    for name in ("jobs", "runs"):
        value = getattr(arguments, name, None)
        if value is not None and value < 1:
            print(f"marginsizer: error: --{name} must be at least 1, not {value}", file=sys.stderr)
            return 2
    simulate.JOBS = arguments.jobs
    simulate.REPORT = say
    try:
        return arguments.run(arguments) or 0
    except (InputError, SimulationError) as error:
        print(f"marginsizer: error: {error}", file=sys.stderr)
    except OSError as error:
        where = error.filename or "output"
        print(f"marginsizer: error: {where}: {error.strerror or error}", file=sys.stderr)
    except KeyboardInterrupt:
        print("marginsizer: interrupted", file=sys.stderr)
        return 130
    finally:
        simulate.REPORT = None
    return 1


if __name__ == "__main__":
    sys.exit(main())
