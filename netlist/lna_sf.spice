* lna_sf: AC-coupled lvt source followers into the mixer
.subckt lna_sf dp dn outp outn vbsf vnsf vdd vss

* coupling capacitors
* 350 fF is about ten times the follower's input capacitance, so the divider costs under 1 dB.
* The bottom plate (c1, metal3) faces the core drain, which is driven from about 600 ohm, to
* keep substrate pickup off the high-impedance follower gate.
XCP gp dp sky130_fd_pr__cap_mim_m3_1 W=13 L=13
XCN gn dn sky130_fd_pr__cap_mim_m3_1 W=13 L=13

* gate bias
* 61 kohm puts the high-pass corner near 7 MHz, and its noise at the gate is negligible
XRP vbsf gp vss sky130_fd_pr__res_high_po W=0.35 L=60
XRN vbsf gn vss sky130_fd_pr__res_high_po W=0.35 L=60

* followers
* 32 fingers at 64 uA (2.04 mA, gm about 27 mS): the follower noise is referred to the input
* through the drain gain, which the output pole lowers at 1.8 GHz, so it gets more current than
* the swing needs. More fingers load the drain (0.8 fF each) faster than they lower the noise.
XMP vdd gp outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=32 AD=9.57 AS=9.28 PD=76.4 PS=73.9
XMN vdd gn outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=32 AD=9.57 AS=9.28 PD=76.4 PS=73.9

* current sinks
* 64 units of 2 um by 0.5 um, two per follower finger, at 32 uA a unit. The 130 ohm source
* resistor cuts the sink's noise current about fourfold for 0.27 V of headroom. The vnsf
* reference in lna_bias carries 150 ohm scaled by 32, so the sinks run 15 percent above it,
* which took 0.04 dB off the noise figure at ss_hot for 0.7 mW.
XSP outp vnsf sp vss sky130_fd_pr__nfet_01v8 L=0.5 W=128 nf=64 AD=18.56 AS=18.85 PD=146.6 PS=148.9
XSN outn vnsf sn vss sky130_fd_pr__nfet_01v8 L=0.5 W=128 nf=64 AD=18.56 AS=18.85 PD=146.6 PS=148.9

* sink degeneration
* four 520 ohm units in parallel a side
XRSP1 sp vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSP2 sp vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSP3 sp vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSP4 sp vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSN1 sn vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSN2 sn vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSN3 sn vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSN4 sn vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31

.ends lna_sf
