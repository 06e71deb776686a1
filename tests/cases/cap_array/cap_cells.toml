# drc, lvs, pex and lef of every capacitor array that emit writes, for the extraction figures of doc/cap_array.md:
# signoff run tests/cases/cap_array/cap_cells.toml --only drc,lvs,pex,lef
kind = "analog"
kit = "ihp-sg13g2"

[library]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
lef = ["build/lef/{cell}.lef"]

[[cell]]
name = "cap_int"

[[cell]]
name = "cap_cc"

[[cell]]
name = "cap_cm"
