"""Relations of the RCCM, written once in sympy and lambdified to numpy."""

import numpy as np
import sympy as sp

from .topology import DEVICES


class RelationError(ValueError):
    pass


def _relation(name, arguments, build):
    """Lambdified sympy expression, called with the names in arguments."""
    symbols = sp.symbols(arguments, seq=True)
    expression = build(*symbols)
    function = sp.lambdify(symbols, expression, "numpy")
    function.__name__ = function.__qualname__ = name
    function.expression = expression
    return function


# paper's eqs. 1 to 5 as printed
gain_eq1 = _relation(
    "gain_eq1", "ratio lam vds1 vds2",
    lambda ratio, lam, vds1, vds2: ratio * (1 + lam * vds2) / (1 + lam * vds1))
vds_square_law = _relation(
    "vds_square_law", "current length width kprime vt",
    lambda current, length, width, kprime, vt: sp.sqrt(2 * current * length / (kprime * width)) + vt)
vout_min_eq5 = _relation(
    "vout_min_eq5", "i_b l3 w3 i_o l4 w4 kprime vt",
    lambda i_b, l3, w3, i_o, l4, w4, kprime, vt:
        sp.sqrt(2 * i_b * l3 / (kprime * w3)) + sp.sqrt(2 * i_o * l4 / (kprime * w4)) - vt)
vout_min_tables = _relation("vout_min_tables", "vgs3 vdsat4", lambda vgs3, vdsat4: vgs3 + vdsat4)


# paper's eqs. 6 to 8 as printed
# The printed N3 and P factor has no square in its denominator and no loop gain.
# We keep it that way because it is printed beside our figures, never used for sizing.
def _noise_paper(s_n1, s_n2, s_n3, s_n4, s_p1, s_p2, s_p3, s_p4,
                 gm_n1, gm_n2, gm_n4, gm_p1, gm_p2, gm_p3, gm_p4, ro2, ro3, ro4):
    g4_factor = gm_n4**2 * ro3**2 / (ro2 * (gm_n4 + 1 / ro4) + 1)
    noise_n = s_n2 + s_n4 + gm_n2**2 / gm_n1**2 * s_n1 + g4_factor * s_n3
    noise_p = g4_factor * (s_p2 + s_p4 + gm_p2**2 / gm_p1**2 * s_p1 + gm_p4**2 / gm_p3**2 * s_p3)
    return noise_n, noise_p, noise_n + noise_p


noise_paper = _relation(
    "noise_paper",
    "s_n1 s_n2 s_n3 s_n4 s_p1 s_p2 s_p3 s_p4 gm_n1 gm_n2 gm_n4 gm_p1 gm_p2 gm_p3 gm_p4 ro2 ro3 ro4",
    _noise_paper)

# closed forms for the output resistance and the input pole
cascode_resistance = _relation(
    "cascode_resistance", "gm gmb gds gds_lower",
    lambda gm, gmb, gds, gds_lower: 1 / gds + 1 / gds_lower + (gm + gmb) / (gds * gds_lower))
rout_regulated = _relation(
    "rout_regulated", "ro2 ro3 ro4 gm3 gm4 r_up",
    lambda ro2, ro3, ro4, gm3, gm4, r_up: ro4 * (1 + gm4 * ro2 * (1 + gm3 * ro3 * r_up / (ro3 + r_up))))
pole_hz = _relation("pole_hz", "gm1 gds1 c_in", lambda gm1, gds1, c_in: (gm1 + gds1) / (2 * sp.pi * c_in))

# noise band of finding F4
noise_band_hz = _relation("noise_band_hz", "f3db", lambda f3db: sp.pi / 2 * f3db)
single_pole_fraction = _relation(
    "single_pole_fraction", "upper_over_f3db", lambda upper_over_f3db: sp.atan(upper_over_f3db) / upper_over_f3db)

# THD rule of finding F1
thd_weak_inversion = _relation(
    "thd_weak_inversion", "frequency c_in gm1",
    lambda frequency, c_in, gm1: sp.Rational(3, 10) * 2 * sp.pi * frequency * c_in / gm1)


def integrate_spectrum(frequencies, density):
    """Trapezoid integral of a density over its own frequency grid."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 2:
        raise RelationError(
            f"spectrum needs two or more points and one density a frequency, got {frequencies.shape} and {density.shape}")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise RelationError("spectrum holds a value that is not finite")
    if np.any(np.diff(frequencies) <= 0):
        raise RelationError("spectrum frequencies must rise strictly")
    return float(np.trapezoid(density, frequencies))


# small-signal model from Kirchhoff's current law
# Every device brings its gate-source, gate-drain, gate-bulk and drain-bulk capacitances, and the detector
# loads IIN, so both loops (X to G4, and IIN through E to G4) carry their own poles.
NODES = ("IIN", "X", "G4", "E", "IOUT", "A", "B", "IBIAS")
CAPACITANCES = ("cgs", "cgd", "cgb", "cdb")
PARAMETERS = (tuple(f"{kind}_{device.name}" for device in DEVICES for kind in ("gm", "gmb", "gds") + CAPACITANCES)
              + ("c_det",))


def _channel(device, volts, values):
    """Channel current with the node it leaves and the node it enters."""
    gm, gmb, gds = (values[f"{kind}_{device.name}"] for kind in ("gm", "gmb", "gds"))
    drain, gate, source, body = (volts[net] for net in (device.drain, device.gate, device.source, device.body))
    if device.polarity == "n":
        return gm * (gate - source) + gmb * (body - source) + gds * (drain - source), device.drain, device.source
    return gm * (source - gate) + gmb * (source - body) + gds * (source - drain), device.source, device.drain


def _build_admittance():
    volts = {node: sp.Symbol(f"v_{node}") for node in NODES}
    volts.update(VDD=0, VSS=0)
    values = {name: sp.Symbol(name) for name in PARAMETERS}
    s = sp.Symbol("s")

    # Currents leaving each node. A noise source runs the same way as its channel
    # current, drain to source in an nfet and source to drain in a pfet.
    leaving = dict.fromkeys(NODES, 0)
    sources = np.zeros((len(NODES), len(DEVICES)))
    for column, device in enumerate(DEVICES):
        channel, origin, target = _channel(device, volts, values)
        for net, sign in ((origin, 1), (target, -1)):
            if net in leaving:
                leaving[net] += sign * channel
                sources[NODES.index(net), column] = -sign
        pairs = {"cgs": (device.gate, device.source), "cgd": (device.gate, device.drain),
                 "cgb": (device.gate, device.body), "cdb": (device.drain, device.body)}
        for kind, (one, other) in pairs.items():
            current = s * values[f"{kind}_{device.name}"] * (volts[one] - volts[other])
            if one in leaving:
                leaving[one] += current
            if other in leaving:
                leaving[other] -= current
    leaving["IIN"] += s * values["c_det"] * volts["IIN"]

    matrix = sp.Matrix([leaving[node] for node in NODES]).jacobian([volts[node] for node in NODES])
    arguments = [values[name] for name in PARAMETERS]
    return (sp.lambdify(arguments, matrix.subs(s, 0), "numpy"),
            sp.lambdify(arguments, matrix.diff(s), "numpy"), sources)


_CONDUCTANCE, _CAPACITANCE, _NOISE_SOURCES = _build_admittance()
_OUT = NODES.index("IOUT")
_HELD = [index for index in range(len(NODES)) if index != _OUT]


def _values(params, values):
    merged = {**(params or {}), **values}
    missing = [name for name in PARAMETERS if name not in merged]
    unknown = sorted(set(merged) - set(PARAMETERS))
    if missing or unknown:
        raise RelationError(f"small-signal parameters missing {missing}, unknown {unknown}")
    numbers = []
    for name in PARAMETERS:
        try:
            number = float(merged[name])
        except (TypeError, ValueError):
            raise RelationError(f"{name} is not a number: {merged[name]!r}") from None
        if not np.isfinite(number):
            raise RelationError(f"{name} is not finite: {number}")
        numbers.append(number)
    return numbers


def _admittance(numbers, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return (np.asarray(_CONDUCTANCE(*numbers), dtype=complex)
            + 1j * omega[..., None, None] * np.asarray(_CAPACITANCE(*numbers), dtype=float))


def _output_current(numbers, frequency, injected):
    """I_OUT into the pin with IOUT held at AC ground, one column an injection."""
    matrix = _admittance(numbers, frequency)
    reduced = matrix[..., _HELD, :][..., :, _HELD]
    volts = np.linalg.solve(reduced, np.broadcast_to(injected[_HELD], reduced.shape[:-2] + injected[_HELD].shape))
    return np.einsum("...j,...jk->...k", matrix[..., _OUT, _HELD], volts) - injected[_OUT]


def rout(params=None, **values):
    """Small-signal resistance at IOUT at DC, IIN loaded only by its own devices."""
    matrix = _admittance(_values(params, values), 0.0).real
    test = np.zeros(len(NODES))
    test[_OUT] = 1.0
    return float(np.linalg.solve(matrix, test)[_OUT])


def current_gain(params=None, frequency=0.0, **values):
    """Complex I_OUT / I_IN with IOUT at AC ground, I_IN flowing into IIN."""
    injected = np.zeros((len(NODES), 1))
    injected[NODES.index("IIN"), 0] = 1.0
    return _output_current(_values(params, values), frequency, injected)[..., 0]


def noise_gains(params=None, frequency=0.0, **values):
    """Power gain from each device's channel noise current to I_OUT, IOUT at AC ground."""
    gains = np.abs(_output_current(_values(params, values), frequency, _NOISE_SOURCES)) ** 2
    return {device.name: gains[..., column] for column, device in enumerate(DEVICES)}


PEAKING_SPAN_HZ = (1e3, 1e10)
PEAKING_POINTS = 400


def peaking_db(params=None, **values):
    """The largest rise of |I_OUT / I_IN| above its DC value, in dB (0 where it never rises)."""
    frequencies = np.logspace(*np.log10(PEAKING_SPAN_HZ), PEAKING_POINTS)
    gains = np.abs(current_gain(params, frequencies, **values))
    dc = abs(current_gain(params, 0.0, **values))
    return max(0.0, float(20 * np.log10(np.max(gains) / dc)))


STEP_SPAN_S = (1e-11, 1e-3)
STEP_POINTS = 3000


def step_overshoot_pct(params=None, **values):
    """Overshoot of I_OUT in % of its final value for a small step of I_IN, from the linear model.

    The node voltages follow C dv/dt + G v = b, solved through the eigenvalues of C^-1 G, and the output
    current is read from the conductance row at IOUT."""
    numbers = _values(params, values)
    conductance = np.asarray(_CONDUCTANCE(*numbers), dtype=float)
    capacitance = np.asarray(_CAPACITANCE(*numbers), dtype=float)
    held = np.ix_(_HELD, _HELD)
    g, c = conductance[held], capacitance[held]
    drive = np.zeros(len(_HELD))
    drive[_HELD.index(NODES.index("IIN"))] = 1.0
    try:
        final = np.linalg.solve(g, drive)
        rates, vectors = np.linalg.eig(-np.linalg.solve(c, g))
    except np.linalg.LinAlgError as error:
        raise RelationError(f"the linear model can't be stepped: {error}") from None
    if np.any(rates.real >= 0):
        raise RelationError("the linear model has a pole in the right half-plane")
    weights = np.linalg.solve(vectors, -final)
    times = np.logspace(*np.log10(STEP_SPAN_S), STEP_POINTS)
    volts = final[:, None] + (vectors @ (weights[:, None] * np.exp(rates[:, None] * times[None, :]))).real
    row = conductance[_OUT, _HELD]
    output = row @ volts
    settled = row @ final
    return max(0.0, float(100 * (np.max(output / settled) - 1)))
