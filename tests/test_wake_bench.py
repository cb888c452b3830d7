import math

import pytest

from conftest import run_deck
from settle_case import synthetic_deck

VCM = 0.9
HELD = 375e-9
EDGE = 10.39e-6


def wake_waveform(drift_mv, error_mv=0.0):
    """VOUT held 0.4 V above VCM while powered down, drifting after EN falls, then a clean down step."""
    points = [(0.0, VCM), (300e-9, VCM + 0.4), (HELD, VCM + 0.4),
              (HELD + 100e-9, VCM + 0.4 + drift_mv * 1e-3), (EDGE - 20e-9, VCM + 0.4 + drift_mv * 1e-3),
              (EDGE - 5e-9, VCM), (EDGE, VCM)]
    step = 0.1e-9
    for index in range(1, 1001):
        t = index * step
        value = VCM - 0.4 * (1 - math.exp(-t / 2e-9))
        if 30e-9 <= t < 31e-9:
            value += error_mv * 1e-3
        points.append((EDGE + t, value))
    return " ".join(f"{time:.6e} {value:.9f}" for time, value in points)


@pytest.fixture(scope="module")
def deck(root):
    return (root / "benches/sky130/ringamp_tb_wake.spice").read_text()


def figures_of(ngspice, tmp_path, deck, vout, **options):
    _, figures = run_deck(ngspice, tmp_path, synthetic_deck(deck, vout, **options))
    return {name: [float(value) for value in values if value] for name, values in figures.items()}


@pytest.mark.parametrize("drift_mv", [0.39, 0.41])
def test_hold_either_side_of_the_limit(ngspice, tmp_path, deck, drift_mv):
    figures = figures_of(ngspice, tmp_path, deck, wake_waveform(drift_mv))
    assert figures["hold_mv"][0] == pytest.approx(drift_mv, abs=0.005)
    assert figures["step_v"][0] == pytest.approx(0.4, abs=1e-4)


@pytest.mark.parametrize("error_mv", [0.39, 0.41])
def test_first_conversion_error(ngspice, tmp_path, deck, error_mv):
    figures = figures_of(ngspice, tmp_path, deck, wake_waveform(0.0, error_mv))
    assert figures["error_pct"][0] == pytest.approx(error_mv / 4, rel=0.02)


def test_short_run_prints_no_number(ngspice, tmp_path, deck):
    figures = figures_of(ngspice, tmp_path, deck, wake_waveform(0.0), stop="10.45u")
    assert not figures.get("error_pct")
