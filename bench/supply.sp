* supply: power of the whole amplifier with its bias
.include ../netlist/lna.spice
.include board.spice

* supply ramp, trim at mid-scale (100)
Vdd vdd 0 PWL(0 0 1u {vdd})

* port at rest, balun and chokes
Vport pp 0 0
Rport pp p 100 noisy=0
Xbalun p inp inn balun
Xchokep inp 0 choke
Xchoken inn 0 choke

* amplifier and mixer
Xdut inp inn outp outn vdd 0 0 en vdd 0 lna
* enable high through its driver's resistance
Ren vdd en 1k
Xmixp outp 0 mixer
Xmixn outn 0 mixer

.control
save vdd i(Vdd)
tran 10n 8u
let power = -v(vdd) * i(Vdd) * 1000
meas tran power_mw avg power from=7u to=8u
.endc
.end
