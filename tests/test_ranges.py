import math
from pathlib import Path

import pytest

from benches.filterbench import Filterbench, Run
from measure.ac import MeasureError, Resonance
from measure.ranges import TRIM_TEMP, TRIM_VDD, range_ratio


def test_ratio_known_answer():
    assert range_ratio({"2m": 1.9026e6, "20m": 19.026e6}) == pytest.approx(10.0)


def test_ratio_is_upper_over_lower_in_either_order():
    assert range_ratio({"20m": 18.931e6, "2m": 1.9026e6}) == pytest.approx(9.95007, abs=1e-5)
    assert range_ratio({"2m": 1.9026e6, "20m": 18.931e6}) == pytest.approx(9.95007, abs=1e-5)


def test_ratio_catches_a_swapped_range():
    assert range_ratio({"2m": 19.026e6, "20m": 1.9026e6}) == pytest.approx(0.1)


@pytest.mark.parametrize("f0", [{"20m": 19e6}, {}, {"2m": 1.9e6, "20m": 19e6, "200m": 190e6},
                                {"2m": 0.0, "20m": 19e6}, {"2m": 1.9e6, "20m": -19e6},
                                {"2m": math.nan, "20m": 19e6}, {"2m": 1.9e6, "20m": math.inf},
                                {"2m": "1.9e6", "20m": 19e6}])
def test_ratio_refuses_bad_input(f0):
    with pytest.raises(MeasureError):
        range_ratio(f0)


# the held resonance of trim_and_hold, with the AC runs replaced by a table

class TableBench(Filterbench):
    def __init__(self, temp, vdd):
        super().__init__(None, Run(Path("."), None, None, None, temp, vdd), "20m")
        self.calls = []

    def ac(self, code, vdd, temp, **parameters):
        self.calls.append((code, vdd, temp))
        q = 5.0 + 0.15 * code
        f0 = 19e6 + 1e3 * code + (0 if (temp, vdd) == (TRIM_TEMP, TRIM_VDD) else 2e5)
        return Resonance(f0=f0, q=q, gain=1.0, phase_deg=0.0, inverted=False, f_low=f0 * 0.95, f_high=f0 * 1.05)


def test_held_at_the_trim_point_is_the_search_response():
    bench = TableBench(TRIM_TEMP, TRIM_VDD)
    trim, held = bench.trim_and_hold(lambda message: None)
    assert trim.code == 30
    assert held.f0 == pytest.approx(19.03e6)
    assert all((vdd, temp) == (TRIM_VDD, TRIM_TEMP) for _, vdd, temp in bench.calls)
    assert len(bench.calls) == len(trim.evaluations)


def test_held_elsewhere_is_a_run_at_that_point():
    bench = TableBench(85, 3.6)
    trim, held = bench.trim_and_hold(lambda message: None)
    assert bench.calls[-1] == (30, 3.6, 85)
    assert held.f0 == pytest.approx(19.23e6)
    assert len(bench.calls) == len(trim.evaluations) + 1
