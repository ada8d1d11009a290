# lna_core sizes, kept equal to netlist/lna_cg.spice and netlist/lna_load.spice

# pair, per side, split into units (a power of two, at least 4)
set pair_fingers 68
set pair_units 4
set finger_w 2
set finger_l 0.15
set pair_dummy_fingers 2

# MIM units, two per side
set cf_w 5.58
set cf_l 5.58
set cp_w 1.95
set cp_l 1.95

# load units in series, per side
set rl_w 2.85
set rl_l 1.22
set rl_units 2
