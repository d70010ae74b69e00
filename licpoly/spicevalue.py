"""SPICE value reader"""

import re

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*")


def spice_value(text):
    """Read a SPICE number with its scale suffix, as 40f, 2.143p or 1.5e-14, and fail on anything else."""
    match = NUMBER.fullmatch(text.strip().lower())
    if match is None:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALES[match.group(2) or ""]
