* lna_wires: estimated wire loads and MIM bottom plates of the schematic
* These go once the core is extracted. A MIM bottom plate (metal3) is taken as 12.4 aF/um^2 to
* substrate plus its fringe, about 1.5 percent of the MIM's own capacitance.

.subckt lna_wires inp inn dp dn outp outn vss

* sources
* Cc bottom plate 30 fF, Cf bottom plate 1 fF, wiring 15 fF
Cinp inp vss 46f
Cinn inn vss 46f

* drains
* wiring to the follower coupling capacitors 10 fF, their bottom plates 5 fF
Cdp dp vss 15f
Cdn dn vss 15f

* follower outputs
* wiring to the block's output pins
Coutp outp vss 10f
Coutn outn vss 10f

.ends lna_wires
