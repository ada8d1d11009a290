* The cells of bench dc
* lna_core, extracted by Magic
.subckt lna_core inp inn dp dn gp gn vdd vss
.ends lna_core
