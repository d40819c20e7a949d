import re
from dataclasses import dataclass

from . import kit
from .errors import InputError
from .tomlfile import Document

MIXER = "signoff/mixer.limits.toml"
POLYPHASE = "signoff/polyphase.limits.toml"


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None


class Specification:
    """Corners and limits of a locked limits file."""

    def __init__(self, path=None):
        self.document = Document(path or MIXER)
        self.path = self.document.path
        found = self.document.data.get("kit")
        if found != kit.KIT:
            given = "none is given" if found is None else f"not {found!r}"
            raise InputError(self.path, f"kit must be {kit.KIT}, {given}", self.document.line_of(None, "kit"))
        self.corners = self.read_corners()
        self.limits = self.read_limits()

    def lines_of(self, table):
        header = re.compile(r"^\s*\[\[\s*" + re.escape(table) + r"\s*\]\]")
        return [number for number, text in enumerate(self.document.lines, 1) if header.match(text)]

    def read_corners(self):
        tables = self.document.data.get("corner")
        if not isinstance(tables, list) or not tables:
            raise InputError(self.path, "no [[corner]] in the specification")
        lines = self.lines_of("corner")
        found = []
        for index, table in enumerate(tables):
            line = lines[index] if index < len(lines) else None
            # signoff reads a missing rppd, cap_cmim or HBT section as the typical one
            fields = dict({"hbt": "typ", "res": "typ", "cap": "typ"}, **table)
            found.append(kit.corner(fields, self.path, line))
        return found

    def corner(self, name):
        for found in self.corners:
            if found.name == name:
                return found
        raise InputError(self.path, f"no [[corner]] named {name}")

    def read_limits(self):
        tables = self.document.data.get("spec", [])
        lines = self.lines_of("spec")
        limits = {}
        self.limit_lines = {}
        for index, table in enumerate(tables):
            line = lines[index] if index < len(lines) else None
            name, figure = table.get("name"), table.get("figure")
            if not isinstance(name, str) or not isinstance(figure, str):
                raise InputError(self.path, "a [[spec]] row needs a name and a figure", line)
            bounds = {}
            for key in ("min", "max"):
                value = table.get(key)
                if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                    raise InputError(self.path, f"{name}.{key} must be a number, not {value!r}", line)
                bounds[key] = None if value is None else float(value)
            limits[name] = Limit(name, figure, bounds["min"], bounds["max"])
            self.limit_lines[name] = line
        return limits

    def limit(self, name):
        if name not in self.limits:
            raise InputError(self.path, f"no [[spec]] row named {name}")
        return self.limits[name]

    def bound(self, name, key):
        """The row's min or max, which must be given."""
        limit = self.limit(name)
        value = limit.minimum if key == "min" else limit.maximum
        if value is None:
            raise InputError(self.path, f"[[spec]] row {name} has no {key}", self.limit_lines[name])
        return value


def corners(path=None):
    return Specification(path or POLYPHASE).corners
