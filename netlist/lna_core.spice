* lna_core: the drawn core, pair and loads
.include lna_cg.spice
.include lna_load.spice

.subckt lna_core inp inn dp dn vbcg vdd vss
Xcg inp inn dp dn vbcg vss lna_cg
Xload vdd dp dn lna_load
.ends lna_core
