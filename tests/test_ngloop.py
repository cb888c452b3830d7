import json
import math
import sys

import numpy
import pytest

from conftest import ROOT, run_deck
from settle_case import Case

from ringsize import kits, ngloop

sys.path.insert(0, str(ROOT / "scripts"))
import fill_netlist  # noqa: E402

CASES = ROOT / "tests/cases"
STUB = CASES / "ngloop_extracted_stub.spice"


def element_values(path, prefix):
    """Values of the deck's lines whose name starts with prefix, by name."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith(prefix):
            found[words[0].upper()] = float(words[-1])
    return found


def pair_terms(pole, weight):
    """A conjugate pair whose step-response term weighs 'weight' of a final value of one."""
    residue = -weight / 2 * pole
    return [(pole, residue), (pole.conjugate(), residue.conjugate())]


def model(*groups):
    terms = [term for group in groups for term in group]
    total = sum(-(residue / pole).real for pole, residue in terms)
    return ngloop.Fit(terms, 1 - total)


def real_term(pole, weight):
    return [(complex(pole), complex(-weight * pole))]


# fit

def test_fit_recovers_rc_ladder(ngspice, tmp_path):
    deck = CASES / "ngloop_rc_ladder.spice"
    result, _ = run_deck(ngspice, tmp_path, deck.read_text())
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, columns = ngloop.read_sweep(tmp_path / "ladder.dat", ["v(n4)"], 1e3, 1e11)

    resistors = element_values(deck, "R")
    capacitors = element_values(deck, "C")
    count = len(capacitors)
    conductance = numpy.zeros((count, count))
    for index in range(count):
        left = 1 / resistors[f"R{index + 1}"]
        conductance[index, index] += left
        if index:
            conductance[index - 1, index - 1] += left
            conductance[index - 1, index] -= left
            conductance[index, index - 1] -= left
    capacitance = numpy.diag([capacitors[f"C{index + 1}"] for index in range(count)])
    exact = numpy.linalg.eigvals(-numpy.linalg.solve(capacitance, conductance))

    band = frequency >= 1e5
    fitted = ngloop.fit(frequency[band], columns["v(n4)"][band]).poles()
    for pole in exact:
        assert min(abs(other / pole - 1) for other in fitted) < 0.02, (pole, fitted)


def test_fit_recovers_complex_pair():
    poles = [complex(-2 * math.pi * 60e6), complex(-2 * math.pi * 1.2e9)]
    natural, zeta = 2 * math.pi * 150e6, 0.6
    pair = complex(-zeta * natural, natural * math.sqrt(1 - zeta ** 2))
    exact = model(real_term(poles[0], 0.05), pair_terms(pair, 1.2), real_term(poles[1], 0.3))
    frequency = numpy.geomspace(1e5, 1e10, 201)
    fitted = ngloop.fit(frequency, exact.response(2j * math.pi * frequency))
    for pole in poles + [pair, pair.conjugate()]:
        assert min(abs(other / pole - 1) for other in fitted.poles()) < 0.02
    found, slower = ngloop.settling_poles(fitted, 1e5)
    assert -found.real / abs(found) == pytest.approx(zeta, rel=1e-3)
    assert slower == [pytest.approx(poles[0], rel=1e-3)]


def test_fit_that_misses_the_tolerance_fails():
    frequency = numpy.geomspace(1e5, 1e10, 101)
    noisy = 1 / (1 + 1j * frequency / 1e8) * (1 + 0.01 * numpy.sin(numpy.arange(101) * 1.7))
    with pytest.raises(ngloop.LoopError, match="no fit"):
        ngloop.fit(frequency, noisy, orders=range(2, 5))


# picks

PAIR_A = complex(-1e8, 5e8)
PAIR_B = complex(-2e8, 8e8)


@pytest.mark.parametrize("order", [1, -1])
def test_settling_pair_is_the_least_damped_weighted_pair(order):
    groups = [pair_terms(PAIR_A, 0.5), pair_terms(PAIR_B, 0.5)][::order]
    found, _ = ngloop.settling_poles(model(*groups), 1e5)
    assert found == PAIR_A


@pytest.mark.parametrize("order", [1, -1])
def test_settling_pair_swapped(order):
    slow, fast = complex(-1e8, 8e8), complex(-2e8, 5e8)
    groups = [pair_terms(slow, 0.5), pair_terms(fast, 0.5)][::order]
    assert ngloop.settling_poles(model(*groups), 1e5)[0] == slow


@pytest.mark.parametrize("weight, counted", [(1.001e-3, True), (0.999e-3, False)])
def test_light_pair_is_passed_over(weight, counted):
    light = complex(-0.5e8, 3e8)
    found, _ = ngloop.settling_poles(model(pair_terms(PAIR_A, 0.5), pair_terms(light, weight)), 1e5)
    assert found == (light if counted else PAIR_A)


@pytest.mark.parametrize("weight, counted", [(1.001e-3, True), (0.999e-3, False)])
def test_slower_real_pole_by_weight(weight, counted):
    groups = [pair_terms(PAIR_A, 0.5), real_term(-0.8e8, weight), real_term(-3e8, 0.2)]
    _, slower = ngloop.settling_poles(model(*groups), 1e5)
    assert slower == ([complex(-0.8e8)] if counted else [])


@pytest.mark.parametrize("order", [1, -1])
def test_slower_real_poles_in_order(order):
    groups = [pair_terms(PAIR_A, 0.5), real_term(-0.8e8, 0.01), real_term(-0.4e8, 0.01)][::order]
    _, slower = ngloop.settling_poles(model(*groups), 1e5)
    assert slower == [complex(-0.4e8), complex(-0.8e8)]


def test_no_weighted_pair_fails():
    with pytest.raises(ngloop.LoopError, match="no complex pair"):
        ngloop.settling_poles(model(real_term(-1e8, 0.5), pair_terms(PAIR_A, 1e-4)), 1e5)


def test_weighted_pole_below_the_band_fails():
    groups = [pair_terms(PAIR_A, 0.5), real_term(-2 * math.pi * 5e4, 0.01)]
    with pytest.raises(ngloop.LoopError, match="below"):
        ngloop.settling_poles(model(*groups), 1e5)


def test_settling_time_of_one_pole():
    rate = 1e9
    single = ngloop.Fit([(complex(-rate), complex(rate))], 0.0)
    assert ngloop.settling_time(single) == pytest.approx(math.log(1000) / rate, rel=1e-6)


def test_settling_time_of_a_pair():
    natural, zeta = 2 * math.pi * 100e6, 0.5
    damped = natural * math.sqrt(1 - zeta ** 2)
    pole = complex(-zeta * natural, damped)
    second = ngloop.Fit([(pole, natural ** 2 / (2j * damped)), (pole.conjugate(), -natural ** 2 / (2j * damped))], 0.0)
    times = numpy.linspace(0, 100e-9, 2_000_001)
    phase = math.acos(zeta)
    error = numpy.exp(-zeta * natural * times) / math.sqrt(1 - zeta ** 2) * numpy.sin(damped * times + phase)
    last = times[numpy.nonzero(numpy.abs(error) > 1e-3)[0][-1]]
    assert ngloop.settling_time(second) == pytest.approx(last, abs=1e-13)


# operating point check

def offsets(changes):
    ended = {node: 0.5 for node in ngloop.HELD + ngloop.FREE + ("vout",)}
    values = {f"v({node})": value + changes.get(node, 0.0) for node, value in ended.items()}
    return values, ended


@pytest.mark.parametrize("offset, fails", [(1.001e-3, True), (0.999e-3, False), (-1.001e-3, True)])
def test_operating_point_limit(offset, fails):
    values, ended = offsets({"x2": offset})
    if fails:
        with pytest.raises(ngloop.LoopError, match="X2 is"):
            ngloop.check_operating_point(values, ended)
    else:
        assert ngloop.check_operating_point(values, ended) == ("x2", pytest.approx(offset))


@pytest.mark.parametrize("first, second, worst", [(0.8e-3, -0.9e-3, "o2"), (0.9e-3, -0.8e-3, "o1")])
def test_operating_point_names_the_furthest_node(first, second, worst):
    values, ended = offsets({"o1": first, "o2": second})
    assert ngloop.check_operating_point(values, ended)[0] == worst


# loop gain

def test_tian_on_a_known_loop(ngspice, tmp_path):
    deck = CASES / "ngloop_tian_loop.spice"
    result, _ = run_deck(ngspice, tmp_path, deck.read_text())
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, voltage = ngloop.read_sweep(tmp_path / "voltage.dat", ["v(a)", "i(vprobe)"], 1e3, 1e10)
    _, current = ngloop.read_sweep(tmp_path / "current.dat", ["v(a)", "i(vprobe)"], 1e3, 1e10)
    loop = ngloop.tian(voltage["v(a)"], voltage["i(vprobe)"], current["v(a)"], current["i(vprobe)"])
    s = 2j * math.pi * frequency
    expected = 5e-3 / (1 / 2e4 + s * 1e-12 + 1 / 5e4 + s * 0.3e-12)
    assert numpy.max(numpy.abs(loop / expected - 1)) < 1e-6


def two_poles(frequency):
    s = 2j * math.pi * frequency
    return 1000 / ((1 + s / (2 * math.pi * 1e6)) * (1 + s / (2 * math.pi * 200e6)))


def test_crossover_and_margin():
    frequency = numpy.geomspace(1e3, 1e10, 281)
    found = ngloop.loop_figures(frequency, two_poles(frequency))
    fine = numpy.geomspace(1e7, 1e9, 2_000_001)
    magnitude = numpy.abs(two_poles(fine))
    crossover = fine[numpy.argmin(numpy.abs(magnitude - 1))]
    margin = 180 + math.degrees(numpy.angle(two_poles(numpy.array([crossover])))[0])
    assert found["crossover_hz"] == pytest.approx(crossover, rel=2e-3)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.1)
    assert found["loop_gain"] == pytest.approx(1000, rel=1e-3)


def test_loop_crossing_twice_fails():
    frequency = numpy.geomspace(1e3, 1e10, 8)
    loop = numpy.array([10, 3, 0.5, 2, 0.5, 0.2, 0.1, 0.05], dtype=complex)
    with pytest.raises(ngloop.LoopError, match="more than once"):
        ngloop.loop_figures(frequency, loop)


@pytest.mark.parametrize("loop, message", [([-10, -0.5], "not negative"), ([0.9, 0.5], "loop gain is"),
                                           ([10, 2], "does not fall")])
def test_loop_that_cannot_be_read_fails(loop, message):
    with pytest.raises(ngloop.LoopError, match=message):
        ngloop.loop_figures(numpy.array([1e3, 1e4]), numpy.array(loop, dtype=complex))


# ngspice output

def sweep_file(path, rows, heading="frequency v(vout) v(vout)"):
    path.write_text("\n".join([heading, *rows]) + "\n")
    return path


ROWS = ["1.0e3 1.0 0.0", "1.0e4 0.9 -0.1", "1.0e5 0.5 -0.4"]


def test_sweep_is_read(tmp_path):
    frequency, columns = ngloop.read_sweep(sweep_file(tmp_path / "a.dat", ROWS), ["v(vout)"], 1e3, 1e5)
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert columns["v(vout)"][2] == complex(0.5, -0.4)


@pytest.mark.parametrize("rows, heading, message", [
    (ROWS[:2], "frequency v(vout) v(vout)", "runs from"),
    (ROWS[:1] + ["1.0e4 0.9"] + ROWS[2:], "frequency v(vout) v(vout)", "values where"),
    (ROWS[:1] + ["1.0e4 0.9 -0.1x"] + ROWS[2:], "frequency v(vout) v(vout)", "not a number"),
    (ROWS[:1] + ["1.0e4 nan -0.1"] + ROWS[2:], "frequency v(vout) v(vout)", "not finite"),
    (ROWS, "frequency v(vin) v(vin)", "columns"),
    ([], "frequency v(vout) v(vout)", "no sweep"),
])
def test_garbled_sweep_fails(tmp_path, rows, heading, message):
    with pytest.raises(ngloop.LoopError, match=message):
        ngloop.read_sweep(sweep_file(tmp_path / "a.dat", rows, heading), ["v(vout)"], 1e3, 1e5)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ngloop.LoopError, match="cannot read"):
        ngloop.read_sweep(tmp_path / "none.dat", ["v(vout)"], 1e3, 1e5)


@pytest.mark.parametrize("output, message", [
    ("v(vg) = 9.0e-01\n", "prints no v\\(x1\\)"),
    ("v(vg) = 9.0e-01\nv(x1) = nan\n", "is nan"),
    ("v(vg) = 9.0e-01\nv(x1) = 6.6.0\n", "not a number"),
])
def test_garbled_print_fails(output, message):
    with pytest.raises(ngloop.LoopError, match=message):
        ngloop.printed(output, ["v(vg)", "v(x1)"], "deck.log")


def settle_file(path, symbols, until=None):
    data = Case(symbols).data(until)
    for index, node in enumerate(ngloop.HELD + ngloop.FREE):
        data[f"v(xdut.{node})"] = [0.1 + 0.01 * index] * len(data["time"])
    names = list(data)
    rows = [" ".join(names)]
    rows += [" ".join(f"{data[name][row]:.9e}" for name in names) for row in range(len(data["time"]))]
    path.write_text("\n".join(rows) + "\n")


def test_end_values_are_read_before_en_falls(tmp_path):
    _, settle_bench = ngloop.bench_modules()
    symbols = settle_bench.WARMUP.split() + settle_bench.MEASURED.split() + ["0"]
    settle_file(tmp_path / "settle.dat", symbols)
    ended = ngloop.end_values(tmp_path / "settle.dat", len(symbols))
    assert ended["x1"] == pytest.approx(0.11)
    assert ended["vout"] == pytest.approx(0.9, abs=1e-6)


def test_truncated_transient_fails(tmp_path):
    _, settle_bench = ngloop.bench_modules()
    symbols = settle_bench.WARMUP.split() + settle_bench.MEASURED.split() + ["0"]
    settle_file(tmp_path / "settle.dat", symbols, until=Case(symbols).stop * 0.6)
    with pytest.raises(ngloop.LoopError, match="complete cycles"):
        ngloop.end_values(tmp_path / "settle.dat", len(symbols))


# netlist

def test_roles_by_type_and_nets():
    roles = ngloop.find_roles(kits.kit("sky130"), ngloop.read_netlist(STUB))
    names = {role: sorted(device.name for device, _ in matches) for role, matches in roles.items()}
    assert names["m1p"] == ["X0", "X1"]
    assert names["menp1"] == ["X3", "X4"]
    assert names["mnl"] == ["X11"]
    assert names["m1n"] == ["X2"]


def test_device_figures_sum_the_fingers():
    kit = kits.kit("sky130")
    roles = ngloop.find_roles(kit, ngloop.read_netlist(STUB))
    values = {"v(vgr)": 0.62, "v(vbng)": 0.44, "v(vbpg)": 1.49, "v(vgp)": 1.24}
    for matches in roles.values():
        for device, mos in matches:
            values[ngloop.vector(kit, device, mos, "id")] = -10e-6
            values[ngloop.vector(kit, device, mos, "gm")] = 100e-6
    found = ngloop.device_figures(kit, values, roles)
    assert found["stage1_ua"] == pytest.approx(20.0)
    assert found["gm1_us"] == pytest.approx(300.0)
    assert found["gm3_us"] == pytest.approx(400.0)
    assert found["vdz_n_mv"] == pytest.approx(180.0)
    assert found["vdz_p_mv"] == pytest.approx(250.0)


def test_probe_copy(tmp_path):
    copy = tmp_path / "probe.spice"
    ngloop.probe_copy(ngloop.read_netlist(STUB), copy)
    lines = copy.read_text().splitlines()
    assert lines[1].split()[10:] == [ngloop.PLATE, *ngloop.exposed_nodes()]
    assert "X15 vg cfplate sky130_fd_pr__cap_mim_m3_1 l=11 w=11" in lines
    assert "X8 VOUT o2ps sop VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5" in lines
    assert "Cw1 cfplate vg 3.4e-16" in lines
    assert "Cw0 vg VSS 1.2e-15" in lines


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("X16 vg VIN", "X16 vg VOUT"), "found 2 MIM"),
    (lambda text: text.replace("X15 vg VOUT", "X15 vg vx"), "found 0 MIM"),
    (lambda text: text.replace("X12 sop enob VDD", "X12 sop enob vx"), "ENOB"),
    (lambda text: text.replace("X25 vri vri VSS VSS", "X25 vrx vrx VSS VSS"), "no net vri"),
    (lambda text: text.replace("X26 vgr vbng VSS sky130_fd_pr__res_xhigh_po_0p35 l=5", "X26 vgr"), "cannot read"),
    (lambda text: text.replace(".ends", ""), "no .ends"),
])
def test_netlist_that_does_not_fit_fails(tmp_path, edit, message):
    path = tmp_path / "ringamp.spice"
    path.write_text(edit(STUB.read_text()))
    with pytest.raises(ngloop.LoopError, match=message):
        netlist = ngloop.read_netlist(path)
        ngloop.find_roles(kits.kit("sky130"), netlist)
        ngloop.probe_copy(netlist, tmp_path / "probe.spice")


def test_missing_netlist_fails(tmp_path, capsys):
    code = ngloop.main(["--netlist", str(tmp_path / "none.spice"), "--corner", "tt", "--out", str(tmp_path),
                        "--root", str(ROOT)])
    assert code == 1
    assert "missing" in capsys.readouterr().err


def test_unknown_kit_fails(tmp_path, capsys):
    code = ngloop.main(["--netlist", str(STUB), "--corner", "tt", "--out", str(tmp_path), "--kit", "nokit",
                        "--root", str(ROOT)])
    assert code == 1
    assert "nokit" in capsys.readouterr().err


def test_kit_without_the_devices_fails(tmp_path):
    kit = kits.kit("sg13g2")
    with pytest.raises(kits.KitError, match="pfet_01v8_lvt"):
        ngloop.measure(kit, "tt", {"process": "typ", "vdd": 1.2, "temp": 27.0}, STUB, tmp_path)


# the amplifier at tt

@pytest.fixture(scope="module")
def typical(tmp_path_factory, ngspice):
    folder = tmp_path_factory.mktemp("ngloop")
    netlist = folder / "ringamp.spice"
    design = json.loads((ROOT / "design/sky130/ringamp.json").read_text())
    netlist.write_text(fill_netlist.fill((ROOT / "netlist/sky130/ringamp.spice").read_text(), design))
    kit = kits.kit("sky130")
    settings = kits.corners(ROOT, "sky130")["tt"]
    figures = ngloop.measure(kit, "tt", settings, netlist, folder / "tt")
    return kit, settings, netlist, folder / "tt", figures


def test_schematic_at_tt(typical):
    *_, figures = typical
    assert abs(figures["op_offset_mv"]) <= 1.0
    assert figures["closed_gain"] == pytest.approx(-4, rel=0.01)
    assert figures["loop_gain"] > 100
    assert 10e6 < figures["crossover_hz"] < 1e9
    assert 0 < figures["zeta"] < 1
    assert 0 < figures["settle_ns"] < 25
    assert 10 < figures["stage1_ua"] < 200


def test_moved_operating_point_fails(typical):
    kit, settings, netlist, folder, _ = typical
    _, settle_bench = ngloop.bench_modules()
    count = len(settle_bench.WARMUP.split()) + len(settle_bench.MEASURED.split()) + 1
    ended = ngloop.end_values(folder / "settle.dat", count)
    ended["x2"] += 5e-3
    roles = ngloop.find_roles(kit, ngloop.read_netlist(netlist))
    probe_path = folder / "ringamp_probe.spice"
    ideal = ngloop.ideal_point(kit, "tt", settings, probe_path, ended, folder)
    values = ngloop.operating_point(kit, "tt", settings, probe_path, ended, ideal, roles, folder)
    with pytest.raises(ngloop.LoopError, match="O2 is"):
        ngloop.check_operating_point(values, ended)
