# lna_cross sizes, kept equal to netlist/lna_cross.spice

# Cc units, four per side
# The kit's generator stops at 30 um a side, so each 4 pF is four units. At 22.2 um the model's
# area and perimeter terms give 1.000 pF a unit at tt.
set cc_w 22.2
set cc_l 22.2
set cc_units 4

# gate bias resistor units in series, per side
set rg_w 0.35
set rg_l 9.76
set rg_units 2

# gate bypass switches
set switch_w 2
set switch_l 0.15
