"""Lookup in the committed gm/ID tables: interpolation in L, V_GS, V_DS and V_SB, and V_GS at a given gm/I_D."""

import bisect
import csv
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq

from . import kits
from .sweeps import TABLE_COLUMNS

AXES = ("l", "vgs", "vds", "vsb")
AXIS_NAMES = {"l": "L", "vgs": "V_GS", "vds": "V_DS", "vsb": "V_SB"}
AXIS_UNITS = {"l": "um", "vgs": "V", "vds": "V", "vsb": "V"}
EDGE = 1e-9
# quantities interpolated on a log scale, floored so that an off device still has a logarithm
LOG_FLOOR = {"id": 1e-30, "gds_id": 1e-12, "sid_thermal": 1e-45, "sid_flicker": 1e-45}


class TableError(ValueError):
    pass


def path_for(kit_name, device, corner, root="."):
    return Path(root) / "tables" / kit_name / f"{device}_{corner}.csv"


def _read_rows(path, numbered=False):
    """The CSV rows of a file without its '#' lines, each with its line number in the file if asked."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = [(number, line) for number, line in enumerate(handle, start=1) if not line.startswith("#")]
    rows = list(zip([number for number, _ in lines], csv.reader([line for _, line in lines])))
    return path, (rows if numbered else [row for _, row in rows])


def bracket(axis, value, extend=False):
    """The two grid points around a value and their weights for linear interpolation.

    With extend=True a value past the last point is extrapolated along the last two."""
    count = len(axis)
    if count == 1:
        return [(0, 1.0)]
    upper = min(max(bisect.bisect_right(axis, value), 1), count - 1)
    below, above = axis[upper - 1], axis[upper]
    fraction = (value - below) / (above - below)
    fraction = max(fraction, 0.0) if extend else min(max(fraction, 0.0), 1.0)
    return [(upper - 1, 1.0 - fraction), (upper, fraction)]


class Table:
    """One device at one corner, per micron of width."""

    def __init__(self, path, width_um):
        path, rows = _read_rows(path)
        self.path = path
        self.width_um = width_um
        if not rows or tuple(rows[0]) != TABLE_COLUMNS:
            raise TableError(f"{path}: the header is not {','.join(TABLE_COLUMNS)}")
        try:
            data = np.array([[float(field) for field in row] for row in rows[1:]], dtype=float)
        except ValueError as error:
            raise TableError(f"{path}: {error}") from None
        if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != len(TABLE_COLUMNS):
            raise TableError(f"{path}: every row must hold {len(TABLE_COLUMNS)} numbers")
        if not np.all(np.isfinite(data)):
            raise TableError(f"{path}: holds a value that is not a finite number")

        self.axes = {name: np.unique(data[:, index]) for index, name in enumerate(AXES)}
        shape = tuple(len(self.axes[name]) for name in AXES)
        if data.shape[0] != math.prod(shape):
            raise TableError(f"{path}: {data.shape[0]} rows do not fill the grid of {' x '.join(map(str, shape))}")
        order = np.lexsort([data[:, index] for index in reversed(range(len(AXES)))])
        data = data[order]
        for index, name in enumerate(AXES):
            expected = np.broadcast_to(
                self.axes[name].reshape([-1 if axis == index else 1 for axis in range(len(AXES))]), shape).ravel()
            if not np.array_equal(data[:, index], expected):
                raise TableError(f"{path}: the {AXIS_NAMES[name]} column does not follow a full grid")
        for name in ("l", "vgs"):
            if len(self.axes[name]) < 4:
                raise TableError(f"{path}: {AXIS_NAMES[name]} needs at least four points")
        if np.any(data[:, TABLE_COLUMNS.index("id")] < 0) or np.any(data[:, TABLE_COLUMNS.index("cgg")] <= 0):
            raise TableError(f"{path}: a negative current or a gate capacitance that is not positive")

        self.grid = {name: data[:, TABLE_COLUMNS.index(name)].reshape(shape) / self._per_width(name)
                     for name in TABLE_COLUMNS[len(AXES):]}
        current = np.maximum(self.grid["id"], LOG_FLOOR["id"])
        self.grid["gm_id"] = self.grid["gm"] / current
        self.grid["gds_id"] = self.grid["gds"] / current
        self._splines = {}

    def _per_width(self, name):
        return 1.0 if name in ("vth", "flicker_exponent") else self.width_um

    def _check(self, name, value):
        axis = self.axes[name]
        if not (axis[0] - EDGE <= value <= axis[-1] + EDGE) or not math.isfinite(value):
            raise TableError(f"{self.path.name}: {AXIS_NAMES[name]} = {value:.9g} {AXIS_UNITS[name]} is outside "
                             f"the table ({axis[0]:g} to {axis[-1]:g} {AXIS_UNITS[name]})")
        return min(max(value, axis[0]), axis[-1])

    def _spline(self, quantity, index_vds, index_vsb):
        key = (quantity, index_vds, index_vsb)
        if key not in self._splines:
            values = self.grid[quantity][:, :, index_vds, index_vsb]
            if quantity in LOG_FLOOR:
                values = np.log(np.maximum(values, LOG_FLOOR[quantity]))
            self._splines[key] = RectBivariateSpline(np.log(self.axes["l"]), self.axes["vgs"], values, kx=3, ky=3)
        return self._splines[key]

    def value(self, quantity, l, vgs, vds, vsb=0.0):
        """A table quantity per micron of width (vth, gm/I_D and gds/I_D as they are) at one point."""
        if quantity not in self.grid:
            raise TableError(f"{self.path.name}: no quantity '{quantity}'")
        l, vgs = self._check("l", l), self._check("vgs", vgs)
        vds, vsb = self._check("vds", vds), self._check("vsb", vsb)
        total = 0.0
        for index_vds, weight_vds in bracket(self.axes["vds"], vds):
            for index_vsb, weight_vsb in bracket(self.axes["vsb"], vsb):
                weight = weight_vds * weight_vsb
                if weight:
                    total += weight * float(self._spline(quantity, index_vds, index_vsb)(math.log(l), vgs)[0, 0])
        return math.exp(total) if quantity in LOG_FLOOR else total

    def gm_id(self, l, vgs, vds, vsb=0.0):
        return self.value("gm_id", l, vgs, vds, vsb)

    def id_w(self, l, vgs, vds, vsb=0.0):
        return self.value("id", l, vgs, vds, vsb)

    def gds_id(self, l, vgs, vds, vsb=0.0):
        return self.value("gds_id", l, vgs, vds, vsb)

    def cgg_w(self, l, vgs, vds, vsb=0.0):
        return self.value("cgg", l, vgs, vds, vsb)

    def noise_w(self, l, vgs, vds, vsb, frequency):
        """Drain noise current density per micron of width, in A^2/Hz, from the fitted parts."""
        if not frequency > 0:
            raise TableError(f"{self.path.name}: frequency {frequency!r} Hz is not positive")
        thermal = self.value("sid_thermal", l, vgs, vds, vsb)
        flicker = self.value("sid_flicker", l, vgs, vds, vsb)
        exponent = self.value("flicker_exponent", l, vgs, vds, vsb)
        return thermal + flicker / frequency ** exponent

    def _gate_scan(self, quantity, l, vds, vsb, step):
        self._check("l", l)
        self._check("vds", vds)
        self._check("vsb", vsb)
        axis = self.axes["vgs"]
        gates = np.linspace(axis[0], axis[-1], int(round((axis[-1] - axis[0]) / step)) + 1)
        return gates, np.array([self.value(quantity, l, gate, vds, vsb) for gate in gates])

    def _crossing(self, quantity, l, vds, vsb, gates, values, target, index):
        """V_GS where a quantity meets the target between gates[index - 1] and gates[index]."""
        if index == 0:
            return float(gates[0])
        if quantity in LOG_FLOOR:
            offset = lambda gate: math.log(self.value(quantity, l, gate, vds, vsb)) - math.log(target)
        else:
            offset = lambda gate: self.value(quantity, l, gate, vds, vsb) - target
        return float(brentq(offset, gates[index - 1], gates[index], xtol=1e-7))

    def peak_gm_id(self, l, vds, vsb=0.0, step=1e-3):
        """The largest gm/I_D over V_GS, and the V_GS where it falls."""
        gates, curve = self._gate_scan("gm_id", l, vds, vsb, step)
        peak = int(np.argmax(curve))
        return float(curve[peak]), float(gates[peak])

    def vgs_at(self, gm_id, l, vds, vsb=0.0, step=1e-3):
        """V_GS at which the device has the given gm/I_D, on the side of the curve above its peak."""
        gates, curve = self._gate_scan("gm_id", l, vds, vsb, step)
        peak = int(np.argmax(curve))
        falling, values = gates[peak:], curve[peak:]
        if gm_id > values[0]:
            raise TableError(f"{self.path.name}: gm/I_D = {gm_id:g} /V is above the largest, {values[0]:.4g} /V, "
                             f"at L = {l:g} um")
        if gm_id < values[-1]:
            raise TableError(f"{self.path.name}: gm/I_D = {gm_id:g} /V is below the smallest, {values[-1]:.4g} /V, "
                             f"at L = {l:g} um and V_GS = {falling[-1]:g} V")
        return self._crossing("gm_id", l, vds, vsb, falling, values, gm_id, int(np.argmax(values <= gm_id)))

    def vgs_for_current(self, id_w, l, vds, vsb=0.0, step=1e-3):
        """V_GS at which the device first carries the given current per micron of width."""
        gates, currents = self._gate_scan("id", l, vds, vsb, step)
        reached = np.nonzero(currents >= id_w)[0]
        if not id_w > 0 or len(reached) == 0 or currents[0] > id_w:
            raise TableError(f"{self.path.name}: I_D/W = {id_w:g} A/um is outside {currents.min():.3g} to "
                             f"{currents.max():.3g} A/um at L = {l:g} um")
        return self._crossing("id", l, vds, vsb, gates, currents, id_w, int(reached[0]))


def load(kit_name, device, corner, root="."):
    kit = kits.kit(kit_name)
    kit.device(device)
    kits.corner(corner)
    return Table(path_for(kit.name, device, corner, root), kit.grid.width_um)


def pelgrom(kit_name, device, corner, root="."):
    """The fitted A of V_th in mV um and of beta in % um for one device and corner."""
    kit = kits.kit(kit_name)
    path, rows = _read_rows(Path(root) / "tables" / kit.name / "pelgrom.csv")
    header = ["device", "corner", "a_vth_mv_um", "a_beta_pct_um", "worst_residual_vth_pct", "worst_residual_beta_pct"]
    if not rows or rows[0] != header:
        raise TableError(f"{path}: the header is not {','.join(header)}")
    found = [row for row in rows[1:] if row[:2] == [device, corner]]
    if len(found) != 1:
        raise TableError(f"{path}: {len(found)} rows for {device} at {corner}, expected one")
    try:
        a_vth, a_beta = float(found[0][2]), float(found[0][3])
    except (ValueError, IndexError):
        raise TableError(f"{path}: the row of {device} at {corner} is not two numbers") from None
    if not (a_vth > 0 and a_beta > 0 and math.isfinite(a_vth) and math.isfinite(a_beta)):
        raise TableError(f"{path}: the coefficients of {device} at {corner} are not positive numbers")
    return a_vth, a_beta


# A rebuilt value may differ from the committed one by this fraction of itself (two units in the fifth
# printed digit), or by the floor of its column, whichever is larger. The floors sit far below anything the engine reads, such as the current of an
# off device or the capacitance of a few electrons.
RELATIVE_TOLERANCE = 2e-4
FLOORS = {"id": 1e-15, "gm": 1e-15, "gds": 1e-15, "gmb": 1e-15, "vth": 1e-6, "cgg": 1e-21, "cgs": 1e-21,
          "cgd": 1e-21, "cdb": 1e-21, "sid_thermal": 1e-34, "sid_flicker": 1e-34, "flicker_exponent": 0.02,
          "sigma_dvth_mv": 1e-6, "sigma_dbeta_pct": 1e-6, "a_vth_mv_um": 1e-6,
          "a_beta_pct_um": 1e-6, "worst_residual_vth_pct": 1e-3, "worst_residual_beta_pct": 1e-3}
KEY_COLUMNS = {"device", "corner", "l", "vgs", "vds", "vsb", "w_um", "l_um", "pairs"}


def _csv(path):
    path, rows = _read_rows(path, numbered=True)
    if not rows:
        raise TableError(f"{path} holds no header")
    return rows[0][1], rows[1:]


def compare(committed, built):
    """Every difference between two table folders beyond the tolerance, as one line each."""
    committed, built = Path(committed), Path(built)
    for folder in (committed, built):
        if not folder.is_dir():
            raise TableError(f"{folder} is missing")
    names = sorted(path.name for path in committed.glob("*.csv"))
    if not names:
        raise TableError(f"{committed} holds no table")
    found = sorted(path.name for path in built.glob("*.csv"))
    differences = [f"{name}: not rebuilt" for name in names if name not in found]
    differences += [f"{name}: rebuilt but not committed" for name in found if name not in names]
    for name in names:
        if name not in found:
            continue
        header, rows = _csv(committed / name)
        header_built, rows_built = _csv(built / name)
        if header != header_built:
            differences.append(f"{name}: the columns differ")
            continue
        if len(rows) != len(rows_built):
            differences.append(f"{name}: {len(rows)} rows committed, {len(rows_built)} rebuilt")
            continue
        for (line, row), (_, row_built) in zip(rows, rows_built):
            if len(row) != len(header) or len(row_built) != len(header):
                raise TableError(f"{name}:{line}: expected {len(header)} fields")
            for column, old, new in zip(header, row, row_built):
                if column in KEY_COLUMNS:
                    if old != new:
                        differences.append(f"{name}:{line}: {column} is {new}, committed {old}")
                    continue
                try:
                    a, b = float(old), float(new)
                except ValueError:
                    raise TableError(f"{name}:{line}: {column} is not a number") from None
                if not (math.isfinite(a) and math.isfinite(b)):
                    raise TableError(f"{name}:{line}: {column} is not a finite number")
                if abs(a - b) > max(RELATIVE_TOLERANCE * max(abs(a), abs(b)), FLOORS.get(column, 0.0)):
                    differences.append(f"{name}:{line}: {column} is {new}, committed {old}")
    return differences
