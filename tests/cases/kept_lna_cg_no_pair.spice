* hand-written lna_cg without the pair of side p, which the kept-point reader must refuse
.subckt lna_cg inp inn dp dn gp gn vss
XM2A dn gn inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20 AD=5.8 AS=6.4 PD=45.8 PS=50.4
XM2B dn gn inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20 AD=5.8 AS=6.4 PD=45.8 PS=50.4

XCF1A dp inp sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XCF1B inp dp sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XCF2A dn inn sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XCF2B inn dn sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5

XCP1 inp vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCP2 inn vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends lna_cg
