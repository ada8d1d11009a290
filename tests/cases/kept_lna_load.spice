* hand-written lna_load for the kept-point reader: one unit from vdd, then two in parallel
.subckt lna_load vdd dp dn vss
XRL1A vdd dla vss sky130_fd_pr__res_high_po W=2.85 L=1.98
XRL1B dla dp vss sky130_fd_pr__res_high_po W=1.41 L=3
XRL1C dla dp vss sky130_fd_pr__res_high_po W=1.41 L=3
XRL2A vdd dlb vss sky130_fd_pr__res_high_po W=2.85 L=1.98
XRL2B dlb dn vss sky130_fd_pr__res_high_po W=1.41 L=3
XRL2C dlb dn vss sky130_fd_pr__res_high_po W=1.41 L=3
.ends lna_load
