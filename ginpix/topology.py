"""The RCCM of the paper's Figure 4, one row a device: role, type and D G S B nets."""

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
    Device("N1", "n", "IIN", "IIN", "VSS", "VSS", "input mirror device"),
    Device("N2", "n", "X", "IIN", "VSS", "VSS", "output mirror device"),
    Device("N3", "n", "G4", "X", "VSS", "VSS", "regulating amplifier"),
    Device("N4", "n", "IOUT", "G4", "X", "VSS", "output cascode"),
    Device("P1", "p", "A", "IBIAS", "VDD", "VDD", "bias mirror, reference side"),
    Device("P3", "p", "IBIAS", "IBIAS", "A", "VDD", "bias cascode, reference side"),
    Device("P2", "p", "B", "IBIAS", "VDD", "VDD", "bias mirror, output side"),
    Device("P4", "p", "G4", "IBIAS", "B", "VDD", "bias cascode, output side"),
    Device("P5", "p", "IIN", "IBIAS", "VDD", "VDD", "standing input current source"),
)

BY_NAME = {device.name: device for device in DEVICES}
