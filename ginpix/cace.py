"""CACE datasheets of the pixel: cace/<kit>/rccm.yaml, and the testbench templates and corner files it runs."""

import re
import sys
import tomllib
from pathlib import Path

import yaml

from . import kits, sizes, topology

# the rows that CACE characterises
ROWS = ("gain", "gain_mc", "bw", "thd", "rout", "compliance", "compliance_low", "iq", "noise",
        "gain_1u", "gain_10u", "peaking", "overshoot", "startup")
# CACE parameters and the rows each judges; rows of one bench share runs where its runs are slow
PARAMETERS = {"gain": ("gain",), "gain_mc": ("gain_mc",), "bw": ("bw",), "thd": ("thd",), "rout": ("rout",),
              "compliance": ("compliance", "compliance_low"), "iq": ("iq",), "noise": ("noise",),
              "range": ("gain_1u", "gain_10u"), "peaking": ("peaking",), "overshoot": ("overshoot",),
              "startup": ("startup",)}


def parameter_of(row):
    return next(name for name, members in PARAMETERS.items() if row in members)


THD_POINTS = ("50n", "500n", "5u", "10u")
BW_POINT = "5u"
SAMPLES = 30

# benches whose input current a row sets
SWEPT_INPUT = ("ac", "thd")

# figures that a bench's script makes rather than its deck
SCRIPTS = {"step": ("step.py", ("overshoot_rise_pct", "overshoot_fall_pct", "overshoot_pct",
                                "settle_rise_us", "settle_fall_us"))}
MISMATCH_SCRIPT = ("mismatch.py", ("gain_mc_low", "gain_mc_high"))



class CaceError(ValueError):
    pass


def limits(root, kit_name):
    path = Path(root) / "signoff" / f"rccm_{kit_name}.limits.toml"
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CaceError(f"{path}: no limits file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CaceError(f"{path}: not valid TOML ({error})") from None
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise CaceError(f"{path}: rows {', '.join(missing)} are missing")
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    if not corners:
        raise CaceError(f"{path}: no corners")
    return rows, corners


def bench_of(row):
    bench, _, figure = row["figure"].partition(".")
    if not figure:
        raise CaceError(f"row {row['name']}: figure '{row['figure']}' names no bench")
    return bench, figure


def printed(schematic):
    """Names that a bench's control block prints, in order."""
    text = Path(schematic).read_text()
    names = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "print":
            names += [word for word in words[1:] if word not in names]
    return names


def spec_of(row, figure):
    entry = {}
    hard = not row.get("stretch", False)
    if "min" in row:
        entry["minimum"] = {"value": row["min"]} if hard else {"value": row["min"], "fail": False}
    if "max" in row:
        entry["maximum"] = {"value": row["max"]} if hard else {"value": row["max"], "fail": False}
    return {figure: entry}


def parameter(name, rows, bench, variables, corners):
    """One CACE parameter: the rows that one bench's runs judge, each on its own figure."""
    tool = {"template": f"{bench}.sch", "format": "ascii", "suffix": ".data", "variables": list(variables)}
    conditions = {"corner": {"enumerate": list(corners)}}
    spec = {}
    for row in rows:
        spec.update(spec_of(row, bench_of(row)[1]))

    if bench in SCRIPTS:
        script, outputs = SCRIPTS[bench]
        tool["script"] = script
        tool["script_variables"] = list(outputs)
    if name == "gain_mc":
        row = rows[0]
        script, outputs = MISMATCH_SCRIPT
        tool.update(collate="seed", script=script, script_variables=list(outputs))
        conditions = {"corner": {"enumerate": [f"{corner}_mismatch" for corner in corners]},
                      "seed": {"enumerate": list(range(1, SAMPLES + 1))}}
        spec = {"gain_mc_low": {"minimum": {"value": row["min"]}},
                "gain_mc_high": {"maximum": {"value": row["max"]}}}
    if name == "thd":
        conditions["iin"] = {"enumerate": list(THD_POINTS)}
    elif name == "peaking":
        conditions["iin"] = {"enumerate": list(rows[0]["at"]["iin"])}
    elif bench in SWEPT_INPUT:
        conditions["iin"] = {"enumerate": [BW_POINT]}

    units = sorted({row["unit"] for row in rows if row.get("unit")})
    about = "; ".join(f"{row['name']}: {row.get('about', '')}" + (" (stretch row, printed and never failed)"
                                                                   if row.get("stretch") else "") for row in rows)
    notes = [topology.ROW_NOTES[row["name"]] for row in rows if row["name"] in topology.ROW_NOTES]
    if notes:
        about = " ".join([about + "."] + notes)
    return {
        "display": f"{name} ({', '.join(units)})" if units else name,
        "description": about,
        "spec": spec,
        "tool": {"ngspice": tool},
        "conditions": conditions,
    }


def datasheet(kit_name, root="."):
    """The CACE datasheet of one kit, as a dict, from the locked rows and the committed sizes."""
    kit = kits.kit(kit_name)
    rows, corners = limits(root, kit.name)
    data = sizes.load(kit.name, root)
    iref = f"{data['i_ref_ua']:g}u"
    benches = Path(root) / "xschem" / "benches"

    parameters = {}
    for name, members in PARAMETERS.items():
        judged = [rows[row] for row in members]
        bench = bench_of(judged[0])[0]
        schematic = benches / f"{bench}.sch"
        if not schematic.is_file():
            raise CaceError(f"parameter {name}: no bench {schematic}")
        variables = printed(schematic) or ["points"]
        for row in judged:
            row_bench, figure = bench_of(row)
            if row_bench != bench:
                raise CaceError(f"parameter {name}: rows of two benches, {bench} and {row_bench}")
            if bench not in SCRIPTS and figure not in variables and name != "gain_mc":
                raise CaceError(f"row {row['name']}: bench {bench} prints no {figure}")
        parameters[name] = parameter(name, judged, bench, variables, corners)

    paths = {
        "root": "../..",
        "schematic": f"xschem/{kit.name}",
        "netlist": f"build/cace/{kit.name}/netlist",
        "templates": f"build/cace/{kit.name}/templates",
        "scripts": "cace/scripts",
        "runs": f"build/cace/{kit.name}/runs",
    }
    # only a kit with a Magic layout script has a layout for CACE to extract
    if (Path(root) / "mag" / kit.name / "rccm.tcl").is_file():
        paths["layout"] = "build/gds"
    return {
        "name": "rccm",
        "description": (f"Regulated cascode current mirror pixel amplifier on {kit.pdk}: current gain of 10 from "
                        f"IIN to IOUT, I_REF = {data['i_ref_ua']:g} uA, k = {data['k']:g}"),
        "PDK": kit.pdk,
        "cace_format": 5.2,
        "paths": paths,
        "pins": {name: {"display": name, "description": about.format(vdd=kit.vdd),
                        "type": "signal" if name[0] == "I" else "power",
                        "direction": direction if direction in ("input", "output") else "inout"}
                 for name, (direction, about) in topology.PORT_ROLES.items()},
        "default_conditions": {
            "corner": {"display": "Corner", "description": "the specification's corner: process, VDD and "
                                                           "temperature", "typical": "typical"},
            "seed": {"display": "Seed", "description": "mismatch seed, unused at the nominal corners",
                     "typical": 1},
            "iref": {"display": "I_REF", "description": "bias reference current from the sizes", "typical": iref},
        },
        "parameters": parameters,
    }


HEADER = "# CACE datasheet of the RCCM pixel, generated by ginpix cace --kit {kit} from sizes/{kit}.json and " \
         "signoff/rccm_{kit}.limits.toml; edit those, not this file\n"


def render(kit_name, root="."):
    kit = kits.kit(kit_name)
    path = Path(root) / "cace" / kit.name / "rccm.yaml"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = HEADER.format(kit=kit.name) + yaml.safe_dump(datasheet(kit.name, root), sort_keys=False, width=110, default_flow_style=None)
    path.write_text(text)
    return path


def corner_lines(kit, corner, mismatch, pdk_root):
    lines = [f"* {corner['name']}{' with mismatch' if mismatch else ''}: {corner['process']}, {corner['vdd']} V, "
             f"{corner['temp']} C"]
    lines += kits.model_lines(kit, pdk_root, corner["process"], mismatch)
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return lines


# CACE reads one line of numbers from each run: every printed figure is kept in a variable when it
# is printed, because a later analysis makes a new plot and leaves the old vectors behind
def template(schematic, bench, kit_name):
    text = Path(schematic).read_text()
    names = printed(schematic)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".endc":
            if not names:
                lines.append("let points = length(time)")
                names = ["points"]
                lines.append("set cace_points = $&points")
            fields = " ".join(f"$cace_{name}" for name in names)
            lines.append(f"echo {fields} > CACE\\{{simpath\\}}/CACE\\{{filename\\}}_CACE\\{{N\\}}.data")
        lines.append(line)
        if words and words[0] == "print":
            lines += [f"set cace_{name} = $&{name}" for name in words[1:]]
    if not any(line.split()[:1] == [".endc"] for line in text.splitlines()):
        raise CaceError(f"{schematic}: no .endc in the control block")

    conditions = [
        "* CACE's conditions: the corner's models, VDD and temperature, the seed and I_REF",
        f".include CACE\\{{root\\}}/build/cace/{kit_name}/corners/CACE\\{{corner\\}}.spice",
        ".option seed=CACE\\{seed\\} rshunt=1e12",
        ".param iref=CACE\\{iref\\}",
    ]
    if bench in SWEPT_INPUT:
        conditions.append(".param iin=CACE\\{iin\\}")
    conditions.append(".include CACE\\{DUT_path\\}")
    block = "C {code_shown.sym} -420 -700 0 0 {name=cace only_toplevel=false value=\"\n" + \
            "\n".join(conditions) + "\n\"}"
    return "\n".join(lines) + "\n" + block + "\n"


def build(kit_name, root=".", out=None, pdk_root="/opt/pdk"):
    """Testbench templates and corner files under build/cace/<kit>/ for the committed datasheet."""
    kit = kits.kit(kit_name)
    _, corners = limits(root, kit.name)
    out = Path(out or Path(root) / "build" / "cace" / kit.name)
    (out / "templates").mkdir(parents=True, exist_ok=True)
    (out / "corners").mkdir(parents=True, exist_ok=True)

    for schematic in sorted((Path(root) / "xschem" / "benches").glob("*.sch")):
        bench = schematic.stem
        (out / "templates" / schematic.name).write_text(template(schematic, bench, kit.name))
    for corner in corners.values():
        for mismatch in (False, True):
            name = corner["name"] + ("_mismatch" if mismatch else "")
            (out / "corners" / f"{name}.spice").write_text(
                "\n".join(corner_lines(kit, corner, mismatch, pdk_root)) + "\n")
    return out


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="ginpix cace")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--root", default=".")
    parser.add_argument("--out")
    parser.add_argument("--pdk-root", default="/opt/pdk")
    args = parser.parse_args(argv)
    try:
        path = render(args.kit, args.root)
        out = build(args.kit, args.root, args.out, args.pdk_root)
    except (CaceError, kits.KitError, sizes.SizesError) as error:
        print(f"FAIL cace: {error}", file=sys.stderr)
        return 1
    print(f"{path}, and templates and corners in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
