* lna_cg: common-gate pair with capacitive feedback; the gates are ports (gp, gn)
.subckt lna_cg inp inn dp dn gp gn vss

* pair
* 52 fingers of 2 um give gm = 13 mS at gm/ID 14 (0.93 mA), a boost 2 gm RS of 1.3, which had the
* lowest noise figure at ss_hot over mismatch of the matched points in the design-point sweep
XM1 dp gp inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=104 nf=52 AD=15.08 AS=15.66 PD=119.08 PS=123.66
XM2 dn gn inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=104 nf=52 AD=15.08 AS=15.66 PD=119.08 PS=123.66

* feedback, drain to own source
* The match at 1.3 GHz from the simulated Rout, Co and gate divider asks for 146 fF. The drawn
* core adds about 19 fF from drain to its own source, so the MIMs give 128 fF, in two units a
* side for the common-centroid array. Bottom plate on the source, where the wide metal is.
XCF1A dp inp sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XCF1B dp inp sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XCF2A dn inn sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XCF2B dn inn sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5

* source shunt
* Cgs across the cross-coupling, Csb and the Cc bottom plate already give the source nearly all
* of the 0.8 pF that the match asks for, so CP is a 6 fF trim, in units as Cf.
XCP1A inp vss sky130_fd_pr__cap_mim_m3_1 W=1.1 L=1.1
XCP1B inp vss sky130_fd_pr__cap_mim_m3_1 W=1.1 L=1.1
XCP2A inn vss sky130_fd_pr__cap_mim_m3_1 W=1.1 L=1.1
XCP2B inn vss sky130_fd_pr__cap_mim_m3_1 W=1.1 L=1.1

.ends lna_cg
