"""Process kits that ginpix knows, with the devices and supply of each."""

from dataclasses import dataclass


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    vdd: float
    nmos: str
    pmos: str
    nmos_symbol: str
    pmos_symbol: str
    spice_prefix: str


KITS = {
    "sky130": Kit(
        name="sky130",
        pdk="sky130A",
        vdd=1.8,
        nmos="nfet_01v8",
        pmos="pfet_01v8",
        nmos_symbol="sky130_fd_pr/nfet_01v8.sym",
        pmos_symbol="sky130_fd_pr/pfet_01v8.sym",
        spice_prefix="sky130_fd_pr__",
    ),
    "sg13g2": Kit(
        name="sg13g2",
        pdk="ihp-sg13g2",
        vdd=1.2,
        nmos="sg13_lv_nmos",
        pmos="sg13_lv_pmos",
        nmos_symbol="sg13g2_pr/sg13_lv_nmos.sym",
        pmos_symbol="sg13g2_pr/sg13_lv_pmos.sym",
        spice_prefix="",
    ),
}


def kit(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}' (known kits: {known})") from None
