* twotone: two equal tones at 800 and 804 MHz through the port, IM3 at two input levels
.include ../netlist/lna.spice
.include board.spice

* IM3 sits 70 and 60 dB under the tones. At the default reltol of 1e-3 it read 0.15 dB high at
* -30 dBm, so the tolerances are tightened (1e-6 moved it by 0.001 dB, a 1.25 ps step by 0.001 dB).
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

* supply and trim at mid-scale (100)
Vdd vdd 0 {vdd}

* two tones in series at the port, each of {tone} volts peak at the source
.param tone=8.94427m
Vtone1 pp mid dc 0 sin(0 {tone} 800e6)
Vtone2 mid 0 dc 0 sin(0 {tone} 804e6)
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

* Each level starts from the operating point and settles for 500 ns (the chokes' 1 uH bypass and
* the followers' coupling) before 250 ns, one period of the 4 MHz spacing, are kept. The step is
* held to the 5 ps grid. linearize keeps both ends of the span, so the last point is dropped to
* leave whole periods of every tone.
.control
save pp inp inn outp outn
set wr_vecnames
set wr_singlescale

* The levels keep IM3 on its 3 dB/dB line at every corner: from -35 to -30 dBm it rose at
* 3.13 dB/dB at ff_cold.
* -40 dBm a tone, available from the 100 ohm port
tran 5p 750n 500n 5p
linearize v(pp) v(inp) v(inn) v(outp) v(outn)
let last = length(time) - 2
let grid = time[0,last]
let vsource = v(pp)[0,last]
let vin = v(inp)[0,last] - v(inn)[0,last]
let vout = v(outp)[0,last] - v(outn)[0,last]
setscale grid
wrdata twotone_low.txt vsource vin vout

* -35 dBm a tone
alterparam tone = 15.9054m
reset
tran 5p 750n 500n 5p
linearize v(pp) v(inp) v(inn) v(outp) v(outn)
let last = length(time) - 2
let grid = time[0,last]
let vsource = v(pp)[0,last]
let vin = v(inp)[0,last] - v(inn)[0,last]
let vout = v(outp)[0,last] - v(outn)[0,last]
setscale grid
wrdata twotone_high.txt vsource vin vout
.endc
.end
