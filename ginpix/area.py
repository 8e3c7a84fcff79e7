"""Bounding box of the RCCM layout predicted from its sizes, by the Magic script's placement."""

import math
from dataclasses import dataclass, replace

from . import kits, sizes


class AreaError(ValueError):
    pass


@dataclass(frozen=True)
class Rules:
    """Placement values of mag/sky130/rccm.tcl, in um."""

    cut: float
    source_drain: float
    bar_gap: float
    bar_height: float
    via_gap: float
    ring_width: float
    ring_gap_supply: float
    ring_gap_channel: float
    stub_width: float
    track_width: float
    track_pitch: float
    unit_gap: float
    device_gap: float
    first_track_gap: float
    upper_ring_gap: float
    gate_pad_room: float
    gate_pad_offset: float
    well_gap: float
    well_enclosure: float
    stack_line_gap: float
    shift_step: float
    stub_spacing: float
    track_overhang: float


SKY130 = Rules(
    cut=0.17,
    source_drain=0.29,
    bar_gap=0.3,
    bar_height=0.35,
    via_gap=0.2,
    ring_width=0.5,
    ring_gap_supply=0.8,
    ring_gap_channel=0.3,
    stub_width=0.3,
    track_width=0.3,
    track_pitch=0.6,
    unit_gap=0.3,
    device_gap=0.6,
    first_track_gap=0.55,
    upper_ring_gap=0.4,
    gate_pad_room=0.7,
    gate_pad_offset=0.465,
    well_gap=0.6,
    well_enclosure=0.18,
    stack_line_gap=0.6,
    shift_step=0.5,
    stub_spacing=0.14,
    track_overhang=0.2,
)

# SG13G2 has no layout yet, so we take the SKY130 arrangement and put in the SG13G2 values
# that the kit's rule deck documents. A contacted column is Cnt.a 0.16 plus Cnt.f 0.11 to the
# gate on each side, which also covers Act.c 0.23. The gate bar holds a contact with Cnt.d
# 0.07 of poly around it. The n-well reaches NW.e 0.24 past its tap ring. We keep every other
# value as the script draws it.
SG13G2 = replace(SKY130, cut=0.16, source_drain=0.16 + 2 * 0.11, bar_height=0.16 + 2 * 0.07,
                 well_enclosure=0.24)

RULES = {"sky130": SKY130, "sg13g2": SG13G2}

# counts above one that the script draws, by device
DRAWN_COUNTS = {
    "N1": (), "N2": ("units",), "N3": ("fingers",), "N4": ("fingers",), "N8": ("fingers",),
    "P1": ("fingers",), "P3": ("fingers",), "P2": ("fingers",), "P4": ("fingers",), "P10": ("fingers",),
    "P11": ("fingers",), "P5": ("series",),
}

# channel tracks, lowest first
NETS = ("X", "VSS", "IIN", "G4", "E", "IOUT", "IBIAS", "A", "B")

# the ring of N4, N3 and N8 from the left, with the nets of each gate pad and of the
# even and odd columns (None where a column goes to the ring)
NMOS = (("N4", "G4", "X", "IOUT"), ("N3", "X", None, "G4"), ("N8", "IIN", None, "E"))
PMOS = ("P10", "P11", "P1", "P3", "P2", "P4")


def rules(kit):
    if kit.name not in RULES:
        raise AreaError(f"kit {kit.name} has no layout rules for the area prediction")
    return RULES[kit.name]


def drawable(devices):
    for name, allowed in DRAWN_COUNTS.items():
        size = devices[name]
        for key in ("units", "fingers", "series"):
            if size.get(key, 1) > 1 and key not in allowed:
                raise AreaError(f"{name} has {key} {size[key]}, which the layout script does not draw")


def snap(value):
    """To the script's 5 nm grid, halves away from zero as Tcl's round() takes them."""
    steps = value * 200.0
    whole = math.floor(steps)
    return (whole + (1 if steps - whole >= 0.5 else 0)) / 200.0


def length(rule, size):
    return rule.source_drain + size["fingers"] * (snap(size["l_um"]) + rule.source_drain)


def columns(rule, x0, size):
    pitch = snap(size["l_um"]) + rule.source_drain
    return [x0 + rule.source_drain / 2 + i * pitch for i in range(size["fingers"] + 1)]


def finger_width(devices, names):
    return max(snap(devices[name]["w_um"] / devices[name]["fingers"]) for name in names)


def planned_stubs(rule, devices, x0, wiring):
    name, pad, even, odd = wiring
    found = [(pad, x0 - rule.gate_pad_offset)]
    for index, x in enumerate(columns(rule, x0, devices[name])):
        net = even if index % 2 == 0 else odd
        if net is not None:
            found.append((net, x))
    return found


def runs_into(rule, net, x, low, placed):
    """Whether an upper-row stub of net at x, reaching down to low, runs into a stub of another net."""
    reach = rule.stub_width + rule.stub_spacing - 1e-6
    return any(other != net and abs(x - other_x) < reach and low < other_high
               for other, other_x, other_high in placed)


def predict(kit_name, data):
    kit = kits.kit(kit_name)
    rule = rules(kit)
    sizes.check(data, kit.name, "sizes")
    devices = data["devices"]
    drawable(devices)
    dummies = data["layout"]["mirror_dummies"]
    channel_reach = rule.bar_gap + rule.bar_height + rule.via_gap + rule.cut

    # mirror row and its ring
    unit = devices["N1"]
    unit_length = length(rule, unit)
    slots = dummies + unit["units"] + devices["N2"]["units"]
    start = rule.ring_width + rule.ring_gap_supply
    mirror_x2 = 2 * start + slots * unit_length + (slots - 1) * rule.unit_gap
    row_edge = rule.ring_width + rule.ring_gap_supply + snap(unit["w_um"])
    mirror_y2 = row_edge + channel_reach + rule.ring_gap_channel + rule.ring_width

    # channel tracks
    first_track = mirror_y2 + rule.first_track_gap
    track = {net: first_track + index * rule.track_pitch for index, net in enumerate(NETS)}
    top_track = track[NETS[-1]]
    upper_y1 = top_track + rule.track_width / 2 + rule.upper_ring_gap
    upper_edge = upper_y1 + rule.ring_width + rule.ring_gap_channel + channel_reach

    # stubs of N1 and the N2 drains, each with the top of its reach
    # N1's gate contact sits under its drain column, and its source column feeds the bus.
    # Positions are summed slot by slot as the script sums them, so that a column half way
    # between grid points rounds the same way in both.
    n1_slot = dummies // 2 + devices["N2"]["units"] // 2
    placed = []
    x0 = start
    for slot in range(slots):
        source, drain = columns(rule, x0, unit)
        if slot == n1_slot:
            placed += [("IIN", drain, track["IIN"] + 0.2), ("VSS", source, track["VSS"] + 0.2)]
        elif dummies // 2 <= slot < slots - dummies // 2:
            placed.append(("X", drain, track["X"] + 0.2))
        x0 = x0 + unit_length + rule.unit_gap

    # N4, N3 and N8 in their ring
    # The script moves the group right in steps until no stub of it runs into a mirror stub of
    # another net, and we take the same steps since they move everything to the right of it.
    offsets, offset = [], 0.0
    for wiring in NMOS:
        offsets.append(offset)
        offset = offset + length(rule, devices[wiring[0]]) + rule.device_gap + rule.gate_pad_room
    first_x = rule.ring_width + rule.ring_gap_supply + rule.gate_pad_room
    x = first_x

    def blocked(x):
        return any(runs_into(rule, net, stub_x, track[net] - 0.2, placed)
                   for wiring, offset in zip(NMOS, offsets)
                   for net, stub_x in planned_stubs(rule, devices, x + offset, wiring))

    while blocked(x):
        x += rule.shift_step
    shift = x - first_x
    last = NMOS[-1][0]
    nmos_x2 = x + offsets[-1] + length(rule, devices[last]) + rule.ring_gap_supply + rule.ring_width
    nmos_top = upper_edge + finger_width(devices, [wiring[0] for wiring in NMOS])
    nmos_y2 = nmos_top + rule.ring_gap_supply + rule.ring_width

    # P10, P11, P1 to P4 and the P5 stack in the n-well
    well_x1 = nmos_x2 + rule.well_gap
    tap_x1 = well_x1 + rule.well_enclosure
    x = tap_x1 + rule.ring_width + rule.ring_gap_supply
    for name in PMOS:
        x += length(rule, devices[name]) + rule.device_gap
    pmos_top = upper_edge + finger_width(devices, PMOS)
    stack = devices["P5"]
    lines = stack.get("series", 1)
    stack_w = snap(stack["w_um"])
    stack_top = upper_edge + (lines - 1) * (stack_w + rule.stack_line_gap) + stack_w
    x += length(rule, stack) + rule.device_gap
    tap_x2 = x - rule.device_gap + rule.ring_gap_supply + rule.ring_width
    tap_y2 = max(pmos_top, stack_top) + rule.ring_gap_supply + rule.ring_width
    well_x2 = tap_x2 + rule.well_enclosure
    well_y2 = tap_y2 + rule.well_enclosure

    # bounding box
    # The tracks of the ports run past the rings on the left, to carry the port labels.
    x1 = -rule.track_overhang
    x2 = max(mirror_x2, nmos_x2, well_x2)
    y2 = max(mirror_y2, nmos_y2, well_y2)
    width = x2 - x1
    height = y2
    return {
        "area_um2": width * height,
        "width_um": width,
        "height_um": height,
        "parts": {
            "mirror_ring": (0.0, 0.0, mirror_x2, mirror_y2),
            "channel": (x1, mirror_y2, x2, upper_y1),
            "nmos_ring": (0.0, upper_y1, nmos_x2, nmos_y2),
            "nwell": (well_x1, upper_y1 - rule.well_enclosure, well_x2, well_y2),
            "nmos_shift_um": shift,
        },
    }
