"""Capacitor trim code search"""

import math
from dataclasses import dataclass

CODES = 8
NOMINAL_CODE = 3

TARGETS = {"1m": 1.0e6, "2m": 2.0e6}

# Each code adds 6% of the bank's capacitance at code 3 (spice/pole1.sp to
# spice/pole3.sp), and the reciprocal of the centre follows the capacitance.
STEP_FRACTION = 0.06

# Share of the design step's half that a settled code's errors may use
# The walk trusts a code without its neighbours only well inside half a step,
# so a bank whose real step is a quarter smaller than the design's still
# cannot hide a better code.
GUARD_SHARE = 0.7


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


# Walk from the nominal code

def predict_code(measured):
    """Return the code that a straight line through 1/centre predicts as best.

    measured maps codes to (centre_1m, centre_2m). With one code the design
    step gives the slope, with two or more a least-squares fit does.
    """
    measured = _measured(measured)
    codes = sorted(measured)
    predicted = {}
    for index, name in enumerate(TARGETS):
        reciprocal = [1.0 / measured[code][index] for code in codes]

        # Fit the reciprocal, or scale it by the design step
        if len(codes) == 1:
            slope = reciprocal[0] * STEP_FRACTION / _bank(codes[0])
            offset = reciprocal[0] - slope * codes[0]
        else:
            slope, offset = _line(codes, reciprocal)

        # Clamp the line above zero, so that a far code keeps a finite centre
        predicted[name] = [1.0 / max(offset + slope * code, 1e-300) for code in range(CODES)]
    return choose_code(predicted).code


def guard_pct(code):
    """Return the larger error below which no other code can beat code.

    A neighbour moves the centre by the ratio r of the two banks, so it can
    only do better when the larger error exceeds |1 - r| / (1 + r), 2.9 % at
    code 3. The guard is GUARD_SHARE of the smaller bound of the code's
    neighbours.
    """
    code = _code(code)
    bounds = []
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour < CODES:
            ratio = _bank(code) / _bank(neighbour)
            bounds.append(100.0 * abs(1 - ratio) / (1 + ratio))
    return GUARD_SHARE * min(bounds)


def next_codes(measured):
    """Return the codes still to simulate before the walk's choice is certain.

    The walk stops at once when the best code measured has both errors inside
    its guard (guard_pct). Otherwise it measures the predicted code and its two
    neighbours, then the neighbours of the best code measured so far, and stops
    once that code has both of its neighbours measured. Centres that fall with
    the code make the larger error of the two modes fall to one minimum and
    rise after it, so that code is the one choose_code would pick from all
    eight. Measured centres that do not fall with the code ask for every code
    instead.
    """
    measured = _measured(measured)
    if not _falling(measured):
        return [code for code in range(CODES) if code not in measured]

    # Stop at a code that no other code can beat
    best = _best(measured)
    if best.worst_pct < guard_pct(best.code):
        return []

    # Measure around the prediction
    predicted = predict_code(measured)
    wanted = [code for code in (predicted - 1, predicted, predicted + 1)
              if 0 <= code < CODES and code not in measured]
    if wanted:
        return wanted

    # Confirm the neighbours of the best code so far
    best = _best(measured).code
    return [code for code in (best - 1, best + 1) if 0 <= code < CODES and code not in measured]


def choose_measured(measured):
    """Return the choice of choose_code from the codes that the walk measured."""
    measured = _measured(measured)
    if len(measured) == CODES:
        return choose_code({"1m": [measured[code][0] for code in range(CODES)],
                            "2m": [measured[code][1] for code in range(CODES)]})
    missing = next_codes(measured)
    if missing:
        raise TrimError("the walk has not settled, codes " + ", ".join(map(str, missing)) + " are missing")
    return _best(measured)


def walk(simulate, first=(NOMINAL_CODE,)):
    """Run the walk and return (choice, measured).

    simulate takes a list of codes and returns a mapping of each of them to
    its (centre_1m, centre_2m). The first step sweeps the nominal code alone,
    which settles a die near the typical corner in one run of one code.
    """
    measured = {}
    wanted = list(first)
    while wanted:
        # Simulate the wanted codes
        result = _measured(simulate(list(wanted)))
        if sorted(result) != sorted(wanted):
            raise TrimError(f"asked for codes {sorted(wanted)}, got {sorted(result)}")
        measured.update(result)

        # Ask what is still missing
        wanted = next_codes(measured)
    return choose_measured(measured), measured


def needed_code(measured):
    """Return the fractional code at which each mode's centre meets its target.

    The reciprocal of the centre is interpolated linearly between the two
    neighbouring measured codes whose centres lie either side of the target.
    """
    measured = _measured(measured)
    codes = sorted(measured)
    needs = {}
    for index, (name, target) in enumerate(TARGETS.items()):
        for low, high in zip(codes, codes[1:]):
            first, second = measured[low][index], measured[high][index]
            if high == low + 1 and first >= target >= second and first > second:
                fraction = (1 / target - 1 / first) / (1 / second - 1 / first)
                needs[name] = low + fraction
                break
        else:
            raise TrimError(f"no two neighbouring codes measured lie either side of the {name} target")
    return needs


def _code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise TrimError(f"code must be an integer from 0 to {CODES - 1}, got {code!r}")
    return code


def _bank(code):
    # Bank capacitance at a code, relative to the nominal code's
    return 1 + STEP_FRACTION * (code - NOMINAL_CODE)


def _measured(measured):
    if not hasattr(measured, "items"):
        raise TrimError("measured must map codes to (centre_1m, centre_2m)")
    checked = {}
    for code, centres in measured.items():
        _code(code)
        try:
            centre_1m, centre_2m = centres
        except (TypeError, ValueError) as error:
            raise TrimError(f"code {code} needs (centre_1m, centre_2m), got {centres!r}") from error
        checked[code] = (_finite(centre_1m, f"centre of mode 1m code {code}"),
                         _finite(centre_2m, f"centre of mode 2m code {code}"))
    if not checked:
        raise TrimError("no code is measured")
    return checked


def _falling(measured):
    codes = sorted(measured)
    return all(measured[high][index] < measured[low][index]
               for low, high in zip(codes, codes[1:]) for index in (0, 1))


def _best(measured):
    # Score each code by its worse mode, the lower code on a tie
    best = None
    for code in sorted(measured):
        choice = TrimChoice(code, errors_pct(measured[code][0], TARGETS["1m"]),
                            errors_pct(measured[code][1], TARGETS["2m"]))
        if best is None or choice.worst_pct < best.worst_pct:
            best = choice
    return best


def _line(x, y):
    count = len(x)
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    spread = sum((value - mean_x) ** 2 for value in x)
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise TrimError(f"{name} must be a number, got {value!r}") from error
    if not math.isfinite(number) or number <= 0:
        raise TrimError(f"{name} must be finite and positive, got {value!r}")
    return number
