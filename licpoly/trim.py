"""Capacitor trim code search"""

import math
from dataclasses import dataclass

CODES = 8

TARGETS = {"1m": 1.0e6, "2m": 2.0e6}


class TrimError(ValueError):
    """Centre frequencies that cannot give a trim code."""


@dataclass(frozen=True)
class TrimChoice:
    code: int
    error_1m_pct: float
    error_2m_pct: float

    @property
    def worst_pct(self):
        return max(abs(self.error_1m_pct), abs(self.error_2m_pct))


def errors_pct(centre, target):
    """Return the signed error of centre against target in percent."""
    centre = _finite(centre, "centre")
    target = _finite(target, "target")
    if target <= 0:
        raise TrimError(f"target must be positive, got {target:g}")
    return 100.0 * (centre - target) / target


def _mode_key(key):
    # Accept the target frequency itself or the mode's short name
    if isinstance(key, str):
        name = key.strip().lower()
        if name in TARGETS:
            return name
    else:
        try:
            value = float(key)
        except (TypeError, ValueError):
            value = math.nan
        for name, target in TARGETS.items():
            if value == target:
                return name
    raise TrimError(f"unknown mode {key!r}, expected 1e6, 2e6, '1m' or '2m'")


def choose_code(centre_by_mode):
    """Return the one trim code that best centres both modes.

    centre_by_mode maps each mode to the eight centre frequencies measured
    for codes 0 to 7. The chip holds a single trim word, so the code that
    minimises the larger of the two absolute relative errors is chosen.
    """
    if not hasattr(centre_by_mode, "items"):
        raise TrimError("centre_by_mode must map each mode to its centre frequencies")

    # Collect the two modes
    centres = {}
    for key, values in centre_by_mode.items():
        name = _mode_key(key)
        if name in centres:
            raise TrimError(f"mode {name} is given twice")
        values = list(values)
        if len(values) != CODES:
            raise TrimError(f"mode {name} has {len(values)} centre frequencies, expected {CODES}")
        centres[name] = [_finite(value, f"centre of mode {name} code {code}")
                         for code, value in enumerate(values)]
    for name in TARGETS:
        if name not in centres:
            raise TrimError(f"mode {name} is missing")

    # Score each code by its worse mode, the lower code on a tie
    best = None
    for code in range(CODES):
        choice = TrimChoice(code, errors_pct(centres["1m"][code], TARGETS["1m"]),
                            errors_pct(centres["2m"][code], TARGETS["2m"]))
        if best is None or choice.worst_pct < best.worst_pct:
            best = choice
    return best


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise TrimError(f"{name} must be a number, got {value!r}") from error
    if not math.isfinite(number) or number <= 0:
        raise TrimError(f"{name} must be finite and positive, got {value!r}")
    return number
