"""Predicted figures of every row of the specification, from the solved DC loop and the relations."""

import math

import numpy as np

from . import area, kits, relations, tables
from .topology import GAIN
from .dcloop import Block, LoopError

DETECTOR_F = 0.5e-12
GAIN_CURRENT = 5e-6
ROUT_CURRENT = 1e-6
THD_CURRENTS = (50e-9, 500e-9, 5e-6, 10e-6)
THD_FREQUENCY = 1e4
THD_MODULATION = 0.5
THD_HARMONICS = 10
THD_PERIODS = 2
# steps a period: at least this many, and at least four a time constant of the input node
THD_STEPS = 1000
THD_STEPS_A_TIME_CONSTANT = 4
COMPLIANCE_FLOOR_V = 0.75
COMPLIANCE_LIMIT_PCT = 1.0
COMPLIANCE_STEP_V = 0.05
NOISE_START_HZ = 1.0
NOISE_POINTS = 400
MC_SIGMAS = 3
# the GDS bounding box that sign-off measures holds the implants, which reach past Magic's box
IMPLANT_REACH_UM = {"width": 0.125, "height": 0.25}


def vout_mid(kit):
    return (COMPLIANCE_FLOOR_V + kit.vdd) / 2


def input_capacitance(block, solution, small):
    """C_in: the detector, the gates of N1 and N2, and the drain junctions of N5 and P5 at IIN."""
    return DETECTOR_F + small["N1"]["cgg"] + small["N2"]["cgg"] + small["N5"]["cdb"] + small["P5"]["cdb"]


def parameters(block, solution):
    small = block.small_signal(solution)
    values = {f"{kind}_{name}": small[name][kind] for name in small for kind in ("gm", "gmb", "gds")}
    values["c_in"] = input_capacitance(block, solution, small)
    return small, values


def bandwidth(values):
    """f-3dB of I_OUT/I_IN from the small-signal model, found by bisection on a log scale."""
    dc = abs(relations.current_gain(values, 0.0))
    target = dc / math.sqrt(2)
    low, high = 1e3, 1e10
    if abs(relations.current_gain(values, high)) > target:
        raise LoopError("the gain does not fall 3 dB below 10 GHz")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(relations.current_gain(values, middle)) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def input_dynamics(current_of_voltage, capacitance_of_voltage, output_of_voltage, i_dc, modulation=THD_MODULATION,
                   frequency=THD_FREQUENCY, periods=THD_PERIODS, steps=THD_STEPS, v_start=None):
    """THD (a ratio) of the output when C_in dV/dt = I_IN(t) - I_D1(V) drives the static transfer.

    I_IN(t) = i_dc (1 + modulation sin(2 pi f t)); the node is integrated by fourth-order Runge-Kutta
    over `periods` periods and the last one is Fourier-transformed."""
    step = 1.0 / (frequency * steps)

    def slope(time, voltage):
        drive = i_dc * (1 + modulation * math.sin(2 * math.pi * frequency * time))
        return (drive - current_of_voltage(voltage)) / capacitance_of_voltage(voltage)

    voltage = v_start
    outputs = np.empty(steps)
    for period in range(periods):
        for index in range(steps):
            time = (period * steps + index) * step
            k1 = slope(time, voltage)
            k2 = slope(time + step / 2, voltage + step * k1 / 2)
            k3 = slope(time + step / 2, voltage + step * k2 / 2)
            k4 = slope(time + step, voltage + step * k3)
            voltage += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
            if period == periods - 1:
                outputs[index] = output_of_voltage(voltage)
    spectrum = np.abs(np.fft.rfft(outputs)) / steps
    fundamental = spectrum[1]
    harmonics = spectrum[2:THD_HARMONICS + 1]
    return float(math.sqrt(np.sum(harmonics ** 2)) / fundamental)


def thd(block, i_dc, vout):
    """THD of I_OUT at one DC input, from the input node's own dynamics and the mirror's static transfer."""
    solution = block.solve(i_dc, vout)
    n1, n2, p5 = block["N1"], block["N2"], block["P5"]
    small = block.small_signal(solution)
    swing = 0.25
    voltages = np.linspace(max(solution.v_iin - swing, 0.01), solution.v_iin + swing, 401)
    net = np.array([n1.current(v, v) - block.standing_current(v) for v in voltages])
    output = np.array([n2.current(v, solution.v_x) for v in voltages])
    fixed = DETECTOR_F + small["N1"]["cdb"] + small["P5"]["cdb"]
    gates = np.array([n1.small_signal(v, v)["cgg"] + n2.small_signal(v, solution.v_x)["cgg"]
                      for v in voltages[::20]])
    capacitance = fixed + np.interp(voltages, voltages[::20], gates)
    near = np.abs(voltages - solution.v_iin) <= 0.05
    slope = float(np.max(np.gradient(net, voltages)[near]))
    steps = max(THD_STEPS, int(THD_STEPS_A_TIME_CONSTANT * slope / (THD_FREQUENCY * float(np.min(capacitance)))))
    ratio = input_dynamics(lambda v: np.interp(v, voltages, net), lambda v: np.interp(v, voltages, capacitance),
                           lambda v: np.interp(v, voltages, output), i_dc, v_start=solution.v_iin, steps=steps)
    return ratio, {"v_iin": solution.v_iin, "i_n1": solution.i_n1, "i_s": solution.i_s,
                   "gm1": small["N1"]["gm"], "c_in": float(np.interp(solution.v_iin, voltages, capacitance))}


def compliance(block):
    """Gain error over V_OUT against the mid-V_OUT gain: the worst error from 0.75 V to VDD and the low edge."""
    kit = block.kit
    middle = block.solve(GAIN_CURRENT, vout_mid(kit)).gain
    points = np.round(np.arange(kit.vdd, 0.2 - 1e-9, -COMPLIANCE_STEP_V), 6)
    errors = []
    for vout in points:
        try:
            errors.append(100 * abs(block.solve(GAIN_CURRENT, float(vout)).gain / middle - 1))
        except LoopError:
            errors.append(math.inf)
    errors = np.array(errors)
    window = points >= COMPLIANCE_FLOOR_V - 1e-9
    within = errors <= COMPLIANCE_LIMIT_PCT
    held = int(np.argmin(within)) if not np.all(within) else len(points)
    if held == 0:
        raise LoopError("the gain is not within 1 % even at VDD")
    low_edge = float(points[held - 1])
    if held < len(points):
        # the edge lies between the last point within 1 % and the first outside it
        upper, lower = float(points[held - 1]), float(points[held])
        for _ in range(20):
            trial = (upper + lower) / 2
            try:
                error = 100 * abs(block.solve(GAIN_CURRENT, trial).gain / middle - 1)
            except LoopError:
                error = math.inf
            if error <= COMPLIANCE_LIMIT_PCT:
                upper = trial
            else:
                lower = trial
        low_edge = upper
    return float(np.max(errors[window])), low_edge


def mismatch(block, root="."):
    """3 sigma of the gain error in percent from the Pelgrom fit, and its parts."""
    kit, corner = block.kit, block.corner
    solution = block.solve(GAIN_CURRENT, vout_mid(kit))
    small = block.small_signal(solution)
    unit = block.data["devices"]["N1"]
    n3 = block.data["devices"]["N3"]
    a_vth, a_beta = tables.pelgrom(kit.name, kit.nmos, corner, root)
    # the fit is of a pair's difference, so one device holds 1/sqrt(2) of it
    unit_vth = a_vth * 1e-3 / math.sqrt(2 * unit["w_um"] * unit["l_um"])
    unit_beta = a_beta / 100 / math.sqrt(2 * unit["w_um"] * unit["l_um"])
    gm_id = small["N1"]["gm"] / solution.i_n1
    spread = 1 + 1 / GAIN
    mirror = math.sqrt(spread) * math.hypot(gm_id * unit_vth, unit_beta)
    n3_vth = a_vth * 1e-3 / math.sqrt(2 * n3["w_um"] * n3["l_um"])
    cascode = small["N2"]["gds"] / solution.i_out * n3_vth
    sigma = math.hypot(mirror, cascode)
    offset = 100 * (solution.gain / GAIN - 1)
    return abs(offset) + MC_SIGMAS * 100 * sigma, {
        "sigma_pct": 100 * sigma, "mean_pct": offset, "gm_id_n1": gm_id, "a_vth_mv_um": a_vth,
        "a_beta_pct_um": a_beta, "mirror_sigma_pct": 100 * mirror, "n3_offset_sigma_pct": 100 * cascode}


def noise(block, values, small, solution, f3db):
    """Output noise in A RMS from 1 Hz to pi/2 f-3dB, the bench's band, and the paper's flat-density forms.

    N1's term is eq. 7's ratio (gm_N2 / gm_N1)^2 S_N1 shaped by the input pole; every other device
    reaches the output through the small-signal model's own gain."""
    upper = relations.noise_band_hz(f3db)
    frequencies = np.logspace(math.log10(NOISE_START_HZ), math.log10(upper), NOISE_POINTS)
    gains = relations.noise_gains(values, frequencies)
    shape = np.abs(relations.current_gain(values, frequencies) / relations.current_gain(values, 0.0)) ** 2
    gains["N1"] = (small["N2"]["gm"] / small["N1"]["gm"]) ** 2 * shape
    points = block.bias_points(solution)
    parts, total = {}, np.zeros_like(frequencies)
    for name, gain in gains.items():
        density = block[name].noise(*points[name], frequencies) * np.asarray(gain)
        parts[name] = 1e9 * math.sqrt(relations.integrate_spectrum(frequencies, density))
        total += density
    rms = math.sqrt(relations.integrate_spectrum(frequencies, total))

    # white densities for the paper's forms: times pi/2 f-3dB, and eqs. 6 to 8 as printed
    white = {name: float(block[name].noise(*points[name], [1e15])[0]) for name in gains}
    flat = sum(white[name] * float(np.asarray(gain)[0]) for name, gain in gains.items())
    printed = relations.noise_paper(
        white["N1"], white["N2"], white["N3"], white["N4"], white["P1"], white["P2"], white["P3"], white["P4"],
        small["N1"]["gm"], small["N2"]["gm"], small["N4"]["gm"], small["P1"]["gm"], small["P2"]["gm"],
        small["P3"]["gm"], small["P4"]["gm"], 1 / small["N2"]["gds"], 1 / small["N3"]["gds"], 1 / small["N4"]["gds"])
    return rms, {"band_hz": upper, "parts_na": parts, "flat_density_band_na": 1e9 * math.sqrt(flat * upper),
                 "eq6_printed_thermal_na": 1e9 * math.sqrt(float(printed[2]) * upper)}


def corner_figures(block, root="."):
    """Every predicted figure at one corner, each with the quantities it came from."""
    kit = block.kit
    middle = vout_mid(kit)
    figures = {}

    # gain and the operating point
    solution = block.solve(GAIN_CURRENT, middle)
    small, values = parameters(block, solution)
    vgs1 = solution.v_iin
    lam1 = small["N1"]["gds"] / solution.i_n1
    figures["gain"] = (solution.gain, {
        "v_iin": solution.v_iin, "v_x": solution.v_x, "v_g4": solution.v_g4, "vsd_p2": solution.vsd_p2,
        "vsd_p4": solution.vsd_p4, "i_n3_ua": 1e6 * solution.i_n3, "v_ibias": solution.v_ibias,
        "i_s_na": 1e9 * solution.i_s, "n4_region": _region(block, "N4", solution),
        "eq1": float(relations.gain_eq1(GAIN * (1 + solution.i_s / solution.iin), lam1, vgs1, solution.v_x))})

    # gain_mc
    figures["gain_mc"] = mismatch(block, root)

    # bandwidth
    f3db = bandwidth(values)
    figures["bw"] = (f3db / 1e6, {"c_in_pf": 1e12 * values["c_in"], "gm1_us": 1e6 * small["N1"]["gm"],
                                 "pole_mhz": relations.pole_hz(small["N1"]["gm"], small["N1"]["gds"], values["c_in"]) / 1e6})

    # THD at each input current
    thd_figures = {}
    for current in THD_CURRENTS:
        ratio, quantities = thd(block, current, middle)
        quantities["weak_inversion_rule_db"] = 20 * math.log10(relations.thd_weak_inversion(
            THD_FREQUENCY, quantities["c_in"], quantities["gm1"]))
        thd_figures[f"{current:g}"] = (20 * math.log10(ratio), quantities)
    figures["thd"] = thd_figures

    # rout at 1 uA, with the bench's own window on I_OUT / I_IN
    low = block.solve(ROUT_CURRENT, middle)
    _, low_values = parameters(block, low)
    figures["rout"] = (relations.rout(low_values) / 1e6, {"gain_at_1ua": low.gain, "v_g4": low.v_g4, "v_x": low.v_x})

    # compliance
    error, low_edge = compliance(block)
    figures["compliance"] = (error, {"mid_gain": solution.gain})
    figures["compliance_low"] = (low_edge, {"eq5_v": float(relations.vout_min_tables(
        solution.v_x, _saturation_voltage(block, "N4", solution)))})

    # quiescent current at I_IN = 0
    dark = block.solve(0.0, middle)
    figures["iq"] = (1e6 * (block.i_ref + dark.i_n3 + dark.i_s), {
        "i_ref_ua": 1e6 * block.i_ref, "i_b_ua": 1e6 * dark.i_n3, "i_s_na": 1e9 * dark.i_s,
        "dark_output_na": 1e9 * dark.i_out})

    # noise over the bench's band
    rms, quantities = noise(block, values, small, solution, f3db)
    figures["noise"] = (1e9 * rms, quantities)
    return figures


def _region(block, name, solution):
    vgs, vds, vsb = block.bias_points(solution)[name]
    return "saturation" if vds >= _saturation_voltage(block, name, solution) else "triode"


def _saturation_voltage(block, name, solution):
    """V_DSsat as 2 I_D / gm, which runs from 2 n U_T in weak inversion to the overdrive in strong."""
    vgs, vds, vsb = block.bias_points(solution)[name]
    small = block[name].small_signal(vgs, max(vds, 0.3), vsb)
    return 2 * block[name].current(vgs, max(vds, 0.3), vsb) / small["gm"]


def predict(kit_name, data, root=".", corners=tuple(kits.CORNERS)):
    """{corner: {row: figure, ...}} and the quantities behind each figure."""
    results = {}
    for corner in corners:
        block = Block(kit_name, data, corner, root)
        results[corner] = corner_figures(block, root)
    box = area.predict(kit_name, data)
    width = box["width_um"] + IMPLANT_REACH_UM["width"]
    height = box["height_um"] + IMPLANT_REACH_UM["height"]
    return results, {"area_um2": width * height, "width_um": width, "height_um": height}


def noise_figure(kit_name, data, corner, root="."):
    """The predicted output noise in nA RMS at one corner, over the band of its own predicted f-3dB."""
    block = Block(kit_name, data, corner, root)
    solution = block.solve(GAIN_CURRENT, vout_mid(block.kit))
    small, values = parameters(block, solution)
    rms, quantities = noise(block, values, small, solution, bandwidth(values))
    return 1e9 * rms, quantities
