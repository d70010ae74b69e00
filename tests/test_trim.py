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


# Walk from the nominal code

def measured_table(need_1m, need_2m, step=0.06):
    """Return centres for every code, each mode meeting its target at its own fractional code."""
    return {code: (1e6 / (1 + step * (code - need_1m)), 2e6 / (1 + step * (code - need_2m)))
            for code in range(8)}


def full_choice(table):
    return trim.choose_code({"1m": [table[code][0] for code in range(8)],
                             "2m": [table[code][1] for code in range(8)]})


def walk_over(table, first=(2, 3, 4)):
    steps = []

    def simulate(codes):
        steps.append(codes)
        return {code: table[code] for code in codes}

    choice, measured = trim.walk(simulate, first=first)
    return choice, measured, steps


@pytest.mark.parametrize("first", [(3,), (2, 3, 4)])
@pytest.mark.parametrize("need_1m, need_2m", [
    (3.0, 3.0), (3.2, 2.9), (0.1, -0.4), (-3.0, -3.0), (6.8, 7.3), (9.0, 9.5),
    (1.5, 1.5), (1.49, 1.51), (4.6, 3.4), (3.4, 4.6),
])
def test_walk_picks_the_code_of_the_full_search(need_1m, need_2m, first):
    table = measured_table(need_1m, need_2m)
    choice, measured, steps = walk_over(table, first)
    print(f"needs {need_1m} and {need_2m}: code {choice.code} after steps {steps}")
    assert choice == full_choice(table)
    assert len(measured) <= 6


def test_walk_settles_the_typical_corner_in_one_step():
    choice, measured, steps = walk_over(measured_table(3.2, 2.8), first=(3,))
    assert choice.code == 3
    assert steps == [[3]]


def test_walk_confirms_both_neighbours_outside_the_guard():
    # Code 3 is best, but its 2.8 % error lies outside the guard
    table = measured_table(3.47, 3.47)
    choice, measured, steps = walk_over(table, first=(3,))
    print(f"error {choice.worst_pct:.2f} %, guard {trim.guard_pct(3):.2f} %, steps {steps}")
    assert choice == full_choice(table)
    assert choice.code == 3
    assert steps == [[3], [2, 4]]


@pytest.mark.parametrize("code", range(8))
def test_no_neighbour_beats_a_code_inside_its_guard(code):
    # Put both modes just inside the guard on either side, with banks that
    # step by the design's 6 % of code 3 and by a quarter less
    for step in (0.06, 0.045):
        for sign in (-1, 1):
            error = sign * 0.99 * trim.guard_pct(code) / 100
            scale = {k: (1 + error) * (1 + step * (code - 3)) / (1 + step * (k - 3)) for k in range(8)}
            table = {k: (1e6 * scale[k], 2e6 * scale[k]) for k in range(8)}
            assert full_choice(table).code == code, f"step {step}, error {100 * error:+.2f} %"


def test_guard_of_an_unknown_code_fails():
    with pytest.raises(TrimError, match="integer from 0 to 7"):
        trim.guard_pct(8)


def test_walk_follows_a_step_unlike_the_design_step():
    # A bank with 10 % steps makes the first prediction fall short
    table = measured_table(6.0, 6.2, step=0.10)
    choice, measured, steps = walk_over(table)
    print(f"steps {steps}")
    assert choice == full_choice(table)
    assert choice.code == 6


def test_walk_agrees_with_the_modes_pulling_apart():
    table = {code: (CENTRE_1M[code], CENTRE_2M[code]) for code in range(8)}
    choice, _, _ = walk_over(table)
    assert choice.code == 4


def test_centres_that_do_not_fall_make_the_walk_sweep_every_code():
    table = measured_table(3.0, 3.0)
    table[2] = (table[4][0] * 0.99, table[2][1])
    choice, measured, steps = walk_over(table)
    print(f"steps {steps}")
    assert sorted(measured) == list(range(8))
    assert choice == full_choice(table)


def test_unsettled_walk_fails():
    table = measured_table(3.47, 3.47)
    with pytest.raises(TrimError, match="not settled"):
        trim.choose_measured({3: table[3], 4: table[4]})


@pytest.mark.parametrize("answer, message", [
    ({3: (1e6, 2e6), 9: (1e6, 2e6)}, "integer from 0 to 7"),
    ({3: (1e6, 2e6), 2: (math.nan, 2e6)}, "code 2"),
    ({3: (1e6,)}, "code 3 needs"),
    ({}, "no code"),
    ({4: (1e6, 2e6)}, "asked for codes"),
])
def test_garbled_simulation_fails(answer, message):
    with pytest.raises(TrimError, match=message):
        trim.walk(lambda codes: answer)


# Fractional need

def test_needed_code_of_a_mid_code_die():
    table = measured_table(1.5, 1.25)
    needs = trim.needed_code({code: table[code] for code in (0, 1, 2)})
    print(f"needs {needs}")
    assert needs["1m"] == pytest.approx(1.5)
    assert needs["2m"] == pytest.approx(1.25)


def test_needed_code_ignores_the_order_of_the_table():
    table = measured_table(2.3, 2.7)
    forward = trim.needed_code({code: table[code] for code in (1, 2, 3)})
    backward = trim.needed_code({code: table[code] for code in (3, 2, 1)})
    assert forward == backward
    assert forward["1m"] < forward["2m"]


def test_needed_code_outside_the_codes_measured_fails():
    table = measured_table(4.5, 4.5)
    with pytest.raises(TrimError, match="either side"):
        trim.needed_code({code: table[code] for code in (1, 2, 3)})
