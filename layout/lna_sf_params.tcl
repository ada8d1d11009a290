# lna_sf sizes, kept equal to netlist/lna_sf.spice

# followers, per side, one row
set follower_fingers 32
set follower_w 2
set follower_l 0.15
set follower_dummy_fingers 2

# current sinks, per side, split into equal rows
set sink_fingers 64
set sink_rows 4
set sink_w 2
set sink_l 0.5
set sink_dummy_fingers 2

# coupling MIM, one per side
set cc_w 18.5
set cc_l 18.5

# gate bias resistor, per side, equal units in series
set rb_w 0.35
set rb_l 60
set rb_units 5

# sink degeneration, per side, units in parallel, a dummy at each end of the row
set rs_w 2.85
set rs_l 3.31
set rs_units 4
