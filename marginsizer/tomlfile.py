import re
import tomllib
from pathlib import Path

from .errors import InputError


class Document:
    """A parsed TOML file that remembers where each table and key stands."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            self.text = self.path.read_text()
        except FileNotFoundError:
            raise InputError(self.path, "file not found") from None
        except OSError as error:
            raise InputError(self.path, f"cannot read: {error.strerror}") from None
        try:
            self.data = tomllib.loads(self.text)
        except tomllib.TOMLDecodeError as error:
            found = re.search(r"line (\d+)", str(error))
            raise InputError(self.path, f"not valid TOML: {error}",
                             int(found.group(1)) if found else None) from None
        self.lines = self.text.splitlines()

    def line_of(self, table, key=None):
        header = re.compile(r"^\s*\[+\s*" + re.escape(table) + r"\s*\]+")
        start = None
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
        return start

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
        if (low is not None and value < low) or (high is not None and value > high):
            raise InputError(self.path, f"{table}.{key} = {value} lies outside {low} to {high}", line)
        return float(value)

    def pair(self, table, key, low=None, high=None):
        values = self.table(table)
        line = self.line_of(table, key)
        value = values.get(key)
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value)):
            raise InputError(self.path, f"{table}.{key} must be a list of two numbers", line)
        first, second = (float(item) for item in value)
        if first >= second:
            raise InputError(self.path, f"{table}.{key} must rise, got {value}", line)
        for item in (first, second):
            if (low is not None and item < low) or (high is not None and item > high):
                raise InputError(self.path, f"{table}.{key} = {value} lies outside {low} to {high}", line)
        return first, second
