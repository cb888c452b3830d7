import json

import pytest

from conftest import ROOT
from ringsize import candidates, kits, ringamp
from ringsize.lookup import PassiveTable

TABLES = ROOT / "build/tables"
BASE = json.loads((ROOT / "design/sky130/ringamp.json").read_text())


def tables_or_fail():
    if not (TABLES / "sg13g2/cap_cmim_tt.npz").exists():
        pytest.fail("build/tables is missing: run make tables")


def stage(name, current):
    return {"name": name, "current": current, "gm": 1e-3, "gain": 5.0}


def result(corner, copy=1.0, zeta=0.8, ripple=0.1, room=0.1, inside=True, trip=0.0):
    iref = 5e-6
    found = ringamp.Result(corner, 1.8, iref, {}, [stage("1", 16 * iref * copy), stage("2", 14 * iref)], 5e-5,
                           {}, 3e-6, 2e-4, 100.0, 1e8, 60.0, [], [], 1e8, zeta, [], 12.0, ripple, {},
                           {device: (0.5, room) for device in ("MPM1", "M1P", "M1N", "MPM2", "M2P", "M2N")},
                           [{"node": "O2P", "phase": "amplify", "inside": inside}])
    found.output_trip = {"1": trip, "2": 0.0}
    found.extremes = {"less": found, "more": found}
    return found


DESIGN = {"stage_multiples": {"1": 16, "2": 14}}


def verdict(**changes):
    results = {"tt": result("tt"), "ss_hot": result("ss_hot", **changes)}
    return candidates.verdict("current-fed rails", DESIGN, results, {}, reference=0.2)


def test_a_clean_candidate_meets_every_requirement():
    assert all(met for met, _ in verdict().values())


@pytest.mark.parametrize("copy, met", [(0.901, True), (0.899, False), (1.099, True), (1.101, False)])
def test_current_copy_either_side_of_ten_percent(copy, met):
    assert verdict(copy=copy)["current"][0] is met


@pytest.mark.parametrize("zeta, met", [(0.601, True), (0.599, False)])
def test_damping_either_side_of_the_requirement(zeta, met):
    assert verdict(zeta=zeta)["damping"][0] is met


@pytest.mark.parametrize("ripple, met", [(0.1999, True), (0.2001, False)])
def test_supply_against_the_fourth_cut(ripple, met):
    assert verdict(ripple=ripple)["supply"][0] is met


@pytest.mark.parametrize("room, met", [(0.001, True), (-0.001, False)])
def test_headroom_either_side_of_the_knee(room, met):
    assert verdict(room=room)["headroom"][0] is met


@pytest.mark.parametrize("trip, met", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_trip_point_that_follows_the_output(trip, met):
    assert verdict(trip=trip)["quiet trip point"][0] is met


def test_held_node_past_a_rail_fails():
    assert verdict(inside=False)["held nodes"] == (False, "O2P (amplify)")


def test_a_corner_without_operating_point_fails_every_requirement():
    results = {"tt": result("tt")}
    found = candidates.verdict("current-fed rails", DESIGN, results, {"ss_cold": "no operating point"}, 0.2)
    assert not any(met for met, _ in found.values())
    assert "no operating point at ss_cold" in found["headroom"][1]


def test_no_design_fails_every_requirement():
    found = candidates.verdict("split gates", None, {}, {}, 0.2)
    assert not any(met for met, _ in found.values())


@pytest.mark.parametrize("name", candidates.CANDIDATES)
def test_copies_have_their_diode_finger(name):
    found = candidates.design(name, (20.0, 15.0), BASE)
    pairs = {"current-fed rails": [("MPM1", "MPG")], "split gates": [("M1P", "MPB1"), ("M2P", "MPB2")],
             "regulated rails": [("MF1", "MFR1")], "common source": [("M1L", "MPG"), ("M2L", "MPG")],
             "mixed": [("M1L", "MPG"), ("M2P", "MPB2")]}[name]
    sizes = found["mos"]
    for copy, diode in pairs:
        assert sizes[copy]["W"] / sizes[copy]["nf"] == pytest.approx(sizes[diode]["W"] / sizes[diode]["nf"], rel=0.03)
        assert sizes[copy]["L"] == sizes[diode]["L"]


def test_port_keeps_every_capacitor():
    tables_or_fail()
    ported = candidates.port(candidates.design("common source", (16.0, 14.0), BASE), TABLES)
    mim = PassiveTable.load(TABLES, "sky130", "cap_mim_m3_1", "tt", "capacitor")
    cmim = PassiveTable.load(TABLES, "sg13g2", "cap_cmim", "tt", "capacitor")
    for name, entry in ported["mim"].items():
        original = BASE["mim"][name]
        assert cmim.value(entry["W"], entry["L"]) == pytest.approx(mim.value(original["W"], original["L"]), rel=0.01)
    assert {entry["type"] for entry in ported["mos"].values()} == {"lv_nmos", "lv_pmos"}
    kit = kits.kit("sg13g2")
    assert all(min(kit.device("lv_nmos").lengths) <= entry["L"] for entry in ported["mos"].values())


def test_budget_draws_the_target_at_ff_hot():
    tables_or_fail()
    scale = candidates.budget("sky130", "current-fed rails", BASE, ROOT, TABLES)
    drawn = candidates.supply_at("sky130", "current-fed rails", scale, BASE, ROOT, TABLES, "ff_hot",
                                 candidates.DEFAULT_KNOBS)
    assert drawn == pytest.approx(candidates.BUDGET, rel=0.01)
