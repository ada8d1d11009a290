* function: the amplifier starts from a short supply ramp and amplifies a 1.2 GHz tone
.include ../netlist/lna.spice
.include board.spice

* supply ramp, trim at mid-scale (100)
Vdd vdd 0 PWL(0 0 1u {vdd})

* tone through the port's 100 ohm from 4 us, 2 mV at the source
Vport pp 0 dc 0 sin(0 2m 1.2e9 4u)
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

* time points every 25 ps from just before the tone to the end of the window
* The step may grow to 1 ns through the ramp and settling, and the 2 mV tone is too small for
* ngspice's error control to shorten it. The corners of this idle pulse force the points instead.
Vpace pace 0 pulse(0 1 3.99u 25p 25p 25p 100p)
Rpace pace 0 1k

.control
save inp inn outp outn
tran 25p 4.03u 3.99u 1n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_vecnames
set wr_singlescale
wrdata function.txt vin vout
.endc
.end
