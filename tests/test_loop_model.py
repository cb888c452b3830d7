import json
import math
import pathlib

import numpy
import pytest

from conftest import ROOT, run_deck
from ringsize import circuit, cli, kits, loop, ringamp

TABLES = ROOT / "build/tables"
CASES = ROOT / "tests/cases"
DESIGN = ROOT / "design/sky130/ringamp.json"
TEMPLATE = ROOT / "netlist/sky130/ringamp.spice"


def tables_or_fail():
    if not (TABLES / "sky130/nfet_01v8_tt.npz").exists():
        pytest.fail("build/tables is missing: run make tables")


@pytest.fixture(scope="module")
def tt():
    tables_or_fail()
    kit = kits.kit("sky130")
    settings = kits.corners(ROOT, "sky130")["tt"]
    design = ringamp.load_design(DESIGN)
    block = ringamp.build(TEMPLATE.read_text(), design, kit, "tt", TABLES)
    iref = ringamp.reference_current(kit, dict(settings, name="tt"), TABLES)
    autozero, amplify = ringamp.operating_points(block, settings["vdd"], iref)
    result = ringamp.analyse_block(block, settings, iref, ringamp.AS_BUILT, full=False)
    return block, amplify, result


# hand calculation, section 3.2.1 of the dissertation with the dividers and the stage poles

def series(a, b):
    return a * b / (a + b)


def equivalent_pair(roots):
    """Frequency (rad/s) and damping of the two slowest closed-loop poles, real ones taken as a pair."""
    roots = sorted(roots, key=lambda root: -root.real)
    if abs(roots[0].imag) > 1e-6 * abs(roots[0]):
        return abs(roots[0]), -roots[0].real / abs(roots[0])
    first, second = -roots[0].real, -roots[1].real
    natural = math.sqrt(first * second)
    return natural, (first + second) / (2 * natural)


# the rails and the bias lines are held stiff in the model for this comparison, since the hand
# calculation has no rail
STIFF = ("VDDA1", "VDDA2", "VBN", "VBP", "VBNS", "VBPS", "PG", "PGD", "VGR", "VGP", "VBNG", "VBPG", "PB", "IREF")


def test_crossover_and_zeta_by_hand_at_tt(tt):
    block, amplify, result = tt
    b = {name: bias.values for name, bias in amplify.biases.items()}
    cap = {name: block.find(name).value for name in ("CIN", "CF", "CAZ1", "CAZ2", "CAZP", "CAZN", "CAZPS", "CAZNS")}
    load = 1e-12

    # stage conductances and gains
    out1 = sum(b[name]["gds"] for name in ("M1P", "M1N", "MLP1", "MLN1")) + b["MLP1"]["gm"] + b["MLN1"]["gm"]
    gain1 = (b["M1P"]["gm"] + b["M1N"]["gm"]) / out1
    out2 = sum(b[name]["gds"] for name in ("M2P", "M2N"))
    gain2 = (b["M2P"]["gm"] + b["M2N"]["gm"]) / out2

    # gate loads with Miller and switch junctions, and the dividers they make with the auto-zero capacitors
    def junctions(*names):
        return sum(b[name]["cdb"] for name in names)
    x1 = sum(b[name]["cgs"] + b[name]["cgd"] * (1 + gain1) for name in ("M1P", "M1N"))
    x2 = sum(b[name]["cgs"] + b[name]["cgd"] * (1 + gain2) for name in ("M2P", "M2N")) + junctions("S2N", "S2P")
    divider1 = cap["CAZ1"] / (cap["CAZ1"] + x1)
    divider2 = cap["CAZ2"] / (cap["CAZ2"] + x2)
    gates = {"MPL": ("CAZP", ("SPN", "SPP")), "MNL": ("CAZN", ("SNN", "SNP")),
             "MPS": ("CAZPS", ("SPSN", "SPSP")), "MNS": ("CAZNS", ("SNSN", "SNSP"))}
    gate_load = {name: b[name]["cgg"] + junctions(*switches) for name, (_, switches) in gates.items()}
    gm3 = sum(b[name]["gm"] * cap[c] / (cap[c] + gate_load[name]) for name, (c, _) in gates.items())

    # feedback factor and the loop's load at VOUT
    vg = series(cap["CAZ1"], x1)
    feedback = cap["CF"] / (cap["CF"] + cap["CIN"] + vg)
    output = load + series(cap["CF"], cap["CIN"] + vg)
    unity = feedback * divider1 * gain1 * divider2 * gain2 * gm3 / output

    # stage poles: each stage output into the next stage's divided gate load and its own junctions
    c1 = series(cap["CAZ2"], x2) + junctions("M1P", "M1N", "MLP1", "MLN1", "S1N") \
        + b["MLP1"]["cgg"] + b["MLN1"]["cgg"] + b["S1N"]["cgd"]
    c2 = sum(series(cap[c], gate_load[name]) for name, (c, _) in gates.items()) \
        + junctions("M2P", "M2N", "S2N", "S2P", "SHN", "SHP")
    pole1, pole2 = out1 / c1, out2 / c2

    # closed loop of T(s) = unity / s / (1 + s/p1) / (1 + s/p2)
    natural, zeta = equivalent_pair(numpy.roots([1 / (pole1 * pole2), 1 / pole1 + 1 / pole2, 1, unity]))
    hertz = numpy.logspace(6, 10, 4001)
    s = 2j * math.pi * hertz
    magnitude = numpy.abs(unity / s / (1 + s / pole1) / (1 + s / pole2))
    crossover = hertz[numpy.flatnonzero(magnitude < 1)[0]]

    fixed = ringamp.fixed_nodes("amplify", 1.8)
    stiff = ringamp.network_at(block, amplify, fixed).forcing(STIFF)
    injection = [(amplify.biases[name].drain, amplify.biases[name].source, amplify.biases[name].values["gm"])
                 for name in ("M1P", "M1N")]
    model_crossover, _ = loop.crossover(ringamp.HERTZ, loop.loop_gain(stiff, injection, "X1", ringamp.HERTZ))
    model_natural, model_zeta = equivalent_pair(loop.poles(stiff))
    assert model_crossover == pytest.approx(crossover, rel=0.2)
    assert model_natural == pytest.approx(natural, rel=0.3)
    assert model_zeta == pytest.approx(zeta, rel=0.2)
    # the model's own crossover, with the rails, stays near the hand figure too
    assert result.crossover_hz == pytest.approx(crossover, rel=0.2)


# the model reads a copy at its own VSD

def copy_current(settings, vsd, tables=TABLES):
    kit = kits.kit("sky130")
    design = json.loads((CASES / "pmos_copy.json").read_text())
    block = circuit.parse((CASES / "pmos_copy.spice").read_text(), design, kit, "tt", tables)
    block.elements.append(circuit.CurrentSource("IREF", "G", "VSS", 5e-6))
    vdd = settings["vdd"]
    solution = circuit.solve(block, {"VDD": vdd, "VSS": 0.0, "D": vdd - vsd}, vdd)
    return solution.biases["MC"].values["id"], solution.biases["MD"].values["id"]


def test_pmos_copy_against_an_operating_point(ngspice, tmp_path):
    tables_or_fail()
    kit = kits.kit("sky130")
    settings = kits.corners(ROOT, "sky130")["tt"]
    copy, diode = copy_current(settings, 1.2)
    lines = ["* PMOS copy at its own VSD", *kit.models(settings), ".temp 27",
             "VDD vdd 0 1.8", "VD d 0 0.6", "IREF g 0 5u",
             "XMD g g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "XMC d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58",
             ".control", "op", "let copy = -i(VD)", 'echo "copy = $&copy"', ".endc", ".end"]
    result, figures = run_deck(ngspice, tmp_path, "\n".join(lines) + "\n")
    if "copy" not in figures:
        pytest.fail("operating point failed:\n" + result.stdout[-1500:] + result.stderr[-1500:])
    simulated = abs(float(figures["copy"][0]))
    assert copy == pytest.approx(simulated, rel=0.10)
    # read at the diode's own VSD the copy is the ratio alone, which T2 shows to be no copy
    assert abs(24 * diode - simulated) / simulated > 0.10


# choices of the least damped and the slowest

def fake(corner, zeta, settle):
    return ringamp.Result(corner, 1.8, 5e-6, {}, [{"name": "1", "current": 1e-4, "gm": 1e-3, "gain": 5.0},
                                                  {"name": "2", "current": 1e-4, "gm": 1e-3, "gain": 5.0}],
                          1e-5, {}, 1e-6, 2e-4, 100.0, 1e8, 60.0, [], [], 1e8, zeta, [], settle, 0.1, {}, {}, [])


@pytest.mark.parametrize("order", [0, 1])
def test_report_names_the_least_damped_and_the_slowest(order):
    results = [fake("first", 0.5, 12.0), fake("second", 0.8, 16.0)]
    if order:
        results.reverse()
    text = ringamp.report("sky130", "design.json", ringamp.AS_BUILT, results)
    assert "least damped: first (zeta 0.500)" in text
    assert "slowest: second (16.00 ns" in text


@pytest.mark.parametrize("order", [0, 1])
def test_settling_pair_is_the_slowest_heavy_pair(order):
    slow = complex(-2e8, 6e8)
    fast = complex(-9e8, 9e8)
    modes = [(slow, 0.5), (slow.conjugate(), 0.5), (fast, 0.5), (fast.conjugate(), 0.5), (complex(-1e8, 0), 1e-5)]
    if order:
        modes.reverse()
    pair, slower = loop.settling_pair(modes, 1.0)
    assert pair == slow
    # the light real pole is slower but weighs nothing
    assert slower == []


def test_settling_pair_reports_a_heavy_slower_real_pole():
    modes = [(complex(-2e8, 6e8), 0.5), (complex(-2e8, -6e8), 0.5), (complex(-1e8, 0), 0.01)]
    pair, slower = loop.settling_pair(modes, 1.0)
    assert slower == [complex(-1e8, 0)]


def test_unsettled_step_fails():
    times = numpy.linspace(0, 100e-9, 1001)
    response = 1 - numpy.exp(-times / 30e-9)
    with pytest.raises(loop.LoopError, match="has not settled"):
        loop.settling_time(times, response, 1.0)


def test_settling_time_of_one_pole():
    times = numpy.linspace(0, 200e-9, 20001)
    response = 1 - numpy.exp(-times / 10e-9)
    assert loop.settling_time(times, response, 1.0) == pytest.approx(10e-9 * math.log(1000), rel=1e-3)


# held nodes against the rails and their switches

@pytest.mark.parametrize("move, inside", [(0.299, True), (0.301, False)])
def test_held_node_at_the_top_rail(move, inside):
    found = ringamp.excursion(1.5, [move], 1.8, [])
    assert found["inside"] is inside
    assert found["to_vdd"] == pytest.approx(0.3 - move)


@pytest.mark.parametrize("move, inside", [(-0.399, True), (-0.401, False)])
def test_held_node_at_the_bottom_rail(move, inside):
    assert ringamp.excursion(0.4, [move], 1.8, [])["inside"] is inside


@pytest.mark.parametrize("limit, inside", [(1.61, True), (1.59, False)])
def test_held_node_against_its_pmos_switch(limit, inside):
    found = ringamp.excursion(1.2, [0.4, -0.1], 1.8, [(-1, limit)])
    assert found["inside"] is inside
    assert found["high"] == pytest.approx(1.6)


# inputs that must fail and leave nothing behind

def run_loop(tmp_path, design, kit="sky130", capsys=None):
    out = tmp_path / "loop.json"
    status = cli.main(["loop", "--kit", kit, str(design), "--corner", "tt", "--root", str(ROOT),
                       "--tables", str(TABLES), "--json", str(out)])
    return status, out


def edited(tmp_path, change):
    design = json.loads(DESIGN.read_text())
    change(design)
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    return path


def test_missing_device_fails(tmp_path, capsys):
    tables_or_fail()
    path = edited(tmp_path, lambda design: design["mos"].pop("M1P"))
    status, out = run_loop(tmp_path, path)
    assert status == 1
    assert "has no device M1P" in capsys.readouterr().err
    assert not out.exists()


def test_length_outside_the_tables_fails(tmp_path, capsys):
    tables_or_fail()
    path = edited(tmp_path, lambda design: design["mos"]["M1N"].update(L=3.0))
    status, out = run_loop(tmp_path, path)
    assert status == 1
    error = capsys.readouterr().err
    assert "nfet_01v8_lvt_tt.npz: L = 3 lies outside the table" in error
    assert not out.exists()


def test_unknown_kit_fails(tmp_path, capsys):
    status, out = run_loop(tmp_path, DESIGN, kit="nokit")
    assert status == 1
    assert "unknown kit nokit" in capsys.readouterr().err
    assert not out.exists()


def test_design_of_another_kit_fails(tmp_path, capsys):
    path = edited(tmp_path, lambda design: design.update(kit="nokit"))
    status, out = run_loop(tmp_path, path)
    assert status == 1
    assert "a design for kit 'nokit'" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_design_fails(tmp_path, capsys):
    path = tmp_path / "design.json"
    path.write_text("{\"kit\": \"sky130\", \"mos\": ")
    status, out = run_loop(tmp_path, path)
    assert status == 1
    assert "is not JSON" in capsys.readouterr().err
    assert not out.exists()
