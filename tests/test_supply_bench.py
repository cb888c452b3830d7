import math
import tomllib

import numpy
import pytest

from conftest import ROOT, run_deck
from settle_case import TAMP, TAZ, VDD, Case, figures
from test_settle_bench import leverage, synthetic_deck
from ringsize import benches, measure

DECK = ROOT / "benches/sky130/ringamp_tb_supply.spice"
TEXT = DECK.read_text()
WARMUP, MEASURED, _ = measure.read_pattern(TEXT)
SUPPLY = measure.read_supply(TEXT)
FIRST = len(WARMUP)
LAST = len(WARMUP) + len(MEASURED) - 1


def locked_limit():
    with open(ROOT / "signoff/ringamp_sky130.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    row = next(row for row in rows if row["figure"] == "supply.vout_per_vdd")
    return row["max"]


LIMIT = locked_limit()


def sine(amplitude=0.01, frequency=37e6):
    return lambda t: VDD + amplitude * math.sin(2 * math.pi * frequency * t)


def clean():
    case = Case(WARMUP + MEASURED)
    case.vdd = sine()
    return case


def score(case):
    return figures(measure.supply_figures(case.data(), WARMUP, MEASURED, SUPPLY))["vout_per_vdd"]


def test_committed_deck_is_the_writer_output():
    assert TEXT == benches.supply_deck()
    assert SUPPLY == pytest.approx((0.01, 37e6))
    assert LIMIT == 0.1


def test_only_vdd_differs_from_the_settle_deck():
    settle = (ROOT / "benches/sky130/ringamp_tb_settle.spice").read_text()
    body = [line for line in settle.splitlines() if not line.startswith("*")]
    supply = [line for line in TEXT.splitlines() if not line.startswith("*")]
    assert len(body) == len(supply)
    changed = [(a, b) for a, b in zip(body, supply) if a != b]
    assert changed == [
        ("VDD vdd 0 {vdd}", "VDD vdd 0 sin({vdd} 10m 37meg)"),
        ("wrdata settle.dat v(vout) v(vin) v(az) v(en) isup", "wrdata supply.dat v(vout) v(vin) v(az) v(en) isup v(vdd)"),
    ]
    assert measure.read_pattern(settle)[:2] == (WARMUP, MEASURED)


def test_clean_run():
    assert score(clean()) == [pytest.approx(0.0, abs=1e-3)]


@pytest.mark.parametrize("ripple_mv", [0.3, 0.8])
def test_half_wave_recovered(ripple_mv):
    # half a period at 37 MHz from 25 ns after the edge, gone before the end value, so the line stays put
    case = clean()
    half = 0.5 / 37e6

    def bump(k, t):
        return ripple_mv * 1e-3 * math.sin(math.pi * (t - 25e-9) / half) if 25e-9 <= t < 25e-9 + half else 0.0
    case.extra = bump
    assert score(case) == [pytest.approx(ripple_mv / 10, rel=1e-3)]


def test_ripple_from_t0_recovered():
    # 0.8 mV at 37 MHz on VOUT through every amplify phase; the expected figure comes from
    # numpy's fit of the ripple's end values, with the ends taken at the nominal EN edges
    case = clean()
    omega = 2 * math.pi * 37e6
    amplitude = 0.8e-3

    def absolute(k, since):
        return case.starts[k] + case.idle[k] + TAZ + since
    case.extra = lambda k, t: amplitude * math.sin(omega * absolute(k, t)) if t > 1e-9 else 0.0
    chosen = range(FIRST, LAST + 1)
    xs = numpy.array([measure.vin_step(case.symbols[k]) for k in chosen])
    ends = numpy.array([amplitude * math.sin(omega * absolute(k, TAMP)) for k in chosen])
    slope, offset = numpy.polyfit(xs, ends, 1)
    since = numpy.linspace(25e-9, TAMP, 1501)
    expected = max(numpy.abs(amplitude * numpy.sin(omega * absolute(k, since)) - offset - slope * x).max()
                   for k, x in zip(chosen, xs))
    assert expected > 1.05 * amplitude
    assert score(case) == [pytest.approx(expected / 0.01, rel=0.01)]


@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("off_mv", [0.99, 1.01])
def test_either_side_of_the_limit(where, off_mv):
    case = clean()
    index = FIRST if where == "first" else LAST
    case.memory[index] = off_mv * 1e-3 / (1 - leverage(case, index))
    found = score(case)
    assert found == [pytest.approx(off_mv / 10, rel=0.01)]
    assert (found[0] <= LIMIT) == (off_mv < 1)


@pytest.mark.parametrize("larger", ["first", "last"])
def test_largest_cycle_is_taken(larger):
    # late bumps, against a line that they do not move
    case = clean()
    sizes = {FIRST: 0.6e-3, LAST: 0.9e-3} if larger == "last" else {FIRST: 0.9e-3, LAST: 0.6e-3}
    case.extra = lambda k, t: sizes.get(k, 0.0) if 30e-9 <= t < 31e-9 else 0.0
    assert score(case) == [pytest.approx(0.09, rel=0.01)]


def test_main_reads_supply_dat(tmp_path, monkeypatch, capsys):
    case = clean()
    case.memory[LAST] = 0.5e-3
    case.write(tmp_path / "supply.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main([str(DECK)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1
    assert printed[0].startswith("vout_per_vdd = ")


def test_missing_data_fails(tmp_path, capsys):
    assert measure.main([str(DECK), str(tmp_path / "none.dat")]) == 1
    assert capsys.readouterr().out == ""


def damaged(tmp_path, case, damage=lambda text: text):
    path = tmp_path / "supply.dat"
    case.write(path)
    path.write_text(damage(path.read_text()))
    return path


@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "empty"),
    (lambda text: text.replace(" v(vdd)", " v(vdx)", 1), "v(vdd)"),
    (lambda text: text.replace("e-0", "x-0", 7), "not a number"),
    (lambda text: text + text.splitlines()[5] + "\n", "does not increase"),
])
def test_garbled_data_fails(tmp_path, capsys, damage, message):
    assert measure.main([str(DECK), str(damaged(tmp_path, clean(), damage))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


@pytest.mark.parametrize("vdd, message", [
    (None, "v(vdd)"),
    (lambda t: VDD, "no sine"),
    (sine(amplitude=0.0102), "10.2 mV at 37 MHz"),
    (sine(amplitude=0.0098), "9.8 mV at 37 MHz"),
    (sine(frequency=37.5e6), "37.5 MHz"),
    (sine(frequency=36.5e6), "36.5 MHz"),
])
def test_other_sine_on_vdd_fails(tmp_path, capsys, vdd, message):
    # the figure is over 10 mV, so a run without that sine on VDD gives none
    case = clean()
    case.vdd = vdd
    assert measure.main([str(DECK), str(damaged(tmp_path, case))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_short_run_gives_no_figure(tmp_path, capsys):
    case = clean()
    path = tmp_path / "supply.dat"
    case.write(path, until=case.stop - 20e-9)
    assert measure.main([str(DECK), str(path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("line, message", [
    ("10m", "amplitude and frequency"),
    ("10m 37meg 0", "amplitude and frequency"),
    ("x 37meg", "'x' is not a voltage"),
    ("10m 37mex", "'37mex' is not a frequency"),
    ("10m inf", "'inf'"),
    ("-10m 37meg", "positive"),
    ("10m 0", "positive"),
])
def test_garbled_supply_line_fails(line, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_supply(f"* supply: {line}\n")
    with pytest.raises(measure.MeasureError, match=message):
        benches.supply_deck(supply=line)


def test_two_supply_lines_fail():
    with pytest.raises(measure.MeasureError, match="two"):
        measure.read_supply("* supply: 10m 37meg\n* supply: 10m 37meg\n")


def test_wake_and_supply_lines_together_fail(tmp_path, capsys):
    deck = tmp_path / "deck.spice"
    deck.write_text("* warm-up: + -\n* measured: + 0 -\n* wake: 10u +\n* supply: 10m 37meg\n")
    assert measure.main([str(deck), str(damaged(tmp_path, clean()))]) == 1
    assert "both" in capsys.readouterr().err


def test_deck_writes_what_the_measure_reads(ngspice, tmp_path):
    # the real deck and ngspice, with a stand-in for the amplifier that ignores VDD
    result, _ = run_deck(ngspice, tmp_path, synthetic_deck(TEXT, clean().vout_pwl(), 150))
    assert result.returncode == 0, result.stdout[-2000:]
    data = measure.read_data(tmp_path / "supply.dat", extra=("v(vdd)",))
    amplitude, frequency = measure.ripple(data)
    assert amplitude == pytest.approx(0.01, rel=1e-3)
    assert frequency == pytest.approx(37e6, rel=1e-3)
    assert figures(measure.supply_figures(data, WARMUP, MEASURED, SUPPLY))["vout_per_vdd"][0] < 0.02
