* loop: phase and gain margin of the two bias loops, by Tian's method
.include ../netlist/lna.spice
.include board.spice

* supply, ramped for the transient and steady for the operating point
Vdd vdd 0 dc {vdd} PWL(0 0 1u {vdd})

* port at rest, balun and chokes
Vport pp 0 0
Rport pp p 100 noisy=0
Xbalun p inp inn balun
Xchokep inp 0 choke
Xchoken inn 0 choke

* amplifier and mixer, trim at mid-scale (100)
Xdut inp inn outp outn vdd 0 0 en vdd 0 lna
* enable high through its driver's resistance
Ren vdd en 1k
Xmixp outp 0 mixer
Xmixn outn 0 mixer

* breaks
* The loop command moves the gates of XPREF, XPDEG and XPSET from pgate to pgate_break, and
* the gate of XNREP from vbcg to vbcg_break, in its own copy of lna_bias. Each V source closes
* its loop again from the amplifier's output to those gates, and each I source injects into the
* amplifier's output.
Vequalizer xdut.xbias.pgate_break xdut.xbias.pgate 0 ac 0
Iequalizer 0 xdut.xbias.pgate 0 ac 0
Vreplica xdut.xbias.vbcg_break xdut.vbcg 0 ac 0
Ireplica 0 xdut.vbcg 0 ac 0

.control
save xdut.xbias.pgate xdut.vbcg xdut.xbias.pgate_break xdut.xbias.vbcg_break i(vequalizer) i(vreplica)

* operating point against the start-up transient
* A self-biased loop can settle anywhere in .op, so it must match the state that the supply
* ramp reaches.
tran 10n 8u
meas tran pgate_ramp avg xdut.xbias.pgate from=7u to=8u
meas tran vbcg_ramp avg xdut.vbcg from=7u to=8u
set rampplot = $curplot
op
let pgate_error = abs(v(xdut.xbias.pgate) - {$rampplot}.pgate_ramp)
let vbcg_error = abs(v(xdut.vbcg) - {$rampplot}.vbcg_ramp)
print pgate_error vbcg_error
if pgate_error gt 2m or vbcg_error gt 2m
  echo "loop: the operating point is not the one reached from the supply ramp"
  quit 1
end

foreach loop equalizer replica
  set output = xdut.vbcg
  set gates = xdut.xbias.vbcg_break
  strcmp other $loop equalizer
  if $other eq 0
    set output = xdut.xbias.pgate
    set gates = xdut.xbias.pgate_break
  end

  * voltage, then current injection
  alter @v{$loop}[acmag] = 1
  ac dec 50 10 10g
  set voltplot = $curplot
  alter @v{$loop}[acmag] = 0
  alter @i{$loop}[acmag] = 1
  ac dec 50 10 10g
  alter @i{$loop}[acmag] = 0

  * loop gain from Middlebrook's Tv and Ti
  let tv = -{$voltplot}.v({$output}) / {$voltplot}.v({$gates})
  let ti = -(1 + i(v{$loop})) / i(v{$loop})
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)

  * a negative loop with gain at the bottom of the sweep
  if tdb[0] lt 20 or abs(tph[0]) gt 45
    echo "loop: $loop is not a negative loop with gain at 10 Hz"
    quit 1
  end

  * phase margin at the last unity crossing
  meas ac f_unity_{$loop} when tdb=0 fall=last
  meas ac phase_unity_{$loop} find tph at=f_unity_{$loop}
  let pm_{$loop}_deg = 180 + phase_unity_{$loop}

  * gain margin
  * Where the phase stays above -180 degrees up to 10 GHz, the loss at 10 GHz is printed. It is
  * a lower bound, because the gain keeps falling above the sweep.
  if vecmin(tph) gt -180
    let gm_{$loop}_db = -tdb[length(tdb) - 1]
  else
    meas ac f_180_{$loop} when tph=-180 cross=1
    meas ac gain_180_{$loop} find tdb at=f_180_{$loop}
    let gm_{$loop}_db = -gain_180_{$loop}
  end
  print pm_{$loop}_deg gm_{$loop}_db
end
.endc
.end
