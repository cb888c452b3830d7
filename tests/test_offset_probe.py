import json
import sys

import pytest

from conftest import ROOT
from settle_case import VCM, Case

sys.path.insert(0, str(ROOT / "scripts"))
import fill_netlist  # noqa: E402
import offset_probe  # noqa: E402
from ringsize import benches  # noqa: E402

NETLIST = """\
.subckt part VDD VSS
XSVGN VG AZI VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 m=2
XSVGD VG AZIB VG VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 m=1
XSVOP VOUT AZIB VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 m=1
XM1N O1 X1 S1N VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 m=2
.ends
"""


def test_switches_become_conductances():
    text, changed = offset_probe.switch_lines(NETLIST, "all")
    lines = text.splitlines()
    assert changed == ["SVGN", "SVGD", "SVOP"]
    assert lines[1].startswith("BSVGN VG VCM I=V(VG,VCM)*") and "V(AZI,VSS)" in lines[1]
    assert lines[2] == "* SVGD dropped: dummy"
    assert lines[3].startswith("BSVOP VOUT VCM ") and "V(VDD,AZIB)" in lines[3]
    assert lines[4].startswith("XM1N ")


def test_named_switches_only():
    text, changed = offset_probe.switch_lines(NETLIST, {"SVOP"})
    assert changed == ["SVOP"]
    assert "XSVGN " in text and "BSVOP " in text
    with pytest.raises(ValueError, match="S9"):
        offset_probe.switch_lines(NETLIST, {"SVOP", "S9"})


@pytest.mark.parametrize("template", ["netlist/sky130/ringamp.spice", "netlist/candidates/ringamp_current_fed_rails.spice"])
def test_every_template_switch_made_ideal(template):
    design = json.loads((ROOT / "design/sky130/ringamp.json").read_text())
    if "MLP2" in (ROOT / template).read_text():
        design["mos"]["MLP2"] = design["mos"]["MLP1"]
        design["mos"]["MLN2"] = design["mos"]["MLN1"]
    filled = fill_netlist.fill((ROOT / template).read_text(), design)
    text, changed = offset_probe.switch_lines(filled, "all")
    assert len(changed) == 28
    assert text.count("dropped: dummy") == 2
    assert not any(line.startswith("XS") for line in text.splitlines())


def test_zero_cycles_read_at_both_ends():
    symbols = benches.WARMUP.split() + benches.MEASURED.split()
    case = Case(symbols, offset=0.03)
    data = case.data()
    # a probed node that steps 5 mV at each amplify edge and returns in power-down
    data["v(xdut.x1)"] = [0.6 + (0.005 if case.phase(t)[1] >= 0 else 0.0) for t in data["time"]]
    zeros, ends = offset_probe.levels(data, symbols, nodes=("x1",))
    assert [zero["cycle"] for zero in zeros] == [index + 1 for index, word in enumerate(symbols) if word == "0"]
    for zero in zeros:
        assert zero["vout"][0] == pytest.approx(VCM, abs=1e-9)
        assert zero["vout"][1] == pytest.approx(VCM + 0.03, abs=1e-6)
        assert zero["x1"] == pytest.approx((0.6, 0.605))
    assert len(ends) == len(symbols)
