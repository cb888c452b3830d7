import os
import pathlib
import subprocess
import sys

import numpy
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT))
from ringsize import cli, kits  # noqa: E402
from ringsize.lookup import BipolarTable, MosTable, TableError  # noqa: E402

TABLES = ROOT / "build/tables"


def pdk():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return pathlib.Path(root)


def table(kit, device, corner):
    path = TABLES / kit / f"{device}_{corner}.npz"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make tables")
    return MosTable(path) if "pnp" not in device and "npn" not in device else BipolarTable(path)


# hand-set operating points, written out here and not by the package
OPERATING_POINTS = {
    "sky130": {
        "header": ".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n",
        "spiceinit": "",
        "nmos": ("nfet_01v8", 0.5, "XM1 d g s b sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1",
                 "@m.xm1.msky130_fd_pr__nfet_01v8"),
        "pmos": ("pfet_01v8", 0.5, "XM1 d g s b sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1",
                 "@m.xm1.msky130_fd_pr__pfet_01v8"),
        "bipolar": ("pnp_05v5_W3p40L3p40", "XQ1 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40\nI1 0 e {current}"),
        "gmb": "gmbs",
    },
    "sg13g2": {
        "header": ".lib cornerMOSlv.lib mos_tt\n.temp 27\n",
        "spiceinit": ("setcs sourcepath = ( $sourcepath {pdk}/ihp-sg13g2/libs.tech/ngspice/models )\n"
                      "osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'\n"),
        "nmos": ("lv_nmos", 0.5, "XM1 d g s b sg13_lv_nmos w=10u l=0.5u ng=1", "@n.xm1.nsg13_lv_nmos"),
        "pmos": ("lv_pmos", 0.5, "XM1 d g s b sg13_lv_pmos w=10u l=0.5u ng=1", "@n.xm1.nsg13_lv_pmos"),
        "bipolar": ("npn13G2", ".lib cornerHBT.lib hbt_typ\nXQ1 e e 0 0 npn13G2\nI1 0 e {current}"),
        "gmb": "gmb",
    },
}


def run(ngspice, folder, deck, kit):
    """Runs a deck with the kit's .spiceinit lines; returns the 'name = value' figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + OPERATING_POINTS[kit]["spiceinit"].format(pdk=pdk()))
    (folder / "deck.spice").write_text(deck)
    result = subprocess.run([ngspice, "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split(" = ")
        if len(words) == 2 and words[0].isidentifier():
            figures[words[0]] = float(words[1])
    return result, figures


def operating_point(ngspice, folder, kit, side, vgs, vds, vsb):
    """id, gm, gds and gmb of the device at |VGS|, |VDS| and |VSB|, from a deck written by hand."""
    case = OPERATING_POINTS[kit]
    device, length, line, name = case[side]
    sign = 1 if side == "nmos" else -1
    deck = (f"* hand-set operating point\n{case['header'].format(pdk=pdk())}"
            f"VG g 0 {sign * vgs}\nVD d 0 {sign * vds}\nVS s 0 0\nVB b 0 {-sign * vsb}\n{line}\n"
            f".control\nop\nlet vid = abs(i(VD))\nlet vgm = abs({name}[gm])\nlet vgds = abs({name}[gds])\n"
            f"let vgmb = abs({name}[{case['gmb']}])\n"
            "echo \"id = $&vid\"\necho \"gm = $&vgm\"\necho \"gds = $&vgds\"\necho \"gmb = $&vgmb\"\n.endc\n.end\n")
    result, figures = run(ngspice, folder, deck, kit)
    if result.returncode != 0 or len(figures) < 4:
        pytest.fail("operating point failed:\n" + result.stdout[-1500:] + result.stderr[-1500:])
    return device, length, figures


@pytest.mark.parametrize("kit, side, vgs", [
    ("sky130", "nmos", 0.7123), ("sky130", "pmos", 1.1123), ("sg13g2", "nmos", 0.6123), ("sg13g2", "pmos", 0.6123),
])
def test_lookup_against_an_operating_point(ngspice, tmp_path, kit, side, vgs):
    # moderate inversion, where gm/ID names the bias well, with VGS off the 25 mV grid
    device, length, point = operating_point(ngspice, tmp_path, kit, side, vgs=vgs, vds=0.6, vsb=0.1)
    mos = table(kit, device, "tt")
    gm_id = point["gm"] / point["id"]
    assert 5 < gm_id < 20
    assert mos.vgs(gm_id, length, 0.6, 0.1) == pytest.approx(vgs, rel=0.01)
    assert mos.density(gm_id, length, 0.6, 0.1) * 10 == pytest.approx(point["id"], rel=0.01)
    assert mos.lookup("gm", gm_id, length, 0.6, 0.1) == pytest.approx(point["gm"], rel=0.01)
    assert mos.lookup("gds", gm_id, length, 0.6, 0.1) == pytest.approx(point["gds"], rel=0.01)
    assert mos.lookup("gmb", gm_id, length, 0.6, 0.1) == pytest.approx(point["gmb"], rel=0.01)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_bipolar_against_an_operating_point(ngspice, tmp_path, kit):
    case = OPERATING_POINTS[kit]
    device, lines = case["bipolar"]
    deck = (f"* hand-set bipolar point\n{case['header'].format(pdk=pdk()).replace('.temp 27', '.temp 40')}"
            f"{lines.format(current='3.3u')}\n.control\nop\nlet vbe = v(e)\necho \"vbe = $&vbe\"\n.endc\n.end\n")
    result, figures = run(ngspice, tmp_path, deck, kit)
    if "vbe" not in figures:
        pytest.fail("bipolar point failed:\n" + result.stdout[-1500:] + result.stderr[-1500:])
    assert table(kit, device, "tt").vbe(3.3e-6, 40.0) == pytest.approx(figures["vbe"], rel=0.01)


@pytest.mark.parametrize("device, length, figure", [
    ("pfet_01v8", 0.15, 0.94), ("nfet_01v8", 0.15, 0.70),
    ("pfet_01v8_lvt", 0.35, 0.61), ("nfet_01v8_lvt", 0.35, 0.60),
])
def test_sky130_headroom_of_the_plan(device, length, figure):
    # one W = 10 um device, diode-connected at 10 uA, ss and -40 C
    assert table("sky130", device, "ss_cold").diode_vgs(10e-6, length) == pytest.approx(figure, abs=0.015)


@pytest.mark.parametrize("name, inside, outside", [
    ("L", 0.15, 0.149), ("L", 2.0, 2.01),
    ("VDS", 0.01, 0.009), ("VDS", 2.0, 2.01),
    ("VSB", 0.0, -0.001), ("VSB", 2.0, 2.001),
])
def test_mos_table_edges(name, inside, outside):
    mos = table("sky130", "nfet_01v8", "tt")
    bias = {"L": 0.5, "VDS": 0.6, "VSB": 0.1}

    def look(value):
        point = dict(bias, **{name: value})
        return mos.vgs(12.0, point["L"], point["VDS"], point["VSB"])
    look(inside)
    with pytest.raises(TableError, match=rf"nfet_01v8_tt\.npz: {name} = {outside:g}"):
        look(outside)


def test_gm_id_edges():
    mos = table("sky130", "nfet_01v8", "tt")
    found = mos.curves(0.5, 0.6, 0.1)
    branch = mos.branch(found).compressed()
    mos.vgs(float(branch[0]) - 1e-9, 0.5, 0.6, 0.1)
    mos.vgs(float(branch[-1]) + 1e-9, 0.5, 0.6, 0.1)
    for outside in (float(branch[0]) + 0.01, float(branch[-1]) - 0.01):
        with pytest.raises(TableError, match=r"nfet_01v8_tt\.npz: gm/ID"):
            mos.vgs(outside, 0.5, 0.6, 0.1)


@pytest.mark.parametrize("current, temperature, good", [
    (1e-8, -40.0, True), (1e-4, 125.0, True),
    (0.99e-8, 27.0, False), (1.01e-4, 27.0, False), (1e-6, -40.5, False), (1e-6, 125.5, False),
])
def test_bipolar_table_edges(current, temperature, good):
    bipolar = table("sky130", "pnp_05v5_W3p40L3p40", "tt")
    if good:
        bipolar.vbe(current, temperature)
    else:
        with pytest.raises(TableError, match=r"pnp_05v5_W3p40L3p40_tt\.npz"):
            bipolar.vbe(current, temperature)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match=r"nfet_01v8_nocorner\.npz is missing"):
        MosTable.load(tmp_path, "sky130", "nfet_01v8", "nocorner")


def test_garbled_table(tmp_path):
    path = tmp_path / "sky130" / "nfet_01v8_tt.npz"
    path.parent.mkdir()
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="not a readable table"):
        MosTable(path)


def test_table_missing_a_quantity(tmp_path):
    with numpy.load(TABLES / "sky130" / "nfet_01v8_tt.npz") as archive:
        data = {key: archive[key] for key in archive.files if key != "gds"}
    path = tmp_path / "cut.npz"
    numpy.savez(path, **data)
    with pytest.raises(TableError, match="lacks gds"):
        MosTable(path)


def test_unknown_kit_writes_nothing(tmp_path, capsys):
    assert cli.main(["tables", "--kit", "nokit", "--out", str(tmp_path / "out"), "--root", str(ROOT)]) == 1
    assert "unknown kit nokit" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_unknown_corner_writes_nothing(tmp_path, capsys):
    status = cli.main(["tables", "--kit", "sky130", "--corner", "nocorner", "--out", str(tmp_path / "out"),
                       "--root", str(ROOT)])
    assert status == 1
    assert "no corner nocorner" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_corners_come_from_the_limits_files():
    found = kits.corners(ROOT, "sky130")
    assert found["ss_cold"] == {"process": "ss", "vdd": 1.62, "temp": -40.0, "res": "high", "cap": "high"}
    assert found["ss"] == {"process": "ss", "vdd": 1.62, "temp": 27.0, "res": "high", "cap": "high"}
    assert found["tt"] == {"process": "tt", "vdd": 1.8, "temp": 27.0}
    assert kits.corners(ROOT, "sg13g2")["ff"]["hbt"] == "bcs"


def synthetic(path, peaks):
    """A one-length table whose gm/ID against VGS has the given peaks, in the given order."""
    vgs = numpy.round(numpy.arange(0, 1.0001, 0.01), 4)
    ratio = numpy.full(vgs.shape, 1.0)
    for at, height in peaks:
        ratio += height * numpy.exp(-((vgs - at) / 0.08) ** 2)
    current = 1e-6 * numpy.exp(numpy.cumsum(ratio) * 0.01)
    shape = (1, 1, 1, len(vgs))
    arrays = {"id": current.reshape(shape), "gm": (ratio * current).reshape(shape)}
    for name in ("gds", "gmb", "cgg", "cgs", "cgd", "cdb", "csb"):
        arrays[name] = numpy.ones(shape)
    numpy.savez(path, kind="mos", kit="nokit", device="toy", corner="toy", width=1.0, length=numpy.array([1.0]),
                vsb=numpy.array([0.0]), vds=numpy.array([0.5]), vgs=vgs, widths=numpy.array([1.0]),
                width_ratio=numpy.ones((1, 1, 9, 1, len(vgs))), **arrays)
    return MosTable(path), vgs, ratio


@pytest.mark.parametrize("peaks", [[(0.3, 20.0), (0.6, 10.0)], [(0.3, 10.0), (0.6, 20.0)]])
def test_branch_starts_at_the_highest_peak(tmp_path, peaks):
    mos, vgs, ratio = synthetic(tmp_path / "toy.npz", peaks)
    branch = mos.branch(mos.curves(1.0, 0.5, 0.0))
    start = int(numpy.flatnonzero(~branch.mask)[0])
    assert vgs[start] == pytest.approx(max(peaks, key=lambda peak: peak[1])[0], abs=0.011)
    # the branch falls, so every gm/ID on it names one VGS
    assert numpy.all(numpy.diff(branch.compressed()) < 0)


@pytest.mark.parametrize("text, message", [
    ("", "columns"),
    (" v-sweep v(g) v(x)\n 0 0 0\n", "columns"),
    (" v-sweep v(g) v(d)\n 0 0 zero\n", "not a number"),
    (" v-sweep v(g) v(d)\n 0 0 0\n 1 1\n", "not a number|ragged"),
])
def test_garbled_ngspice_output_fails(tmp_path, text, message):
    from ringsize import tables
    path = tmp_path / "mos0.dat"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        tables.read_columns(path, ["v(g)", "v(d)"])


def test_missing_ngspice_output_fails(tmp_path):
    from ringsize import tables
    with pytest.raises(TableError, match="ngspice wrote no"):
        tables.read_columns(tmp_path / "mos0.dat", ["v(g)", "v(d)"])
