import math
import sys

import pytest

from conftest import ROOT
from settle_case import VDD, Case, figures

sys.path.insert(0, str(ROOT / "scripts"))
import supply_crosscheck  # noqa: E402
from ringsize import measure  # noqa: E402

TEXT = (ROOT / "benches/sky130/ringamp_tb_supply.spice").read_text()
WARMUP, MEASURED, _ = measure.read_pattern(TEXT)
AMPLITUDE, FREQUENCY = measure.read_supply(TEXT)
SEQUENCE = WARMUP + MEASURED


def pair(ripple_mv, settle_memory_mv=0.0):
    """A settle run with one remembered step, and the same run with a ripple on VOUT and the sine on VDD."""
    omega = 2 * math.pi * FREQUENCY
    settle = Case(SEQUENCE)
    settle.memory[len(WARMUP) + 3] = settle_memory_mv * 1e-3
    supply = Case(SEQUENCE)
    supply.memory = list(settle.memory)
    supply.vdd = lambda t: VDD + AMPLITUDE * math.sin(omega * t)

    def ripple(k, since):
        absolute = supply.starts[k] + supply.idle[k] + 15e-9 + since
        return ripple_mv * 1e-3 * math.sin(omega * absolute) if since > 1e-9 else 0.0
    supply.extra = ripple
    return supply, settle


@pytest.mark.parametrize("ripple_mv", [0.8, 2.6])
def test_agrees_with_the_measure(ripple_mv):
    supply, settle = pair(ripple_mv)
    measured = figures(measure.supply_figures(supply.data(), WARMUP, MEASURED, (AMPLITUDE, FREQUENCY)))
    second = figures(supply_crosscheck.crosscheck(supply.data(), settle.data(), WARMUP, MEASURED, AMPLITUDE))
    assert second["crosscheck_vout_per_vdd"] == [pytest.approx(measured["vout_per_vdd"][0], rel=0.01)]
    # a factor of two in either figure would show
    assert 0.5 < second["crosscheck_vout_per_vdd"][0] / (ripple_mv / 10) < 2


def test_settle_memory_drops_out():
    # the memory is in both runs, so the difference keeps the ripple alone
    supply, settle = pair(1.0, settle_memory_mv=0.5)
    second = figures(supply_crosscheck.crosscheck(supply.data(), settle.data(), WARMUP, MEASURED, AMPLITUDE))
    clean_supply, clean_settle = pair(1.0)
    clean = figures(supply_crosscheck.crosscheck(clean_supply.data(), clean_settle.data(), WARMUP, MEASURED,
                                                 AMPLITUDE))
    assert second["crosscheck_vout_per_vdd"] == [pytest.approx(clean["crosscheck_vout_per_vdd"][0], rel=1e-6)]


def test_runs_of_other_phases_fail():
    supply, _ = pair(1.0)
    shifted = Case(SEQUENCE, idle=[11e-9] * len(SEQUENCE))
    with pytest.raises(measure.MeasureError, match="do not share their phases"):
        supply_crosscheck.crosscheck(supply.data(), shifted.data(), WARMUP, MEASURED, AMPLITUDE)


def test_missing_settle_data_fails(tmp_path, capsys):
    supply, _ = pair(1.0)
    supply.write(tmp_path / "supply.dat")
    deck = ROOT / "benches/sky130/ringamp_tb_supply.spice"
    status = supply_crosscheck.main([str(deck), str(tmp_path / "supply.dat"), str(tmp_path / "settle.dat")])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err
