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
RANGE_CURRENTS = (0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6)
OFFSET_CURRENTS = (0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 15e-6)
# the thd bench at 10 uA swings the input to 15 uA
TOP_CURRENT = 15e-6
# where V(Y) must keep inside its window: the locked corners at VDD and two crossings at 90 % of VDD
WINDOW_POINTS = {"typical": ("typical", 1.0), "slow_hot": ("slow_hot", 1.0), "fast_cold": ("fast_cold", 1.0),
                 "ss_cold_low_vdd": ("ss_cold", 0.9), "ff_hot_low_vdd": ("ff_hot", 0.9)}
THRESHOLD_RANGE = (1e-9, 15e-6)
THD_CURRENTS = (50e-9, 500e-9, 5e-6, 10e-6)
THD_FREQUENCY = 1e4
THD_MODULATION = 0.5
# The input branch must regulate through the whole swing of the thd bench at 500 nA and stay off through
# the swing at 50 nA, because G5 slews between VDD and its regulated level far too slowly for a 10 kHz
# input that crosses the threshold (-30 dB at 50 nA on the first sizes that did).
THRESHOLD_BAND = (50e-9 * (1 + THD_MODULATION), 500e-9 * (1 - THD_MODULATION))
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
    """THD of I_OUT at one DC input, from the input node's own dynamics and the mirror's static transfer.

    The input regulation is taken as settled at every instant, so V(Y) follows V(IIN) along its DC curve."""
    solution = block.solve(i_dc, vout)
    n1, n2 = block["N1"], block["N2"]
    small = block.small_signal(solution)
    swing = 0.25
    voltages = np.linspace(max(solution.v_iin - swing, 0.01), solution.v_iin + swing, 401)
    coarse = voltages[::10]
    drains = np.interp(voltages, coarse, [block.y_at(float(v)) for v in coarse])
    net = np.array([n1.current(v, y) - block.standing_current(v) for v, y in zip(voltages, drains)])
    output = np.array([n2.current(v, solution.v_x) for v in voltages])
    fixed = DETECTOR_F + small["N5"]["cdb"] + small["P5"]["cdb"]
    gates = np.array([n1.small_signal(v, y)["cgg"] + n2.small_signal(v, solution.v_x)["cgg"]
                      for v, y in zip(voltages[::20], drains[::20])])
    capacitance = fixed + np.interp(voltages, voltages[::20], gates)
    near = np.abs(voltages - solution.v_iin) <= 0.05
    slope = float(np.max(np.gradient(net, voltages)[near]))
    steps = max(THD_STEPS, int(THD_STEPS_A_TIME_CONSTANT * slope / (THD_FREQUENCY * float(np.min(capacitance)))))
    ratio = input_dynamics(lambda v: np.interp(v, voltages, net), lambda v: np.interp(v, voltages, capacitance),
                           lambda v: np.interp(v, voltages, output), i_dc, v_start=solution.v_iin, steps=steps)
    return ratio, {"v_iin": solution.v_iin, "v_y": solution.v_y, "i_n1": solution.i_n1, "i_s": solution.i_s,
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

    The mirror pair's own spread comes first. An offset between Y and X moves the gain through gds/I_D of
    the mirror, and it comes from N3 against N6 and from the currents that P2 and P6 give them."""
    kit, corner = block.kit, block.corner
    solution = block.solve(GAIN_CURRENT, vout_mid(kit))
    small = block.small_signal(solution)
    devices = block.data["devices"]
    unit, regulator, mirror_p = devices["N1"], devices["N3"], devices["P2"]
    a_vth, a_beta = tables.pelgrom(kit.name, kit.nmos, corner, root)
    a_vth_p, a_beta_p = tables.pelgrom(kit.name, kit.pmos, corner, root)

    # the fit is of a pair's difference, so one device holds 1/sqrt(2) of it
    unit_vth = a_vth * 1e-3 / math.sqrt(2 * unit["w_um"] * unit["l_um"])
    unit_beta = a_beta / 100 / math.sqrt(2 * unit["w_um"] * unit["l_um"])
    gm_id = small["N1"]["gm"] / solution.i_n1
    spread = 1 + 1 / GAIN
    mirror = math.sqrt(spread) * math.hypot(gm_id * unit_vth, unit_beta)

    # N3 against N6, and P2 against P6, as pairs
    regulator_area = regulator["w_um"] * regulator["l_um"]
    pair_vth = a_vth * 1e-3 / math.sqrt(regulator_area)
    bias_area = mirror_p["w_um"] * mirror_p["l_um"]
    gm_id_p2 = small["P2"]["gm"] / solution.i_n3
    bias_current = math.hypot(gm_id_p2 * a_vth_p * 1e-3, a_beta_p / 100) / math.sqrt(bias_area)
    gm_id_n3 = small["N3"]["gm"] / solution.i_n3
    offset_v = math.hypot(pair_vth, bias_current / gm_id_n3)
    sensitivity = small["N1"]["gds"] / solution.i_n1
    cascode = sensitivity * offset_v

    sigma = math.hypot(mirror, cascode)
    offset = 100 * (solution.gain / GAIN - 1)
    return abs(offset) + MC_SIGMAS * 100 * sigma, {
        "sigma_pct": 100 * sigma, "mean_pct": offset, "gm_id_n1": gm_id, "a_vth_mv_um": a_vth,
        "a_beta_pct_um": a_beta, "mirror_sigma_pct": 100 * mirror, "y_offset_sigma_mv": 1e3 * offset_v,
        "gds_id_n1": sensitivity, "y_offset_sigma_pct": 100 * cascode}


def saturation_voltage(device, vgs, vds, vsb, floor=0.3):
    """V_DSsat as 2 I_D / gm, which runs from 2 n U_T in weak inversion to the overdrive in strong.

    gm is read at V_DS of at least `floor`, so that a device in triode gives its saturated figure."""
    vds = max(vds, floor)
    return 2 * device.current(vgs, vds, vsb) / device.small_signal(vgs, vds, vsb)["gm"]


# the pull-up counts as saturated while it gives at least this share of its current at mid-supply; a
# shortfall of 5 % between N3 and N6 moves Y from X by about 2 mV in weak inversion
PULL_UP_SHARE = 0.95


def pull_up_ceiling(block):
    """The highest drain voltage (G4 or G5) at which the P2/P4 stack (and so P6/P7) stays saturated.

    The cascode must hold its V_DSsat, and the stack must still give PULL_UP_SHARE of its current at
    mid-supply. P1 and P2 run below their own V_DSsat in the self-biased mirror, so P2 is judged by the
    current it passes and not by its own V_SD. The short cascode's DIBL lets the current rise again at
    low drain voltages, so the edge is found by stepping down from VDD."""
    key = ("ceiling",) + block.stack_key
    if key in block.cache:
        return block.cache[key]
    gates, currents, middles = block.pull_up()
    p4 = block["P4"]
    vdd, v_ibias = block.vdd, block.bias()["v_ibias"]
    reference = float(np.interp(vdd / 2, gates, currents))

    def held(index):
        gate, middle = gates[index], middles[index]
        vsd_p4 = middle - gate
        return currents[index] >= PULL_UP_SHARE * reference \
            and vsd_p4 >= saturation_voltage(p4, middle - v_ibias, vsd_p4, vdd - middle)

    index = int(np.searchsorted(gates, vdd - 1e-9)) - 1
    step = 8
    while index >= 0 and not held(index):
        index -= step
    if index < 0:
        raise LoopError("the pull-up stack is saturated at no drain voltage")
    # the last step may have overshot the edge, so walk back up one point at a time
    while index + 1 < len(gates) and gates[index + 1] < vdd - 1e-9 and held(index + 1):
        index += 1
    block.cache[key] = float(gates[index])
    return block.cache[key]


def n5_drop(block, current, v_gate, v_y):
    """V_DS that N5 needs to pass `current` with its gate at v_gate and its source at v_y."""
    n5 = block["N5"]

    def offset(vds):
        return n5.current(v_gate - v_y, vds, v_y) - current
    if offset(block.vdd - v_y) < 0:
        raise LoopError(f"N5 can't pass {current:g} A with its gate at {v_gate:.3g} V")
    return float(brentq(offset, 1e-6, block.vdd - v_y, xtol=1e-7))


def window(block, vout=None):
    """V(Y) against its window: above V_DSsat of the mirror at the top current, and below V_GS1 at 1 uA
    less the drop that N5 needs with its gate at the pull-up's ceiling. Margins in volts."""
    vout = (COMPLIANCE_FLOOR_V + block.vdd) / 2 if vout is None else vout
    ceiling = pull_up_ceiling(block)
    regulated = block.solve(GAIN_CURRENT, vout)
    top = block.solve(TOP_CURRENT, vout)
    low = block.solve(ROUT_CURRENT, vout)
    vdsat = max(saturation_voltage(block["N1"], top.v_iin, top.v_y, 0.0),
                saturation_voltage(block["N2"], top.v_iin, top.v_x, 0.0))
    vgs1, drop = regulating_parts(block, low.i_n1, regulated.v_y, ceiling)
    high = vgs1 - drop
    headroom = {"g4_top": top.v_g4, "g5_top": top.v_g5, "g5_low": low.v_g5}
    return {
        "v_y": regulated.v_y, "v_y_top": top.v_y, "low": vdsat, "high": high, "vgs1_low": vgs1, "n5_drop": drop,
        "margin_low": min(top.v_y, top.v_x) - vdsat, "margin_high": high - regulated.v_y,
        "ceiling": ceiling, **headroom, "margin_pull_up": ceiling - max(top.v_g4, top.v_g5),
    }


def regulating_parts(block, total, v_y, ceiling):
    """V_GS1 that carries N1's total current with its drain at v_y, and the V_DS that N5 needs to pass it
    with its gate at the ceiling."""
    vgs1 = block["N1"].vgs_for(total, v_y)
    try:
        drop = n5_drop(block, total, ceiling, v_y)
    except LoopError:
        # N5 can't pass the current below the ceiling at any V_DS, so the branch can't regulate there
        drop = block.vdd - v_y
    return vgs1, drop


def regulating_y(block, current, v_y):
    """The V(Y) below which the input branch regulates at input current `current`: V_GS1 less the drop
    that N5 needs with its gate at the pull-up's ceiling, both read with Y near v_y."""
    total = current + block.standing_current(block["N1"].vgs_for(current, v_y))
    vgs1, drop = regulating_parts(block, total, v_y, pull_up_ceiling(block))
    return vgs1 - drop


def regulation_threshold(block):
    """The input current below which G5 rises past the pull-up's ceiling and N6 loses its bias."""
    ceiling = pull_up_ceiling(block)

    def above(current):
        return block.input_branch(current).v_g5 > ceiling

    low, high = THRESHOLD_RANGE
    if not above(low):
        return low
    if above(high):
        return math.inf
    for _ in range(16):
        middle = math.sqrt(low * high)
        if above(middle):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def input_range(block, vout=None):
    """I_OUT / I_IN over the input range for our circuit and for the paper's diode input, and the offset
    between Y and X."""
    vout = (COMPLIANCE_FLOOR_V + block.vdd) / 2 if vout is None else vout
    ours, paper, offsets = {}, {}, {}
    for current in RANGE_CURRENTS:
        ours[f"{current:g}"] = block.solve(current, vout).gain
        paper[f"{current:g}"] = block.solve(current, vout, paper=True).gain
    for current in OFFSET_CURRENTS:
        solution = block.solve(current, vout)
        offsets[f"{current:g}"] = 1e3 * (solution.v_y - solution.v_x)
    return {"ours": ours, "paper": paper, "y_minus_x_mv": offsets}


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
    lam1 = small["N1"]["gds"] / solution.i_n1
    paper = block.solve(GAIN_CURRENT, middle, paper=True)
    figures["gain"] = (solution.gain, {
        "v_iin": solution.v_iin, "v_y": solution.v_y, "v_g5": solution.v_g5, "v_x": solution.v_x,
        "v_g4": solution.v_g4, "vsd_p1": solution.vsd_p1, "vsd_p2": solution.vsd_p2, "vsd_p4": solution.vsd_p4,
        "vsd_p6": solution.vsd_p6, "vsd_p7": solution.vsd_p7, "i_n3_ua": 1e6 * solution.i_n3,
        "i_n6_ua": 1e6 * solution.i_n6, "v_ibias": solution.v_ibias, "i_s_na": 1e9 * solution.i_s,
        "n1_region": _region(block, "N1", solution), "n4_region": _region(block, "N4", solution),
        "n5_region": _region(block, "N5", solution),
        "eq1": float(relations.gain_eq1(GAIN * (1 + solution.i_s / solution.iin), lam1, solution.v_y, solution.v_x)),
        "paper_gain": paper.gain, "paper_v_iin": paper.v_iin, "paper_v_x": paper.v_x,
        "paper_eq1": float(relations.gain_eq1(GAIN * (1 + paper.i_s / paper.iin), lam1, paper.v_iin, paper.v_x))})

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
    figures["iq"] = (1e6 * (block.i_ref + dark.i_n3 + dark.i_n6 + dark.i_s), {
        "i_ref_ua": 1e6 * block.i_ref, "i_n3_ua": 1e6 * dark.i_n3, "i_n6_ua": 1e6 * dark.i_n6,
        "i_s_na": 1e9 * dark.i_s, "dark_output_na": 1e9 * dark.i_out})

    # noise over the bench's band
    rms, quantities = noise(block, values, small, solution, f3db)
    figures["noise"] = (1e9 * rms, quantities)

    # the input branch: gain over the range, the offset of Y from X, and where it stops regulating
    figures["input_range"] = input_range(block, middle)
    figures["threshold_ua"] = 1e6 * regulation_threshold(block)
    return figures


def _region(block, name, solution):
    vgs, vds, vsb = block.bias_points(solution)[name]
    return "saturation" if vds >= _saturation_voltage(block, name, solution) else "triode"


def _saturation_voltage(block, name, solution):
    vgs, vds, vsb = block.bias_points(solution)[name]
    return saturation_voltage(block[name], vgs, vds, vsb)


def window_block(kit_name, data, point, root=".", cache=None):
    """The block at one window point, named as in WINDOW_POINTS."""
    corner, share = WINDOW_POINTS[point]
    return Block(kit_name, data, corner, root, cache, vdd=share * kits.kit(kit_name).vdd)


def window_figures(block):
    """V(Y), its window and the pull-up's headroom at one point, with the regulation threshold."""
    found = window(block)
    found["threshold_ua"] = 1e6 * regulation_threshold(block)
    return found


def predict(kit_name, data, root=".", corners=tuple(kits.CORNERS)):
    """{corner: {row: figure, ...}} and the quantities behind each figure, and the window at every point."""
    results, windows = {}, {}
    for corner in corners:
        block = Block(kit_name, data, corner, root)
        results[corner] = corner_figures(block, root)
    for point in WINDOW_POINTS:
        windows[point] = window_figures(window_block(kit_name, data, point, root))
    box = area.predict(kit_name, data)
    width = box["width_um"] + IMPLANT_REACH_UM["width"]
    height = box["height_um"] + IMPLANT_REACH_UM["height"]
    return results, windows, {"area_um2": width * height, "width_um": width, "height_um": height}


def noise_figure(kit_name, data, corner, root="."):
    """The predicted output noise in nA RMS at one corner, over the band of its own predicted f-3dB."""
    block = Block(kit_name, data, corner, root)
    solution = block.solve(GAIN_CURRENT, vout_mid(block.kit))
    small, values = parameters(block, solution)
    rms, quantities = noise(block, values, small, solution, bandwidth(values))
    return 1e9 * rms, quantities
