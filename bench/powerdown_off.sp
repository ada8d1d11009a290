* powerdown_off: supply current with en low, without the tone
.include ../netlist/lna.spice
.include board.spice

* supply ramp, trim at mid-scale (100)
Vdd vdd 0 PWL(0 0 1u {vdd})

* en high with the supply, low from 3 us to 8 us, 1 ns edges
* en rises again at the end only to close the averaging window, as in the powerdown bench.
Ven endrive 0 PWL(0 0 1u {vdd} 3u {vdd} 3.001u 0 8u 0 8.001u {vdd})
Ren endrive en 1k

* port at rest, balun and chokes
Vport pp 0 0
Rport pp p 100 noisy=0
Xbalun p inp inn balun
Xchokep inp 0 choke
Xchoken inn 0 choke

* amplifier and mixer
Xdut inp inn outp outn vdd 0 0 en vdd 0 lna
Xmixp outp 0 mixer
Xmixn outn 0 mixer

.control
save vdd en i(Vdd)
tran 2n 8.02u 0 2n
let supply = -i(Vdd)
set wr_vecnames
set wr_singlescale
wrdata powerdown_off.txt v(en) v(vdd) supply
.endc
.end
