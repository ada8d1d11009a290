* lna_parasitics: the top level's estimated parasitics between blocks
* A MIM bottom plate (metal3) is taken as 12.4 aF/um^2 to substrate plus its fringe, about 1.5
* percent of the MIM's own capacitance.

* gate resistance of the pair, between the core's gate pins and lna_cross
* The kit's MOS model has no gate resistance, so it is estimated here, outside the drawn core.
* As drawn, each of the 68 fingers (2 um of 0.15 um poly at 48.2 ohm/sq) is contacted at both
* ends with one 152 ohm licon, reached through 0.11 um of the 0.15 um stem and 0.08 um of the
* 0.33 um contact head (35 + 12 ohm). That gives (48.2 * 13.3 / 12 + (152 + 47) / 2) / 68
* = 2.25 ohm. It is noisy, as the gate is.
.subckt lna_gate_resistance gp gn gcp gcn
RGP gp gcp 2.248
RGN gn gcn 2.248
.ends lna_gate_resistance

* wire loads of the blocks that stay schematic
.subckt lna_wires inp inn dp dn outp outn vss
* sources: Cc bottom plate 60 fF, wiring to lna_cross 5 fF
Cinp inp vss 65f
Cinn inn vss 65f
* drains: the follower coupling capacitors' bottom plates 5 fF
Cdp dp vss 5f
Cdn dn vss 5f
* follower outputs: wiring to the block's output pins
Coutp outp vss 10f
Coutn outn vss 10f
.ends lna_wires

* wire loads of the core, for schematic studies of it (the design-point sweep); the product
* simulates the core extracted
.subckt lna_core_wires inp inn dp dn vss
* sources: Cf bottom plate 1 fF, wiring 10 fF
Cinp inp vss 11f
Cinn inn vss 11f
* drains: wiring to the loads and the follower coupling capacitors 10 fF
Cdp dp vss 10f
Cdn dn vss 10f
.ends lna_core_wires
