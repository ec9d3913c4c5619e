import math

import pytest

from benches.filterbench import BenchError
from benches.model_check import ratio_db


def test_ratio_in_both_orders():
    assert ratio_db(2.0, 1.0) == pytest.approx(20 * math.log10(2), abs=1e-12)
    assert ratio_db(1.0, 2.0) == pytest.approx(-20 * math.log10(2), abs=1e-12)
    assert ratio_db(44.7e-3, 44.7e-3) == 0


@pytest.mark.parametrize("model, transistor", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (math.nan, 1.0)])
def test_ratio_of_a_figure_not_positive_fails(model, transistor):
    with pytest.raises(BenchError):
        ratio_db(model, transistor)
