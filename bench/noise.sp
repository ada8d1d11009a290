* noise: noise figure at the input port, against a 290 K source
.include ../netlist/lna.spice
.include board.spice

* supply and trim at mid-scale (100)
Vdd vdd 0 {vdd}

* port, balun and chokes
* The port resistor is noiseless, so F = 1 + inoise^2 / (4 k 290 K 100 ohm) holds at any die
* temperature.
Vport pp 0 dc 0 ac 1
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
noise v(outp, outn) Vport lin 101 0.8e9 1.8e9
setplot noise1
let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))
let nf_max_db = vecmax(nf)
print nf_max_db
set wr_vecnames
set wr_singlescale
wrdata nf.txt nf
.endc
.end
