import pytest

from conftest import ROOT
from settle_case import TPD, Case, figures
from ringsize import measure

DECK = ROOT / "benches/sky130/ringamp_tb_wake.spice"
WARMUP, LINE, WAKES = measure.read_pattern(DECK.read_text())
STEADY = len(WARMUP) + len(LINE)


def wake_case():
    symbols = WARMUP + LINE + [symbol for _, symbol in WAKES]
    idle = [TPD] * STEADY + [measure.seconds(length) for length, _ in WAKES]
    return Case(symbols, idle=idle)


def score(case):
    return figures(measure.wake_figures(case.data(), WARMUP, LINE, WAKES))


def test_pattern_runs_every_power_down_length():
    lengths = sorted({measure.seconds(length) for length, _ in WAKES})
    assert lengths == pytest.approx([10e-6, 1e-3])
    # the steady cycles themselves follow 10 ns power-downs
    assert len(LINE) >= 3
    assert {symbol for _, symbol in WAKES} == {"+", "-"}


def test_clean_wakes():
    found = score(wake_case())
    assert max(found["error_pct"]) < 1e-3
    assert len(found["error_pct"]) == len(LINE) + len(WAKES)
    assert found["hold_mv"] == pytest.approx([0.0] * len(WAKES), abs=0.01)
    assert found["step_v"] == pytest.approx([0.4] * len(found["step_v"]), abs=1e-4)


@pytest.mark.parametrize("drift_mv", [0.39, 0.41])
def test_hold_either_side_of_the_limit(drift_mv):
    # VOUT moves within 50 ns of EN falling, then stays; only the last wake's power-down
    case = wake_case()
    last = len(case.symbols) - 1
    case.held = lambda k, t: drift_mv * 1e-3 * min(1.0, t / 50e-9) if k == last else 0.0
    found = score(case)
    assert found["hold_mv"][-1] == pytest.approx(drift_mv, abs=0.005)
    assert found["hold_mv"][:-1] == pytest.approx([0.0] * (len(WAKES) - 1), abs=0.01)
    assert found["idle_hold_mv"][-1] == pytest.approx(drift_mv, abs=0.005)


@pytest.mark.parametrize("wake", [0, 3])
@pytest.mark.parametrize("off_mv", [0.39, 0.41])
def test_first_conversion_against_the_steady_line(wake, off_mv):
    case = wake_case()
    case.memory[STEADY + wake] = off_mv * 1e-3
    found = score(case)
    assert found["error_pct"][len(LINE) + wake] == pytest.approx(off_mv / 4, rel=0.02)
    others = found["error_pct"][:len(LINE) + wake] + found["error_pct"][len(LINE) + wake + 1:]
    assert max(others) < 1e-3


def test_short_run_gives_no_figure(tmp_path, capsys):
    case = wake_case()
    path = tmp_path / "wake.dat"
    case.write(path, until=case.stop - 20e-9)
    assert measure.main([str(DECK), str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_wrong_power_down_length_fails():
    case = wake_case()
    case.idle[-1] = 0.5e-3
    case.__init__(case.symbols, idle=case.idle)
    with pytest.raises(measure.MeasureError, match="power-down before wake 4"):
        score(case)


@pytest.mark.parametrize("wake, message", [("10u", "pairs"), ("10u x", "'x'")])
def test_garbled_wake_line_fails(wake, message):
    text = "* warm-up: + -\n* measured: + 0 -\n* wake: " + wake + "\n"
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_pattern(text)
