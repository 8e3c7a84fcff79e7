"""Bounding box of the RCCM layout predicted from its sizes, by the Magic script's placement."""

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
    stack_step: float
    stack_clearance: float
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
    stack_step=0.5,
    stack_clearance=0.2,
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
    "N1": (), "N2": ("units",), "N3": ("fingers",), "N4": ("fingers",),
    "P1": ("fingers",), "P3": ("fingers",), "P2": ("fingers",), "P4": ("fingers",),
    "P5": ("series",),
}

# channel tracks, lowest first
NETS = ("IIN", "X", "VSS", "G4", "IOUT", "IBIAS", "A", "B")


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


def length(rule, size):
    return rule.source_drain + size["fingers"] * (size["l_um"] + rule.source_drain)


def columns(rule, x0, size):
    pitch = size["l_um"] + rule.source_drain
    return [x0 + rule.source_drain / 2 + i * pitch for i in range(size["fingers"] + 1)]


def finger_width(devices, names):
    return max(devices[name]["w_um"] / devices[name]["fingers"] for name in names)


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
    row_edge = rule.ring_width + rule.ring_gap_supply + unit["w_um"]
    mirror_y2 = row_edge + channel_reach + rule.ring_gap_channel + rule.ring_width
    low_stubs = [columns(rule, start + slot * (unit_length + rule.unit_gap), unit)[1]
                 for slot in range(dummies // 2, slots - dummies // 2)]

    # channel tracks
    first_track = mirror_y2 + rule.first_track_gap
    top_track = first_track + (len(NETS) - 1) * rule.track_pitch
    upper_y1 = top_track + rule.track_width / 2 + rule.upper_ring_gap
    upper_edge = upper_y1 + rule.ring_width + rule.ring_gap_channel + channel_reach

    # N4 and N3 in their ring
    x = rule.ring_width + rule.ring_gap_supply + rule.gate_pad_room
    low_stubs += columns(rule, x, devices["N4"])[::2]
    x += length(rule, devices["N4"]) + rule.device_gap + rule.gate_pad_room
    low_stubs.append(x - rule.gate_pad_offset)
    x += length(rule, devices["N3"])
    nmos_x2 = x + rule.ring_gap_supply + rule.ring_width
    nmos_top = upper_edge + finger_width(devices, ("N4", "N3"))
    nmos_y2 = nmos_top + rule.ring_gap_supply + rule.ring_width

    # PMOS row in the n-well
    well_x1 = nmos_x2 + rule.well_gap
    tap_x1 = well_x1 + rule.well_enclosure
    x = tap_x1 + rule.ring_width + rule.ring_gap_supply
    for name in ("P1", "P3", "P2", "P4"):
        x += length(rule, devices[name]) + rule.device_gap
    pmos_top = upper_edge + finger_width(devices, ("P1", "P3", "P2", "P4"))

    # P5 stack
    # The script moves the stack right in 0.5 um steps until its IIN column clears every IIN
    # and X stub below it, and we take the same steps since they move the n-well's right edge.
    stack = devices["P5"]
    stack_x1 = x
    reach = rule.stub_width + rule.stack_clearance
    while any(abs(stub - x - rule.source_drain / 2) < reach for stub in low_stubs):
        x += rule.stack_step
    shift = x - stack_x1
    lines = stack.get("series", 1)
    stack_top = upper_edge + (lines - 1) * (stack["w_um"] + rule.stack_line_gap) + stack["w_um"]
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
            "stack_shift_um": shift,
        },
    }
