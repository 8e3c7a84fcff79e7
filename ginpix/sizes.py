"""Reading and checking sizes/<kit>.json, the one source of every view."""

import json
import math
from pathlib import Path

from . import kits, topology


class SizesError(ValueError):
    pass


MIN_WIDTH_UM = {"sky130": 0.42, "sg13g2": 0.15}
MIN_LENGTH_UM = {"sky130": 0.15, "sg13g2": 0.13}


def path_for(kit_name, root="."):
    return Path(root) / "sizes" / f"{kit_name}.json"


def load(kit_name, root="."):
    kit = kits.kit(kit_name)
    path = path_for(kit.name, root)
    if not path.is_file():
        raise SizesError(f"{path}: no sizes file for kit {kit.name}")
    data = read(path)
    check(data, kit.name, str(path))
    return data


def read(path):
    """The JSON of a sizes file, unchecked."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no sizes file")
    try:
        return json.loads(path.read_text(), object_pairs_hook=_unique_keys)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{path}: not valid JSON ({error})") from None
    except SizesError as error:
        raise SizesError(f"{path}: {error}") from None
    except OSError as error:
        raise SizesError(f"{path}: can't be read ({error.strerror})") from None


def _unique_keys(pairs):
    keys = [key for key, _ in pairs]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise SizesError(f"key {repeated[0]!r} appears more than once")
    return dict(pairs)


def _number(where, value, low=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= low:
        raise SizesError(f"{where}: expected a number above {low:g}, found {value!r}")
    return float(value)


def _count(where, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizesError(f"{where}: expected a whole number of at least 1, found {value!r}")
    return value


def check(data, kit_name, where="sizes"):
    if not isinstance(data, dict):
        raise SizesError(f"{where}: expected a JSON object at the top")
    if data.get("kit") != kit_name:
        raise SizesError(f"{where}: kit is {data.get('kit')!r}, expected {kit_name!r}")
    for key in ("i_ref_ua", "i_b_ua", "k"):
        _number(f"{where}: {key}", data.get(key))

    devices = data.get("devices")
    if not isinstance(devices, dict):
        raise SizesError(f"{where}: 'devices' must map device names to sizes")
    old = [name for name in topology.REMOVED if name in devices]
    if old:
        raise SizesError(f"{where}: holds {', '.join(old)} of the regulated input branch, which the block no "
                         f"longer has; size it again with ginpix size")
    missing = [name for name in topology.BY_NAME if name not in devices]
    unknown = [name for name in devices if name not in topology.BY_NAME]
    if missing or unknown:
        raise SizesError(f"{where}: devices missing {missing}, unknown {unknown}")

    for name, size in devices.items():
        if not isinstance(size, dict):
            raise SizesError(f"{where}: {name} must be an object")
        width = _number(f"{where}: {name}.w_um", size.get("w_um"))
        length = _number(f"{where}: {name}.l_um", size.get("l_um"))
        fingers = _count(f"{where}: {name}.fingers", size.get("fingers"))
        units = _count(f"{where}: {name}.units", size.get("units"))
        series = _count(f"{where}: {name}.series", size.get("series", 1))
        if series > 1 and units > 1:
            raise SizesError(f"{where}: {name} can have units in parallel or in series, not both")
        if width / fingers < MIN_WIDTH_UM[kit_name] - 1e-9:
            raise SizesError(f"{where}: {name} finger width {width / fingers:g} um is under the kit minimum")
        if length < MIN_LENGTH_UM[kit_name] - 1e-9:
            raise SizesError(f"{where}: {name} length {length:g} um is under the kit minimum")

    unit, output = devices["N1"], devices["N2"]
    if any(unit[key] != output[key] for key in ("w_um", "l_um", "fingers")):
        raise SizesError(f"{where}: N1 and N2 must be built from the same unit device")
    if output["units"] != topology.GAIN * unit["units"]:
        raise SizesError(f"{where}: N2 must hold {topology.GAIN} times the units of N1")
    for twin, original in topology.MATCHED.items():
        if any(devices[twin].get(key, 1) != devices[original].get(key, 1)
               for key in ("w_um", "l_um", "fingers", "units", "series")):
            raise SizesError(f"{where}: {twin} must be drawn exactly as {original}")

    tracking, unit = devices["N8"], devices["N1"]
    if tracking["l_um"] != unit["l_um"] or devices["N3"]["l_um"] != unit["l_um"]:
        raise SizesError(f"{where}: N3 and N8 must be drawn at N1's length, so that their V_GS follows N1's")
    ratio = tracking["w_um"] * tracking["units"] / (unit["w_um"] * unit["units"])
    if abs(ratio - data["k"]) > 0.005 * data["k"]:
        raise SizesError(f"{where}: N8 is {ratio:.4g} times as wide as N1, but k is {data['k']:g}")

    layout = data.get("layout")
    if not isinstance(layout, dict):
        raise SizesError(f"{where}: 'layout' must be an object holding mirror_dummies")
    dummies = layout.get("mirror_dummies")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 2 or dummies % 2:
        raise SizesError(f"{where}: layout.mirror_dummies must be an even whole number of at least 2, "
                         f"one or more at each end of the mirror row")
    return data


def instances(data, kit_name):
    """Every device instance as it goes into the schematic, with its own D G S B nets.

    Parallel units share the device's nets. Series units are chained from the source to the drain
    through inner nets named after the device (P5_1 to P5_2 meet on net P5_A1).
    """
    kit = kits.kit(kit_name)
    rows = []
    for device in topology.DEVICES:
        size = data["devices"][device.name]
        model = kit.nmos if device.polarity == "n" else kit.pmos
        series = size.get("series", 1)
        count = max(size["units"], series)
        for unit in range(count):
            name = device.name if count == 1 else f"{device.name}_{unit + 1}"
            nets = dict(drain=device.drain, gate=device.gate, source=device.source, body=device.body)
            if series > 1:
                nets["source"] = device.source if unit == 0 else f"{device.name}_A{unit}"
                nets["drain"] = device.drain if unit == series - 1 else f"{device.name}_A{unit + 1}"
            rows.append(dict(name=name, device=device, model=model, w=size["w_um"], l=size["l_um"],
                             fingers=size["fingers"], nets=nets))
    return rows
