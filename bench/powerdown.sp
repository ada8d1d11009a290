* powerdown: supply current with en low, and the wake-up of the pair current and a 1.2 GHz tone
.include ../netlist/lna.spice
.include board.spice

* supply ramp, trim at mid-scale (100)
Vdd vdd 0 PWL(0 0 1u {vdd})

* en high with the supply, low from 3 us to 8 us, 1 ns edges
Ven endrive 0 PWL(0 0 1u {vdd} 3u {vdd} 3.001u 0 8u 0 8.001u {vdd})
Ren endrive en 1k

* tone through the port's 100 ohm from en's rise, 2 mV at the source
* The pair's current is sensed between each source and its choke.
Vport pp 0 dc 0 sin(0 2m 1.2e9 8u)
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

* time points on the tone
* The maximum step stays coarse through the ramp and the power-down. From en's rise, a
* breakpoint every 400 ps keeps ngspice's steps on the tone under 215 ps (70 ps typical).
* With one every 80 ps the run took 3 min 47 s instead of 40 s at tt, and the wake-up agreed
* within 1 ns at tt, ss_hot and ss_cold.
Vpoints points 0 PWL(0 0 400p 1 800p 0) r=0 td=8u
Rpoints points 0 1k

.control
save vdd en i(Vdd) i(Vsensep) i(Vsensen) inp inn outp outn
tran 2n 9.5u 0 2n
let supply = -i(Vdd)
let pair = i(Vsensep) + i(Vsensen)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_vecnames
set wr_singlescale
wrdata powerdown.txt v(en) v(vdd) supply pair vin vout
.endc
.end
