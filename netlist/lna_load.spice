* lna_load: res_high_po drain loads
.subckt lna_load vdd dp dn vss

* Two 282 ohm units a side (2.85 um wide, 1.22 um long) give RL = 565 ohm at tt. RL goes as
* 1 / fingers, so N RL and the replica's chain in lna_bias stay as they were, and the drop is
* 0.79 V at 1.22 mA at ss_hot, where it is largest. Four equal units suit a common-centroid array. The units are drawn on the
* substrate, so their body terminal is vss.
XRL1A vdd dla vss sky130_fd_pr__res_high_po W=2.85 L=1.22
XRL1B dla dp vss sky130_fd_pr__res_high_po W=2.85 L=1.22
XRL2A vdd dlb vss sky130_fd_pr__res_high_po W=2.85 L=1.22
XRL2B dlb dn vss sky130_fd_pr__res_high_po W=2.85 L=1.22

.ends lna_load
