* budget: each block's share of the amplifier's noise, against a 290 K source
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
* every device's contribution at each point of the band
noise v(outp, outn) Vport lin 11 0.8e9 1.8e9 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata budget.txt all
.endc
.end
