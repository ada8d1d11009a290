* lna_load: res_high_po drain loads
.subckt lna_load vdd dp dn vss

* Two 370 ohm units a side (2.85 um wide, 1.98 um long) give RL = 740 ohm, a 0.69 V drop at
* 0.93 mA, and four equal units suit a common-centroid array. The units are drawn on the
* substrate, so their body terminal is vss.
XRL1A vdd dla vss sky130_fd_pr__res_high_po W=2.85 L=1.98
XRL1B dla dp vss sky130_fd_pr__res_high_po W=2.85 L=1.98
XRL2A vdd dlb vss sky130_fd_pr__res_high_po W=2.85 L=1.98
XRL2B dlb dn vss sky130_fd_pr__res_high_po W=2.85 L=1.98

.ends lna_load
