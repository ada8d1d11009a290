* lna_core: the drawn core, pair with Cf and CP, and loads
.include lna_cg.spice
.include lna_load.spice

.subckt lna_core inp inn dp dn gp gn vdd vss
Xcg inp inn dp dn gp gn vss lna_cg
Xload vdd dp dn vss lna_load
.ends lna_core
