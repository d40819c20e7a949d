"""Edits of the data records that the post-script tests write."""


def edit(path, line, column, text):
    """The record with one field replaced, by line number (the header is line 1) and column."""
    lines = path.read_text().splitlines()
    fields = lines[line - 1].split()
    fields[column] = text
    lines[line - 1] = " " + " ".join(fields) + " "
    path.write_text("\n".join(lines) + "\n")
    return path


def keep(path, rows):
    """The header and the first rows of a record, as a run cut short would leave it."""
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:1 + rows]))
    return path


def printed(stdout):
    """The 'name = number' lines of a post-script."""
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}
