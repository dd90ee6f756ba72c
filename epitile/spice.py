import math
import re
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?P<number>\d+\.?\d*|\.\d+)(?P<exponent>e[-+]?\d+)?(?P<scale>meg|[tgkmunpfa])?(?P<unit>[a-z]*)",
                    re.IGNORECASE)


class SpiceError(ValueError):
    pass


def number(text, unit=""):
    """A positive SPICE number such as 0.74u, 2meg or 1.2e-15, followed by the unit if one is given (1.2fF)."""
    match = NUMBER.fullmatch(text)
    if not match or match["unit"].lower() not in ("", unit.lower()):
        raise SpiceError(f"{text!r} is no SPICE number")
    # spice would read 1e-15f as 1e-30, which nobody means
    if match["exponent"] and match["scale"]:
        raise SpiceError(f"{text!r} has both an exponent and a scale factor")
    value = float(match["number"] + (match["exponent"] or ""))
    value *= SCALES[match["scale"].lower()] if match["scale"] else 1.0
    if not math.isfinite(value):
        raise SpiceError(f"{text!r} is no finite number")
    return value


def logical_lines(path):
    """(line number, text) of every line that is neither blank nor a comment, with + continuations joined."""
    lines = []
    for count, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise SpiceError(f"{path}:{count}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((count, text))
    return lines
