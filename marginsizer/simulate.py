import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import kit
from .errors import SimulationError

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"\berror\b|\bfatal\b|could not find|can't find|cannot find|not found|no such", re.I)
ASSIGNMENT = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*\S+\s*$")
LINE = re.compile(r"line(?: no\.)?\s+(\d+)", re.I)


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
    process = corner.get("process", "tt")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SimulationError("corner", f"unknown MOS process corner {process!r}")
    lines = [
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerMOShv.lib mos_{process}",
        f".lib cornerHBT.lib {kit.corner_section('hbt', corner)}",
        f".lib cornerRES.lib {kit.corner_section('res', corner)}",
        f".lib cornerCAP.lib {kit.corner_section('cap', corner)}",
        f".temp {corner.get('temp', 27)}",
        f".param vdd={corner.get('vdd', 3.3)}",
        ".options savecurrents=0",
    ]
    return "\n".join(lines) + "\n"


def deck_text(title, header, includes, body):
    parts = [title.rstrip() + "\n", header]
    parts += [Path(path).read_text() for path in includes]
    parts.append(body)
    parts.append("\n.end\n")
    return "".join(parts)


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
    for line in text.splitlines():
        if ERROR.search(line) and not line.lstrip().lower().startswith("warning"):
            number = LINE.search(text[text.find(line):text.find(line) + 400])
            raise SimulationError(deck, f"ngspice: {line.strip()}", int(number.group(1)) if number else None)
    if returncode != 0:
        raise SimulationError(deck, f"ngspice exited with code {returncode}")


def run(deck, folder, name="run"):
    """One ngspice batch run through spicelib, on one thread, in its own folder."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    if not Ngspice.is_available():
        raise SimulationError(path, "ngspice is not on PATH")
    # spicelib passes no environment of its own, so the kit's variables are set for this process.
    os.environ["PDK"] = kit.KIT
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    os.environ["OMP_NUM_THREADS"] = "1"
    returncode = Ngspice.run(path, cwd=folder, exe_log=True)
    log = path.with_suffix(".log")
    console = path.with_suffix(".exe.log")
    output = "".join(item.read_text(errors="replace") for item in (log, console) if item.exists())
    check_output(path, output, returncode)
    return Run(name, folder, output, parse_figures(log.read_text(errors="replace") if log.exists() else "", log))


def run_many(jobs, workers=None):
    """jobs: list of (deck, folder, name). Results keep the order of the jobs."""
    workers = workers or min(len(jobs), os.cpu_count() or 1) or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, deck, folder, name) for deck, folder, name in jobs]
        return [future.result() for future in futures]
