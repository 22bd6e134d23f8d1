# buf32 extracted with wire resistance (parasitics = "rc"), for the comparison at one point in
# tests/test_extracted_figure.py; signoff/buf32.toml signs off on the "c" extraction
include = "signoff/buf32.limits.toml"
name = "buf32"

[library]
layout = "$cells/{cell}.gds"
schematic = "$cells/{cell}.spice"

[[cell]]
name = "rgd_bank"

[[cell]]
name = "inpair_n"

[[cell]]
name = "inpair_p"

[[cell]]
name = "buf32"
schematic = "$build/buf32.spice"
parasitics = "rc"

[[bench]]
name = "dc"
deck = "$build/dc.sp"
as_printed = ["error_mv"]

[[bench]]
name = "charge"
deck = "$build/charge.sp"

[vars]
build = "build/buf32"
cells = "$build"

# KLU solves the rc netlist's 31137 wire resistors several times faster than ngspice's default solver
[spice]
init = ["set ngbehavior=ps"]
options = "klu"
