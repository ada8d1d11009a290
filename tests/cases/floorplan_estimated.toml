# floorplan with every block estimated, for the floorplan's tests

gds = "tests/cases/floorplan_{cell}.gds"
netlist = "tests/cases/floorplan_{cell}.spice"
tech = "tests/cases/floorplan_kit.tech"
edge_margin = 2.0
gate_resistance = 2.248

[footprint]
mos_pitch = 0.5
mos_margin = 0.0
mim_margin = 2.0
res_margin = [1.0, 4.0]
fill = 0.5

[[block]]
name = "lna_core"
drawn = false
place = "origin"
outline = [-30.0, -10.0, 30.0, 50.0]
pins = { inp = ["metal3", -28.0, -10.0], dp = ["metal4", -5.0, 30.0], gp = ["metal2", -1.0, -10.0] }

[[block.schematic_load]]
pins = ["inp"]
fF = 11.0
what = "wiring"

[[block]]
name = "lna_sf"
drawn = false
place = "above"
gap = 2.0
outline = [-20.0, 0.0, 20.0, 40.0]
pins = { dp = ["metal5", -5.0, 0.0], outp = ["metal4", -5.0, 40.0], vbsf = ["metal2", -20.0, 20.0] }

[[block.load]]
pins = ["dp"]
fF = 5.0
what = "coupling MIM bottom plate"

[[block]]
name = "lna_cross"
drawn = false
place = "below"
gap = 2.0
outline = [-25.0, -30.0, 25.0, 0.0]
pins = { inp = ["metal3", -20.0, 0.0], gp = ["metal2", -1.0, 0.0], vbcg = ["metal2", -25.0, -10.0] }

[[block.load]]
pins = ["inp"]
fF = 60.0
what = "Cc bottom plate"

[[block]]
name = "lna_bias"
drawn = false
place = "left"
gap = 4.0
outline = "devices"
facing = { vbcg = "lna_cross.vbcg", vbsf = "lna_sf.vbsf" }

[[net]]
name = "inp"
from = "lna_core.inp"
to = "lna_cross.inp"
nodes = ["inp", "scp"]
metal = "metal3"
width = 2.0
inside = [{ block = "lna_cross", metal = "metal3", length = 40.0, width = 4.0, what = "to the far plate" }]

[[net]]
name = "gp"
from = "lna_core.gp"
to = "lna_cross.gp"
nodes = ["gwp", "gcp"]
metal = "metal2"
width = 1.0

[[net]]
name = "dp"
from = "lna_core.dp"
to = "lna_sf.dp"
nodes = ["dp"]
metal = "metal5"
width = 2.0

[[net]]
name = "outp"
from = "lna_sf.outp"
to = "edge"
nodes = ["outp"]
metal = "metal4"
width = 1.0

[[net]]
name = "vbcg"
from = "lna_bias.vbcg"
to = "lna_cross.vbcg"
nodes = ["vbcg"]
metal = "metal2"
width = 0.5

[[net]]
name = "vbsf"
from = "lna_bias.vbsf"
to = "lna_sf.vbsf"
nodes = ["vbsf"]
metal = "metal2"
width = 0.5
