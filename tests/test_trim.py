"""Trim code search tests"""

import math

import pytest

from licpoly import trim
from licpoly.trim import TrimError


def centres(target, best_code, step):
    """Return eight centres that fall by step per code and hit target at best_code."""
    return [target * (1 + step * (best_code - code)) for code in range(8)]


# The 1 MHz mode alone wants code 3 and the 2 MHz mode alone code 5, so the
# single trim word must settle between them at code 4
CENTRE_1M = centres(1e6, 3, 0.035)
CENTRE_2M = centres(2e6, 5, 0.03)


@pytest.mark.parametrize("keys", [("1m", "2m"), (1e6, 2e6)])
@pytest.mark.parametrize("reverse", [False, True])
def test_modes_pulling_apart_give_the_minimax_code(keys, reverse):
    items = [(keys[0], CENTRE_1M), (keys[1], CENTRE_2M)]
    if reverse:
        items.reverse()
    choice = trim.choose_code(dict(items))
    print(f"keys {[key for key, _ in items]}: code {choice.code}, "
          f"errors {choice.error_1m_pct:+.2f}% and {choice.error_2m_pct:+.2f}%")
    assert choice.code == 4
    assert choice.error_1m_pct == pytest.approx(-3.5)
    assert choice.error_2m_pct == pytest.approx(+3.0)
    assert choice.worst_pct == pytest.approx(3.5)


def test_errors_keep_their_sign():
    assert trim.errors_pct(1.03e6, 1e6) == pytest.approx(3.0)
    assert trim.errors_pct(1.94e6, 2e6) == pytest.approx(-3.0)


def test_each_mode_is_scored_against_its_own_target():
    choice = trim.choose_code({"1m": centres(1e6, 6, 0.04), "2m": centres(2e6, 6, 0.04)})
    assert choice.code == 6
    assert choice.error_1m_pct == pytest.approx(0.0, abs=1e-9)
    assert choice.error_2m_pct == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("table, message", [
    ({"1m": CENTRE_1M}, "2m is missing"),
    ({"1m": CENTRE_1M, "2m": CENTRE_2M[:7]}, "expected 8"),
    ({"1m": CENTRE_1M, "2m": CENTRE_2M + [2e6]}, "expected 8"),
    ({"1m": CENTRE_1M[:3] + [math.nan] + CENTRE_1M[4:], "2m": CENTRE_2M}, "code 3"),
    ({"1m": CENTRE_1M[:3] + [None] + CENTRE_1M[4:], "2m": CENTRE_2M}, "code 3"),
    ({"1m": CENTRE_1M, "2m": CENTRE_2M[:1] + [math.inf] + CENTRE_2M[2:]}, "code 1"),
    ({"1m": CENTRE_1M, "2m": CENTRE_2M, 1e6: CENTRE_1M}, "twice"),
    ({"1m": CENTRE_1M, "3m": CENTRE_2M}, "unknown mode"),
])
def test_bad_tables_fail(table, message):
    with pytest.raises(TrimError, match=message):
        trim.choose_code(table)
