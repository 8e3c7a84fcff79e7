"""Process kits that ginpix knows: devices, supply, models and the table grids of each."""

from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


# the specification's corners: kit process section and temperature
CORNERS = {"typical": ("tt", 27), "slow_hot": ("ss", 85), "fast_cold": ("ff", -40)}

# Two crossing corners get tables too, so that the DC loop can be solved there. They carry no
# mismatch fit.
CROSSING_CORNERS = {"ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}
TABLE_CORNERS = {**CORNERS, **CROSSING_CORNERS}


@dataclass(frozen=True)
class TableGrid:
    width_um: float
    lengths_um: tuple
    vgs_step: float
    vds: tuple
    vsb: tuple
    # widths of the width correction, swept at every table length
    widths_um: tuple
    # W = L of the mismatch pairs, and the one size of the 30-pair check
    mismatch_sides_um: tuple
    mismatch_check_um: tuple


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
    family: str
    grid: TableGrid

    def model(self, polarity):
        return self.spice_prefix + (self.nmos if polarity == "n" else self.pmos)

    def device(self, name):
        for polarity in ("n", "p"):
            if name == (self.nmos if polarity == "n" else self.pmos):
                return polarity
        raise KitError(f"kit {self.name} has no device '{name}' (devices: {self.nmos}, {self.pmos})")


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
        family="bsim4",
        grid=TableGrid(
            width_um=1.0,
            lengths_um=(0.15, 0.18, 0.22, 0.27, 0.33, 0.4, 0.5, 0.6, 0.75, 0.9, 1.1, 1.4, 2.0, 3.0, 5.0, 8.0, 12.0, 20.0),
            vgs_step=0.05,
            vds=(0.01, 0.025, 0.05, 0.1, 0.2, 0.35, 0.6, 0.9, 1.3, 1.8),
            vsb=(0.0, 0.4, 0.8),
            widths_um=(0.42, 0.5, 0.75, 1.0, 2.0, 3.0, 5.0),
            mismatch_sides_um=(1.0, 2.0, 3.0, 5.0),
            mismatch_check_um=(4.5, 2.0),
        ),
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
        family="psp",
        grid=TableGrid(
            width_um=1.0,
            lengths_um=(0.13, 0.16, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.1, 1.4, 2.0, 3.0, 5.0, 8.0),
            vgs_step=0.05,
            vds=(0.01, 0.025, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2),
            vsb=(0.0, 0.3, 0.6),
            widths_um=(0.15, 0.3, 0.5, 1.0, 2.0, 3.0, 5.0),
            mismatch_sides_um=(1.0, 2.0, 3.0, 5.0),
            mismatch_check_um=(4.5, 2.0),
        ),
    ),
}


def kit(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}' (known kits: {known})") from None


def corner(name):
    try:
        return TABLE_CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner '{name}' (corners: {', '.join(TABLE_CORNERS)})") from None


def pdk_path(kit, pdk_root):
    path = Path(pdk_root) / kit.pdk
    if not path.is_dir():
        raise KitError(f"kit {kit.name}: {path} is missing (set PDK_ROOT)")
    return path


# SKY130 runs the combined continuous models, as signoff does
SKY130_MODELS = (
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "corners/{process}.spice",
    "rescap/res_typical__cap_typical.spice",
)


def model_lines(kit, pdk_root, process, mismatch=False):
    """SPICE lines that load a kit's transistor models at one process corner."""
    root = pdk_path(kit, pdk_root)
    if kit.family == "bsim4":
        combined = root / "libs.tech" / "combined"
        lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
                 ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
        lines += [f".include {combined / name.format(process=process)}" for name in SKY130_MODELS]
        return lines
    section = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    return [f".lib {root / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} {section}"]


def spiceinit(kit, pdk_root):
    """The kit's .spiceinit that every SG13G2 deck needs beside it, or None."""
    if kit.family != "psp":
        return None
    path = pdk_path(kit, pdk_root) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"kit {kit.name}: {path} is missing")
    return path


def instance(kit, polarity, name, nodes, w_um, l_um):
    """One transistor drawn like the schematic's, and the path of its model device."""
    model = kit.model(polarity)
    if kit.family == "bsim4":
        line = (f"X{name} {nodes} {model} L={l_um:g} W={w_um:g} nf=1 ad={w_um * 0.29:.6g} as={w_um * 0.29:.6g} "
                f"pd={2 * (w_um + 0.29):.6g} ps={2 * (w_um + 0.29):.6g} nrd={0.29 / w_um:.6g} nrs={0.29 / w_um:.6g} "
                f"sa=0 sb=0 sd=0 mult=1 m=1")
        return line, f"m.x{name.lower()}.m{model}"
    return f"X{name} {nodes} {model} w={w_um:g}u l={l_um:g}u ng=1 m=1", f"n.x{name.lower()}.n{model}"


# operating-point quantities that each model family reports, and how the table's columns come from them
RAW = {
    "bsim4": ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "capbd"),
    "psp": ("ids", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd"),
}


def columns(family, raw):
    """Table columns from one family's raw quantities (arrays or floats, by name).

    Both families leave the overlap capacitance out of cgg, so it is added back here.
    BSIM4 reports cgs and cgd as dQg/dV, PSP as -dQg/dV."""
    if family == "bsim4":
        return {
            "id": abs(raw["id"]), "gm": raw["gm"], "gds": raw["gds"], "gmb": raw["gmbs"], "vth": abs(raw["vth"]),
            "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
            "cgs": -raw["cgs"] + raw["cgso"], "cgd": -raw["cgd"] + raw["cgdo"], "cdb": raw["capbd"],
        }
    if family != "psp":
        raise KitError(f"no table columns for the model family '{family}'")
    return {
        "id": abs(raw["ids"]), "gm": raw["gm"], "gds": raw["gds"], "gmb": raw["gmb"], "vth": abs(raw["vth"]),
        "cgg": raw["cgg"] + raw["cgsol"] + raw["cgdol"],
        "cgs": raw["cgs"] + raw["cgsol"], "cgd": raw["cgd"] + raw["cgdol"], "cdb": raw["cjd"],
    }
