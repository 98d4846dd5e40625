"""SPICE numbers with their scale suffixes."""

import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)


def spice_number(text):
    """Value of a SPICE number such as 1.5e-15, 10f or 2meg; trailing unit letters are ignored."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"'{text}' is no number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
