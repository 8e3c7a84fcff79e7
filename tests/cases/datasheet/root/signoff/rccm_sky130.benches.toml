# The cell part of signoff/rccm_sky130.benches.toml, which is all the datasheet reads

[library]
cells = ["rccm"]
layout = "build/gds/{cell}.gds"
schematic = "netlist/sky130/{cell}.spice"
lef = ["lef/sky130/{cell}.lef"]

[[cell]]
name = "rccm"
ports = "IIN IOUT IBIAS VDD VSS"
