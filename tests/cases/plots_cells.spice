* The cells of bench ac
* lna_core, extracted by Magic
.subckt lna_core inp inn dp dn gp gn vdd vss
X0 inn gn dn vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
C0 dp vss 5.8f
.ends
* lna_cross
.subckt lna_cross inp inn gp gn vbcg vss
Ccp inp gn 4p
.ends lna_cross
