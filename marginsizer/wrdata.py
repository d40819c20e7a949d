import re
from pathlib import Path

from .errors import InputError

# plain numbers only, so nan and inf in a data file are errors
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def data_rows(path):
    """Header and rows of a data file that a bench wrote, each with its line number."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(path, "the bench wrote no data file") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if len(rows) < 2:
        raise InputError(path, "no data row under the header", len(lines) or None)
    return rows[0], rows[1:]


def numbers(path, fields, width, number):
    if len(fields) != width or not all(NUMBER.match(field) for field in fields):
        raise InputError(path, "data row is not a row of numbers matching the header", number)
    return [float(field) for field in fields]


def read_columns(path):
    """Columns of a real-valued ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    (_, header), data = data_rows(path)
    columns = {name: [] for name in header}
    for number, fields in data:
        for name, value in zip(header, numbers(path, fields, len(header), number)):
            columns[name].append(value)
    return columns


def read_wrdata(path):
    """Rows of a complex ngspice wrdata file (wr_singlescale, wr_vecnames) as complex values by name."""
    (header_line, header), data = data_rows(path)
    if header[0] != "frequency":
        raise InputError(path, f"header must start with frequency, found {header[0]!r}", header_line)
    names = header[1::2]
    if header[1::2] != header[2::2]:
        raise InputError(path, "expected each vector twice (real and imaginary part)", header_line)
    result = []
    for number, fields in data:
        values = numbers(path, fields, len(header), number)
        row = {"frequency": values[0]}
        for index, name in enumerate(names):
            row[name] = complex(values[1 + 2 * index], values[2 + 2 * index])
        result.append(row)
    return result
