* sp: input match and Rollett stability, output port at the mixer node
.include ../netlist/lna.spice
.include board.spice

* supply and trim at mid-scale (100)
Vdd vdd 0 {vdd}

* ports through ideal baluns, 100 ohm differential each
Vin pin 0 dc 0 ac 1 portnum 1 z0 100
Xbalunin pin inp inn balun
Xchokep inp 0 choke
Xchoken inn 0 choke
Vout pout 0 dc 0 ac 0 portnum 2 z0 100
Xbalunout pout outp outn balun

* amplifier and mixer
Xdut inp inn outp outn vdd 0 0 en vdd 0 lna
* enable high through its driver's resistance
Ren vdd en 1k
Xmixp outp 0 mixer
Xmixn outn 0 mixer

.control
set wr_vecnames
set wr_singlescale

* match over the band, with points on both edges
sp lin 101 0.8e9 1.8e9
let s11 = db(S_1_1)
meas sp s11_max_db max s11 from=0.8e9 to=1.8e9
wrdata sp_band.txt s11

* stability, 0.1 to 10 GHz
sp dec 100 0.1e9 10e9
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let k = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2 * mag(S_1_2 * S_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(mag(delta))
print k_min delta_max
wrdata sp.txt k mag(delta)
.endc
.end
