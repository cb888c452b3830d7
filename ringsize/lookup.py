"""Lookups in the measured tables: any quantity against gm/ID at a given L, VDS and VSB.

A MOS table holds the magnitudes of id, gm, gds, gmb, cgg, cgs and cgd for a device of the stored
width over L, VSB, VDS and VGS. A lookup first interpolates linearly in L, VSB and VDS to one curve
against VGS, keeps the part of it from the peak of gm/ID upward (where gm/ID falls with VGS, so each
gm/ID names one bias), finds the VGS of the given gm/ID there and interpolates the quantity at that
VGS, the positive quantities by their logarithm. Nothing is extrapolated:
a device, corner, length or bias outside the table is an error that names the file and the value.
"""
import pathlib
import zipfile

import numpy

from .kits import QUANTITIES

MOS_KEYS = ("kind", "kit", "device", "corner", "width", "length", "vsb", "vds", "vgs", "widths", "width_ratio",
            *QUANTITIES)
BIPOLAR_KEYS = ("kind", "kit", "device", "corner", "temperature", "log_current", "vbe")
PASSIVE_KEYS = ("kind", "kit", "device", "corner", "width", "length", "value")
# gm/ID is taken where the current is above this share of the curve's largest, clear of the
# solver's floor at VGS = 0
CURRENT_FLOOR = 1e-7


class TableError(Exception):
    pass


def read(path, keys, kind):
    path = pathlib.Path(path)
    if not path.exists():
        raise TableError(f"{path} is missing: run ringsize tables")
    try:
        with numpy.load(path, allow_pickle=False) as archive:
            data = {key: archive[key] for key in archive.files}
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
        raise TableError(f"{path} is not a readable table: {error}") from None
    missing = [key for key in keys if key not in data]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    if str(data["kind"]) != kind:
        raise TableError(f"{path} is a {data['kind']} table, not a {kind} table")
    return path, data


def bracket(path, name, axis, value):
    """Index and weight of value between two grid points; outside the grid is an error."""
    axis = numpy.asarray(axis, dtype=float)
    if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
        raise TableError(f"{path}: {name} = {value:g} lies outside the table ({axis[0]:g} to {axis[-1]:g})")
    if len(axis) == 1:
        return 0, 0.0
    index = int(numpy.clip(numpy.searchsorted(axis, value) - 1, 0, len(axis) - 2))
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, float(numpy.clip(weight, 0.0, 1.0))


def blend(array, index, weight, axis_number):
    low = numpy.take(array, index, axis=axis_number)
    if weight == 0.0:
        return low
    return low + weight * (numpy.take(array, index + 1, axis=axis_number) - low)


class MosTable:
    def __init__(self, path):
        self.path, self.data = read(path, MOS_KEYS, "mos")
        shape = (len(self.data["length"]), len(self.data["vsb"]), len(self.data["vds"]), len(self.data["vgs"]))
        for quantity in QUANTITIES:
            if self.data[quantity].shape != shape:
                raise TableError(f"{self.path}: {quantity} has shape {self.data[quantity].shape}, not {shape}")
        ratio_shape = (len(self.data["widths"]), shape[0], len(QUANTITIES), shape[2], shape[3])
        if self.data["width_ratio"].shape != ratio_shape:
            raise TableError(f"{self.path}: width_ratio has shape {self.data['width_ratio'].shape}, not {ratio_shape}")
        self.width = float(self.data["width"])

    @classmethod
    def load(cls, folder, kit, device, corner):
        return cls(pathlib.Path(folder) / kit / f"{device}_{corner}.npz")

    def curves(self, length, vds, vsb):
        """Every quantity against VGS at one L, VDS and VSB."""
        points = [bracket(self.path, "L", self.data["length"], length),
                  bracket(self.path, "VSB", self.data["vsb"], vsb),
                  bracket(self.path, "VDS", self.data["vds"], vds)]
        found = {}
        for quantity in QUANTITIES:
            array = self.data[quantity]
            for (index, weight) in points:
                array = blend(array, index, weight, 0)
            found[quantity] = array
        found["vgs"] = numpy.asarray(self.data["vgs"], dtype=float)
        found["id_w"] = found["id"] / self.width
        return found

    def lookup(self, name, gm_id, length, vds, vsb=0.0):
        """name: a stored quantity, 'vgs', 'id_w' (A/um) or a ratio such as 'gm/gds'."""
        found = self.curves(length, vds, vsb)
        if "/" in name:
            top, bottom = name.split("/", 1)
            values = self.quantity(found, top) / self.quantity(found, bottom)
        else:
            values = self.quantity(found, name)
        ratio = self.branch(found)
        keep = ratio.mask
        x = ratio.data[~keep]
        vgs = found["vgs"][~keep]
        # x falls along VGS, so reverse it for interpolation
        if not x[-1] - 1e-12 <= gm_id <= x[0] + 1e-12:
            raise TableError(f"{self.path}: gm/ID = {gm_id:g} lies outside the table "
                             f"({x[-1]:.3g} to {x[0]:.3g} /V at L = {length:g}, VDS = {vds:g}, VSB = {vsb:g})")
        bias = float(numpy.interp(gm_id, x[::-1], vgs[::-1]))
        if name == "vgs":
            return bias
        y = values[~keep]
        if numpy.all(y > 0):
            # currents, conductances and capacitances change by factors, so interpolate their logarithm
            return float(numpy.exp(numpy.interp(bias, vgs, numpy.log(y))))
        return float(numpy.interp(bias, vgs, y))

    def quantity(self, found, name):
        if name not in found:
            raise TableError(f"{self.path}: no quantity {name}; the table has {', '.join(sorted(found))}")
        return found[name]

    def branch(self, found):
        """gm/ID against VGS, masked outside the falling part above the current floor."""
        current = found["id"]
        ratio = numpy.where(current > 0, found["gm"] / numpy.where(current > 0, current, 1.0), 0.0)
        usable = current > CURRENT_FLOOR * current.max()
        start = int(numpy.argmax(numpy.where(usable, ratio, -1.0)))
        mask = numpy.ones(len(ratio), dtype=bool)
        stop = start
        while stop + 1 < len(ratio) and ratio[stop + 1] < ratio[stop]:
            stop += 1
        mask[start:stop + 1] = False
        if stop == start:
            raise TableError(f"{self.path}: gm/ID does not fall with VGS anywhere on this curve")
        return numpy.ma.array(ratio, mask=mask)

    def vgs(self, gm_id, length, vds, vsb=0.0):
        return self.lookup("vgs", gm_id, length, vds, vsb)

    def density(self, gm_id, length, vds, vsb=0.0):
        return self.lookup("id_w", gm_id, length, vds, vsb)

    def current(self, vgs, vds, length, vsb=0.0):
        """Drain current at one bias, by linear interpolation on the grid."""
        found = self.curves(length, vds, vsb)
        bracket(self.path, "VGS", found["vgs"], vgs)
        return float(numpy.interp(vgs, found["vgs"], found["id"]))

    def diode_vgs(self, current, length, vsb=0.0):
        """VGS of the diode-connected device (VDS = VGS) that carries the current."""
        low = float(self.data["vds"][0])
        high = min(float(self.data["vds"][-1]), float(self.data["vgs"][-1]))
        if not self.current(low, low, length, vsb) <= current <= self.current(high, high, length, vsb):
            raise TableError(f"{self.path}: a diode current of {current:g} A lies outside the table at L = {length:g}")
        for _ in range(60):
            middle = (low + high) / 2
            if self.current(middle, middle, length, vsb) < current:
                low = middle
            else:
                high = middle
        return (low + high) / 2


class BipolarTable:
    def __init__(self, path):
        self.path, self.data = read(path, BIPOLAR_KEYS, "bipolar")
        shape = (len(self.data["temperature"]), len(self.data["log_current"]))
        if self.data["vbe"].shape != shape:
            raise TableError(f"{self.path}: vbe has shape {self.data['vbe'].shape}, not {shape}")

    @classmethod
    def load(cls, folder, kit, device, corner):
        return cls(pathlib.Path(folder) / kit / f"{device}_{corner}.npz")

    def vbe(self, current, temperature):
        if current <= 0:
            raise TableError(f"{self.path}: current = {current:g} A must be positive")
        row, row_weight = bracket(self.path, "temperature", self.data["temperature"], temperature)
        column, column_weight = bracket(self.path, "log10 current", self.data["log_current"],
                                        float(numpy.log10(current)))
        table = self.data["vbe"]
        low = blend(table, row, row_weight, 0)
        return float(low[column] + column_weight * (low[min(column + 1, len(low) - 1)] - low[column]))


class PassiveTable:
    """Resistance or capacitance of one kit device over its drawn width and length.

    A capacitor interpolates bilinearly in W and L, which is exact for area and perimeter terms. A
    resistor must be drawn at one of the measured widths and interpolates linearly in L.
    """

    def __init__(self, path, kind):
        self.path, self.data = read(path, PASSIVE_KEYS, kind)
        self.kind = kind
        shape = (len(self.data["width"]), len(self.data["length"]))
        if self.data["value"].shape != shape:
            raise TableError(f"{self.path}: value has shape {self.data['value'].shape}, not {shape}")

    @classmethod
    def load(cls, folder, kit, device, corner, kind):
        return cls(pathlib.Path(folder) / kit / f"{device}_{corner}.npz", kind)

    def value(self, width, length):
        widths = numpy.asarray(self.data["width"], dtype=float)
        column, column_weight = bracket(self.path, "L", self.data["length"], length)
        if self.kind == "resistor":
            matches = numpy.flatnonzero(numpy.abs(widths - width) < 1e-6)
            if len(matches) == 0:
                raise TableError(f"{self.path}: W = {width:g} is not a measured width "
                                 f"({', '.join(f'{w:g}' for w in widths)})")
            row = blend(self.data["value"], int(matches[0]), 0.0, 0)
        else:
            index, weight = bracket(self.path, "W", widths, width)
            row = blend(self.data["value"], index, weight, 0)
        return float(blend(row, column, column_weight, 0))
