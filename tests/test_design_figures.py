import json
import os
import pathlib

import pytest

from conftest import run_deck



@pytest.fixture(scope="module")
def operating_point(root, ngspice, tmp_path_factory):
    """DC operating point of the schematic in auto-zero at tt, 27 C, 1.8 V, with an ideal 5 uA reference."""
    netlist = root / "build/netlist/sky130/ringamp.spice"
    if not netlist.exists():
        pytest.fail("build/netlist/sky130/ringamp.spice is missing: run make netlist")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    pdk_models = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not pdk_models.exists():
        pytest.fail(f"{pdk_models} is missing")
    deck = f"""* ringamp operating point in auto-zero
.lib {pdk_models} tt
.include {netlist}
.temp 27
VDD vdd 0 1.8
VCM vcm 0 0.9
IREF vdd iref 5u
VEN en 0 1.8
VAZ az 0 1.8
VIN vin 0 0.9
XDUT vdd 0 vin vout vcm iref en az ringamp
CL vout 0 1p
.control
op
let vdzn = v(xdut.vgr) - v(xdut.vbng)
let vdzp = v(xdut.vbpg) - v(xdut.vgp)
let ipass = abs(@m.xdut.xmpm1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmpm2.msky130_fd_pr__pfet_01v8[id])
let idiode = abs(@m.xdut.xmpg.msky130_fd_pr__pfet_01v8[id])
echo "vdzn = $&vdzn"
echo "vdzp = $&vdzp"
echo "ipass = $&ipass"
echo "idiode = $&idiode"
.endc
.end
"""
    result, figures = run_deck(ngspice, tmp_path_factory.mktemp("op"), deck)
    if result.returncode != 0 or len(figures) < 4:
        pytest.fail("operating point run failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return {name: float(values[0]) for name, values in figures.items()}


@pytest.fixture(scope="module")
def design(root):
    return json.loads((root / "design/sky130/ringamp.json").read_text())


def test_deadzone_against_design_file(operating_point, design):
    # the design file's VDZ is IREF x RDZ by hand; both strings carry one IREF copy
    assert operating_point["vdzn"] == pytest.approx(design["vdz_v"]["RDZN"], rel=0.15)
    assert operating_point["vdzp"] == pytest.approx(design["vdz_v"]["RDZP"], rel=0.15)


def test_pass_device_ratio(operating_point, design):
    ratio = design["vdda_pass_ratio"]["MPM1"] + design["vdda_pass_ratio"]["MPM2"]
    assert operating_point["idiode"] == pytest.approx(design["iref_ua"] * 1e-6 * design["iref_copies"]["MNC4"], rel=0.1)
    assert operating_point["ipass"] == pytest.approx(ratio * operating_point["idiode"], rel=0.1)


AUTO_ZERO_MISS = (
    "listed miss (signoff/pending, misses:ringamp_sky130:auto_zero_o1): on attempt 4 O1 crosses zero about "
    "6 ns after the kick and undershoots by 0.1 mV, so the ratio at 7 and 11 ns gives 0.74 ns"
)


def auto_zero_kick(root, ngspice, tmp_path, node):
    """Time constant of a node's settling after a VIN kick in auto-zero at ss, -40 C, 1.62 V."""
    netlist = root / "build/netlist/sky130/ringamp.spice"
    if not netlist.exists():
        pytest.fail("build/netlist/sky130/ringamp.spice is missing: run make netlist")
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.exists():
        pytest.fail(f"{models} is missing")
    deck = f"""* stage-1 auto-zero settling
.lib {models} ss
.include {netlist}
.temp -40
VDD vdd 0 1.62
VCM vcm 0 0.81
IREF vdd iref 4.35u
VEN en 0 1.62
VAZ az 0 1.62
VIN vin 0 pwl(0 0.81 5n 0.81 5.05n 0.91)
XDUT vdd 0 vin vout vcm iref en az ringamp
CL vout 0 1p
.option method=gear reltol=1e-5
.tran 0.01n 15n
.control
run
let kick = v(xdut.{node}) - v(xdut.{node})[0]
meas tran early find kick at=7n
meas tran late find kick at=11n
let tau_ns = 4/ln(early/late)
echo "tau_ns = $&tau_ns"
.endc
.end
"""
    result, figures = run_deck(ngspice, tmp_path, deck)
    if result.returncode != 0 or "tau_ns" not in figures:
        pytest.fail("auto-zero run failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return float(figures["tau_ns"][0])


# tight enough to catch a factor of 2 either way
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=AUTO_ZERO_MISS)
def test_auto_zero_time_constant(root, ngspice, tmp_path, design):
    assert auto_zero_kick(root, ngspice, tmp_path, "o1") == pytest.approx(design["az_tau_ns"]["ss_cold"], rel=0.35)


def test_vg_reset_time_constant(root, ngspice, tmp_path, design):
    assert auto_zero_kick(root, ngspice, tmp_path, "vg") == pytest.approx(design["az_tau_ns"]["ss_cold"], rel=0.35)
