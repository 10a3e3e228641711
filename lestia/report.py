# ------------------------------------------------------------------
# report.py    figure lines for bench post scripts
# ------------------------------------------------------------------

import math
import re
import sys

from .measure import MeasureError

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")


def emit(name: str, value, stream=None) -> str:
    """Print one figure as 'name = number' and return the line."""
    if not _NAME.match(name):
        raise MeasureError(f"figure name {name!r} is not a plain identifier")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"figure {name} is not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"figure {name} is {number}")

    line = f"{name} = {number:.7g}"
    print(line, file=stream or sys.stdout)
    return line
