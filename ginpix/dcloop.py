"""The RCCM's DC operating point at one corner, solved from the gm/ID tables."""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from . import kits, tables, topology
from .devices import VSB_REACH, Device, WidthCorrection
from .tables import TableError

G4_STEP = 5e-3


class LoopError(ValueError):
    pass


@dataclass
class Solution:
    iin: float
    vout: float
    v_iin: float
    v_x: float
    v_g4: float
    v_e: float
    v_b: float
    v_a: float
    v_ibias: float
    i_s: float
    i_n1: float
    i_out: float
    i_n3: float
    i_n8: float
    i_p11: float
    bias: dict = field(default_factory=dict)
    tracking: bool = True

    @property
    def gain(self):
        return self.i_out / self.iin if self.iin > 0 else float("nan")

    @property
    def vsd_p1(self):
        return self.bias["vdd"] - self.v_a

    @property
    def vsd_p2(self):
        return self.bias["vdd"] - self.v_b

    @property
    def vsd_p4(self):
        return self.v_b - self.v_g4

    @property
    def vsd_p11(self):
        return self.bias["vdd"] - self.v_g4


class Block:
    """The sized block at one corner: every device read from that corner's tables."""

    def __init__(self, kit_name, data, corner, root=".", cache=None, vdd=None):
        self.kit = kits.kit(kit_name)
        self.corner = corner
        self.vdd = self.kit.vdd if vdd is None else vdd
        self.data = data
        self.i_ref = data["i_ref_ua"] * 1e-6
        self.cache = {} if cache is None else cache
        names = {"n": self.kit.nmos, "p": self.kit.pmos}
        self.devices = {}
        for device in topology.DEVICES:
            size = data["devices"][device.name]
            key = (self.kit.name, corner, device.polarity, size["w_um"], size["l_um"], size["fingers"],
                   size["units"], size.get("series", 1))
            if key not in self.cache:
                table, correction = self._table(root, names[device.polarity])
                self.cache[key] = Device(table, size["w_um"], size["l_um"], count=size["units"],
                                         series=size.get("series", 1),
                                         correction=correction(size["w_um"] / size["fingers"], size["l_um"]))
            self.devices[device.name] = self.cache[key]
        stack = tuple((name, tuple(sorted(data["devices"][name].items()))) for name in ("P1", "P2", "P3", "P4"))
        self.stack_key = (self.kit.name, corner, self.vdd, data["i_ref_ua"], stack)
        self._bias = self.cache.get(("bias",) + self.stack_key)
        self._pull_up = self.cache.get(("pull_up",) + self.stack_key)

    def _table(self, root, device):
        key = ("table", self.kit.name, self.corner, device)
        if key not in self.cache:
            widths = tables.path_for(self.kit.name, device, self.corner, root).with_name("widths.csv")
            self.cache[key] = (tables.load(self.kit.name, device, self.corner, root),
                               WidthCorrection(widths, device, self.corner))
        return self.cache[key]

    def __getitem__(self, name):
        return self.devices[name]

    # reference stack: P1 over P3, both gates on IBIAS, I_REF sunk from IBIAS
    def bias(self):
        if self._bias is None:
            p1, p3, vdd, i_ref = self["P1"], self["P3"], self.vdd, self.i_ref

            def ibias_for(v_a):
                # P3 is diode-connected between A and IBIAS
                return v_a - p3.vgs_for(i_ref, 0.0, vdd - v_a, diode=True)

            def offset(v_a):
                return p1.current(vdd - ibias_for(v_a), vdd - v_a) - i_ref

            v_a = _scan(offset, vdd - 1e-4, vdd - 0.9, "the reference stack (P1, P3)")
            self._bias = {"v_a": v_a, "v_ibias": ibias_for(v_a), "vdd": vdd}
            self.cache[("bias",) + self.stack_key] = self._bias
        return self._bias

    def standing_current(self, v_iin):
        """P5's current into IIN."""
        return self["P5"].current(self.vdd - self.bias()["v_ibias"], self.vdd - v_iin)

    def pull_up(self):
        """The P2/P4 stack's current into G4 against V(G4), tabulated once a corner."""
        if self._pull_up is None:
            p2, p4, vdd = self["P2"], self["P4"], self.vdd
            v_ibias = self.bias()["v_ibias"]
            gates = np.arange(0.0, vdd + G4_STEP / 2, G4_STEP)
            currents, middles = np.empty_like(gates), np.empty_like(gates)
            for index, v_g4 in enumerate(gates):
                def offset(v_b):
                    return p2.current(vdd - v_ibias, vdd - v_b) - p4.current(v_b - v_ibias, v_b - v_g4, vdd - v_b)
                if v_g4 >= vdd - 1e-9:
                    v_b = vdd
                else:
                    v_b = _solve(offset, max(v_g4, v_ibias), vdd, "the output bias stack (P2, P4)")
                middles[index] = v_b
                currents[index] = p2.current(vdd - v_ibias, vdd - v_b)
            self._pull_up = (gates, currents, middles)
            self.cache[("pull_up",) + self.stack_key] = self._pull_up
        return self._pull_up

    def diode_input(self, iin):
        """V(IIN): N1 diode-connected carries I_IN and P5's standing current."""
        n1 = self["N1"]

        def offset(v_iin):
            return n1.current(v_iin, v_iin) - iin - self.standing_current(v_iin)

        return _solve(offset, 1e-3, self.vdd - 1e-3, f"N1 at I_IN = {iin:g} A")

    def tracking(self, v_iin):
        """V(E) where P10 carries N8's current, with N8's gate on IIN."""
        n8, p10, vdd = self["N8"], self["P10"], self.vdd

        def offset(v_e):
            return p10.current(vdd - v_e, vdd - v_e) - n8.current(v_iin, v_e)

        return _solve(offset, 1e-4, vdd - 1e-4, f"the tracking mirror (N8, P10) at V(IIN) = {v_iin:.4g} V")

    def g4_for(self, v_x, v_e=None):
        """V(G4) where N3, its gate at v_x, sinks what the P2/P4 stack and P11 (its gate at v_e) feed in.

        With v_e None the tracking mirror is left out, which is the paper's fixed bias (k = 0)."""
        gates, currents, _ = self.pull_up()
        n3, p11, vdd = self["N3"], self["P11"], self.vdd

        def offset(v_g4):
            fed = float(np.interp(v_g4, gates, currents))
            if v_e is not None:
                fed += p11.current(vdd - v_e, vdd - v_g4)
            return fed - n3.current(v_x, v_g4)
        if offset(0.0) <= 0:
            return 0.0
        if offset(vdd) >= 0:
            return vdd
        return float(brentq(offset, 0.0, vdd, xtol=1e-7))

    def solve(self, iin, vout, paper=False):
        """Node voltages and currents at one input current and output voltage.

        With paper=True N3 runs on I_B0 alone, the paper's fixed bias (k = 0)."""
        n2, n3, n4, n8, p11 = self["N2"], self["N3"], self["N4"], self["N8"], self["P11"]
        gates, _, middles = self.pull_up()
        bias = self.bias()
        v_iin = self.diode_input(iin)
        v_e = None if paper else self.tracking(v_iin)

        def balance(v_x):
            v_g4 = self.g4_for(v_x, v_e)
            return n4.current(v_g4 - v_x, vout - v_x, v_x) - n2.current(v_iin, v_x)

        upper = min(vout, self.vdd, float(n4.vsb_axis[-1]) + VSB_REACH) - 1e-6
        if upper <= 2e-3:
            raise LoopError(f"V_OUT = {vout:g} V leaves no room for N4")
        v_x = _solve(balance, 1e-3, upper, f"the regulation loop at V_OUT = {vout:g} V")
        v_g4 = self.g4_for(v_x, v_e)
        v_b = float(np.interp(v_g4, gates, middles))
        if paper:
            i_n8 = i_p11 = 0.0
        else:
            i_n8 = n8.current(v_iin, v_e)
            i_p11 = p11.current(self.vdd - v_e, self.vdd - v_g4)
        i_s = self.standing_current(v_iin)
        return Solution(iin=iin, vout=vout, v_iin=v_iin, v_x=v_x, v_g4=v_g4,
                        v_e=float("nan") if paper else v_e, v_b=v_b, v_a=bias["v_a"],
                        v_ibias=bias["v_ibias"], i_s=i_s, i_n1=iin + i_s, i_out=n2.current(v_iin, v_x),
                        i_n3=n3.current(v_x, v_g4), i_n8=i_n8, i_p11=i_p11, bias=bias, tracking=not paper)

    def bias_points(self, solution):
        """Each device's V_GS, V_DS and V_SB (magnitudes) at a solution of the tracking loop."""
        s, vdd = solution, self.vdd
        if not s.tracking:
            raise LoopError("the paper's fixed bias leaves N8, P10 and P11 out, so it has no small-signal model")
        return {
            "N1": (s.v_iin, s.v_iin, 0.0),
            "N2": (s.v_iin, s.v_x, 0.0),
            "N3": (s.v_x, s.v_g4, 0.0),
            "N4": (s.v_g4 - s.v_x, s.vout - s.v_x, s.v_x),
            "N8": (s.v_iin, s.v_e, 0.0),
            "P1": (vdd - s.v_ibias, vdd - s.v_a, 0.0),
            "P3": (s.v_a - s.v_ibias, s.v_a - s.v_ibias, vdd - s.v_a),
            "P2": (vdd - s.v_ibias, vdd - s.v_b, 0.0),
            "P4": (s.v_b - s.v_ibias, s.v_b - s.v_g4, vdd - s.v_b),
            "P10": (vdd - s.v_e, vdd - s.v_e, 0.0),
            "P11": (vdd - s.v_e, vdd - s.v_g4, 0.0),
            "P5": (vdd - s.v_ibias, vdd - s.v_iin, 0.0),
        }

    def small_signal(self, solution):
        """gm, gds, gmb and capacitances of every device at a solution."""
        return {name: self[name].small_signal(*point) for name, point in self.bias_points(solution).items()}


def _solve(function, low, high, what):
    try:
        f_low, f_high = function(low), function(high)
    except TableError as error:
        raise LoopError(f"{what}: {error}") from None
    if f_low * f_high > 0:
        raise LoopError(f"{what}: no solution between {low:.4g} and {high:.4g} V")
    try:
        return float(brentq(function, low, high, xtol=1e-7))
    except TableError as error:
        raise LoopError(f"{what}: {error}") from None


def _scan(function, start, stop, what, steps=90):
    """The root nearest `start`, found by stepping towards `stop` until the sign changes.

    A point that falls outside the tables ends the scan, because the circuit can't sit there."""
    points = np.linspace(start, stop, steps + 1)
    try:
        previous = function(points[0])
    except TableError as error:
        raise LoopError(f"{what}: {error}") from None
    for low, high in zip(points[:-1], points[1:]):
        try:
            value = function(high)
        except TableError:
            break
        if previous == 0:
            return float(low)
        if previous * value <= 0:
            return _solve(function, min(low, high), max(low, high), what)
        previous = value
    raise LoopError(f"{what}: no solution between {stop:.4g} and {start:.4g} V")
