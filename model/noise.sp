* model noise: the transistors' noise figure at the input port, against a 290 K source
* The lna's body is included flat (lna_body.spice), as in the amplifier deck.

* supply, trim at mid-scale (100)
Vdd vdd 0 {vdd}

* port, balun, chokes and mixer
* The port resistor is noiseless, so F = 1 + inoise^2 / (4 k 290 K 100 ohm) holds at any die
* temperature.
Vport pp 0 dc 0 ac 1
Rport pp p 100 noisy=0
Xbalun p inp inn balun
Xchokep inp 0 choke
Xchoken inn 0 choke
Xmixp outp 0 mixer
Xmixn outn 0 mixer

.control
set wr_vecnames
set wr_singlescale
noise v(outp, outn) Vport lin 101 0.8e9 1.8e9
setplot noise1
let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))
wrdata noise.txt nf
.endc
.end
