import math

import pytest

from conftest import ROOT, run_deck
from settle_case import VCM, Case, figures
from ringsize import benches, measure

DECK = ROOT / "benches/sky130/ringamp_tb_settle.spice"
WARMUP, MEASURED, _ = measure.read_pattern(DECK.read_text())
FIRST = len(WARMUP)
LAST = len(WARMUP) + len(MEASURED) - 1


def leverage(case, index):
    """Share of a lone end-value shift that the fitted line absorbs at that cycle."""
    xs = [measure.SYMBOLS[s] * 0.1 for s in MEASURED]
    x = xs[index - FIRST]
    mean = sum(xs) / len(xs)
    return 1 / len(xs) + (x - mean) ** 2 / sum((v - mean) ** 2 for v in xs)


def score(case):
    return figures(measure.settle_figures(case.data(), WARMUP, MEASURED))


def clean():
    return Case(WARMUP + MEASURED)


def test_clean_settling():
    found = score(clean())
    steps = sum(1 for s in MEASURED if s != "0")
    assert found["step_v"] == pytest.approx([0.4] * steps, abs=1e-4)
    assert max(found["error_pct"]) < 1e-3
    assert len(found["error_pct"]) == len(MEASURED)
    # 0.1 % of 0.4 V is reached tau ln(1000) = 13.8 ns after the VIN step, 1 ns after the edge
    assert found["settle_ns"] == pytest.approx([14.8] * steps, abs=0.2)
    assert found["gain_error_pct"] == [pytest.approx(0.0, abs=0.01)]
    assert found["history_mv"] == [pytest.approx(0.0, abs=0.01)]
    assert found["settled"] == [1]


@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("off_mv, settled", [(0.35, 1), (0.45, 0)])
def test_memory_off_the_line(where, off_mv, settled):
    # the end value moves by enough that, after the fit, it lies off_mv from the line
    case = clean()
    index = FIRST if where == "first" else LAST
    case.memory[index] = off_mv * 1e-3 / (1 - leverage(case, index))
    found = score(case)
    assert found["error_pct"][index - FIRST] == pytest.approx(off_mv / 4, rel=0.02)
    assert found["settled"] == [settled]


@pytest.mark.parametrize("offset, gain", [(0.01, 1.0), (0.0, 1.02), (0.005, 1.02)])
def test_offset_and_gain_error_alone_pass(offset, gain):
    case = Case(WARMUP + MEASURED, gain=-4 * gain, offset=offset)
    found = score(case)
    assert max(found["error_pct"]) < 1e-3
    assert found["gain_error_pct"] == [pytest.approx(100 * (gain - 1), abs=0.01)]
    assert found["history_mv"] == [pytest.approx(0.0, abs=0.01)]
    assert found["settled"] == [1]


@pytest.mark.parametrize("step, settled", [(0.379, 0), (0.381, 1), (0.419, 1), (0.421, 0)])
def test_step_of_one_history(step, settled):
    # the reset leaves this cycle's VOUT away from VCM, so only its step is short or long
    case = clean()
    sequence = WARMUP + MEASURED
    index = next(i for i in range(FIRST, LAST + 1) if sequence[i] == "+" and sequence[i - 1] == "0")
    case.start[index] = 0.4 - step
    found = score(case)
    steps = [s for s in MEASURED if s != "0"]
    position = [i for i, s in enumerate(MEASURED) if s != "0"].index(index - FIRST)
    assert found["step_v"][position] == pytest.approx(step, abs=2e-4)
    assert len(found["step_v"]) == len(steps)
    assert max(found["error_pct"]) < 1e-3
    assert found["settled"] == [settled]


def test_ringing_through_the_line_at_25_ns():
    case = clean()

    def ringing(k, t):
        return 0.002 * math.sin(2 * math.pi * (t - 25e-9) / 4e-9) * math.exp(-t / 200e-9) if k == FIRST else 0.0
    case.extra = ringing
    found = score(case)
    assert found["error_pct"][0] > 0.3
    assert found["settled"] == [0]


@pytest.mark.parametrize("drift_uv, settled", [(35, 1), (45, 0)])
def test_tail_limit(drift_uv, settled):
    # a slow ramp over the last 10 ns of amplify, either side of 0.01 % of 0.4 V
    case = clean()
    case.extra = lambda k, t: drift_uv * 1e-6 * max(0.0, t - 30e-9) / 10e-9 if k == LAST else 0.0
    found = score(case)
    assert found["tail_pct"] == [pytest.approx(drift_uv / 4000, rel=0.03)]
    assert found["settled"] == [settled]


@pytest.mark.parametrize("larger", ["first", "last"])
def test_tail_is_the_worst_cycle(larger):
    case = clean()
    sizes = {FIRST: 20e-6, LAST: 30e-6} if larger == "last" else {FIRST: 30e-6, LAST: 20e-6}
    case.extra = lambda k, t: sizes.get(k, 0.0) * max(0.0, t - 30e-9) / 10e-9
    assert score(case)["tail_pct"] == [pytest.approx(30e-6 / 0.4 * 100, rel=0.03)]


@pytest.mark.parametrize("larger", ["+", "-"])
def test_history_is_the_widest_spread(larger):
    case = clean()
    ups = [i for i, s in enumerate(WARMUP + MEASURED) if s == "+" and i >= FIRST]
    downs = [i for i, s in enumerate(WARMUP + MEASURED) if s == "-" and i >= FIRST]
    case.memory[ups[0]] = 3e-3 if larger == "+" else 2e-3
    case.memory[downs[0]] = 2e-3 if larger == "+" else 3e-3
    assert score(case)["history_mv"] == [pytest.approx(3.0, abs=0.01)]


def test_supply_current_windows():
    # 100 uA in the first 25 ns of amplify, 200 uA in auto-zero, 20 uA powered down
    case = clean()

    def supply(t):
        k, since = case.phase(t)
        # switched a little inside each window, off the 0.1 ns grid's edges
        if 0.2e-9 <= since < 24.8e-9:
            return 100e-6 * 25 / 24.6
        if -14.8e-9 <= since < -0.2e-9:
            return 200e-6
        return 20e-6
    case.supply = supply
    found = score(case)
    assert found["current_ua"] == pytest.approx([100] * len(MEASURED), rel=0.01)
    assert found["az_current_ua"] == pytest.approx([200 * 14.6 / 15 + 20 * 0.4 / 15] * len(MEASURED), rel=0.01)
    assert found["pd_current_ua"] == pytest.approx([20] * len(MEASURED), rel=0.01)


def test_short_run_gives_no_figure(tmp_path, capsys):
    case = clean()
    path = tmp_path / "settle.dat"
    case.write(path, until=case.stop - 20e-9)
    assert measure.main([str(DECK), str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cycles" in captured.err


def test_vin_against_the_pattern(tmp_path):
    case = clean()
    symbols = list(WARMUP + MEASURED)
    symbols[LAST] = "+" if symbols[LAST] != "+" else "-"
    case.symbols = symbols
    with pytest.raises(measure.MeasureError, match=f"cycle {LAST + 1}"):
        score(case)


@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "empty"),
    (lambda text: text.replace("isup", "ivdd", 1), "isup"),
    (lambda text: text.replace("e-0", "x-0", 7), "not a number"),
    (lambda text: text + "1.0 2.0\n", "values where"),
    (lambda text: text + text.splitlines()[5] + "\n", "does not increase"),
])
def test_garbled_data_fails(tmp_path, capsys, damage, message):
    path = tmp_path / "settle.dat"
    clean().write(path)
    path.write_text(damage(path.read_text()))
    assert measure.main([str(DECK), str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_missing_data_fails(tmp_path, capsys):
    assert measure.main([str(DECK), str(tmp_path / "none.dat")]) == 1
    assert capsys.readouterr().out == ""


def test_deck_pattern_covers_every_history():
    assert measure.missing_histories(WARMUP, MEASURED) == []


@pytest.mark.parametrize("drop, missing", [
    ("+ after 0", "+ after 0"),
    ("run", "+ after 5 -"),
])
def test_missing_history_is_named(drop, missing):
    warmup, measured = list(WARMUP), list(MEASURED)
    if drop == "run":
        warmup[-1] = "0"
    else:
        for index in range(1, len(measured)):
            if measured[index] == "+" and measured[index - 1] == "0":
                measured[index] = "-"
    assert missing in measure.missing_histories(warmup, measured)
    with pytest.raises(measure.MeasureError, match="histories"):
        benches.settle_deck(warmup=" ".join(warmup), measured=" ".join(measured))


@pytest.mark.parametrize("text, message", [
    ("* measured: + -\n", "warm-up"),
    ("* warm-up: + -\n", "measured"),
    ("* warm-up: + x\n* measured: + -\n", "'x'"),
    ("* warm-up: +\n* warm-up: -\n* measured: + -\n", "two"),
])
def test_garbled_pattern_fails(text, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_pattern(text)


def test_committed_decks_are_the_writer_output():
    assert DECK.read_text() == benches.settle_deck()
    assert (ROOT / "benches/sky130/ringamp_tb_wake.spice").read_text() == benches.wake_deck()
    for length in benches.LONG_POWERDOWNS:
        deck = ROOT / f"benches/sky130/ringamp_tb_settle_pd{benches.nanoseconds(length)}.spice"
        assert deck.read_text() == benches.settle_deck(powerdown=length)


@pytest.mark.parametrize("length, nanoseconds", [("45n", "45"), ("500n", "500"), ("2u", "2000")])
def test_power_down_deck_differs_in_tpd_alone(length, nanoseconds):
    ten, longer = benches.settle_deck().splitlines(), benches.settle_deck(powerdown=length).splitlines()
    changed = [(a, b) for a, b in zip(ten, longer) if a != b]
    assert len(ten) == len(longer)
    assert len(changed) == 2
    assert f"{nanoseconds} ns powered down" in changed[0][1]
    assert changed[1][1].startswith(f".param tstart=15n tpd={length} ")


@pytest.mark.parametrize("length", ["0n", "-45n", "45x", "", "n"])
def test_garbled_power_down_fails(length):
    with pytest.raises(measure.MeasureError):
        benches.settle_deck(powerdown=length)


@pytest.mark.parametrize("idle", [45e-9, 500e-9])
def test_long_power_downs_keep_every_cycle(idle):
    case = Case(WARMUP + MEASURED, idle=[idle] * (len(WARMUP) + len(MEASURED)))
    case.memory[LAST] = 0.41e-3
    found = score(case)
    assert len(found["current_ua"]) == len(MEASURED)
    assert found["error_pct"][-1] == pytest.approx(0.41 / 4 * (1 - leverage(case, LAST)), rel=0.02)
    assert max(found["error_pct"][:-1]) < 0.1


def synthetic_deck(deck_text, vout_pwl, supply_ua):
    """The bench with its DUT replaced by a PWL output, a fixed supply load and an ideal resistor."""
    lines = [".param vdd=1.8"]
    for line in deck_text.splitlines()[1:]:
        if line.startswith("XDUT "):
            line = f"VOUTX vout 0 pwl({vout_pwl})\nILOAD vdd 0 {supply_ua}u\nRIREF iref 0 1k"
        elif line.startswith("XRREF "):
            line = "RREF r06 rsense 120k"
        lines.append(line)
    return deck_text.splitlines()[0] + "\n" + "\n".join(lines) + "\n"


def test_deck_writes_what_the_measure_reads(ngspice, tmp_path):
    # the real deck and ngspice, with a stand-in for the amplifier
    result, _ = run_deck(ngspice, tmp_path, synthetic_deck(DECK.read_text(), clean().vout_pwl(), 150))
    assert result.returncode == 0, result.stdout[-2000:]
    found = figures(measure.settle_figures(measure.read_data(tmp_path / "settle.dat"),
                                                  WARMUP, MEASURED))
    assert max(found["error_pct"]) < 0.01
    assert found["step_v"] == pytest.approx([0.4] * len(found["step_v"]), abs=1e-3)
    # 150 uA drawn from VDD plus 0.6 V / 120 kohm into the reference pin
    assert found["current_ua"] == pytest.approx([155.0] * len(MEASURED), rel=1e-3)
    assert VCM == pytest.approx(0.9)


def test_run_on_extraction_fails_with_ngspice(ngspice, tmp_path):
    with pytest.raises(measure.MeasureError, match="ngspice failed"):
        benches.run_on_extraction(tmp_path / "run", "* header\n.include cells.spice", "", "* title\nXBAD a b nosuch\n.end\n")


def test_extraction_run_needs_the_cells_line(tmp_path):
    (tmp_path / "run.sp").write_text("* header\n.include other.spice\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(measure.MeasureError, match="does not include cells.spice"):
        benches.extraction_run(tmp_path)
