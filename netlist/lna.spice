* lna: differential capacitive-feedback common-gate LNA, top level
.include lna_core.spice
.include lna_cross.spice
.include lna_sf.spice
.include lna_bias.spice
.include lna_parasitics.spice

* The wiring between blocks carries the Cc loop's wire resistance from the core's sources and
* gates (inp, inn, gwp, gwn) to lna_cross (scp, scn, gcp, gcn).
.subckt lna inp inn outp outn trim2 trim1 trim0 en vdd vss
Xcore inp inn dp dn gp gn vdd vss lna_core
Xcross scp scn gcp gcn vbcg hold vss lna_cross
Xrg gp gn gwp gwn lna_gate_resistance
Xsf dp dn outp outn vbsf vnsf vdd vss lna_sf
Xbias trim2 trim1 trim0 en vbcg vbcg pgate pgate vss hold vbsf vnsf vdd vss lna_bias
Xwires inp inn gwp gwn dp dn outp outn vbcg hold vbsf vnsf scp scn gcp gcn vss lna_wires
.ends lna
