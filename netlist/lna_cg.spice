* lna_cg: common-gate pair with capacitive feedback; the gates are ports (gp, gn)
.subckt lna_cg inp inn dp dn gp gn vss

* pair
* 68 fingers of 2 um, 40 per unit of boost: a boost 2 gm RS of 1.7. Without Cf this pair misses
* S11 of -10 dB at every corner and every seed at tt, so Cf holds the match. Of the boosts and
* net feedback C of the design-point sweep it had the lowest noise figure at ss_hot over
* mismatch, drawn and extracted (gm = 18 mS at tt with the replica at 68/22).
XM1 dp gp inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=136 nf=68 AD=19.72 AS=20.3 PD=155.72 PS=160.3
XM2 dn gn inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=136 nf=68 AD=19.72 AS=20.3 PD=155.72 PS=160.3

* feedback, drain to own source
* The net drain-to-source C (the model bench's, which counts the drain's path through Cgd and Cc
* to the opposite source) is 146 fF, the second of four steps from the least C that holds S11 to
* the full match of eqs. (9) and (10), which over-damps the drain and costs noise. The drawn core
* adds 21 fF from drain to its own source and 9 fF from drain to its own gate, which the
* cross-coupling carries to the opposite source: 13 fF of net C in all, so the MIMs give 161 fF,
* in two units a side for the common-centroid array. Bottom plate on the source (wide metal).
XCF1A dp inp sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2
XCF1B dp inp sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2
XCF2A dn inn sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2
XCF2B dn inn sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2

* source shunt
* Cgs across the cross-coupling, Csb and the Cc bottom plate already give the source nearly all
* of the shunt C that the match asks for at this net C, so CP is an 18 fF trim, in units as Cf.
XCP1A inp vss sky130_fd_pr__cap_mim_m3_1 W=1.95 L=1.95
XCP1B inp vss sky130_fd_pr__cap_mim_m3_1 W=1.95 L=1.95
XCP2A inn vss sky130_fd_pr__cap_mim_m3_1 W=1.95 L=1.95
XCP2B inn vss sky130_fd_pr__cap_mim_m3_1 W=1.95 L=1.95

.ends lna_cg
