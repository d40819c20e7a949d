import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import psutil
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
JOBS = len(os.sched_getaffinity(0))

# ngspice runs started so far, and where each start is told (a function taking a line), if anywhere
RUNS = 0
REPORT = None

# a batch tells its progress this often
PROGRESS_S = 30
CLOCK = time.monotonic

# folders of the runs in flight, so that Ctrl-C can find their ngspice processes
RUNNING = set()
GUARD = threading.Lock()
STOPPING = threading.Event()


class Ngspice(NGspiceSimulator):
    """spicelib's batch runner of ngspice, on the ngspice of PATH."""


# spicelib adds -D ngbehavior=kiltpsa unless told otherwise, and our decks are run as plain
# ngspice under the kit's .spiceinit.
Ngspice.set_compatibility_mode(None)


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


def started(count, what):
    """Count runs about to start and tell them, as 'ngspice runs 38 to 52: op at 15 conditions'."""
    global RUNS
    first, RUNS = RUNS + 1, RUNS + count
    if REPORT is not None:
        span = f"run {first}" if count == 1 else f"runs {first} to {RUNS}"
        REPORT(f"  ngspice {span}: {what}")


def ngspice(deck, timeout_s):
    """Run ngspice in batch mode on a deck in its own folder through spicelib; returns its exit code."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError(deck, "ngspice is not on PATH")
    folder = os.path.realpath(deck.parent)
    with GUARD:
        if STOPPING.is_set():
            raise SimulationError(deck, "not started, the command was interrupted")
        # spicelib picks its ngspice once, at import, and prefers /usr/local/bin to PATH
        if Ngspice.spice_exe != [executable]:
            Ngspice.create_from(executable)
        # spicelib's run takes no environment, so the kit's variables go into our own
        for name, value in (("PDK", kit.KIT), ("PDK_ROOT", kit.pdk_root())):
            if os.environ.get(name) != value:
                os.environ[name] = value
        RUNNING.add(folder)
    try:
        return Ngspice.run(deck, timeout=timeout_s, cwd=deck.parent, exe_log=True)
    except subprocess.TimeoutExpired:
        raise SimulationError(deck, f"ngspice did not finish within {timeout_s:g} s") from None
    finally:
        with GUARD:
            RUNNING.discard(folder)


def stop():
    """End every ngspice run in flight and start no more until the pool that ran them is shut down."""
    with GUARD:
        STOPPING.set()

    # spicelib starts each run with subprocess.run, which hides the process, so we find it as our
    # child working in the run's folder. A folder can be registered just before its process
    # starts, so we keep killing until every run in flight has returned.
    while True:
        with GUARD:
            folders = set(RUNNING)
        if not folders:
            return
        for process in psutil.Process().children():
            try:
                if process.cwd() in folders:
                    process.kill()
            except psutil.Error:
                pass
        time.sleep(0.05)


def run(deck, folder, name="run", timeout_s=None, told=True):
    """One ngspice batch run, on one thread, in its own folder. told is False for the runs of a
    batch, which run_many tells as one."""
    if told:
        started(1, deck.split("\n", 1)[0].strip() or name)
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # ngspice starts OpenMP threads for the device models whatever OMP_NUM_THREADS says, and
    # several runs at once then spin against each other, so each run is held to one thread.
    (folder / ".spiceinit").write_text(kit.spiceinit().read_text() + "\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    returncode = ngspice(path, timeout_s or TIMEOUT_S)
    log = path.with_suffix(".log")
    console = path.with_suffix(".exe.log")
    output = "".join(item.read_text(errors="replace") for item in (log, console) if item.exists())
    check_output(path, output, returncode)
    return Run(name, folder, output, parse_figures(log.read_text(errors="replace") if log.exists() else "", log))


def run_many(jobs, workers=None):
    """jobs: list of (deck, folder, name). Results keep the order of the jobs. No more than JOBS
    runs go at once, whatever the caller asks for. On Ctrl-C the runs in flight are ended and
    the queued ones never start."""
    if not jobs:
        return []
    names = list(dict.fromkeys(name for _, _, name in jobs))
    conditions = "1 condition" if len(jobs) == 1 else f"{len(jobs)} conditions"
    started(len(jobs), f"{names[0]} at {conditions}" if len(names) == 1 else ", ".join(names))
    count = max(1, min(len(jobs), workers or JOBS, JOBS))
    pool = ThreadPoolExecutor(max_workers=count)
    try:
        futures = [pool.submit(run, deck, folder, name, None, False) for deck, folder, name in jobs]
        follow(futures)
        return [future.result() for future in futures]
    except KeyboardInterrupt:
        stop()
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
        STOPPING.clear()


def follow(futures):
    """Wait for a batch, telling every PROGRESS_S how many of its runs are done, until they all are
    or one has failed."""
    pending = set(futures)
    now = CLOCK()
    due = now + PROGRESS_S
    while pending:
        done, pending = wait(pending, timeout=max(0.0, due - now), return_when=FIRST_COMPLETED)
        if any(future.exception() for future in done):
            return
        now = CLOCK()
        if pending and now >= due:
            if REPORT is not None:
                REPORT(f"  ngspice: {len(futures) - len(pending)} of {len(futures)} runs done")
            due = now + PROGRESS_S


def run_bench(name, bench, files, corners, workdir, overrides=None):
    """One bench at each corner with the given netlists included, in a folder of its own for each corner."""
    body = bench_body(bench)
    corners = [kit.corner(corner) for corner in corners]
    files = [files] if isinstance(files, (str, Path)) else list(files)
    jobs = [(deck_text(f"{name} at {corner.name}", corner_header(corner), files, body, overrides),
             Path(workdir) / corner.name, name) for corner in corners]
    return dict(zip((corner.name for corner in corners), run_many(jobs)))
