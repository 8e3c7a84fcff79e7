"""The RCCM of the paper's Figure 4 with the regulated input branch, one row a device: role, type and D G S B nets."""

from dataclasses import dataclass

PORTS = ("IIN", "IOUT", "IBIAS", "VDD", "VSS")
GAIN = 10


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
    Device("N1", "n", "Y", "IIN", "VSS", "VSS", "input mirror device"),
    Device("N2", "n", "X", "IIN", "VSS", "VSS", "output mirror device"),
    Device("N3", "n", "G4", "X", "VSS", "VSS", "output regulating amplifier"),
    Device("N4", "n", "IOUT", "G4", "X", "VSS", "output cascode"),
    Device("N5", "n", "IIN", "G5", "Y", "VSS", "input cascode"),
    Device("N6", "n", "G5", "Y", "VSS", "VSS", "input regulating amplifier"),
    Device("P1", "p", "A", "IBIAS", "VDD", "VDD", "bias mirror, reference side"),
    Device("P3", "p", "IBIAS", "IBIAS", "A", "VDD", "bias cascode, reference side"),
    Device("P2", "p", "B", "IBIAS", "VDD", "VDD", "bias mirror, output side"),
    Device("P4", "p", "G4", "IBIAS", "B", "VDD", "bias cascode, output side"),
    Device("P6", "p", "C", "IBIAS", "VDD", "VDD", "bias mirror, input side"),
    Device("P7", "p", "G5", "IBIAS", "C", "VDD", "bias cascode, input side"),
    Device("P5", "p", "IIN", "IBIAS", "VDD", "VDD", "standing input current source"),
)

BY_NAME = {device.name: device for device in DEVICES}

# devices of the input branch drawn exactly as their partners on the output side, so that Y sits at V(X)
MATCHED = {"N6": "N3", "P6": "P2", "P7": "P4"}
