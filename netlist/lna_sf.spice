* lna_sf: AC-coupled lvt source followers into the mixer, one instance per drawn finger
* The kit's corner threshold shift follows an instance's total width even with nf given, so a
* wide multi-finger instance would not run the current of the drawn 2 um fingers.
.subckt lna_sf dp dn outp outn vbsf vnsf vdd vss

* coupling capacitors
* 700 fF against the follower's input and the gate net's drawn wiring (about 17 fF). Going from
* 350 fF to 700 fF took 0.09 dB off the noise figure at ss_hot with the blocks extracted, well
* more than the larger bottom plate costs on the drain. The bottom plate (c1, metal3) faces the
* core drain, which is driven from about 600 ohm, to keep substrate pickup off the
* high-impedance follower gate.
XCP gp dp sky130_fd_pr__cap_mim_m3_1 W=18.5 L=18.5
XCN gn dn sky130_fd_pr__cap_mim_m3_1 W=18.5 L=18.5

* gate bias
* 61 kohm puts the high-pass corner near 7 MHz, and its noise at the gate is negligible
XRP vbsf gp vss lna_sf_gate_bias
XRN vbsf gn vss lna_sf_gate_bias

* followers
* 32 fingers at 64 uA (2.04 mA, gm about 27 mS): the follower noise is referred to the input
* through the drain gain, which the output pole lowers at 1.8 GHz, so it gets more current than
* the swing needs. More fingers load the drain (0.8 fF each) faster than they lower the noise.
XMP vdd gp outp vss lna_sf_follower
XMN vdd gn outn vss lna_sf_follower

* current sinks
* 64 units of 2 um by 0.5 um, two per follower finger, at 32 uA a unit. The 130 ohm source
* resistor cuts the sink's noise current about fourfold for 0.27 V of headroom. The vnsf
* reference in lna_bias carries 150 ohm scaled by 32, so the sinks run 15 percent above it,
* which took 0.04 dB off the noise figure at ss_hot for 0.7 mW.
XSP outp vnsf sp vss lna_sf_sink
XSN outn vnsf sn vss lna_sf_sink

* sink degeneration
* four 520 ohm units in parallel a side, and the row's shorted end dummies
XRSP1 sp vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSP2 sp vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSP3 sp vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSP4 sp vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSN1 sn vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSN2 sn vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSN3 sn vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSN4 sn vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSP5 vss vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSP6 vss vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSN5 vss vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31
XRSN6 vss vss vss sky130_fd_pr__res_high_po W=2.85 L=3.31

.ends lna_sf

* 61 kohm in five equal units of 12 um, drawn as a meander beside the MIM
.subckt lna_sf_gate_bias a b body
XR1 a n1 body sky130_fd_pr__res_high_po W=0.35 L=12
XR2 n1 n2 body sky130_fd_pr__res_high_po W=0.35 L=12
XR3 n2 n3 body sky130_fd_pr__res_high_po W=0.35 L=12
XR4 n3 n4 body sky130_fd_pr__res_high_po W=0.35 L=12
XR5 n4 b body sky130_fd_pr__res_high_po W=0.35 L=12
.ends lna_sf_gate_bias

* One follower row of 32 fingers with shared strips. Each shared strip is split between its two
* fingers, and the two end strips are sources, as Magic extracts them. The two shorted fingers
* are the row's dummy at its outer end. LVS drops them, and they carry no current.
.subckt lna_sf_follower d g s b
XF1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
XF2 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF3 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF4 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF5 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF6 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF7 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF8 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF9 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF10 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF11 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF12 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF13 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF14 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF15 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF16 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF17 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF18 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF19 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF20 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF21 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF22 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF23 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF24 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF25 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF26 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF27 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF28 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF29 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF30 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF31 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF32 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
XD1 b b b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
XD2 b b b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
.ends lna_sf_follower

* the sink, four rows of 16 fingers
.subckt lna_sf_sink d g s b
XU1 d g s b lna_sf_sink_row
XU2 d g s b lna_sf_sink_row
XU3 d g s b lna_sf_sink_row
XU4 d g s b lna_sf_sink_row
.ends lna_sf_sink

* 16 fingers at L 0.5, end strips on the source, and the row's dummy of two shorted fingers
.subckt lna_sf_sink_row d g s b
XF1 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
XF2 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.29 PD=2.29 PS=2.29
XF3 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.29 PD=2.29 PS=2.29
XF4 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.29 PD=2.29 PS=2.29
XF5 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.29 PD=2.29 PS=2.29
XF6 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.29 PD=2.29 PS=2.29
XF7 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.29 PD=2.29 PS=2.29
XF8 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.29 PD=2.29 PS=2.29
XF9 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.29 PD=2.29 PS=2.29
XF10 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.29 PD=2.29 PS=2.29
XF11 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.29 PD=2.29 PS=2.29
XF12 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.29 PD=2.29 PS=2.29
XF13 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.29 PD=2.29 PS=2.29
XF14 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.29 PD=2.29 PS=2.29
XF15 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.29 PD=2.29 PS=2.29
XF16 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
XD1 b b b b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
XD2 b b b b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
.ends lna_sf_sink_row
