* lna_cg: common-gate pair with capacitive feedback; the gates are ports (gp, gn)

* pair unit, 17 fingers of 2 um as drawn
* One instance a finger, because the kit scales its corner threshold shift with an instance's
* whole width even when nf is given. A single 136 um device a side ran the pair 6 percent hot at
* ss_hot, 8 percent hot at ss_cold and 8 percent cold at ff_cold against the extracted core, and
* finger by finger it agrees within 0.01 percent. Junctions are as the core extracts them: each
* finger takes half of an inner strip (0.33 um^2), and the unit's two end strips (a source at one
* end, a drain at the other) are whole.
.subckt lna_cg_unit d g s b
XF1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
XF2 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF3 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF4 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF5 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF6 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF7 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF8 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF9 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF10 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF11 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF12 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF13 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF14 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF15 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF16 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XF17 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.62 AS=0.33 PD=4.62 PS=2.33
.ends lna_cg_unit

.subckt lna_cg inp inn dp dn gp gn vss

* pair
* 68 fingers of 2 um, 40 per unit of boost: a boost 2 gm RS of 1.7. Without Cf this pair misses
* S11 of -10 dB at every corner and every seed at tt, so Cf holds the match. Of the boosts and
* net feedback C of the design-point sweep it had the lowest noise figure at ss_hot over
* mismatch, drawn and extracted (gm = 18 mS at tt with the replica at 68/22). Four units a side
* as in the core's cross-quad.
XM1A dp gp inp vss lna_cg_unit
XM1B dp gp inp vss lna_cg_unit
XM1C dp gp inp vss lna_cg_unit
XM1D dp gp inp vss lna_cg_unit
XM2A dn gn inn vss lna_cg_unit
XM2B dn gn inn vss lna_cg_unit
XM2C dn gn inn vss lna_cg_unit
XM2D dn gn inn vss lna_cg_unit

* feedback, drain to own source
* The net drain-to-source C (the model bench's, which counts the drain's path through Cgd and Cc
* to the opposite source) is 114 fF at tt. The design-point sweep kept 146 fF, but the drawn
* lna_sf loads the drains more than its estimate did. 30 fF less net C brings the noise figure at
* ss_hot to 3.73 dB at its worst seed, and S11 at ff_cold stays at -11.0 dB. The drawn core adds
* about 20 fF from drain to its own source and 9 fF from drain to its own gate, which the
* cross-coupling carries to the opposite source, so about 12 fF of net C in all. The MIMs give
* 132 fF, in two 66 fF units a side for the common-centroid array. Bottom plate on the source
* (wide metal).
XCF1A dp inp sky130_fd_pr__cap_mim_m3_1 W=5.58 L=5.58
XCF1B dp inp sky130_fd_pr__cap_mim_m3_1 W=5.58 L=5.58
XCF2A dn inn sky130_fd_pr__cap_mim_m3_1 W=5.58 L=5.58
XCF2B dn inn sky130_fd_pr__cap_mim_m3_1 W=5.58 L=5.58

* source shunt
* Cgs across the cross-coupling, Csb and the Cc bottom plate already give the source nearly all
* of the shunt C that the match asks for at this net C, so CP is an 18 fF trim, in units as Cf.
XCP1A inp vss sky130_fd_pr__cap_mim_m3_1 W=1.95 L=1.95
XCP1B inp vss sky130_fd_pr__cap_mim_m3_1 W=1.95 L=1.95
XCP2A inn vss sky130_fd_pr__cap_mim_m3_1 W=1.95 L=1.95
XCP2B inn vss sky130_fd_pr__cap_mim_m3_1 W=1.95 L=1.95

.ends lna_cg
