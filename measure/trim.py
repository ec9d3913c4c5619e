from dataclasses import dataclass, field

TARGET_Q = 9.5
LOWEST_CODE = 0
HIGHEST_CODE = 63
MAX_EVALUATIONS = 8
# the bisection's first code, so every search evaluates it
MID_CODE = (LOWEST_CODE + HIGHEST_CODE + 1) // 2


class TrimError(Exception):
    pass


@dataclass
class Evaluation:
    code: int
    q: float
    inverted: bool

    def too_high(self, target):
        # an inverted peak means a loop gain above 1, whatever its magnitude says
        return self.inverted or self.q >= target


@dataclass
class TrimResult:
    code: int
    q: float
    inverted: bool
    evaluations: list = field(default_factory=list)


def search(evaluate, target=TARGET_Q, lowest=LOWEST_CODE, highest=HIGHEST_CODE,
           max_evaluations=MAX_EVALUATIONS):
    """Trim code whose Q lies nearest the target, Q rising with the code.

    Bisection finds the lowest code that is too high; the code below it is the
    other candidate. A tie goes to the lower code, and an inverted code is
    never preferred over a code that is not inverted.
    """
    if lowest > highest:
        raise TrimError(f"empty code range {lowest} to {highest}")
    seen = {}

    def run(code):
        if code not in seen:
            if len(seen) >= max_evaluations:
                raise TrimError(f"more than {max_evaluations} evaluations needed")
            q, inverted = evaluate(code)
            if not (q == q and q > 0):
                raise TrimError(f"code {code}: Q of {q} is not a positive number")
            seen[code] = Evaluation(code, float(q), bool(inverted))
        return seen[code]

    # codes below `low` are known too low, codes from `high` on too high
    low, high = lowest, highest + 1
    while low < high:
        middle = (low + high) // 2
        if run(middle).too_high(target):
            high = middle
        else:
            low = middle + 1

    if high == lowest:
        chosen = run(lowest)
    elif high > highest:
        chosen = run(highest)
    else:
        below, above = run(high - 1), run(high)
        if above.inverted or abs(below.q - target) <= abs(above.q - target):
            chosen = below
        else:
            chosen = above

    return TrimResult(code=chosen.code, q=chosen.q, inverted=chosen.inverted,
                      evaluations=list(seen.values()))


def evaluated(result, code):
    """The search's own evaluation of a code."""
    for evaluation in result.evaluations:
        if evaluation.code == code:
            return evaluation
    codes = ", ".join(str(evaluation.code) for evaluation in result.evaluations) or "none"
    raise TrimError(f"the search never evaluated code {code} (it evaluated {codes})")
