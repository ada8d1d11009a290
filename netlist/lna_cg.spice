* lna_cg: common-gate pair with capacitive feedback; the gates are ports (gp, gn)
.subckt lna_cg inp inn dp dn gp gn vss

* pair
* 56 fingers of 2 um give gm = 14 mS at gm/ID 14 (1.0 mA), a boost 2 gm RS of 1.4, which had the
* lowest noise figure at ss_hot over mismatch of the matched points in the design-point sweep
XM1 dp gp inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=112 nf=56 AD=16.24 AS=16.82 PD=128.24 PS=132.82
XM2 dn gn inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=112 nf=56 AD=16.24 AS=16.82 PD=128.24 PS=132.82

* feedback, drain to own source
* The match at 1.3 GHz from the simulated Rout, Co and gate divider asks for 169 fF. The drawn
* core adds 19 fF from drain to its own source, so the MIMs give 149 fF, in two units a side for
* the common-centroid array. Bottom plate on the source, where the wide metal is.
XCF1A dp inp sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95
XCF1B dp inp sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95
XCF2A dn inn sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95
XCF2B dn inn sky130_fd_pr__cap_mim_m3_1 W=5.95 L=5.95

* source shunt
* Cgs across the cross-coupling, Csb and the Cc bottom plate already give the source 0.88 pF of
* the 0.91 pF that the match asks for, so CP is a 30 fF trim, in units as Cf.
XCP1A inp vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6
XCP1B inp vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6
XCP2A inn vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6
XCP2B inn vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6

.ends lna_cg
