* lna_cg: cross-coupled common-gate pair with capacitive feedback
.subckt lna_cg inp inn dp dn vbcg vss

* pair
* 48 fingers of 2 um give gm = 12 mS at gm/ID 14 (0.86 mA); short fingers keep the gate resistance low
XM1 dp g1i inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=48 AD=13.92 AS=14.5 PD=109.92 PS=114.5
XM2 dn g2i inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=48 AD=13.92 AS=14.5 PD=109.92 PS=114.5

* gate resistance
* The kit model has no gate resistance, so each gate carries its estimate as a noisy series
* resistor: 48 fingers of 2 um / 0.15 um poly at 48.2 ohm/sq, contacted at both ends with one
* 152 ohm licon each, give (48.2 * 13.3 / 12 + 152 / 2) / 48 = 2.7 ohm.
RG1 g1 g1i 2.7
RG2 g2 g2i 2.7

* gate cross-coupling
* 2 pF against about 0.4 pF of Cgs and Miller Cgd keeps the gate swing near 0.85 of the ideal
* two times; the bottom plate sits on the source, where it adds to CP
XCC1 g1 inn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCC2 g2 inp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* gate bias
* 21 kohm: its noise current into the floating gate node is negligible in band
XRG1 g1 vbcg vss sky130_fd_pr__res_high_po W=0.35 L=20.5
XRG2 g2 vbcg vss sky130_fd_pr__res_high_po W=0.35 L=20.5

* feedback, drain to own source
* 34 fF lifts Re(Zin) = (1 + w^2 C^2 Rout^2) / (2 gm) toward 50 ohm at 1.8 GHz; a larger C raises the
* noise at the top of the band through the source capacitance it calls for. Bottom plate on the source.
XCF1 dp inp sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCF2 dn inn sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* source shunt
* Cgs across the cross-coupling, Csb and the Cc bottom plate already give the source most of the
* CP that the match asks for, and the choke tunes out the rest at the bottom of the band. Every
* extra 0.1 pF here costs about 0.1 dB at 1.8 GHz, so CP is a 34 fF trim.
XCP1 inp vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP2 inn vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4

.ends lna_cg
