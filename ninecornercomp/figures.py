"""The NAME = VALUE lines that the decks, the post scripts and the model bench print."""

import math
import re
from pathlib import Path


def read_figures(path, error=ValueError):
    """Figures of one log, in the order printed; other lines are passed over. A figure that is not a
    finite number, an unreadable log or one without figures raises error."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: cannot read ({problem})") from None
    figures = {}
    for line in lines:
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=" or not re.fullmatch(r"\w+", fields[0]):
            continue
        try:
            value = float(fields[2])
        except ValueError:
            raise error(f"{path}: {fields[0]} is not a number ({fields[2]})") from None
        if not math.isfinite(value):
            raise error(f"{path}: {fields[0]} is not finite ({fields[2]})")
        figures[fields[0]] = value
    if not figures:
        raise error(f"{path}: no figures")
    return figures
