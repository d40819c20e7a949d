import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import kit
from .errors import InputError, NonConvergence, SimulationError

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"\berror\b|\bfatal\b|could not find|can't find|cannot find|not found|no such"
                   r"|simulation\(s\) aborted", re.I)
NO_SOLUTION = re.compile(r"timestep too small|iteration limit reached|no convergence|non-convergence"
                         r"|singular matrix|source stepping failed|transient op failed", re.I)
ASSIGNMENT = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*\S+\s*$")
LINE = re.compile(r"line(?: no\.)?\s+(\d+)", re.I)

# A run that takes this long has hung: every deck of the tool finishes in seconds.
TIMEOUT_S = 600

# parallel ngspice runs, set by the command's --jobs
JOBS = os.cpu_count() or 1


class Ngspice(NGspiceSimulator):
    # The kit's models are written for plain ngspice, so no compatibility mode is set.
    _compatibility_mode = None


@dataclass
class Run:
    name: str
    folder: Path
    output: str
    figures: dict


def corner_header(corner):
    """Model sections and conditions of one corner, in the specification's terms."""
    corner = kit.corner(corner)
    lines = [
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".lib cornerHBT.lib {kit.corner_section('hbt', corner)}",
        f".lib cornerRES.lib {kit.corner_section('res', corner)}",
        f".lib cornerCAP.lib {kit.corner_section('cap', corner)}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        ".options savecurrents=0",
    ]
    return "\n".join(lines) + "\n"


def parameters(values):
    return "".join(f".param {name}={value}\n" for name, value in values.items())


def deck_text(title, header, includes, body, overrides=None):
    """A deck: title, corner header, included files, the body, and parameters that replace the
    body's own (ngspice keeps the last value of a .param)."""
    parts = [title.rstrip() + "\n", header]
    parts += [Path(path).read_text() for path in includes]
    parts.append(body)
    if overrides:
        parts.append("\n" + parameters(overrides))
    parts.append("\n.end\n")
    return "".join(parts)


def bench_body(path):
    """A bench deck without its title line."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise InputError(path, "bench not found") from None
    return text.split("\n", 1)[1] if "\n" in text else ""


def parse_figures(text, path="output"):
    """'name = number' lines of a run. A line of that form whose value is not a number is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
        elif ASSIGNMENT.match(line):
            raise SimulationError(path, f"cannot read the figure in {line.strip()!r}", number)
    return figures


def check_output(deck, text, returncode):
    """A failed run raises: NonConvergence where ngspice found no solution, SimulationError otherwise."""
    failure = NonConvergence if NO_SOLUTION.search(text) else SimulationError
    for line in text.splitlines():
        if ERROR.search(line) and not line.lstrip().lower().startswith("warning"):
            number = LINE.search(text[text.find(line):text.find(line) + 400])
            raise failure(deck, f"ngspice: {line.strip()}", int(number.group(1)) if number else None)
    if returncode != 0:
        raise failure(deck, f"ngspice exited with code {returncode}")


def run(deck, folder, name="run", timeout_s=None):
    """One ngspice batch run through spicelib, on one thread, in its own folder."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # ngspice starts OpenMP threads for the device models whatever OMP_NUM_THREADS says, and
    # several runs at once then spin against each other, so each run is held to one thread.
    (folder / ".spiceinit").write_text(kit.spiceinit().read_text() + "\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError(path, "ngspice is not on PATH")

    # spicelib passes no environment of its own, so the kit's variables are set for this process.
    os.environ["PDK"] = kit.KIT
    os.environ["PDK_ROOT"] = kit.pdk_root()
    limit = timeout_s or TIMEOUT_S
    try:
        returncode = Ngspice.create_from(executable).run(path, cwd=folder, exe_log=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise SimulationError(path, f"ngspice did not finish within {limit:g} s") from None
    log = path.with_suffix(".log")
    console = path.with_suffix(".exe.log")
    output = "".join(item.read_text(errors="replace") for item in (log, console) if item.exists())
    check_output(path, output, returncode)
    return Run(name, folder, output, parse_figures(log.read_text(errors="replace") if log.exists() else "", log))


def run_many(jobs, workers=None):
    """jobs: list of (deck, folder, name). Results keep the order of the jobs. No more than JOBS
    runs go at once, whatever the caller asks for."""
    count = max(1, min(len(jobs), workers or JOBS, JOBS))
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(run, deck, folder, name) for deck, folder, name in jobs]
        return [future.result() for future in futures]


def run_bench(name, bench, files, corners, workdir, overrides=None):
    """One bench at each corner with the given netlists included, in a folder of its own for each corner."""
    body = bench_body(bench)
    corners = [kit.corner(corner) for corner in corners]
    files = [files] if isinstance(files, (str, Path)) else list(files)
    jobs = [(deck_text(f"{name} at {corner.name}", corner_header(corner), files, body, overrides),
             Path(workdir) / corner.name, name) for corner in corners]
    return dict(zip((corner.name for corner in corners), run_many(jobs)))
