"""The process kits the tables are measured on: models, devices and how ngspice names their values."""
import os
import pathlib
import tomllib
from dataclasses import dataclass


class KitError(Exception):
    pass


QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd")


@dataclass(frozen=True)
class Mos:
    name: str
    polarity: int
    lengths: tuple
    width: float = 10.0


@dataclass(frozen=True)
class Kit:
    name: str
    vmax: float
    mos: tuple
    bipolar: str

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

    def mos_line(self, instance, nodes, mos, length):
        return f"X{instance} {nodes} sky130_fd_pr__{mos.name} W={mos.width} L={length} nf=1"

    def values(self, instance, mos, quantity):
        # BSIM4 reports the intrinsic capacitances; the overlap comes as cgso and cgdo
        name = {"gmb": ["gmbs"], "cgg": ["cgg", "cgso", "cgdo"], "cgs": ["cgs", "cgso"], "cgd": ["cgd", "cgdo"]}
        return [f"@m.x{instance}.msky130_fd_pr__{mos.name}[{part}]" for part in name.get(quantity, [quantity])]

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

    def mos_line(self, instance, nodes, mos, length):
        return f"X{instance} {nodes} sg13_{mos.name} w={mos.width}u l={length}u ng=1"

    def values(self, instance, mos, quantity):
        # PSP reports intrinsic gate capacitance; the overlap comes as cgsol and cgdol
        name = {"id": ["ids"], "cgg": ["cgg", "cgsol", "cgdol"], "cgs": ["cgs", "cgsol"], "cgd": ["cgd", "cgdol"]}
        return [f"@n.x{instance}.nsg13_{mos.name}[{part}]" for part in name.get(quantity, [quantity])]

    def bipolar_lines(self, node, corner):
        # collector and base together; the self-heating node starts at no rise, which spares gmin
        # stepping at 85 C and above
        return [f".lib cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
                f"XQ1 {node} {node} 0 0 {self.bipolar}", ".nodeset v(xq1.t)=0"]


KITS = {
    "sky130": Sky130(
        name="sky130",
        vmax=1.98,
        mos=(
            Mos("nfet_01v8", 1, (0.15, 0.5, 1.0, 2.0)),
            Mos("pfet_01v8", -1, (0.15, 0.35, 0.5, 1.0, 2.0)),
            Mos("nfet_01v8_lvt", 1, (0.15, 0.35, 0.5, 0.84)),
            Mos("pfet_01v8_lvt", -1, (0.35, 0.5, 1.0)),
        ),
        bipolar="pnp_05v5_W3p40L3p40",
    ),
    "sg13g2": Sg13g2(
        name="sg13g2",
        vmax=1.32,
        mos=(
            Mos("lv_nmos", 1, (0.13, 0.5, 1.0, 2.0)),
            Mos("lv_pmos", -1, (0.13, 0.5, 1.0, 2.0)),
        ),
        bipolar="npn13G2",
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
