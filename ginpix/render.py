"""Renders the xschem schematic and symbol of the RCCM from the sizes."""

from pathlib import Path

import jinja2

from . import kits, sizes as sizes_module, topology

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("ginpix", "templates"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)

COLUMN = 200
PIN_OFFSETS = {
    "n": {"drain": (20, -30), "gate": (-20, 0), "source": (20, 30), "body": (20, 0)},
    "p": {"drain": (20, 30), "gate": (-20, 0), "source": (20, -30), "body": (20, 0)},
}
PORT_SYMBOLS = {"IIN": "ipin.sym", "IBIAS": "ipin.sym", "IOUT": "opin.sym", "VDD": "iopin.sym", "VSS": "iopin.sym"}


def _number(value):
    return f"{value:g}"


def schematic_items(data, kit):
    items = []
    counts = {"n": 0, "p": 0}
    for index, row in enumerate(sizes_module.instances(data, kit.name), start=1):
        device = row["device"]
        column = counts[device.polarity]
        counts[device.polarity] += 1
        x = 200 + column * COLUMN
        y = -200 if device.polarity == "p" else 0
        labels = []
        for pin, (dx, dy) in PIN_OFFSETS[device.polarity].items():
            labels.append(dict(pin=pin[0], net=getattr(device, pin), x=x + dx, y=y + dy, flip=1 if pin == "gate" else 0))
        symbol = kit.nmos_symbol if device.polarity == "n" else kit.pmos_symbol
        items.append(dict(index=index, name=row["name"], symbol=symbol, model=row["model"], x=x, y=y,
                          w=_number(row["w"]), l=_number(row["l"]), fingers=row["fingers"], labels=labels))
    return items


def render(kit_name, root="."):
    kit = kits.kit(kit_name)
    data = sizes_module.load(kit.name, root)
    ports = [dict(name=name, symbol=PORT_SYMBOLS[name], x=0, y=-400 + 40 * index, flip=0)
             for index, name in enumerate(topology.PORTS)]
    out = Path(root) / "xschem" / kit.name
    out.mkdir(parents=True, exist_ok=True)
    schematic = TEMPLATES.get_template("rccm.sch.j2").render(
        kit=kit, sizes=data, ports=ports, instances=schematic_items(data, kit))
    symbol = TEMPLATES.get_template("rccm.sym.j2").render(kit=kit, gain=topology.GAIN)
    (out / "rccm.sch").write_text(schematic)
    (out / "rccm.sym").write_text(symbol)
    return [out / "rccm.sch", out / "rccm.sym"]
