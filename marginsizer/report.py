import csv
import json
import math
import re
from pathlib import Path

from .errors import InputError
from .simulate import parse_figures

ROOT = "build/signoff"
VERDICTS = ("PASS", "OPEN")


class SignoffRun:
    """The figures of the last `signoff run` of one configuration: its report.json, the value of
    every row at every condition (spec/values.csv) and the run folder of each bench there."""

    def __init__(self, name, root=ROOT):
        self.folder = Path(root) / name
        self.report_path = self.folder / "report.json"
        self.values_path = self.folder / "spec" / "values.csv"
        try:
            self.report = json.loads(self.report_path.read_text())
        except FileNotFoundError:
            raise InputError(self.report_path, f"no sign-off report; run signoff run signoff/{name}.toml first") \
                from None
        except json.JSONDecodeError as error:
            raise InputError(self.report_path, f"not valid JSON: {error.msg}", error.lineno) from None
        if not isinstance(self.report, dict) or self.report.get("name") != name:
            raise InputError(self.report_path, f"is not the report of {name}")
        if self.report.get("verdict") not in VERDICTS:
            raise InputError(self.report_path, f"verdict {self.report.get('verdict')!r}, so its figures are not "
                                               f"signed off or open ({' or '.join(VERDICTS)})")
        self.values = self.read_values()

    def read_values(self):
        try:
            text = self.values_path.read_text()
        except FileNotFoundError:
            raise InputError(self.values_path, "the sign-off run left no table of values") from None
        rows = list(csv.reader(text.splitlines()))
        if not rows or rows[0][:3] != ["row", "where", "value"]:
            raise InputError(self.values_path, "header is not row,where,value,...", 1)
        values = {}
        for number, fields in enumerate(rows[1:], 2):
            if len(fields) != len(rows[0]):
                raise InputError(self.values_path, f"{len(fields)} fields under a header of {len(rows[0])}", number)
            row, where, text = fields[:3]
            try:
                value = float(text)
            except ValueError:
                raise InputError(self.values_path, f"{row} at {where}: {text!r} is not a number", number) from None
            if not math.isfinite(value):
                raise InputError(self.values_path, f"{row} at {where}: {text!r} is not a finite number", number)
            if (row, where) in values:
                raise InputError(self.values_path, f"{row} at {where} is given twice", number)
            values[(row, where)] = value
        return values

    def value(self, row, where):
        """The figure of one row at one condition, as 'typical temp=85 vdd=3.465' names it."""
        if (row, where) not in self.values:
            known = sorted({name for name, _ in self.values})
            if row not in known:
                raise InputError(self.values_path, f"no row {row} (rows: {', '.join(known)})")
            raise InputError(self.values_path, f"row {row} has no value at {where!r}")
        return self.values[(row, where)]

    def worst(self, row, highest=True):
        """(value, condition) of a row where it is greatest, or least."""
        found = [(value, where) for (name, where), value in self.values.items() if name == row]
        if not found:
            raise InputError(self.values_path, f"no row {row}")
        return max(found) if highest else min(found)

    def run_folder(self, bench, where):
        """The folder of the bench's run at one condition, which holds its deck, log and data."""
        folder = self.folder / "spec" / bench / where.replace(" ", "_").replace("=", "_")
        if not (folder / "run.sp").is_file():
            raise InputError(folder, f"no run of the {bench} bench at {where!r}")
        return folder


def printed(folder, name):
    """A figure that a run printed as 'name = number', in its log or its post-script's; the last
    value where it was printed more than once. A 'name = value' line whose value is not a number
    fails, as it does in the tool's own runs, so an earlier value is never taken in its place."""
    found = {}
    for log in ("run.log", "post.log"):
        path = Path(folder) / log
        if path.is_file():
            found.update(parse_figures(path.read_text(errors="replace"), path))
    if name not in found:
        raise InputError(folder, f"the run printed no {name}")
    if not math.isfinite(found[name]):
        raise InputError(folder, f"the run printed {name} = {found[name]}, not a finite number")
    return found[name]


def cells_of(folder):
    """The cells file of a run folder, which holds every cell that the run included."""
    path = (Path(folder) / "cells.spice").resolve()
    if not path.is_file():
        raise InputError(path, "the run folder has no cells file")
    return path


def subcircuit_of(folder, name):
    """One subcircuit of a run folder's cells file, from its .subckt line to its .ends."""
    path = cells_of(folder)
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise InputError(path, f"{len(starts)} definitions of {name}, not one")
    for end in range(starts[0] + 1, len(lines)):
        fields = lines[end].lower().split()
        if fields[:1] == [".ends"]:
            if fields[1:] not in ([], [name.lower()]):
                raise InputError(path, f".subckt {name} ends as {' '.join(fields[1:])}", end + 1)
            return "\n".join(lines[starts[0]:end + 1]) + "\n"
    raise InputError(path, f".subckt {name} has no .ends", starts[0] + 1)


def deck_of(folder, control, circuit="", cells=None):
    """The deck that signoff ran in a run folder with its control block replaced and lines added
    to the circuit; its cells are read from that folder unless another cells file is given."""
    path = Path(folder) / "run.sp"
    text = path.read_text()
    start, end = text.find("\n.control\n"), text.find("\n.endc\n")
    if start < 0 or end < start:
        raise InputError(path, "no .control block")
    text = text[:start + 1] + circuit + control.rstrip() + "\n" + text[end + len("\n.endc\n"):]
    cells = Path(cells or Path(folder) / "cells.spice").resolve()
    if not cells.is_file():
        raise InputError(cells, "the run folder has no cells file")
    return re.sub(r"^\.include cells\.spice$", f".include {cells}", text, flags=re.M)


def header_of(folder):
    """The corner of a run: its model sections, temperature, options and supply."""
    path = Path(folder) / "run.sp"
    lines = list(dict.fromkeys(line for line in path.read_text().splitlines()
                               if re.match(r"\.(lib|temp|option|param vdd=)", line)))
    if not any(line.startswith(".lib") for line in lines) or not any(line.startswith(".temp") for line in lines):
        raise InputError(path, "no model sections or temperature in the deck")
    return "\n".join(lines) + "\n"
