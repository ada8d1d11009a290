* modes_toggle: en toggled at the lowest trim code (000), a short high between two lows
.include ../netlist/lna.spice
.include board.spice

* short supply ramp, trim at the lowest code (000)
Vdd vdd 0 PWL(0 0 1u {vdd})

* en from the chip's logic, 1 ns edge through 1 kohm
* low for 1 us, high for 0.2 us, low for 1 us, then high
Venable enable 0 PWL(0 {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 5.2u {vdd} 5.201u 0 6.2u 0 6.201u {vdd})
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
Xdut inp inn outp outn 0 0 0 en vdd 0 lna
Xmixp outp 0 mixer
Xmixn outn 0 mixer

.control
save i(Vsensep) i(Vsensen)
tran 10n 9u 0 2n
set wr_vecnames
set wr_singlescale
wrdata modes_toggle.txt i(Vsensep) i(Vsensen)
.endc
.end
