"""The RCCM of the paper's Figure 4 with a tracking bias for N3, one row a device: role, type and D G S B nets."""

from dataclasses import dataclass

PORTS = ("IIN", "IOUT", "IBIAS", "VDD", "VSS")
# direction and what each port carries, for the datasheets
PORT_ROLES = {
    "IIN": ("input", "photodiode anode, I_IN flows into the pin"),
    "IOUT": ("output", "amplified current, sunk from the column line (I_OUT = 10 I_IN)"),
    "IBIAS": ("input", "bias reference, the column sinks I_REF from the pin"),
    "VDD": ("supply", "{vdd:g} V"),
    "VSS": ("ground", "substrate and sources"),
}
GAIN = 10
# conditions that a row's locked text leaves out, for the datasheets
ROW_NOTES = {
    "gain_mc": "The gain's mismatch spread (gain_mc) grows as the input current falls below 5 uA, where no row "
               "holds it.",
}


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    body: str
    role: str


DEVICES = (
    Device("N1", "n", "IIN", "IIN", "VSS", "VSS", "input mirror device, diode-connected"),
    Device("N2", "n", "X", "IIN", "VSS", "VSS", "output mirror device"),
    Device("N3", "n", "G4", "X", "VSS", "VSS", "output regulating amplifier"),
    Device("N4", "n", "IOUT", "G4", "X", "VSS", "output cascode"),
    Device("N8", "n", "E", "IIN", "VSS", "VSS", "tracking copy of N1"),
    Device("P1", "p", "A", "IBIAS", "VDD", "VDD", "bias mirror, reference side"),
    Device("P3", "p", "IBIAS", "IBIAS", "A", "VDD", "bias cascode, reference side"),
    Device("P2", "p", "B", "IBIAS", "VDD", "VDD", "bias mirror, output side"),
    Device("P4", "p", "G4", "IBIAS", "B", "VDD", "bias cascode, output side"),
    Device("P10", "p", "E", "E", "VDD", "VDD", "tracking mirror, diode side"),
    Device("P11", "p", "G4", "E", "VDD", "VDD", "tracking mirror, output side"),
    Device("P5", "p", "IIN", "IBIAS", "VDD", "VDD", "standing input current source"),
)

BY_NAME = {device.name: device for device in DEVICES}

# devices of the old regulated input branch, which a sizes file of the new topology must not hold
REMOVED = ("N5", "N6", "P6", "P7")

# P11 is drawn exactly as P10, so that it feeds N8's current into G4
MATCHED = {"P11": "P10"}
