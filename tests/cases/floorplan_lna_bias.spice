* two devices for the floorplan's outline estimate: 2 x (0.5 + 0.5) x (10 + 0) + (8 + 2) x (8 + 2) = 120 um^2
.subckt lna_bias vbcg hold vbsf vnsf vdd vss
XM1 vbcg vbcg vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2 AD=1 AS=1 PD=1 PS=1
XC1 vbcg vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8
.ends lna_bias
