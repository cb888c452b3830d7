import pytest

from ringsize import check

SIMULATED = {"stage1_ua": 80.0, "stage2_ua": 70.0, "output_ua": 3.0, "gm1_us": 2000.0, "gm3_us": 60.0,
             "vdz_n_mv": 180.0, "vdz_p_mv": 250.0, "crossover_hz": 100e6, "zeta": 0.7, "pair_hz": 150e6,
             "settle_ns": 12.0}
MODEL = {"stage1_ua": 80.0, "stage2_ua": 70.0, "quiescent_ua": 3.0, "gm1_ms": 2.0, "gm3_us": 60.0,
         "vdz_n_mv": 180.0, "vdz_p_mv": 250.0, "crossover_mhz": 100.0, "zeta": 0.7, "pair_mhz": 150.0,
         "settle_ns": 12.0}


def verdict(model, quantity):
    return next(row[-1] for row in check.compare(model, SIMULATED) if row[0] == quantity)


def test_equal_figures_are_within():
    assert all(row[-1] for row in check.compare(MODEL, SIMULATED))


@pytest.mark.parametrize("share, within", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_relative_margin(share, within):
    assert verdict(dict(MODEL, stage1_ua=80.0 * share), "stage 1 current (uA)") is within


@pytest.mark.parametrize("zeta, within", [(0.799, True), (0.801, False), (0.601, True), (0.599, False)])
def test_absolute_margin(zeta, within):
    assert verdict(dict(MODEL, zeta=zeta), "zeta") is within


@pytest.mark.parametrize("megahertz, within", [(124.9, True), (125.1, False)])
def test_units_meet_before_the_margin(megahertz, within):
    # ngspice gives hertz and the model megahertz; a factor of a million between them would show here
    assert verdict(dict(MODEL, crossover_mhz=megahertz), "loop crossover (MHz)") is within


def test_missing_model_figure_fails():
    model = dict(MODEL)
    model.pop("zeta")
    with pytest.raises(check.CheckError, match="the model gives no zeta"):
        check.compare(model, SIMULATED)


def test_missing_simulated_figure_fails():
    simulated = dict(SIMULATED, pair_hz=None)
    with pytest.raises(check.CheckError, match="ngspice gives no pair_hz"):
        check.compare(MODEL, simulated)


def test_zero_simulated_figure_fails():
    with pytest.raises(check.CheckError, match="no share"):
        check.compare(MODEL, dict(SIMULATED, gm3_us=0.0))


def test_report_counts_what_is_outside():
    rows = check.compare(dict(MODEL, zeta=0.9), SIMULATED)
    assert "1 of 11 entries outside their margin" in check.report({"tt": rows})
