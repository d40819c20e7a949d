import math
import re
import tomllib
from pathlib import Path

from .errors import InputError


class Document:
    """A parsed TOML file that remembers where each table and key stands."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            raw = self.path.read_bytes()
        except FileNotFoundError:
            raise InputError(self.path, "file not found") from None
        except OSError as error:
            raise InputError(self.path, f"cannot read: {error.strerror}") from None
        if raw.startswith(b"\xef\xbb\xbf"):
            raise InputError(self.path, "starts with a UTF-8 byte-order mark, which TOML does not allow; save the "
                                        "file as UTF-8 without one", 1)
        try:
            self.text = raw.decode("utf-8")
        except UnicodeDecodeError as error:
            raise InputError(self.path, f"byte 0x{raw[error.start]:02x} is not UTF-8",
                             raw.count(b"\n", 0, error.start) + 1) from None
        try:
            self.data = tomllib.loads(self.text)
        except tomllib.TOMLDecodeError as error:
            found = re.search(r"line (\d+)", str(error))
            raise InputError(self.path, f"not valid TOML: {error}",
                             int(found.group(1)) if found else None) from None
        self.lines = self.text.splitlines()

    def line_of(self, table, key=None):
        """Line of a table's header, or of a key in it; table None stands for the keys above every table."""
        header = re.compile(r"^\s*\[+\s*" + re.escape(table or "") + r"\s*\]+")
        start = None if table else 0
        for number, text in enumerate(self.lines, 1):
            if start is None:
                if header.match(text):
                    start = number
                    if key is None:
                        return number
            elif re.match(r"^\s*\[", text):
                break
            elif re.match(r"^\s*" + re.escape(key) + r"\s*=", text):
                return number
        return start or None

    def table(self, name):
        value = self.data
        for part in name.split("."):
            if not isinstance(value, dict) or part not in value:
                raise InputError(self.path, f"missing table [{name}]")
            value = value[part]
        if not isinstance(value, dict):
            raise InputError(self.path, f"[{name}] is not a table", self.line_of(name))
        return value

    def number(self, table, key, low=None, high=None):
        values = self.table(table)
        if key not in values:
            raise InputError(self.path, f"missing key {key} in [{table}]", self.line_of(table))
        value = values[key]
        line = self.line_of(table, key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise InputError(self.path, f"{table}.{key} must be a number, not {value!r}", line)
        if not math.isfinite(value):
            raise InputError(self.path, f"{table}.{key} must be a finite number, not {value!r}", line)
        if (low is not None and value < low) or (high is not None and value > high):
            raise InputError(self.path, f"{table}.{key} = {value} lies outside {low} to {high}", line)
        return float(value)

    def whole(self, table, key, low, high):
        value = self.number(table, key)
        if value != int(value) or not low <= value <= high:
            raise InputError(self.path, f"{table}.{key} must be a whole number from {low} to {high}, not {value:g}",
                             self.line_of(table, key))
        return int(value)

    def pair(self, table, key, low=None, high=None):
        values = self.table(table)
        line = self.line_of(table, key)
        value = values.get(key)
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value)):
            raise InputError(self.path, f"{table}.{key} must be a list of two numbers", line)
        if not all(math.isfinite(item) for item in value):
            raise InputError(self.path, f"{table}.{key} must be a list of two finite numbers, not {value}", line)
        first, second = (float(item) for item in value)
        if first >= second:
            raise InputError(self.path, f"{table}.{key} must rise, got {value}", line)
        for item in (first, second):
            if (low is not None and item < low) or (high is not None and item > high):
                raise InputError(self.path, f"{table}.{key} = {value} lies outside {low} to {high}", line)
        return first, second

    def refuse_unknown(self, tables):
        """Raise at the first key that is not in tables ({table: its keys}) and at the first table
        that is not one of them."""
        for name, value in self.data.items():
            if name in tables and isinstance(value, dict):
                unknown = [key for key in value if key not in tables[name]]
                if unknown:
                    raise InputError(self.path, f"unknown key {unknown[0]} in [{name}]; [{name}] takes "
                                                f"{listed(tables[name])}", self.line_of(name, unknown[0]))
            elif name not in tables:
                names = listed(tables)
                if isinstance(value, dict):
                    raise InputError(self.path, f"unknown table [{name}]; the tables are {names}", self.line_of(name))
                raise InputError(self.path, f"unknown key {name} outside the tables; the tables are {names}",
                                 self.line_of(None, name))


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
