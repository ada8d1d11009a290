* lna_cg: common-gate pair with capacitive feedback; the gates are ports (gp, gn)
.subckt lna_cg inp inn dp dn gp gn vss

* pair
* 48 fingers of 2 um give gm = 12 mS at gm/ID 14 (0.86 mA); fingers of 2 um or less, contacted
* at both ends, keep the gate resistance near 2.7 ohm (its estimate is in lna_parasitics)
XM1 dp gp inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=48 AD=13.92 AS=14.5 PD=109.92 PS=114.5
XM2 dn gn inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=48 AD=13.92 AS=14.5 PD=109.92 PS=114.5

* feedback, drain to own source
* 34 fF lifts Re(Zin) = (1 + w^2 C^2 Rout^2) / (2 gm) toward 50 ohm at 1.8 GHz; a larger C raises the
* noise at the top of the band through the source capacitance it calls for. Bottom plate on the source.
* Two units a side for the common-centroid array; 4 x 1.9 um each holds the value of one 4 x 4 um.
XCF1A dp inp sky130_fd_pr__cap_mim_m3_1 W=4 L=1.9
XCF1B dp inp sky130_fd_pr__cap_mim_m3_1 W=4 L=1.9
XCF2A dn inn sky130_fd_pr__cap_mim_m3_1 W=4 L=1.9
XCF2B dn inn sky130_fd_pr__cap_mim_m3_1 W=4 L=1.9

* source shunt
* Cgs across the cross-coupling, Csb and the Cc bottom plate already give the source most of the
* CP that the match asks for, and the choke tunes out the rest at the bottom of the band. Every
* extra 0.1 pF here costs about 0.1 dB at 1.8 GHz, so CP is a 34 fF trim, in units as Cf.
XCP1A inp vss sky130_fd_pr__cap_mim_m3_1 W=4 L=1.9
XCP1B inp vss sky130_fd_pr__cap_mim_m3_1 W=4 L=1.9
XCP2A inn vss sky130_fd_pr__cap_mim_m3_1 W=4 L=1.9
XCP2B inn vss sky130_fd_pr__cap_mim_m3_1 W=4 L=1.9

.ends lna_cg
