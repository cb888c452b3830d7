import importlib.util

import pytest

from conftest import ROOT
from ringsize import measure

spec = importlib.util.spec_from_file_location("startup_record", ROOT / "scripts/startup_record.py")
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)

SYMBOLS = startup.pattern(12)
STEADY = {"+": 0.5, "-": 1.3}


def ends(offsets_pct):
    """End values whose distance from the steady value of their sign is offsets_pct of 0.4 V."""
    return [STEADY[s] + pct / 100 * 0.4 for s, pct in zip(SYMBOLS, offsets_pct)]


@pytest.mark.parametrize("first, count", [(0.101, 5), (0.099, 4)])
def test_limit_either_side(first, count):
    offsets = [3.0, 1.5, 0.8, 0.4, first] + [0.0] * 7
    found, errors = startup.discard_count(SYMBOLS, ends(offsets))
    assert found == count
    assert errors[4] == pytest.approx(first, rel=1e-6)


@pytest.mark.parametrize("late", [True, False])
def test_a_later_excursion_counts(late):
    offsets = [0.5, 0.05, 0.05, 0.05, 0.05, 0.05, 0.05, 0.05, 0.0, 0.0, 0.0, 0.0]
    offsets[7 if late else 1] = 0.2
    assert startup.discard_count(SYMBOLS, ends(offsets))[0] == (8 if late else 2)


def test_signs_are_kept_apart():
    # a - conversion off by 0.2 % while every + sits on its own steady value
    offsets = [0.0] * 12
    offsets[3] = -0.2
    found, errors = startup.discard_count(SYMBOLS, ends(offsets))
    assert found == 4
    assert errors[2] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("symbols, values, message", [
    (SYMBOLS, [0.5] * 11, "end values"),
    (["+"] * 12, [0.5] * 12, "both signs"),
    (SYMBOLS[:-1] + ["0"], [0.5] * 12, "full step"),
    (SYMBOLS, [0.5, 1.3] * 5 + [0.52, 1.3], "too short"),
    (SYMBOLS[:4], [0.5, 1.3] * 2, "too short"),
])
def test_garbled_runs_fail(symbols, values, message):
    with pytest.raises(measure.MeasureError, match=message):
        startup.discard_count(symbols, values)


def test_deck_ramps_the_supply_and_vcm():
    deck = startup.startup_deck(count=6)
    assert "VDD vdd 0 pwl(0 0 10n {vdd})" in deck
    assert "EVCM vcm 0 vdd 0 0.5" in deck
    assert "VDD vdd 0 {vdd}\n" not in deck and "VCM vcm 0 {vcm}\n" not in deck
    assert ".param tstart=15n tpd=45n " in deck


def test_deck_fails_when_the_settle_deck_changes(monkeypatch):
    monkeypatch.setattr(startup.benches, "periodic_deck", lambda *args, **kwargs: "* title\nVDD vdd 0 1.8\n")
    with pytest.raises(measure.MeasureError, match="no longer holds"):
        startup.startup_deck()


def test_missing_run_folder_fails(tmp_path, capsys):
    assert startup.main([str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    assert "startup_record:" in capsys.readouterr().err


def test_run_without_the_extraction_fails(tmp_path, capsys):
    (tmp_path / "run.sp").write_text("* title\n.include other.spice\n")
    (tmp_path / "cells.spice").write_text("")
    assert startup.main([str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "does not include cells.spice" in capsys.readouterr().err
