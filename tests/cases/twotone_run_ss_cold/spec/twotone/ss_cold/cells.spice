* The cells of bench twotone
* lna_core, extracted by Magic
.subckt lna_core inp inn dp dn gp gn vdd vss
.ends lna_core
