"""MOS devices at any bias, from the measured tables: channel current, conductances and capacitances.

A table holds one device of the stored width over L, VSB, VDS and VGS. Devices of one type and length
are evaluated together: the quantities are interpolated in VSB, VDS and VGS, the conductances and the
current by their logarithm, and scaled to the device's width. Below the first VDS of the table the
channel is continued to zero current at VDS = 0 by a quadratic that meets the table's current and
output conductance at its first VDS, which is how a switch in deep triode is read.
"""
import numpy

from .kits import QUANTITIES
from .lookup import TableError

LOGARITHMIC = ("id", "gm", "gds", "gmb")
FLOOR = 1e-30
# a source a little below its bulk is read at VSB = 0, as a switch near zero VDS often sits
FORWARD_TOLERANCE = 0.02


def below_table(values, vds, first):
    """Continue the quantities below the table's first VDS: a quadratic through zero current that meets
    the table's current and slope at the first VDS, with gm and gmb falling in proportion to VDS."""
    triode = vds < first
    if not numpy.any(triode):
        return values
    current, output = values["id"], values["gds"]
    channel = numpy.maximum(2 * current / first - output, current / first)
    bend = (channel * first - current) / first ** 2
    share = numpy.clip(vds / first, 0.0, 1.0)
    values["id"] = numpy.where(triode, channel * vds - bend * vds ** 2, current)
    values["gds"] = numpy.where(triode, channel - 2 * bend * vds, output)
    values["gm"] = numpy.where(triode, values["gm"] * share, values["gm"])
    values["gmb"] = numpy.where(triode, values["gmb"] * share, values["gmb"])
    return values


class Group:
    """Every device of one type and one length at one corner."""

    def __init__(self, table, length):
        self.table = table
        data = table.data
        self.length = length
        self.axes = [numpy.asarray(data[name], dtype=float) for name in ("vsb", "vds", "vgs")]
        lengths = numpy.asarray(data["length"], dtype=float)
        if not lengths[0] - 1e-9 <= length <= lengths[-1] + 1e-9:
            raise TableError(f"{table.path}: L = {length:g} lies outside the table "
                             f"({lengths[0]:g} to {lengths[-1]:g})")
        index = int(numpy.clip(numpy.searchsorted(lengths, length) - 1, 0, max(len(lengths) - 2, 0)))
        weight = 0.0 if len(lengths) == 1 else float(numpy.clip(
            (length - lengths[index]) / (lengths[index + 1] - lengths[index]), 0.0, 1.0))
        width = float(data["width"])
        planes = []
        for quantity in QUANTITIES:
            array = numpy.asarray(data[quantity], dtype=float)
            low = array[index]
            plane = low if weight == 0.0 else low + weight * (array[index + 1] - low)
            plane = plane / width
            if quantity in LOGARITHMIC:
                plane = numpy.log(numpy.maximum(plane, FLOOR))
            planes.append(plane)
        self.planes = numpy.stack(planes)
        # each quantity per um at another finger width over its value at the table's width, at VSB = 0,
        # kept as a logarithm so that it multiplies
        ratio = numpy.asarray(data["width_ratio"], dtype=float)
        low = ratio[:, index]
        ratio = low if weight == 0.0 else low + weight * (ratio[:, index + 1] - low)
        self.widths = numpy.asarray(data["widths"], dtype=float)
        self.ratios = numpy.log(numpy.maximum(ratio, FLOOR))

    def where(self, axis_number, values, name, strict):
        axis = self.axes[axis_number]
        low, high = axis[0], axis[-1]
        if strict:
            outside = (values < low - 1e-9) | (values > high + 1e-9)
            if numpy.any(outside):
                value = float(values[numpy.flatnonzero(outside)[0]])
                raise TableError(f"{self.table.path}: {name} = {value:.4g} lies outside the table "
                                 f"({low:g} to {high:g}) at L = {self.length:g}")
        values = numpy.clip(values, low, high)
        index = numpy.clip(numpy.searchsorted(axis, values) - 1, 0, len(axis) - 2)
        weight = (values - axis[index]) / (axis[index + 1] - axis[index])
        return index, numpy.clip(weight, 0.0, 1.0)

    def grid(self, vgs, vds, vsb, strict):
        """Every quantity per um of width at biases inside the grid (vds at or above its first value)."""
        (i, wi), (j, wj), (k, wk) = (self.where(0, vsb, "VSB", strict), self.where(1, vds, "VDS", strict),
                                     self.where(2, vgs, "VGS", strict))
        planes = self.planes
        found = 0.0
        for di, fi in ((0, 1 - wi), (1, wi)):
            for dj, fj in ((0, 1 - wj), (1, wj)):
                for dk, fk in ((0, 1 - wk), (1, wk)):
                    found = found + (fi * fj * fk) * planes[:, i + di, j + dj, k + dk]
        values = {}
        for number, quantity in enumerate(QUANTITIES):
            values[quantity] = numpy.exp(found[number]) if quantity in LOGARITHMIC else found[number]
        return values

    def evaluate(self, vgs, vds, vsb, strict=False):
        """Quantities per um of width; vds must not be negative (the caller orients the device)."""
        vgs, vds, vsb = (numpy.atleast_1d(numpy.asarray(value, dtype=float)) for value in (vgs, vds, vsb))
        if strict and numpy.any(vsb < -FORWARD_TOLERANCE):
            value = float(vsb[numpy.argmin(vsb)])
            raise TableError(f"{self.table.path}: VSB = {value:.4g} forward-biases the source at L = {self.length:g}")
        vsb = numpy.maximum(vsb, 0.0)
        vgs = numpy.maximum(vgs, self.axes[2][0])
        first = self.axes[1][0]
        values = self.grid(vgs, numpy.maximum(vds, first), vsb, strict)
        return below_table(values, vds, first)

    def threshold(self, current_per_square, vds=0.1):
        """VGS at which the current per square (ID L / W) reaches current_per_square, at VSB = 0."""
        vgs = self.axes[2]
        currents = self.evaluate(vgs, numpy.full(vgs.shape, vds), numpy.zeros(vgs.shape))["id"] * self.length
        if not currents[0] < current_per_square < currents[-1]:
            raise TableError(f"{self.table.path}: no VGS carries {current_per_square:g} A per square at L = {self.length:g}")
        return float(numpy.interp(numpy.log(current_per_square), numpy.log(currents), vgs))


class Bank:
    """Groups of one kit and corner stacked, so that every device is evaluated in one call."""

    def __init__(self, groups):
        if not groups:
            raise TableError("no MOS groups to evaluate")
        first = groups[0]
        for group in groups[1:]:
            for axis, other in zip(first.axes, group.axes):
                if axis.shape != other.shape or not numpy.allclose(axis, other):
                    raise TableError(f"{group.table.path} and {first.table.path} have different bias grids")
        self.groups = groups
        self.axes = first.axes
        self.planes = numpy.stack([group.planes for group in groups])
        self.widths = first.widths
        for group in groups[1:]:
            if not numpy.allclose(group.widths, self.widths):
                raise TableError(f"{group.table.path} and {first.table.path} have different widths")
        self.ratios = numpy.stack([group.ratios for group in groups])

    def width_weights(self, widths):
        """Index and weight of each finger width between the measured ones, in log W, or None past them."""
        axis = numpy.log(self.widths)
        values = numpy.log(widths)
        inside = (values >= axis[0] - 1e-9) & (values <= axis[-1] + 1e-9)
        values = numpy.clip(values, axis[0], axis[-1])
        index = numpy.clip(numpy.searchsorted(axis, values) - 1, 0, len(axis) - 2)
        weight = numpy.clip((values - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
        return index, weight, inside

    def where(self, axis_number, values):
        axis = self.axes[axis_number]
        values = numpy.clip(values, axis[0], axis[-1])
        index = numpy.clip(numpy.searchsorted(axis, values) - 1, 0, len(axis) - 2)
        weight = numpy.clip((values - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
        return index, weight

    def outside(self, vgs, vds, vsb):
        """Index of the first device outside the grid and what lies outside, or None."""
        checks = ((vsb, 0, "VSB"), (vds, 1, "VDS"), (vgs, 2, "VGS"))
        for values, axis_number, name in checks:
            axis = self.axes[axis_number]
            low = -FORWARD_TOLERANCE if name == "VSB" else (-numpy.inf if name == "VGS" else axis[0])
            if name == "VDS":
                low = 0.0
            bad = (values < low - 1e-9) | (values > axis[-1] + 1e-9)
            if numpy.any(bad):
                number = int(numpy.flatnonzero(bad)[0])
                return number, name, float(values[number]), axis
        return None

    def evaluate(self, members, vgs, vds, vsb, width=None):
        """Quantities per um of width for devices of the given group numbers, as (device, quantity);
        width = (index, weight) of each device's finger width among the measured ones."""
        vsb = numpy.maximum(vsb, 0.0)
        first = self.axes[1][0]
        (i, wi), (j, wj), (k, wk) = (self.where(0, vsb), self.where(1, numpy.maximum(vds, first)),
                                     self.where(2, vgs))
        planes = self.planes
        found = 0.0
        for di, fi in ((0, 1 - wi), (1, wi)):
            for dj, fj in ((0, 1 - wj), (1, wj)):
                for dk, fk in ((0, 1 - wk), (1, wk)):
                    found = found + (fi * fj * fk)[:, None] * planes[members, :, i + di, j + dj, k + dk]
        scale = 0.0
        if width is not None:
            w, ww = width
            ratios = self.ratios
            for dw, fw in ((0, 1 - ww), (1, ww)):
                for dj, fj in ((0, 1 - wj), (1, wj)):
                    for dk, fk in ((0, 1 - wk), (1, wk)):
                        scale = scale + (fw * fj * fk)[:, None] * ratios[members, w + dw, :, j + dj, k + dk]
        else:
            scale = numpy.zeros_like(found)
        values = {}
        for number, quantity in enumerate(QUANTITIES):
            if quantity in LOGARITHMIC:
                values[quantity] = numpy.exp(found[:, number] + scale[:, number])
            else:
                values[quantity] = found[:, number] * numpy.exp(scale[:, number])
        return below_table(values, vds, first)
