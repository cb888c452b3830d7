import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
from ringsize import benches, measure  # noqa: E402
import warmup_record  # noqa: E402


@pytest.mark.parametrize("change, count", [(0.0049, 13), (0.0051, 15)])
def test_count_either_side_of_the_tolerance(change, count):
    errors = {9: [0.30, 0.20], 11: [0.28, 0.20], 13: [0.28 - change, 0.20], 15: [0.28 - change, 0.20]}
    assert warmup_record.warmup_count(errors) == count


@pytest.mark.parametrize("where", [0, 1])
def test_largest_change_of_any_cycle_counts(where):
    late = [0.20, 0.20]
    late[where] += 0.006
    errors = {9: [0.20, 0.20], 11: late, 13: late}
    assert warmup_record.warmup_count(errors) == 13


def test_no_convergence_fails():
    with pytest.raises(measure.MeasureError, match="no count"):
        warmup_record.warmup_count({9: [0.3], 11: [0.2], 13: [0.1]})


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        warmup_record.warmup_count({9: [0.3, 0.2], 11: [0.3]})


def test_pattern_of_the_committed_count():
    # the committed warm-up is the 7-cycle pattern of the recorded run
    assert warmup_record.warmup_pattern(7) == benches.WARMUP
    with pytest.raises(measure.MeasureError):
        warmup_record.warmup_pattern(4)


def test_missing_run_folder_fails(tmp_path, capsys):
    assert warmup_record.main([str(tmp_path / "none")]) == 1
    assert capsys.readouterr().out == ""
