* ac: voltage gain from the input port to the mixer load
.include ../netlist/lna.spice
.include board.spice

* supply and trim at mid-scale (100)
Vdd vdd 0 {vdd}

* port, balun and chokes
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
ac lin 101 0.8e9 1.8e9
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_min_db min gain from=0.8e9 to=1.8e9
meas ac gain_1g2_db find gain at=1.2e9
set wr_vecnames
set wr_singlescale
wrdata gain.txt gain
.endc
.end
