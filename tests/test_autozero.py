import math
import os
import pathlib

import numpy
import pytest

import autozero_case as case
from ringsize import autozero, circuit as circuits
from ringsize.loop import Network
from ringsize.ringamp import ModelError

CANDIDATE = "tests/cases/ringamp_cfr_load2_1.json"
FOURTH = "design/sky130/ringamp.json"
# tight enough to catch a factor of 2 either way
CLOSE = 0.3


# synthetic networks

def rc_network(elements, forced=("VSS",)):
    """G and C of a circuit of resistors and capacitors, from the circuit module's own stamps."""
    block = circuits.Circuit("nokit", "none", elements)
    nodes = block.nodes()
    index = {node: number for number, node in enumerate(nodes)}
    current = numpy.zeros(len(nodes))
    conductance = numpy.zeros((len(nodes), len(nodes)))
    circuits.passive_stamp(block, numpy.zeros(len(nodes)), index, current, conductance)
    capacitance = circuits.capacitance(block, {}, index)
    return Network(nodes, conductance, capacitance, list(forced))


def two_pole_ladder():
    # A: 1 kohm and 1 pF to VSS; B: 100 ohm from A and 10 fF to VSS
    elements = [circuits.Resistor("RA", "A", "VSS", 1e3), circuits.Capacitor("CA", "A", "VSS", 1e-12),
                circuits.Resistor("RAB", "A", "B", 100.0), circuits.Capacitor("CB", "B", "VSS", 10e-15)]
    return rc_network(elements)


def ladder_taus():
    # s^2 CA CB + s (CA gAB + CB (gA + gAB)) + gA gAB = 0
    g_a, g_ab, c_a, c_b = 1e-3, 1e-2, 1e-12, 10e-15
    a, b, c = c_a * c_b, c_a * g_ab + c_b * (g_a + g_ab), g_a * g_ab
    root = math.sqrt(b * b - 4 * a * c)
    return sorted((2 * a / (b - root), 2 * a / (b + root)), reverse=True)


def test_single_rc_time_constant():
    network = rc_network([circuits.Resistor("R", "A", "VSS", 2e3), circuits.Capacitor("C", "A", "VSS", 0.5e-12)])
    found = autozero.time_constant(autozero.natural_modes(network), ("A",))
    assert found.tau == pytest.approx(1e-9, rel=0.02)
    assert found.share == pytest.approx(1.0, rel=1e-6)


def test_ladder_slow_mode():
    slow, fast = ladder_taus()
    found = autozero.time_constant(autozero.natural_modes(two_pole_ladder()), ("A", "B"))
    assert found.tau == pytest.approx(slow, rel=0.02)
    assert fast < slow / 10
    assert any(abs(-1 / pole.real - fast) < 0.02 * fast for pole, _, _ in found.shares)


def test_bare_node_is_folded():
    # C has no capacitance: the 1 kohm divider with B leaves A with 500 ohm and 2 pF, 1 ns
    elements = [circuits.Resistor("RA", "A", "VSS", 1e3), circuits.Capacitor("CA", "A", "VSS", 2e-12),
                circuits.Resistor("RAC", "A", "C", 500.0), circuits.Resistor("RC", "C", "VSS", 500.0)]
    modes = autozero.natural_modes(rc_network(elements))
    assert modes.bare == ["C"]
    assert autozero.time_constant(modes, ("A",)).tau == pytest.approx(1e-9, rel=0.02)
    with pytest.raises(ModelError, match="net C has no capacitance"):
        autozero.time_constant(modes, ("C",))


def test_growing_mode_never_settles():
    network = rc_network([circuits.Resistor("R", "A", "VSS", -1e3), circuits.Capacitor("C", "A", "VSS", 1e-12)])
    found = autozero.time_constant(autozero.natural_modes(network), ("A",))
    assert found.tau == math.inf
    assert not autozero.settles(found.tau)


# the refusal's limit

def test_settle_time_of_a_time_constant():
    assert autozero.settle_time(1e-9) == pytest.approx(1e-9 * math.log(1000))
    assert autozero.settle_time(1e-9, 0.01) == pytest.approx(1e-9 * math.log(100))


def test_limit_either_side():
    limit = autozero.AUTOZERO / math.log(1.0 / autozero.FRACTION)
    assert limit == pytest.approx(2.171e-9, rel=1e-3)
    assert autozero.settles(0.99 * limit)
    assert not autozero.settles(1.01 * limit)
    found = {name: autozero.Settling(name, ("A",), tau, complex(-1 / tau), 1.0, "A", [])
             for name, tau in (("inside", 0.99 * limit), ("past", 1.01 * limit))}
    assert autozero.refused(found) == ["past"]


# garbled input

def test_unknown_net_is_named():
    modes = autozero.natural_modes(two_pole_ladder())
    with pytest.raises(ModelError, match="net X9 is not an unknown net"):
        autozero.time_constant(modes, ("A", "X9"))
    with pytest.raises(ModelError, match="net VSS is not an unknown net"):
        autozero.time_constant(modes, ("VSS",))


def test_unknown_stage_net_in_block(root):
    block, solution, network, modes, iref, settings = ringamp_at(root, CANDIDATE, "tt")
    with pytest.raises(ModelError, match="3: the block has no net X3"):
        autozero.time_constants(block, settings["vdd"], iref, sets={"1": ("X1", "O1"), "3": ("X3", "O3")})


def test_bad_fraction():
    with pytest.raises(ModelError, match="between 0 and 1"):
        autozero.settle_time(1e-9, 1.5)


def test_no_mode_reaches_the_share():
    with pytest.raises(ModelError, match="A/B: no mode reaches 2"):
        autozero.time_constant(autozero.natural_modes(two_pole_ladder()), ("A", "B"), share=2.0)


# the amplifier at ss_cold

def ringamp_at(root, design, corner):
    tables = root / "build/tables/sky130"
    if not tables.is_dir() or not any(tables.iterdir()):
        pytest.fail("build/tables/sky130 is empty: run ringsize tables --kit sky130 or copy the tables")
    if not (root / design).exists():
        pytest.fail(f"{design} is missing")
    return case.model(root / design, corner, root=root)


RUNS = {}


def run_at_ss_cold(root, design):
    """The model and the ngspice kicks of a design at ss_cold, run once per design."""
    if design not in RUNS:
        block, solution, network, modes, iref, settings = ringamp_at(root, design, "ss_cold")
        found = autozero.time_constants(block, settings["vdd"], iref)
        if "PDK_ROOT" not in os.environ:
            pytest.fail("PDK_ROOT is not set")
        folder = root / "build/autozero_test" / (pathlib.Path(design).stem + "_ss_cold")
        times, traces = case.run(root / design, "ss_cold", folder, root=root)
        RUNS[design] = {"design": design, "solution": solution, "network": network, "modes": modes, "found": found,
                        "times": times, "traces": traces}
    return RUNS[design]


@pytest.fixture(scope="module", params=[CANDIDATE, FOURTH], ids=["candidate", "fourth"])
def ss_cold(request, root):
    return run_at_ss_cold(root, request.param)


def simulated(run, nets, kicked):
    """The slowest fitted tail over the kicks and the observed nets, as the model takes its figure."""
    return max(case.fitted_tau(run["times"], run["traces"], net, observed)[0] for net in kicked for observed in nets)


STAGE_ONE_FOURTH_MISS = (
    "on the fourth cut O1's answer to the X1 kick is three modes (0.24, 1.2 and 2.7 ns) all under 1.5 % of "
    "the kick, which the two-exponential fit over 0.3 to 20 ns takes as 4.6 ns at 1.4 %; the fit on X1 gives 2.9 ns"
)


def test_stage_one_against_ngspice(ss_cold, request):
    # the X1 kick shows the slow mode that VG's reset and the VDDA1 rail share with X1
    if ss_cold["design"] == FOURTH:
        request.applymarker(pytest.mark.xfail(strict=True, raises=AssertionError, reason=STAGE_ONE_FOURTH_MISS))
    assert simulated(ss_cold, ("X1", "O1"), ("X1",)) == pytest.approx(ss_cold["found"]["1"].tau, rel=CLOSE)


def test_stage_two_against_ngspice(ss_cold):
    assert simulated(ss_cold, ("X2", "O2"), ("X2", "O2")) == pytest.approx(ss_cold["found"]["2"].tau, rel=CLOSE)


def test_vg_reset_against_ngspice(ss_cold):
    assert simulated(ss_cold, ("VG",), ("VG",)) == pytest.approx(ss_cold["found"]["VG"].tau, rel=CLOSE)


# The candidate's stage 2 at ss_cold by hand, read from the model's operating point: gm2 = 1.552 mS
# (M2P and M2N), g_out = 0.245 mS (their gds with MLP2 and MLN2 as diodes), R_switch = 6.75 kohm (S2N
# and S2P at VDS = 0), C_X2 = 479 fF (CAZ2 453 fF and the gates) and C_O2 = 522 fF (CAZP, CAZN, CAZPS,
# CAZNS and the drains), so tau = (0.479 pF x 2.65 + 0.522 pF) / 1.80 mS = 1.00 ns.
HAND = {"gm": 1.552e-3, "g_out": 0.245e-3, "r_switch": 6.75e3, "c_x": 479e-15, "c_o": 522e-15, "tau": 1.00e-9}

STAGE_TWO_MISS = (
    "the model's stage-2 figure at ss_cold is the 1.9 ns pair of the output gates' bias sampling (VBP, O2P), "
    "which a kick on X2 reaches at 1.6 % and so counts at the 1 % share, while the hand figure is the short's "
    "own 1.0 ns pair"
)


@pytest.fixture(scope="module")
def candidate_stage_two(root):
    run = run_at_ss_cold(root, CANDIDATE)
    return dict(run, hand=case.hand(run["solution"], run["network"], "2"))


def test_hand_values_from_the_operating_point(candidate_stage_two):
    found = candidate_stage_two["hand"]
    for name, value in HAND.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=STAGE_TWO_MISS)
def test_stage_two_hand_against_model(candidate_stage_two):
    assert candidate_stage_two["found"]["2"].tau == pytest.approx(candidate_stage_two["hand"]["tau"], rel=CLOSE)


def test_stage_two_output_kick(candidate_stage_two):
    # the kick on O2 alone, seen on O2: the short's own pair, by hand, by the model and in ngspice
    model = autozero.time_constant(candidate_stage_two["modes"], ("O2",), kicked=("O2",)).tau
    hand = candidate_stage_two["hand"]["tau"]
    fitted = simulated(candidate_stage_two, ("O2",), ("O2",))
    assert model == pytest.approx(hand, rel=CLOSE)
    assert fitted == pytest.approx(hand, rel=CLOSE)
    assert fitted == pytest.approx(model, rel=CLOSE)


# settling of a kick with every counted mode at its own amplitude

def settling_of(shares):
    return autozero.Settling("1", ("X1", "O1"), max(-1 / pole.real for pole, _, _ in shares), shares[0][0],
                             shares[0][1], shares[0][2], shares)


def test_kick_settle_time_of_one_mode():
    found = autozero.kick_settle_time(settling_of([(complex(-1e9), 1.0, "X1")]))
    assert found == pytest.approx(1e-9 * math.log(1000.0), rel=1e-6)


def test_a_small_slow_mode_counts_by_its_share():
    # 6 % on a 3 ns mode and 100 % on a 0.5 ns mode: the slow one leaves 0.1 % at 3 ns x ln(60)
    shares = [(complex(-1 / 3e-9), 0.06, "X1"), (complex(-2e9), 1.0, "X1")]
    found = autozero.kick_settle_time(settling_of(shares))
    assert found == pytest.approx(3e-9 * math.log(60.0), rel=0.01)
    assert found < autozero.settle_time(3e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_slower_kicked_net_counts_in_either_order(order):
    nets = [[(complex(-1e9), 1.0, "X1")], [(complex(-0.5e9), 1.0, "O1")]]
    shares = nets[order[0]] + nets[order[1]]
    assert autozero.kick_settle_time(settling_of(shares)) == pytest.approx(2e-9 * math.log(1000.0), rel=1e-6)


def test_a_growing_mode_never_settles_a_kick():
    assert autozero.kick_settle_time(settling_of([(complex(1e8), 0.02, "X1"), (complex(-1e9), 1.0, "X1")])) == math.inf
