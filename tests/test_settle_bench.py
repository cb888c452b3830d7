import pytest

from conftest import run_deck
from settle_case import exponential, frozen, synthetic_deck, waveform, with_bump

VCM = 0.9


@pytest.fixture(scope="module")
def deck(root):
    return (root / "benches/sky130/ringamp_tb_settle.spice").read_text()


def measure(ngspice, tmp_path, deck, shapes, **options):
    text = synthetic_deck(deck, waveform(VCM, shapes), **options)
    result, figures = run_deck(ngspice, tmp_path, text)
    return result, figures


def numbers(figures, name):
    return [float(value) for value in figures[name]]


def test_clean_settling(ngspice, tmp_path, deck):
    _, figures = measure(ngspice, tmp_path, deck,
                         {"up": exponential(0.4, 2e-9), "down": exponential(-0.4, 2e-9)})
    assert numbers(figures, "step_v") == pytest.approx([0.4, 0.4], abs=1e-4)
    assert max(numbers(figures, "error_pct")) < 1e-3
    # 0.1 % of 0.4 V is reached after tau ln(1000), 13.8 ns
    assert numbers(figures, "settle_ns") == pytest.approx([13.8, 13.8], abs=0.3)
    assert numbers(figures, "gain_error_pct")[0] == pytest.approx(0.0, abs=0.01)
    assert numbers(figures, "settled") == [1.0]


def test_supply_current_sense(ngspice, tmp_path, deck):
    # 150 uA drawn from VDD plus 0.6 V / 120 kohm into the reference pin
    _, figures = measure(ngspice, tmp_path, deck,
                         {"up": exponential(0.4, 2e-9), "down": exponential(-0.4, 2e-9)})
    for name in ("current_ua", "az_current_ua", "pd_current_ua"):
        assert numbers(figures, name) == pytest.approx([155.0, 155.0], rel=1e-3)


@pytest.mark.parametrize("bump_mv, settled", [(0.39, 1.0), (0.41, 0.0)])
def test_error_limit_edges(ngspice, tmp_path, deck, bump_mv, settled):
    # a late excursion 30 ns after the edge, either side of 0.1 % of 0.4 V
    shapes = {"up": with_bump(0.4, 2e-9, bump_mv * 1e-3, 30e-9),
              "down": exponential(-0.4, 2e-9)}
    _, figures = measure(ngspice, tmp_path, deck, shapes)
    assert numbers(figures, "error_pct")[0] == pytest.approx(bump_mv / 4, rel=0.02)
    assert numbers(figures, "settled") == [settled]


def test_ringing_through_the_final_value(ngspice, tmp_path, deck):
    # crossing the final value exactly at 25 ns must not pass
    import math

    def ringing(t):
        return 0.4 + 0.002 * math.sin(2 * math.pi * (t - 25e-9) / 4e-9) * math.exp(-t / 200e-9)
    _, figures = measure(ngspice, tmp_path, deck, {"up": ringing, "down": exponential(-0.4, 2e-9)})
    assert numbers(figures, "error_pct")[0] > 0.3
    assert numbers(figures, "settled") == [0.0]


@pytest.mark.parametrize("final, settled", [(0.379, 0.0), (0.381, 1.0), (0.419, 1.0), (0.421, 0.0)])
def test_step_limit_edges(ngspice, tmp_path, deck, final, settled):
    shapes = {"up": exponential(final, 2e-9), "down": exponential(-0.4, 2e-9)}
    _, figures = measure(ngspice, tmp_path, deck, shapes)
    assert numbers(figures, "step_v")[0] == pytest.approx(final, abs=1e-4)
    assert numbers(figures, "settled") == [settled]


@pytest.mark.parametrize("bad", ["up", "down"])
def test_either_step_spoils_settled(ngspice, tmp_path, deck, bad):
    shapes = {"up": exponential(0.4, 2e-9), "down": exponential(-0.4, 2e-9)}
    shapes[bad] = exponential(0.4 if bad == "up" else -0.4, 8e-9)
    _, figures = measure(ngspice, tmp_path, deck, shapes)
    errors = numbers(figures, "error_pct")
    slow = 0 if bad == "up" else 1
    assert errors[slow] > 0.1 > errors[1 - slow]
    assert numbers(figures, "settled") == [0.0]


def test_frozen_output(ngspice, tmp_path, deck):
    _, figures = measure(ngspice, tmp_path, deck, {"up": frozen(), "down": frozen()})
    assert numbers(figures, "step_v") == [0.0, 0.0]
    assert numbers(figures, "error_pct") == [0.0, 0.0]
    assert numbers(figures, "settled") == [0.0]


def test_short_run_prints_no_number(ngspice, tmp_path, deck):
    # a run that stops before the last window must not print a figure for it
    shapes = {"up": exponential(0.4, 2e-9), "down": exponential(-0.4, 2e-9)}
    _, figures = measure(ngspice, tmp_path, deck, shapes, stop="450n")
    printed = figures.get("error_pct", [])
    assert len([value for value in printed if value]) < 2
