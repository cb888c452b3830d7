import pathlib
import sys
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import candidate_wiring  # noqa: E402
from ringsize import circuit  # noqa: E402


def result(zeta, settle, more, less):
    extremes = {"more": SimpleNamespace(zeta=more), "less": SimpleNamespace(zeta=less)}
    return SimpleNamespace(zeta=zeta, settle_ns=settle, extremes=extremes)


@pytest.mark.parametrize("order", [1, -1])
def test_least_zeta_and_slowest_corner_in_both_orders(order):
    found = dict(list({"tt": result(0.60, 20.0, 0.55, 0.65), "ss_cold": result(0.50, 25.0, 0.45, 0.52),
                       "ss_hot": result(0.48, 31.0, 0.47, 0.49)}.items())[::order])
    (zeta, where), (settle, at) = candidate_wiring.least_and_slowest(found)
    assert (zeta, where) == (0.45, "ss_cold more")
    assert (settle, at) == (31.0, "ss_hot")


def test_no_corner_with_a_figure_fails():
    with pytest.raises(SystemExit):
        candidate_wiring.least_and_slowest({})


def test_a_wire_to_a_net_the_candidate_lacks_is_left_out():
    wires = [circuit.Capacitor("CW_O1_VSS", "O1", "VSS", 40e-15),
             circuit.Capacitor("CW_VDDA1_VSS", "VDDA1", "VSS", 30e-15)]
    kept = candidate_wiring.transplant(wires, {"O1", "VSS", "O2"})
    assert [(wire.name, wire.value) for wire in kept] == [("CW_O1_VSS", 40e-15)]
    assert kept[0] is not wires[0]


def test_an_extraction_without_wiring_fails():
    block = SimpleNamespace(elements=[circuit.Capacitor("CL", "VOUT", "VSS", 1e-12)])
    with pytest.raises(SystemExit, match="no wiring"):
        candidate_wiring.wiring_of(block)
