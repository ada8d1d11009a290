* modes_ramp: en held low through the supply ramp and raised 10 us after it ends
.include ../netlist/lna.spice
.include board.spice

* supply ramp, trim at mid-scale (100)
Vdd vdd 0 PWL(0 0 10u {vdd})

* en from the chip's logic, 1 ns edge through 1 kohm
Venable enable 0 PWL(0 0 20u 0 20.001u {vdd})
Renable enable en 1k

* port at rest, balun and chokes
* The pair's current is sensed between each source and its choke.
Vport pp 0 0
Rport pp p 100 noisy=0
Xbalun p inp inn balun
Vsensep inp sp 0
Vsensen inn sn 0
Xchokep sp 0 choke
Xchoken sn 0 choke

* amplifier and mixer
Xdut inp inn outp outn vdd 0 0 en vdd 0 lna
Xmixp outp 0 mixer
Xmixn outn 0 mixer

.control
save i(Vsensep) i(Vsensen)
tran 10n 23u
set wr_vecnames
set wr_singlescale
wrdata modes_ramp.txt i(Vsensep) i(Vsensen)
.endc
.end
