# ------------------------------------------------------------------------------
# files.py    Reading a file and a number, failing with the place in the message
# ------------------------------------------------------------------------------

import math
from pathlib import Path


def read_text(path):
    """The whole text of a file; a file that cannot be read fails with its path."""
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None


def number(text, where):
    """A finite float from text; where names the file and field in the message."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: '{text}' is not finite")
    return value
