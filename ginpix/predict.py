"""Predicted figures of every row of the specification, from the solved DC loop and the relations."""

import math

import numpy as np
from scipy.optimize import brentq

from . import area, kits, relations, tables
from .topology import GAIN
from .dcloop import Block, LoopError

DETECTOR_F = 0.5e-12
GAIN_CURRENT = 5e-6
ROUT_CURRENT = 1e-6
RANGE_CURRENTS = (50e-9, 0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 15e-6)
THD_CURRENTS = (50e-9, 70e-9, 100e-9, 130e-9, 160e-9, 200e-9, 300e-9, 500e-9, 1e-6, 2e-6, 5e-6, 10e-6)
PEAKING_CURRENTS = (50e-9, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6, 5e-6, 10e-6, 15e-6)
# the step bench's two levels; the linear model is read at each end of the step
STEP_CURRENTS = (50e-9, 10e-6)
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
    """C_in: the detector, the gates of N1, N2 and N8, and the drain junctions of N1 and P5 at IIN."""
    return (DETECTOR_F + small["N1"]["cgg"] + small["N2"]["cgg"] + small["N8"]["cgg"]
            + small["N1"]["cdb"] + small["P5"]["cdb"])


def parameters(block, solution):
    small = block.small_signal(solution)
    values = {f"{kind}_{name}": small[name][kind] for name in small for kind in ("gm", "gmb", "gds", "cgs", "cgd", "cdb")}
    for name in small:
        values[f"cgb_{name}"] = max(small[name]["cgg"] - small[name]["cgs"] - small[name]["cgd"], 0.0)
    values["c_det"] = DETECTOR_F
    values["c_in"] = input_capacitance(block, solution, small)
    return small, {name: value for name, value in values.items() if name in relations.PARAMETERS or name == "c_in"}


def model(values):
    """The small-signal parameters without the summary c_in."""
    return {name: value for name, value in values.items() if name != "c_in"}


def bandwidth(values):
    """f-3dB of I_OUT/I_IN from the small-signal model, found by bisection on a log scale."""
    values = model(values)
    dc = abs(relations.current_gain(values, 0.0))
    target = dc / math.sqrt(2)
    low, high = 1e3, 1e10
    if abs(relations.current_gain(values, high)) > target:
        raise LoopError("the gain does not fall 3 dB below 10 GHz")
    # the first crossing from below, so that a peak above the band edge is not taken for it
    frequencies = np.logspace(3, 10, 141)
    gains = np.abs(relations.current_gain(values, frequencies))
    below = np.nonzero(gains < target)[0]
    low, high = frequencies[below[0] - 1], frequencies[below[0]]
    for _ in range(40):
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
    """THD of I_OUT at one DC input, from the input node's own dynamics and the block's static transfer.

    Both loops are taken as settled at every instant, so V(X) and the output follow V(IIN) along their
    DC curves."""
    solution = block.solve(i_dc, vout)
    n1, n2, n8 = block["N1"], block["N2"], block["N8"]
    small = block.small_signal(solution)
    low_current = i_dc * (1 - THD_MODULATION) / 3
    high_current = i_dc * (1 + THD_MODULATION) * 1.5
    v_low, v_high = block.diode_input(low_current), block.diode_input(high_current)
    voltages = np.linspace(v_low, v_high, 401)
    net = np.array([n1.current(v, v) - block.standing_current(v) for v in voltages])
    coarse = voltages[::16]
    drains = []
    for v in coarse:
        point = block.solve(max(n1.current(v, v) - block.standing_current(v), 1e-15), vout)
        drains.append(point.v_x)
    # V(X) follows V(IIN) smoothly, but the loop reads the pull-up from a table on a 5 mV grid of V(G4), whose
    # kinks would add harmonics of their own, so a cubic fit of V(X) feeds N2
    fit = np.polynomial.Polynomial.fit(coarse, drains, 3)
    output = np.array([n2.current(v, float(fit(v))) for v in voltages])
    fixed = DETECTOR_F + small["N1"]["cdb"] + small["P5"]["cdb"]
    gates = np.array([n1.small_signal(v, v)["cgg"] + n2.small_signal(v, solution.v_x)["cgg"]
                      + n8.small_signal(v, solution.v_e)["cgg"] for v in voltages[::20]])
    capacitance = fixed + np.interp(voltages, voltages[::20], gates)
    near = np.abs(voltages - solution.v_iin) <= 0.05
    slope = float(np.max(np.gradient(net, voltages)[near]))
    steps = max(THD_STEPS, int(THD_STEPS_A_TIME_CONSTANT * slope / (THD_FREQUENCY * float(np.min(capacitance)))))
    ratio = input_dynamics(lambda v: np.interp(v, voltages, net), lambda v: np.interp(v, voltages, capacitance),
                           lambda v: np.interp(v, voltages, output), i_dc, v_start=solution.v_iin, steps=steps)
    return ratio, {"v_iin": solution.v_iin, "v_x": solution.v_x, "i_n1": solution.i_n1, "i_s": solution.i_s,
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
    """3 sigma of the gain error in percent from the Pelgrom fits, and its parts.

    The mirror pair's own spread comes first. An offset of V(X) against V(IIN) moves the gain through
    gds/I_D of the mirror, and it comes from N3's threshold and from the error of N3's current: N8 against
    N1, P11 against P10, and the share I_B0 that P2 gives against P1."""
    kit, corner = block.kit, block.corner
    solution = block.solve(GAIN_CURRENT, vout_mid(kit))
    small = block.small_signal(solution)
    devices = block.data["devices"]
    unit = devices["N1"]
    a_vth, a_beta = tables.pelgrom(kit.name, kit.nmos, corner, root)
    a_vth_p, a_beta_p = tables.pelgrom(kit.name, kit.pmos, corner, root)

    def area(name):
        size = devices[name]
        return size["w_um"] * size["units"] * size["l_um"] * size.get("series", 1)

    def current_spread(gm_id, area_um2, a_v, a_b):
        # one device of a pair holds 1/sqrt(2) of the fitted pair's spread
        return math.hypot(gm_id * a_v * 1e-3, a_b / 100) / math.sqrt(2 * area_um2)

    # the mirror pair
    unit_vth = a_vth * 1e-3 / math.sqrt(2 * unit["w_um"] * unit["l_um"])
    unit_beta = a_beta / 100 / math.sqrt(2 * unit["w_um"] * unit["l_um"])
    gm_id = small["N1"]["gm"] / solution.i_n1
    spread = 1 + 1 / GAIN
    mirror = math.sqrt(spread) * math.hypot(gm_id * unit_vth, unit_beta)

    # N3's current error, as a share of its current
    tracked = solution.i_p11 / solution.i_n3
    standing = 1 - tracked
    n8_share = current_spread(small["N8"]["gm"] / max(solution.i_n8, 1e-15), area("N8"), a_vth, a_beta)
    p11_share = math.sqrt(2) * current_spread(small["P11"]["gm"] / max(solution.i_p11, 1e-15), area("P11"),
                                              a_vth_p, a_beta_p)
    p2_share = math.sqrt(2) * current_spread(small["P2"]["gm"] / max(solution.i_n3 - solution.i_p11, 1e-15),
                                             area("P2"), a_vth_p, a_beta_p)
    current_error = math.hypot(tracked * math.hypot(n8_share, p11_share), standing * p2_share)
    gm_id_n3 = small["N3"]["gm"] / solution.i_n3
    n3_vth = a_vth * 1e-3 / math.sqrt(2 * area("N3"))
    offset_v = math.hypot(n3_vth, current_error / gm_id_n3)
    sensitivity = small["N2"]["gds"] / solution.i_out
    cascode = sensitivity * offset_v

    sigma = math.hypot(mirror, cascode)
    offset = 100 * (solution.gain / GAIN - 1)
    return abs(offset) + MC_SIGMAS * 100 * sigma, {
        "sigma_pct": 100 * sigma, "mean_pct": offset, "gm_id_n1": gm_id, "a_vth_mv_um": a_vth,
        "a_beta_pct_um": a_beta, "mirror_sigma_pct": 100 * mirror, "x_offset_sigma_mv": 1e3 * offset_v,
        "gds_id_n2": sensitivity, "x_offset_sigma_pct": 100 * cascode}


def saturation_voltage(device, vgs, vds, vsb, floor=0.3):
    """V_DSsat as 2 I_D / gm, which runs from 2 n U_T in weak inversion to the overdrive in strong.

    gm is read at V_DS of at least `floor`, so that a device in triode gives its saturated figure."""
    vds = max(vds, floor)
    return 2 * device.current(vgs, vds, vsb) / device.small_signal(vgs, vds, vsb)["gm"]


def input_range(block, vout=None):
    """I_OUT / I_IN over the input range with the tracking bias and with the paper's fixed bias (k = 0),
    and V(X) against V(IIN) with the tracking bias."""
    vout = (COMPLIANCE_FLOOR_V + block.vdd) / 2 if vout is None else vout
    ours, paper, offsets = {}, {}, {}
    for current in RANGE_CURRENTS:
        solution = block.solve(current, vout)
        ours[f"{current:g}"] = solution.gain
        offsets[f"{current:g}"] = 1e3 * (solution.v_x - solution.v_iin)
        paper[f"{current:g}"] = block.solve(current, vout, paper=True).gain
    return {"ours": ours, "paper": paper, "x_minus_iin_mv": offsets}


def stability(block, vout=None):
    """Peaking at every point of the peaking row and the linear step overshoot at both ends of the step."""
    vout = (COMPLIANCE_FLOOR_V + block.vdd) / 2 if vout is None else vout
    peaking = {}
    for current in PEAKING_CURRENTS:
        _, values = parameters(block, block.solve(current, vout))
        peaking[f"{current:g}"] = relations.peaking_db(model(values))
    overshoot = {}
    for current in STEP_CURRENTS:
        _, values = parameters(block, block.solve(current, vout))
        overshoot[f"{current:g}"] = relations.step_overshoot_pct(model(values))
    return peaking, overshoot


def noise(block, values, small, solution, f3db):
    """Output noise in A RMS from 1 Hz to pi/2 f-3dB, the bench's band, and the paper's flat-density forms.

    N1's term is eq. 7's ratio (gm_N2 / gm_N1)^2 S_N1 shaped by the input pole; every other device
    reaches the output through the small-signal model's own gain."""
    upper = relations.noise_band_hz(f3db)
    frequencies = np.logspace(math.log10(NOISE_START_HZ), math.log10(upper), NOISE_POINTS)
    values = model(values)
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
    lam2 = small["N2"]["gds"] / solution.i_out
    paper = block.solve(GAIN_CURRENT, middle, paper=True)
    figures["gain"] = (solution.gain, {
        "v_iin": solution.v_iin, "v_x": solution.v_x, "v_g4": solution.v_g4, "v_e": solution.v_e,
        "vsd_p1": solution.vsd_p1, "vsd_p2": solution.vsd_p2, "vsd_p4": solution.vsd_p4,
        "vsd_p11": solution.vsd_p11, "i_n3_ua": 1e6 * solution.i_n3, "i_n8_ua": 1e6 * solution.i_n8,
        "i_p11_ua": 1e6 * solution.i_p11, "v_ibias": solution.v_ibias, "i_s_na": 1e9 * solution.i_s,
        "n1_region": _region(block, "N1", solution), "n4_region": _region(block, "N4", solution),
        "eq1": float(relations.gain_eq1(GAIN * (1 + solution.i_s / solution.iin), lam2, solution.v_iin, solution.v_x)),
        "paper_gain": paper.gain, "paper_v_x": paper.v_x,
        "paper_eq1": float(relations.gain_eq1(GAIN * (1 + paper.i_s / paper.iin), lam2, paper.v_iin, paper.v_x))})

    # gain over the range, for gain_1u and gain_10u
    figures["input_range"] = input_range(block, middle)
    for name, current in (("gain_1u", "1e-06"), ("gain_10u", "1e-05")):
        figures[name] = (figures["input_range"]["ours"][current], {"paper": figures["input_range"]["paper"][current]})

    # gain_mc
    figures["gain_mc"] = mismatch(block, root)

    # bandwidth
    f3db = bandwidth(values)
    figures["bw"] = (f3db / 1e6, {"c_in_pf": 1e12 * values["c_in"], "gm1_us": 1e6 * small["N1"]["gm"],
                                 "pole_mhz": relations.pole_hz(small["N1"]["gm"], small["N1"]["gds"], values["c_in"]) / 1e6})

    # peaking over the range and the linear step
    peaking, overshoot = stability(block, middle)
    worst = max(peaking, key=peaking.get)
    figures["peaking"] = (peaking[worst], {"at": worst, "points_db": peaking})
    edge = max(overshoot, key=overshoot.get)
    figures["overshoot"] = (overshoot[edge], {"at": edge, "linear_step_pct": overshoot})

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
    figures["rout"] = (relations.rout(model(low_values)) / 1e6, {"gain_at_1ua": low.gain, "v_g4": low.v_g4, "v_x": low.v_x})

    # compliance
    error, low_edge = compliance(block)
    figures["compliance"] = (error, {"mid_gain": solution.gain})
    figures["compliance_low"] = (low_edge, {"eq5_v": float(relations.vout_min_tables(
        solution.v_x, _saturation_voltage(block, "N4", solution)))})

    # quiescent current and dark output at I_IN = 0
    figures["iq"] = quiescent(block, middle)

    # noise over the bench's band
    rms, quantities = noise(block, values, small, solution, f3db)
    figures["noise"] = (1e9 * rms, quantities)
    return figures


def quiescent(block, vout):
    """The supply current in uA at I_IN = 0, with the dark output and the currents it is made of."""
    dark = block.solve(0.0, vout)
    return 1e6 * (block.i_ref + dark.i_n3 + dark.i_n8 + dark.i_s), {
        "i_ref_ua": 1e6 * block.i_ref, "i_n3_ua": 1e6 * dark.i_n3, "i_n8_na": 1e9 * dark.i_n8,
        "i_s_na": 1e9 * dark.i_s, "dark_output_na": 1e9 * dark.i_out}


def _region(block, name, solution):
    vgs, vds, vsb = block.bias_points(solution)[name]
    return "saturation" if vds >= _saturation_voltage(block, name, solution) else "triode"


def _saturation_voltage(block, name, solution):
    vgs, vds, vsb = block.bias_points(solution)[name]
    return saturation_voltage(block[name], vgs, vds, vsb)


def predict(kit_name, data, root=".", corners=tuple(kits.CORNERS)):
    """{corner: {row: figure, ...}} with the quantities behind each figure, and the predicted layout box."""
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
