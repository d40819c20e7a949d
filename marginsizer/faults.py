import shutil
import subprocess
from pathlib import Path

from .errors import InputError

SIZES = "design/sizes.toml"
TITLE = "Deliberate test bug: "


def meaning(patch):
    """The first sentence after the patch's title, which says what it plants."""
    try:
        first = Path(patch).read_text().splitlines()[0]
    except FileNotFoundError:
        raise InputError(patch, "fault patch not found") from None
    except IndexError:
        raise InputError(patch, "fault patch is empty") from None
    if not first.startswith(TITLE):
        raise InputError(patch, f"a fault patch must begin with {TITLE.strip()!r}", 1)
    return first[len(TITLE):].split(". ")[0].rstrip(".")


def planted_sizes(patch, sizes_text, workdir, cell="lo_polyphase"):
    """A copy of a sizes file with one fault patch applied; returns the copy's path. A patch that
    does not apply was written for other sizes of the cell."""
    given = patch
    patch = Path(patch).resolve()
    if not patch.is_file():
        raise InputError(given, "fault patch not found")
    tool = shutil.which("patch")
    if tool is None:
        raise InputError(given, "the patch command is not on PATH")
    folder = Path(workdir)
    if folder.exists():
        shutil.rmtree(folder)
    target = folder / SIZES
    target.parent.mkdir(parents=True)
    target.write_text(sizes_text)
    result = subprocess.run([tool, "-p1", "--batch", "--forward", "--reject-file=-", "-s", "-i", str(patch)],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise InputError(given, f"does not apply to the new sizes of {cell}, so the fault must be planted again in "
                                f"it: {(result.stdout + result.stderr).strip()}")
    return target
