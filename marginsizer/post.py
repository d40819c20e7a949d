import os
import sys
from pathlib import Path

from .errors import InputError


def run(bench, filename, figures):
    """A bench's post-script: figures(path) of the data file in $SIGNOFF_DIR gives (name, text)
    pairs, printed as 'name = text'. Bad data prints 'bench: error: ...' and returns 1."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = [f"{name} = {text}" for name, text in figures(folder / filename)]
    except InputError as error:
        print(f"{bench}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
