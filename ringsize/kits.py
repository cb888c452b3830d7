"""The process kits the tables are measured on: models, devices and how ngspice names their values."""
import os
import pathlib
import re
import tomllib
from dataclasses import dataclass


class KitError(Exception):
    pass


# cdb and csb are the drain and source junctions of a lone finger, with its diffusion drawn as the
# netlists draw it
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "csb")


@dataclass(frozen=True)
class Mos:
    name: str
    polarity: int
    lengths: tuple
    width: float = 10.0


@dataclass(frozen=True)
class Passive:
    name: str
    widths: tuple
    lengths: tuple


@dataclass(frozen=True)
class Kit:
    name: str
    vmax: float
    mos: tuple
    bipolar: str
    # finger widths (um) at which each device is measured again at VSB = 0, for its width dependence
    widths: tuple = ()
    resistors: tuple = ()
    capacitors: tuple = ()
    # the benches' IREF: volts across a resistor of the deadzone's type (name, W, L, volts)
    reference: tuple = ()

    def pdk(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        return pathlib.Path(root)

    def device(self, name):
        for mos in self.mos:
            if mos.name == name:
                return mos
        raise KitError(f"kit {self.name} has no MOS device {name}")

    def passive(self, name):
        for passive in self.resistors + self.capacitors:
            if passive.name == name:
                return passive
        raise KitError(f"kit {self.name} has no resistor or capacitor {name}")


class Sky130(Kit):
    def models(self, settings):
        """The model lines of a corner, composed as signoff composes them, res and cap included."""
        folder = self.pdk() / "sky130A/libs.tech/combined"
        if not (folder / "sky130.lib.spice").exists():
            raise KitError(f"{folder / 'sky130.lib.spice'} is missing")
        process = settings["process"]
        res = {"high": "high", "low": "low"}.get(settings.get("res"), "nom")
        cap = {"high": "high", "low": "low"}.get(settings.get("cap"), "nom")
        rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
        lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                 ".param process_mc_factor=1", ".param mismatch_factor=1"]
        names = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                 f"continuous/parameters_cap_{cap}.spice"]
        names += [f"continuous/models_{part}.spice" for part in
                  ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
        names += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                  f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
        for name in names:
            if not (folder / name).exists():
                raise KitError(f"{folder / name} is missing")
        return lines + [f".include {folder / name}" for name in names]

    def spiceinit(self):
        return []

    def mos_line(self, instance, nodes, mos, length, width=None):
        # drain and source diffusion of a lone finger, 0.29 um long, as the netlists draw it
        width = width or mos.width
        area = f"{0.29 * width:.4g}"
        perimeter = f"{2 * (width + 0.29):.4g}"
        return (f"X{instance} {nodes} sky130_fd_pr__{mos.name} W={width} L={length} nf=1 "
                f"ad={area} as={area} pd={perimeter} ps={perimeter}")

    def values(self, instance, mos, quantity):
        # BSIM4 reports the intrinsic capacitances; the overlap comes as cgso and cgdo, the junctions
        # as capbd and capbs
        name = {"gmb": ["gmbs"], "cgg": ["cgg", "cgso", "cgdo"], "cgs": ["cgs", "cgso"], "cgd": ["cgd", "cgdo"],
                "cdb": ["capbd"], "csb": ["capbs"]}
        return [f"@m.x{instance}.msky130_fd_pr__{mos.name}[{part}]" for part in name.get(quantity, [quantity])]

    def resistor_line(self, instance, a, b, passive, width, length):
        return f"XR{instance} {a} {b} 0 sky130_fd_pr__{passive.name} W={width} L={length}"

    def capacitor_line(self, instance, a, b, passive, width, length):
        return f"XC{instance} {a} {b} sky130_fd_pr__{passive.name} W={width} L={length} m=1"

    def vth_sigma(self, device, width, length, copies=1):
        """Threshold mismatch (1 sigma, V) of one device, from the kit's own Pelgrom coefficient."""
        path = self.pdk() / "sky130A/libs.tech/combined/continuous/models_global.spice"
        return pelgrom(path, f"sw_mm_vth0_sky130_fd_pr__{device}") / (width * length * copies) ** 0.5

    def bipolar_lines(self, node, corner):
        # emitter fed, base and collector on ground
        return [f"XQ1 0 0 {node} sky130_fd_pr__{self.bipolar}"]


class Sg13g2(Kit):
    def folder(self):
        folder = self.pdk() / "ihp-sg13g2/libs.tech/ngspice"
        if not folder.exists():
            raise KitError(f"{folder} is missing")
        return folder

    def models(self, settings):
        lines = [f".lib cornerMOSlv.lib mos_{settings['process']}"]
        lines.append(f".lib cornerRES.lib res_{settings.get('res', 'typ')}")
        lines.append(f".lib cornerCAP.lib cap_{settings.get('cap', 'typ')}")
        return lines

    def spiceinit(self):
        # the kit's own .spiceinit needs $PDK; these are its lines with the paths written out
        folder = self.folder()
        lines = [f"setcs sourcepath = ( $sourcepath {folder / 'models'} )"]
        lines += [f"osdi '{folder / 'osdi' / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        return lines

    def mos_line(self, instance, nodes, mos, length, width=None):
        return f"X{instance} {nodes} sg13_{mos.name} w={width or mos.width}u l={length}u ng=1"

    def values(self, instance, mos, quantity):
        # PSP reports intrinsic gate capacitance; the overlap comes as cgsol and cgdol, the junctions
        # as cjd and cjs
        name = {"id": ["ids"], "cgg": ["cgg", "cgsol", "cgdol"], "cgs": ["cgs", "cgsol"], "cgd": ["cgd", "cgdol"],
                "cdb": ["cjd"], "csb": ["cjs"]}
        return [f"@n.x{instance}.nsg13_{mos.name}[{part}]" for part in name.get(quantity, [quantity])]

    def resistor_line(self, instance, a, b, passive, width, length):
        return f"XR{instance} {a} {b} 0 {passive.name} w={width}u l={length}u"

    def capacitor_line(self, instance, a, b, passive, width, length):
        return f"XC{instance} {a} {b} {passive.name} w={width}u l={length}u"

    def vth_sigma(self, device, width, length, copies=1):
        """Threshold mismatch (1 sigma, V) of one device, from the kit's own Pelgrom coefficient."""
        path = self.folder() / "models/sg13g2_moslv_mismatch.lib"
        return pelgrom(path, f"sg13g2_{device}_delvto_mm") / (width * length * copies) ** 0.5

    def bipolar_lines(self, node, corner):
        # collector and base together; the self-heating node starts at no rise, which spares gmin
        # stepping at 85 C and above
        return [f".lib cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
                f"XQ1 {node} {node} 0 0 {self.bipolar}", ".nodeset v(xq1.t)=0"]


def pelgrom(path, name):
    """A mismatch coefficient in V um, as the kit's model file defines it."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise KitError(f"{path}: {error.strerror}") from None
    match = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise KitError(f"{path} does not define {name}")
    return float(match.group(1))


# vmax is the top of the VGS and VDS grids, a grid step at or above the highest supply
KITS = {
    "sky130": Sky130(
        name="sky130",
        vmax=2.0,
        widths=(0.42, 1.0, 2.0, 5.0, 10.0, 20.0),
        mos=(
            Mos("nfet_01v8", 1, (0.15, 0.5, 1.0, 2.0)),
            Mos("pfet_01v8", -1, (0.15, 0.35, 0.5, 1.0, 2.0)),
            Mos("nfet_01v8_lvt", 1, (0.15, 0.35, 0.5, 0.84)),
            Mos("pfet_01v8_lvt", -1, (0.35, 0.5, 1.0)),
        ),
        bipolar="pnp_05v5_W3p40L3p40",
        resistors=(Passive("res_xhigh_po", (0.35, 0.69, 1.41), (1.0, 2.0, 5.0, 10.0, 20.0, 40.0)),),
        capacitors=(Passive("cap_mim_m3_1", (2.0, 5.0, 10.0, 20.0, 30.0), (2.0, 5.0, 10.0, 20.0, 30.0)),),
        reference=("res_xhigh_po", 0.35, 16.3, 0.6),
    ),
    "sg13g2": Sg13g2(
        name="sg13g2",
        vmax=1.35,
        widths=(0.15, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0),
        mos=(
            Mos("lv_nmos", 1, (0.13, 0.5, 1.0, 2.0)),
            Mos("lv_pmos", -1, (0.13, 0.5, 1.0, 2.0)),
        ),
        bipolar="npn13G2",
        resistors=(Passive("rhigh", (0.5, 1.0, 2.0), (1.0, 2.0, 5.0, 10.0, 20.0, 40.0)),),
        capacitors=(Passive("cap_cmim", (2.0, 5.0, 10.0, 20.0, 30.0), (2.0, 5.0, 10.0, 20.0, 30.0)),),
        # 120 kohm of rhigh at tt, as xhigh_po gives SKY130's benches
        reference=("rhigh", 0.5, 37.0, 0.6),
    ),
}


def kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name}: the kits are {', '.join(sorted(KITS))}")
    return KITS[name]


def corners(root, kit_name):
    """Corner name -> {process, vdd, temp, and res, cap and hbt where given}, from the kit's limits files."""
    found = {}
    files = sorted(pathlib.Path(root, "signoff").glob(f"*_{kit_name}.limits.toml"))
    if not files:
        raise KitError(f"no signoff/*_{kit_name}.limits.toml to take the corners from")
    for path in files:
        try:
            spec = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise KitError(f"{path}: {error}") from None
        for corner in spec.get("corner", []):
            try:
                entry = {"process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
                for key in ("res", "cap", "hbt"):
                    if key in corner:
                        entry[key] = corner[key]
                name = corner["name"]
            except (KeyError, TypeError, ValueError):
                raise KitError(f"{path}: a corner lacks its name, process, vdd or temp") from None
            if found.get(name, entry) != entry:
                raise KitError(f"{path}: corner {name} is {entry}, elsewhere {found[name]}")
            found[name] = entry
    return found
