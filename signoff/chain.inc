# The chain as every configuration of the PA driver simulates it, with the benches
# that its rows share. signoff/pa_driver.toml and signoff/crossings.toml include it.

# The magnetics models sit beside each schematic as well, so that the baluns and the
# pre-driver find their inductor and transformer subcircuits when the schematics are read.
[library]
cells = ["balun_in", "predriver", "power_cell", "cg_bias", "bias_ref", "balun_out"]
schematic = ["circuits/{cell}.sp", "models/magnetics.lib"]
reason = "an RF amplifier has no logic, so its transistor benches stand in for logic and arcs"

# the drawn power cell; make layout draws it and merges its extracted fingers
[[cell]]
name = "power_cell"
layout = "build/gds/power_cell.gds"
parasitics = "c"
extracted = "build/extracted/power_cell_merged.spice"

[spice]
include = ["models/magnetics.lib"]
options = "method=gear reltol=1e-4"

[[bench]]
name = "drive"
deck = "benches/drive.sp"
post = "python3 benches/drive_post.py"

[[bench]]
name = "band"
deck = "benches/band.sp"
post = "python3 benches/band_post.py"
