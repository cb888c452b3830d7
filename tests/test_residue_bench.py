import re

import pytest

from conftest import ROOT, run_deck
from settle_case import Case, figures
from test_settle_bench import synthetic_deck
from ringsize import benches, measure

DECK = ROOT / "benches/sky130/ringamp_tb_residue.spice"
WARMUP, MEASURED, _ = measure.read_pattern(DECK.read_text())
FIRST = len(WARMUP)
FULL = [i for i, word in enumerate(MEASURED) if word in ("+", "-")]


def leverage(index):
    """Share of a lone end-value shift that the fitted line absorbs at that cycle."""
    xs = [measure.vin_step(word) for word in MEASURED]
    mean = sum(xs) / len(xs)
    return 1 / len(xs) + (xs[index] - mean) ** 2 / sum((x - mean) ** 2 for x in xs)


def score(case):
    return figures(measure.settle_figures(case.data(), WARMUP, MEASURED))


def clean():
    return Case(WARMUP + MEASURED)


def test_committed_deck_is_the_writer_output():
    assert WARMUP == benches.WARMUP.split()
    assert MEASURED == benches.RESIDUES.split()
    assert DECK.read_text() == benches.residue_deck()


def test_each_residue_follows_a_full_output_of_the_other_sign():
    sequence = WARMUP + MEASURED
    sizes = {"+": set(), "-": set()}
    for index in range(FIRST, len(sequence)):
        word = sequence[index]
        if word not in ("+", "-", "0"):
            assert sequence[index - 1] == ("-" if word[0] == "+" else "+")
            sizes[word[0]].add(word[1:])
    assert sizes["+"] == sizes["-"]
    assert len(sizes["+"]) >= 3
    assert min(sum(1 for i in FULL if MEASURED[i] == sign) for sign in "+-") >= 2


def test_clean_run():
    found = score(clean())
    assert len(found["error_pct"]) == len(MEASURED)
    assert max(found["error_pct"]) < 1e-3
    assert found["step_v"] == pytest.approx([0.4] * len(FULL), abs=1e-4)
    assert len(found["settle_ns"]) == len(FULL)
    assert found["history_mv"] == [pytest.approx(0.0, abs=0.01)]
    assert found["settled"] == [1]


@pytest.mark.parametrize("word", ["+0.02", "-0.2"])
@pytest.mark.parametrize("off_mv, settled", [(0.39, 1), (0.41, 0)])
def test_sized_step_off_the_line(word, off_mv, settled):
    case = clean()
    index = MEASURED.index(word)
    case.memory[FIRST + index] = off_mv * 1e-3 / (1 - leverage(index))
    found = score(case)
    assert found["error_pct"][index] == pytest.approx(off_mv / 4, rel=0.02)
    assert found["settled"] == [settled]


@pytest.mark.parametrize("word", ["+0.02", "-0.05"])
def test_frozen_small_step(word):
    # VOUT stays where auto-zero left it, so the error is the step's size over 0.4 V, less what the fit takes
    case = clean()
    index = MEASURED.index(word)
    case.memory[FIRST + index] = -float(word)
    found = score(case)
    size_pct = 100 * abs(float(word)) / 0.4
    assert found["error_pct"][index] == pytest.approx(size_pct * (1 - leverage(index)), rel=0.01)
    assert found["error_pct"][index] > 0.9 * size_pct
    assert found["settled"] == [0]


@pytest.mark.parametrize("word, other", [("+0.02", "+0.05"), ("-0.1", "+0.1")])
def test_vin_against_the_pattern(word, other):
    case = clean()
    index = FIRST + MEASURED.index(word)
    case.symbols[index] = other
    with pytest.raises(measure.MeasureError, match=f"cycle {index + 1}"):
        score(case)


@pytest.mark.parametrize("word", ["+x", "++0.1", "0.1", "+0", "-0.0", "+0.41", "+1e-2", "-inf"])
def test_garbled_word_fails(word):
    with pytest.raises(measure.MeasureError, match=re.escape(f"'{word}'")):
        measure.read_pattern(f"* warm-up: + -\n* measured: + {word} -\n")
    with pytest.raises(measure.MeasureError, match=re.escape(f"'{word}'")):
        benches.residue_deck(measured=f"- {word} +")


@pytest.mark.parametrize("word, step", [("+", -0.1), ("0", 0.0), ("-", 0.1), ("+0.4", -0.1), ("-.05", 0.0125)])
def test_word_sizes(word, step):
    assert measure.vin_step(word) == pytest.approx(step, abs=1e-12)


def test_main_reads_settle_dat(tmp_path, monkeypatch, capsys):
    clean().write(tmp_path / "settle.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main([str(DECK)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert sum(1 for line in printed if line.startswith("error_pct = ")) == len(MEASURED)
    assert "settled = 1" in printed


def test_deck_writes_what_the_measure_reads(ngspice, tmp_path):
    # the real deck and ngspice, with a stand-in for the amplifier
    result, _ = run_deck(ngspice, tmp_path, synthetic_deck(DECK.read_text(), clean().vout_pwl(), 150))
    assert result.returncode == 0, result.stdout[-2000:]
    found = figures(measure.settle_figures(measure.read_data(tmp_path / "settle.dat"),
                                                  WARMUP, MEASURED))
    assert max(found["error_pct"]) < 0.01
    assert len(found["step_v"]) == len(FULL)
