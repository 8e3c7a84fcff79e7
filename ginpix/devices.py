"""One transistor of the block at one corner, read from the gm/ID tables at its own length and width."""

import math
import weakref

import numpy as np

from scipy.optimize import brentq

from .tables import LOG_FLOOR, TableError, bracket

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cdb", "sid_thermal", "sid_flicker", "flicker_exponent")
GATE_STEP = 1e-3
# V_SB past the table's last point is extrapolated along the last two points, this far at most, so that
# a stack far from its operating point (P4 with G4 pulled low) still has a current
VSB_REACH = 0.6
# a width correction can ask for a little more gate voltage than the table holds; its last value stands
GATE_REACH = 0.1
# gds falls by decades across the saturation edge, between two V_DS points of the grid, so it is
# interpolated on a log scale like the current and the noise
LOGARITHMIC = set(LOG_FLOOR) | {"gds"}
GDS_FLOOR = 1e-18
# gm/I_D as shares of its peak where widths.csv reads the gds ratios (strong, moderate, weak)
GDS_SHARES = (0.25, 0.5, 0.85)


class Device:
    """A device of `width_um` (all fingers), `count` units in parallel and `series` units end to end.

    The table is read once at the device's length on a 1 mV gate grid, so a lookup is linear
    interpolation in V_GS, V_DS and V_SB. Units in series with one gate and one bulk act as one
    device of the summed length. Beyond the table's longest device the current is scaled as 1/L,
    which holds for long channels, and the flicker density as 1/L^3 at equal terminal voltages.
    Below the table's smallest V_DS the channel is taken as linear, so I_D falls in proportion to V_DS.
    """

    def __init__(self, table, width_um, length_um, count=1, series=1, correction=(0.0, 1.0, (1.0, 1.0, 1.0))):
        self.table = table
        self.shift, ratio, self.gds_ratios = correction
        self.name = table.path.stem
        self.length_um = length_um * series
        longest = float(table.axes["l"][-1])
        self.table_length_um = min(self.length_um, longest)
        if self.table_length_um < table.axes["l"][0] - 1e-9:
            raise TableError(f"{self.name}: L = {self.length_um:g} um is shorter than the table")
        stretch = self.table_length_um / self.length_um
        self.width_um = width_um * count
        self.scale = self.width_um * stretch * ratio
        # flicker goes as gm squared, so the width's current ratio counts twice
        self.flicker_scale = self.scale * stretch ** 2 * ratio
        self.capacitance_scale = self.width_um * self.length_um / self.table_length_um

        axes = table.axes
        self.vds_axis = axes["vds"]
        self.vsb_axis = axes["vsb"]
        # plain tuples for the scalar lookups, which bisect far faster than numpy does
        self._vds_points = tuple(float(value) for value in self.vds_axis)
        self._vsb_points = tuple(float(value) for value in self.vsb_axis)
        self.gates = np.arange(axes["vgs"][0], axes["vgs"][-1] + GATE_STEP / 2, GATE_STEP)
        self._gate_range = (float(self.gates[0]), float(self.gates[-1]))
        # every device of one length reads the same curves, so the table keeps them
        self.curves = _curves(table, self.table_length_um, self.gates)
        self._peak = None

    def _raw(self, quantity, vgs, vds, vsb):
        first_gate, last_gate = self._gate_range
        if not (first_gate - 1e-9 <= vgs <= last_gate + GATE_REACH):
            raise TableError(f"{self.name}: V_GS = {vgs:.4g} V is outside the table")
        if not (self._vsb_points[0] - 1e-9 <= vsb <= self._vsb_points[-1] + VSB_REACH):
            raise TableError(f"{self.name}: V_SB = {vsb:.4g} V is outside the table "
                             f"({self._vsb_points[0]:g} to {self._vsb_points[-1]:g} V)")
        if vds > self._vds_points[-1] + 1e-9:
            raise TableError(f"{self.name}: V_DS = {vds:.4g} V is above the table")
        position = (vgs - first_gate) / GATE_STEP
        lower = min(max(int(position), 0), len(self.gates) - 2)
        gate_fraction = min(max(position - lower, 0.0), 1.0)
        curves = self.curves[quantity]
        total = 0.0
        for index_vds, weight_vds in bracket(self._vds_points, vds):
            for index_vsb, weight_vsb in bracket(self._vsb_points, vsb, extend=True):
                weight = weight_vds * weight_vsb
                if weight:
                    below = curves.item(index_vds, index_vsb, lower)
                    above = curves.item(index_vds, index_vsb, lower + 1)
                    total += weight * (below + gate_fraction * (above - below))
        return math.exp(total) if quantity in LOGARITHMIC else total

    def current(self, vgs, vds, vsb=0.0):
        """Drain current in A; a negative V_DS swaps drain and source."""
        return self._current(vgs - self.shift, vds, vsb)

    def _current(self, vgs, vds, vsb):
        if vds < 0:
            return -self._current(vgs - vds, -vds, vsb + vds)
        lowest = float(self.gates[0])
        if vgs < lowest:
            # an off device: the table's subthreshold slope carried on below its first gate voltage
            edge = self._current(lowest, vds, vsb)
            slope = math.log(max(self._current(lowest + 0.05, vds, vsb), 1e-300) / max(edge, 1e-300)) / 0.05
            return edge * math.exp(max(slope, 1.0) * (vgs - lowest))
        smallest = float(self.vds_axis[0])
        if vds < smallest:
            return self._raw("id", vgs, smallest, vsb) * self.scale * vds / smallest
        return self._raw("id", vgs, vds, vsb) * self.scale

    def small_signal(self, vgs, vds, vsb=0.0):
        """gm, gds, gmb in S and the gate and drain-junction capacitances in F, at the bias point."""
        current = self.current(vgs, vds, vsb)
        vgs = vgs - self.shift
        vds_table = max(vds, float(self.vds_axis[0]))
        values = {name: self._raw(name, vgs, vds_table, vsb) * self.scale for name in ("gm", "gds", "gmb")}
        values["gds"] *= self.gds_ratio(values["gm"] / max(current, 1e-30))
        if vds < vds_table:
            # deep triode: the channel is a conductance of I_D / V_DS and gm falls with V_DS
            values["gds"] = current / max(vds, 1e-6)
            values["gm"] *= vds / vds_table
            values["gmb"] *= vds / vds_table
        for name in ("cgg", "cgs", "cgd"):
            values[name] = self._raw(name, vgs, vds_table, vsb) * self.capacitance_scale
        values["cdb"] = self._raw("cdb", vgs, vds_table, vsb) * self.width_um
        return values

    def gds_ratio(self, gm_id):
        """The width's gds/I_D ratio at this place on the gm/I_D curve, between its three readings."""
        if self._peak is None:
            middle = int(np.argmin(np.abs(self.vds_axis - self.vds_axis[-1] / 2)))
            # the slope of ln I_D, as widths.csv reads it; gm over I_D from two splines overshoots near V_GS = 0
            self._peak = float(np.max(np.gradient(self.curves["id"][middle, 0], self.gates)))
        share = gm_id / self._peak
        return float(np.interp(share, GDS_SHARES, self.gds_ratios[::-1]))

    def noise(self, vgs, vds, vsb, frequencies):
        """Drain noise current density in A^2/Hz at each frequency."""
        vgs = vgs - self.shift
        vds = max(vds, float(self.vds_axis[0]))
        thermal = self._raw("sid_thermal", vgs, vds, vsb) * self.scale
        flicker = self._raw("sid_flicker", vgs, vds, vsb) * self.flicker_scale
        exponent = self._raw("flicker_exponent", vgs, vds, vsb)
        return thermal + flicker / np.asarray(frequencies, dtype=float) ** exponent

    def vgs_for(self, current, vds, vsb=0.0, diode=False):
        """V_GS that carries `current`; with diode=True the drain sits on the gate."""
        low, high = max(float(self.gates[0]) + self.shift, 1e-3), float(self.gates[-1]) + min(self.shift, 0.0)
        offset = (lambda gate: self.current(gate, gate, vsb) - current) if diode else \
            (lambda gate: self.current(gate, vds, vsb) - current)
        if not current > 0 or offset(high) < 0:
            raise TableError(f"{self.name}: {current:.4g} A is beyond the table at L = {self.length_um:g} um")
        if offset(low) > 0:
            return low
        return float(brentq(offset, low, high, xtol=1e-7))


class _Curves(dict):
    """The table's quantities on the 1 mV gate grid at one length, each read from the splines when first asked."""

    def __init__(self, table, length_um, gates):
        super().__init__()
        self.table, self.log_length, self.gates = table, math.log(length_um), gates

    def __missing__(self, quantity):
        axes = self.table.axes
        values = np.empty((len(axes["vds"]), len(axes["vsb"]), len(self.gates)))
        for index_vds in range(len(axes["vds"])):
            for index_vsb in range(len(axes["vsb"])):
                spline = self.table._spline(quantity, index_vds, index_vsb)
                values[index_vds, index_vsb] = spline(self.log_length, self.gates)[0]
        if quantity in LOGARITHMIC and quantity not in LOG_FLOOR:
            values = np.log(np.maximum(values, GDS_FLOOR))
        self[quantity] = values
        return values


# curves of each table by length, dropped with the table
_CURVES = weakref.WeakKeyDictionary()


def _curves(table, length_um, gates):
    store = _CURVES.setdefault(table, {})
    key = round(length_um, 9)
    if key not in store:
        store[key] = _Curves(table, length_um, gates)
    return store[key]


class WidthCorrection:
    """Gate shift and current ratio of each width and length against the table's width, from widths.csv."""

    def __init__(self, path, device, corner):
        from .tables import _read_rows
        path, rows = _read_rows(path)
        header = ["device", "corner", "w_um", "l_um", "dvgs_mv", "current_ratio", "gds_ratio_weak",
                  "gds_ratio_moderate", "gds_ratio_strong"]
        if not rows or rows[0] != header:
            raise TableError(f"{path}: the header is not {','.join(header)}")
        mine = [row for row in rows[1:] if row[:2] == [device, corner]]
        short = [row for row in mine if len(row) != len(header)]
        if short:
            raise TableError(f"{path}: a row of {device} at {corner} holds {len(short[0])} fields, not {len(header)}")
        try:
            found = [[float(field) for field in row[2:]] for row in mine]
        except ValueError as error:
            raise TableError(f"{path}: {error}") from None
        if not found:
            raise TableError(f"{path}: no rows for {device} at {corner}")
        data = np.array(found)
        self.widths, self.lengths = np.unique(data[:, 0]), np.unique(data[:, 1])
        if len(np.unique(data[:, :2], axis=0)) != len(data) or len(data) != len(self.widths) * len(self.lengths) \
                or not np.all(np.isfinite(data)):
            raise TableError(f"{path}: the rows of {device} at {corner} do not fill a grid of widths and lengths")
        order = np.lexsort((data[:, 1], data[:, 0]))
        shape = (len(self.widths), len(self.lengths))
        self.shift = data[order, 2].reshape(shape) / 1000
        self.ratio = data[order, 3].reshape(shape)
        self.gds_ratio = data[order, 4:7].reshape(shape + (3,))

    def __call__(self, width_um, length_um):
        """(shift in V, current ratio, gds/I_D ratios in weak, moderate and strong inversion) at one finger
        width and length, bilinear in log W and log L."""
        totals = np.zeros(5)
        for index_w, weight_w in bracket(np.log(self.widths), math.log(width_um)):
            for index_l, weight_l in bracket(np.log(self.lengths), math.log(length_um)):
                weight = weight_w * weight_l
                totals += weight * np.concatenate(([self.shift[index_w, index_l], self.ratio[index_w, index_l]],
                                                   self.gds_ratio[index_w, index_l]))
        return float(totals[0]), float(totals[1]), tuple(float(value) for value in totals[2:])
