import math

import pytest

from measure.trim import MAX_EVALUATIONS, MID_CODE, TARGET_Q, TrimError, evaluated, search

Q0 = 0.7071


def loop_model(start, per_code=1 / 250):
    # Q = Q0 / |1 - L|, inverted when L > 1, L rising with the code
    def evaluate(code):
        loop_gain = start * (1 + code * per_code)
        return Q0 / abs(1 - loop_gain), loop_gain > 1
    return evaluate


def table_model(values):
    def evaluate(code):
        return values[code]
    return evaluate


def nearest_by_brute_force(evaluate, target=TARGET_Q):
    candidates = [(abs(q - target), code) for code in range(64)
                  for q, inverted in [evaluate(code)] if not inverted]
    return min(candidates)[1]


@pytest.mark.parametrize("start", [0.80, 0.84, 0.85, 0.87, 0.90, 0.92])
def test_picks_the_nearest_code(start):
    evaluate = loop_model(start)
    result = search(evaluate)
    assert result.code == nearest_by_brute_force(evaluate)
    assert result.q == pytest.approx(evaluate(result.code)[0])
    assert not result.inverted
    assert len(result.evaluations) <= MAX_EVALUATIONS


def test_inverted_codes_count_as_too_high_even_when_their_q_is_low():
    # codes from 30 up are inverted with a low apparent Q; ignoring the flag would climb into them
    values = {code: (5.0 + 0.15 * code, False) for code in range(30)}
    values.update({code: (3.0, True) for code in range(30, 64)})
    result = search(table_model(values))
    assert result.code == 29
    assert result.q == pytest.approx(9.35)
    assert any(item.inverted for item in result.evaluations)


def test_inverted_neighbour_loses_even_when_nearer():
    values = {code: (4.0 + 0.25 * code, False) for code in range(21)}
    values.update({code: (9.6, True) for code in range(21, 64)})
    result = search(table_model(values))
    assert result.code == 20
    assert result.q == pytest.approx(9.0)


@pytest.mark.parametrize("below, above, chosen", [
    (9.0, 10.0, 30),
    (9.1, 10.0, 30),
    (9.0, 9.9, 31),
])
def test_neighbours_decided_by_distance_with_ties_to_the_lower_code(below, above, chosen):
    values = {code: (below - 0.1 * (30 - code), False) for code in range(31)}
    values.update({code: (above + 0.1 * (code - 31), False) for code in range(31, 64)})
    values[30] = (below, False)
    values[31] = (above, False)
    assert search(table_model(values)).code == chosen


def test_target_below_the_range_gives_code_0_with_its_q():
    result = search(loop_model(0.95))
    assert result.code == 0
    assert result.q == pytest.approx(Q0 / 0.05)


def test_target_above_the_range_gives_code_63_with_its_q():
    result = search(loop_model(0.5))
    assert result.code == 63
    assert result.q == pytest.approx(Q0 / (1 - 0.5 * (1 + 63 / 250)))


def test_every_code_inverted_is_reported():
    result = search(loop_model(1.02))
    assert result.code == 0 and result.inverted


@pytest.mark.parametrize("boundary", range(65))
def test_evaluation_count_for_every_boundary(boundary):
    values = {code: (5.0 + (10.0 if code >= boundary else 0.0) + 0.01 * code, False)
              for code in range(64)}
    result = search(table_model(values))
    assert len(result.evaluations) <= MAX_EVALUATIONS
    assert len({item.code for item in result.evaluations}) == len(result.evaluations)
    assert result.code == min(max(boundary - 1, 0), 63) or result.code == boundary


def test_bad_q_raises():
    with pytest.raises(TrimError, match="not a positive number"):
        search(lambda code: (math.nan, False))
    with pytest.raises(TrimError, match="not a positive number"):
        search(lambda code: (-3.0, False))


def test_evaluation_limit_is_enforced():
    with pytest.raises(TrimError, match="evaluations"):
        search(loop_model(0.85), max_evaluations=3)


# Q at the held middle code

@pytest.mark.parametrize("boundary", range(65))
def test_every_search_evaluates_the_middle_code_first(boundary):
    values = {code: (5.0 + (10.0 if code >= boundary else 0.0) + 0.01 * code, False)
              for code in range(64)}
    result = search(table_model(values))
    assert MID_CODE == 32
    assert result.evaluations[0].code == MID_CODE
    assert evaluated(result, MID_CODE).q == pytest.approx(values[MID_CODE][0])


def test_middle_code_q_is_its_own_not_the_trimmed_one():
    evaluate = loop_model(0.80)
    result = search(evaluate)
    assert result.code != MID_CODE
    assert evaluated(result, MID_CODE).q == pytest.approx(evaluate(MID_CODE)[0])
    assert evaluated(result, MID_CODE).q != pytest.approx(result.q)


def test_a_code_the_search_never_ran_fails():
    result = search(loop_model(0.80), lowest=0, highest=31)
    with pytest.raises(TrimError, match="never evaluated code 32"):
        evaluated(result, MID_CODE)
