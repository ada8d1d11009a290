* startup: bias start-up after a 10 us supply ramp
.include ../netlist/lna.spice
.include board.spice

* supply ramp, trim at mid-scale (100)
Vdd vdd 0 PWL(0 0 10u {vdd})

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
* enable high through its driver's resistance
Ren vdd en 1k
Xmixp outp 0 mixer
Xmixn outn 0 mixer

.control
save i(Vsensep) i(Vsensen)
tran 10n 16u
set wr_vecnames
set wr_singlescale
wrdata startup.txt i(Vsensep) i(Vsensen)
.endc
.end
