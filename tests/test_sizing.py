import copy
import json
import math

import pytest

from conftest import ROOT
from ringsize import cli, kits, sizing
from ringsize.ringamp import excursion, ringamp_corners

SPEC = sizing.read_spec(ROOT / "spec/ringamp.yaml", "sky130")


def corner(vdd=1.8, zeta=0.8, extreme=0.8, settle=20.0, room=0.05, ripple=0.2, current=250.0, settle_az=10.4,
           held=None, large=0.05, down=100.0, up=120.0, need=60.0):
    return {
        "vdd": vdd,
        "zeta": [("nominal", zeta), ("small branch more", extreme), ("small branch less", 0.9)],
        "settle_ns": settle,
        "headroom": {"MPM1": room, "M1P": 0.3, "M1N": 0.3, "MPM2": 0.2, "M2P": 0.3, "M2N": 0.3},
        "held": held if held is not None else [held_entry(0.9, 0.5, vdd)],
        "supply_v_per_v": ripple,
        "current_ua": current,
        "autozero_ns": {"1": (1.5, settle_az), "2": (1.0, 6.9), "VG": (1.0, 6.9)},
        "large_branch": {"MNL": large, "MPL": 0.01},
        "slew_ua": {"down": down, "up": up},
        "slew_need_ua": need,
    }


def held_entry(rest, move, vdd, switch=None, node="O2P"):
    switches = [] if switch is None else [switch]
    return dict(excursion(rest, [move, -move], vdd, switches), node=node, phase="amplify", driver="O2", ratio=0.95)


def refused(**changes):
    corners = {"tt": corner(), "ff_hot": corner(vdd=1.98), "ss_cold": corner(vdd=1.62)}
    at = changes.pop("at", "ss_cold")
    corners[at] = corner(vdd=corners[at]["vdd"], **changes)
    return sizing.refusals(corners, SPEC)


def rules(found):
    return [rule for rule, _, _ in found]


def test_a_design_within_every_limit_is_not_refused():
    assert refused() == []


@pytest.mark.parametrize("changes, rule", [
    ({"settle_az": 15.01}, "autozero"),
    ({"room": -0.001}, "headroom"),
    ({"room": float("nan")}, "headroom"),
    ({"zeta": 0.699}, "damping"),
    ({"extreme": 0.699}, "damping"),
    ({"settle": 25.1}, "settling"),
    ({"ripple": 0.262}, "supply"),
    ({"current": 270.1, "at": "ff_hot"}, "current"),
    ({"large": 0.201}, "large branch"),
    ({"down": 59.9}, "slewing"),
    ({"up": 59.9}, "slewing"),
    ({"need": float("nan")}, "slewing"),
])
def test_just_past_a_limit_is_refused(changes, rule):
    assert set(rules(refused(**changes))) == {rule}


@pytest.mark.parametrize("changes", [
    {"settle_az": 14.99}, {"room": 0.001}, {"zeta": 0.701}, {"extreme": 0.701}, {"settle": 24.9},
    {"ripple": 0.260}, {"current": 269.9, "at": "ff_hot"}, {"current": 400.0, "at": "tt"}, {"large": 0.199},
    {"down": 60.1}, {"up": 60.1},
])
def test_just_inside_a_limit_is_not_refused(changes):
    assert refused(**changes) == []


def test_held_node_just_inside_and_just_past_each_bound():
    vdd = 1.62
    assert refused(held=[held_entry(vdd - 0.501, 0.5, vdd)]) == []
    assert rules(refused(held=[held_entry(vdd - 0.499, 0.5, vdd)])) == ["held node"]
    assert refused(held=[held_entry(0.501, 0.5, vdd)]) == []
    assert rules(refused(held=[held_entry(0.499, 0.5, vdd)])) == ["held node"]
    # a PMOS half with its gate at 0.9 V and a 0.4 V threshold conducts once the node passes 1.3 V
    switch = (-1, 1.3)
    assert rules(refused(held=[held_entry(0.8, 0.501, vdd, switch)])) == ["held node"]
    assert refused(held=[held_entry(0.8, 0.499, vdd, switch)]) == []
    text = refused(held=[held_entry(vdd - 0.4, 0.5, vdd)])[0][2]
    assert "O2P" in text and "ss_cold" in text and "0.100 V above VDD" in text


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_the_worst_corner_is_named_in_either_order(order):
    values = {"tt": corner(zeta=0.65, room=-0.01, settle_az=20.0, large=0.5, down=30.0),
              "ss_cold": corner(vdd=1.62, zeta=0.6, room=-0.02, settle_az=17.0, large=0.3, down=40.0)}
    found = sizing.refusals({name: values[name] for name in order} | {"ff_hot": corner(vdd=1.98)}, SPEC)
    texts = {rule: text for rule, _, text in found}
    assert "ss_cold" in texts["damping"] and "0.600" in texts["damping"]
    assert "ss_cold" in texts["headroom"] and "MPM1" in texts["headroom"]
    assert "tt" in texts["autozero"] and "stage 1" in texts["autozero"]
    assert "tt" in texts["large branch"] and "MNL" in texts["large branch"] and "0.50" in texts["large branch"]
    assert "tt" in texts["slewing"] and "MNL and MNS carry 30.0 uA on a full down step" in texts["slewing"]


def test_a_missing_current_corner_is_refused():
    found = sizing.refusals({"tt": corner()}, SPEC)
    assert rules(found) == ["current"] and "ff_hot" in found[0][2]


# the specification

def spec_text():
    return (ROOT / "spec/ringamp.yaml").read_text()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("  gain: 4", "  gain: [4"), "not YAML"),
    (lambda text: text.replace("  settle_ns: 25", ""), "amplifier.settle_ns is missing"),
    (lambda text: text.replace("  limit_ua: 270", "  limit_ua: many"), "current.limit_ua"),
    (lambda text: text.replace("  zeta: 0.7", "  zeta: -0.7"), "targets.zeta"),
    (lambda text: text.replace("  large_branch: 0.2", ""), "targets.large_branch is missing"),
    (lambda text: text.replace("  sky130: {min: 1.62, max: 1.98}", ""), "supplies name no range for kit sky130"),
    (lambda text: text.replace("{min: 1.62, max: 1.98}", "{min: 1.98, max: 1.62}"), "not a range"),
    (lambda text: "", "no mapping"),
])
def test_a_garbled_or_incomplete_spec_fails_and_writes_nothing(tmp_path, capsys, edit, message):
    spec = tmp_path / "ringamp.yaml"
    spec.write_text(edit(spec_text()))
    out = tmp_path / "ringamp.json"
    assert cli.main(["size", "--kit", "sky130", "ringamp", "--spec", str(spec), "--out", str(out),
                     "--root", str(ROOT)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_a_missing_spec_and_the_kit_nokit_fail(tmp_path, capsys):
    out = tmp_path / "ringamp.json"
    assert cli.main(["size", "--kit", "sky130", "ringamp", "--spec", str(tmp_path / "none.yaml"), "--out", str(out),
                     "--root", str(ROOT)]) == 1
    assert "none.yaml" in capsys.readouterr().err
    assert cli.main(["size", "--kit", "nokit", "ringamp", "--out", str(out), "--root", str(ROOT)]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()


def test_the_spec_must_match_the_parts_and_the_corners():
    parts = json.loads((ROOT / "design/sky130/ringamp_parts.json").read_text())
    known = kits.corners(ROOT, "sky130")
    corners = ["tt", "ss_cold", "ff_hot"]
    sizing.check_spec(SPEC, parts, known, corners, "sky130")
    other = copy.deepcopy(SPEC)
    other["amplifier"]["gain"] = 2
    with pytest.raises(sizing.SizingError, match="gain"):
        sizing.check_spec(other, parts, known, corners, "sky130")
    other = copy.deepcopy(SPEC)
    other["supplies"]["sky130"]["min"] = 1.7
    with pytest.raises(sizing.SizingError, match="ss_cold runs at 1.62 V"):
        sizing.check_spec(other, parts, known, corners, "sky130")


# the sizes

def test_fingers_are_on_the_grid_and_no_wider_than_allowed():
    for width in (0.3, 4.999, 5.0, 5.001, 33.53, 266.0):
        device = sizing.fingers("nfet_01v8_lvt", width, 0.15)
        finger = device["W"] / device["nf"]
        assert device["W"] >= min(width, 1e9) - 1e-9 or width < sizing.NARROWEST
        assert finger <= sizing.FINGER + 1e-9 and finger >= sizing.NARROWEST
        assert abs(finger / sizing.GRID - round(finger / sizing.GRID)) < 1e-6
    unit = sizing.copies("pfet_01v8", 14.783, 1, 0.5)
    many = sizing.copies("pfet_01v8", 14.783, 18, 0.5)
    assert many["W"] / unit["W"] == pytest.approx(18.0, rel=1e-9) and many["nf"] == 18


def test_stage_widths_carry_their_current_at_the_chosen_gm_id():
    tables = ROOT / "build/tables"
    if not (tables / "sky130/nfet_01v8_lvt_tt.npz").exists():
        pytest.fail("build/tables is missing: run make tables")
    kit = kits.kit("sky130")
    parts = json.loads((ROOT / "design/sky130/ringamp_parts.json").read_text())
    widths = sizing.Widths(kit, tables, 1.62)
    knobs = sizing.Knobs(15.0, 19.0, 8.5, 0.12, 0.08, 0.875, 16.0, 1.0, 2.0, 0.75, 4)
    found = sizing.design(parts, knobs, widths, 5e-6)
    count = found["stage_multiples"]["1"]
    _, _, rail = widths.inverter(count * 5e-6, 15.0, 8.5)
    density = widths.nmos.density(15.0, sizing.LENGTHS["nmos"], rail / 2)
    width = found["mos"]["M1N"]["W"]
    assert width * density == pytest.approx(count * 5e-6, rel=0.02)
    assert found["mos"]["MLN1"]["W"] == pytest.approx(max(0.42, 0.12 * width), rel=0.05)
    assert found["mos"]["MPM1"]["W"] / found["mos"]["MPG"]["W"] == pytest.approx(count)
    assert found["vdda_pass_ratio"]["MPM2"] == found["stage_multiples"]["2"]
    assert found["resistor"]["RDZN"]["L"] == 1.0 and found["iref_copies"]["MPC1"] == 4


# the fourth search's setting before the coupling and small-branch knobs: 1 um deadzone strings
REFUSED_SETTING = {"gm_id_n1": 17.0, "gm_id_n2": 20.0, "gm_id_p": 7.5, "load1": 0.18, "load2": 0.12, "split": 0.875,
                   "gm_id_pass": 12.0, "deadzone_n": 1.0, "deadzone_p": 1.0, "rail": 0.7, "replica": 2,
                   "small_n": 0.5, "small_p": 1.0, "gm_id_p2": 7.0, "reset": 1.0}


def need_tables():
    if not (ROOT / "build/tables/sky130/nfet_01v8_lvt_tt.npz").exists():
        pytest.fail("build/tables is missing: run make tables")


def size_into(out):
    return cli.main(["size", "--kit", "sky130", "ringamp", "--out", str(out), "--root", str(ROOT), "--jobs", "1",
                     "--tables", str(ROOT / "build/tables")])


def test_a_refused_setting_writes_nothing_and_names_the_device_and_corner(tmp_path, monkeypatch, capsys):
    # the whole path from the spec to the refusal: 1 um deadzone strings leave the large branch on at rest
    need_tables()
    monkeypatch.setattr(sizing, "CHOICES", {name: (value,) for name, value in REFUSED_SETTING.items()})
    out = tmp_path / "ringamp.json"
    assert size_into(out) == 1
    message = capsys.readouterr().err
    assert "refuses every one of 1 settings" in message
    assert "large branch MNL conducts at rest at ff_hot" in message
    assert not out.exists()


# attempt 5: passes every rule on the template without wiring
ATTEMPT_5 = {"gm_id_n1": 18.0, "gm_id_n2": 21.0, "gm_id_p": 7.0, "load1": 0.2, "load2": 0.12, "split": 0.8125,
             "gm_id_pass": 16.0, "deadzone_n": 3.0, "deadzone_p": 5.0, "rail": 0.9, "replica": 2, "small_n": 0.75,
             "small_p": 1.0, "gm_id_p2": 6.0, "reset": 1.5, "couple_n": 2.0, "couple_p": 3.5, "small_i": 4.0,
             "load2_n": 0.3}


def test_a_setting_that_passes_is_written_with_its_predictions(tmp_path, monkeypatch):
    # without the wiring estimate attempt 5 passes, which takes the path that writes the design file
    need_tables()
    monkeypatch.setattr(sizing, "CHOICES", {name: (value,) for name, value in ATTEMPT_5.items()})
    monkeypatch.setattr(sizing, "read_wiring", lambda root, kit_name: ())
    out = tmp_path / "ringamp.json"
    assert size_into(out) == 0
    written = json.loads(out.read_text())
    assert list(written)[0] == "generator" and written["generator"].startswith("ringsize size --kit sky130 ringamp")
    assert written["knobs"] == {**ATTEMPT_5, "scale": written["knobs"]["scale"]}
    corners = ringamp_corners(ROOT, "sky130", kits.corners(ROOT, "sky130"))
    assert sorted(written["predictions"]) == sorted(corners)


def test_with_the_wiring_estimate_attempt_5_is_refused_for_its_damping(tmp_path, monkeypatch, capsys):
    need_tables()
    monkeypatch.setattr(sizing, "CHOICES", {name: (value,) for name, value in ATTEMPT_5.items()})
    out = tmp_path / "ringamp.json"
    assert size_into(out) == 1
    message = capsys.readouterr().err
    assert "zeta 0.549 at ss_cold (small branch more)" in message
    assert not out.exists()


@pytest.mark.xfail(strict=True, reason="signoff/pending misses:ringamp_sky130:sized_design_file: the fourth cut "
                                       "stays until a sized cut meets the settle bench")
def test_the_committed_design_file_is_what_the_sizing_writes(tmp_path):
    need_tables()
    out = tmp_path / "ringamp.json"
    assert size_into(out) == 0
    assert out.read_text() == (ROOT / "design/sky130/ringamp.json").read_text()


def test_the_coupling_and_small_branch_knobs_size_only_their_parts():
    need_tables()
    parts = json.loads((ROOT / "design/sky130/ringamp_parts.json").read_text())
    widths = sizing.Widths(kits.kit("sky130"), ROOT / "build/tables", 1.62)
    plain = sizing.Knobs(**REFUSED_SETTING)
    base = sizing.design(parts, plain, widths, 5e-6)
    found = sizing.design(parts, sizing.Knobs(**REFUSED_SETTING, couple_n=2.5, couple_p=3.5, small_i=3.0), widths, 5e-6)
    assert base["mim"]["CAZN"] == parts["mim"]["CAZN"] and base["mim"]["CAZP"] == parts["mim"]["CAZP"]
    assert (found["mim"]["CAZN"]["W"], found["mim"]["CAZN"]["L"]) == (2.5, 2.5)
    assert (found["mim"]["CAZP"]["W"], found["mim"]["CAZP"]["L"]) == (3.5, 3.5)
    assert found["mim"]["CAZNS"] == base["mim"]["CAZNS"]
    for name in ("MNS", "MPS"):
        assert found["mos"][name]["W"] == pytest.approx(3.0 * base["mos"][name]["W"], abs=0.015)
        assert found["mos"][name]["L"] == base["mos"][name]["L"]
    for name in ("MNR", "MPR", "MNL", "MPL"):
        assert found["mos"][name] == base["mos"][name]
    weak = sizing.design(parts, sizing.Knobs(**REFUSED_SETTING, load2_n=0.3), widths, 5e-6)
    assert weak["mos"]["MLN2"]["W"] == pytest.approx(0.3 * base["mos"]["MLN2"]["W"], abs=0.015)
    assert weak["mos"]["MLP2"] == base["mos"]["MLP2"] and weak["mos"]["MLN1"] == base["mos"]["MLN1"]


@pytest.mark.parametrize("text, message", [
    (None, "no wiring estimate"),
    ("{not json", "no wiring estimate"),
    ('{"wires": [["O2", "O2N"]]}', "no wiring estimate"),
    ('{"wires": []}', "no positive capacitance"),
    ('{"wires": [["O2", "O2N", 0.0]]}', "no positive capacitance"),
])
def test_a_missing_or_garbled_wiring_estimate_fails(tmp_path, text, message):
    path = tmp_path / sizing.WIRING.format(kit="sky130")
    path.parent.mkdir(parents=True)
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_wiring(tmp_path, "sky130")


def test_the_wiring_estimate_is_read_in_farads_on_upper_case_nets(tmp_path):
    path = tmp_path / sizing.WIRING.format(kit="sky130")
    path.parent.mkdir(parents=True)
    path.write_text('{"wires": [["o2", "O2N", 1.5], ["VG", "VSS", 0.25]]}')
    assert sizing.read_wiring(tmp_path, "sky130") == [("O2", "O2N", pytest.approx(1.5e-15)),
                                                      ("VG", "VSS", pytest.approx(0.25e-15))]
