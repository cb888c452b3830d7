import sys

import pytest

from conftest import ROOT
from settle_case import Case, figures

sys.path.insert(0, str(ROOT / "scripts"))
import settle_crosscheck  # noqa: E402
from ringsize import measure  # noqa: E402

WARMUP, MEASURED, _ = measure.read_pattern((ROOT / "benches/sky130/ringamp_tb_settle.spice").read_text())
SEQUENCE = WARMUP + MEASURED


def index_after(history):
    return settle_crosscheck.find(SEQUENCE, len(WARMUP), history)


def test_history_is_zero_against_one_down():
    case = Case(SEQUENCE)
    case.memory[index_after(["0"])] = 2e-3
    case.memory[index_after(["+", "-"])] = -3e-3
    found = figures(settle_crosscheck.crosscheck(case.data(), WARMUP, MEASURED))
    assert found["history_mv"] == [pytest.approx(5.0, abs=0.01)]


@pytest.mark.parametrize("bump_mv", [0.3, 0.7])
def test_own_error_of_the_up_step_after_down(bump_mv):
    # a late bump on that step only, measured against its own end value
    case = Case(SEQUENCE)
    target = index_after(["+", "-"])
    case.extra = lambda k, t: bump_mv * 1e-3 if k == target and 30e-9 <= t < 31e-9 else 0.0
    found = figures(settle_crosscheck.crosscheck(case.data(), WARMUP, MEASURED))
    assert found["own_error_pct"] == [pytest.approx(bump_mv / 4, rel=0.02)]


def test_missing_history_fails():
    with pytest.raises(measure.MeasureError, match="after '0'"):
        settle_crosscheck.find(list("+-+-+-"), 2, ["0"])
