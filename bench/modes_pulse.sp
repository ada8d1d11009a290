* modes_pulse: a 50 ns low pulse on en once the amplifier has settled
.include ../netlist/lna.spice
.include board.spice

* short supply ramp, trim at mid-scale (100)
Vdd vdd 0 PWL(0 0 1u {vdd})

* en from the chip's logic, 1 ns edge through 1 kohm
Venable enable 0 PWL(0 {vdd} 5u {vdd} 5.001u 0 5.05u 0 5.051u {vdd})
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
tran 10n 8u 0 2n
set wr_vecnames
set wr_singlescale
wrdata modes_pulse.txt i(Vsensep) i(Vsensen)
.endc
.end
