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

* amplifier, as the body of lna, trim at mid-scale (100)
Xcore inp inn dp dn gp gn vdd 0 lna_core
Xcross scp scn gcp gcn vbcg hold 0 lna_cross
Xrg gp gn gwp gwn lna_gate_resistance
Xsf dp dn outp outn vbsf vnsf vdd 0 lna_sf
Xbias vdd 0 0 en vbcg replica_gate pgate pmirror 0 hold vbsf vnsf vdd 0 lna_bias
Xwires inp inn gwp gwn dp dn outp outn vbcg hold vbsf vnsf scp scn gcp gcn 0 lna_wires

* enable high through its driver's resistance
Ren vdd en 1k

* mixer
Xmixp outp 0 mixer
Xmixn outn 0 mixer

* breaks
* lna joins each loop's break point, a pair of lna_bias pins, and this deck keeps them apart:
* pgate (the equalizer's output) from pmirror (the mirror gates and XCMILLER), and vbcg (the
* replica amplifier's output) from replica_gate. Each V source closes its loop from the output to
* the gates, and each I source injects into the output.
Vequalizer pmirror pgate 0 ac 0
Iequalizer 0 pgate 0 ac 0
Vreplica replica_gate vbcg 0 ac 0
Ireplica 0 vbcg 0 ac 0

.control
save pgate vbcg pmirror replica_gate i(vequalizer) i(vreplica)

* operating point against the start-up transient
* A self-biased loop can settle anywhere in .op, so it must match the state that the supply
* ramp reaches.
tran 10n 8u
meas tran pgate_ramp avg pgate from=7u to=8u
meas tran vbcg_ramp avg vbcg from=7u to=8u
set rampplot = $curplot
op
let pgate_error = abs(v(pgate) - {$rampplot}.pgate_ramp)
let vbcg_error = abs(v(vbcg) - {$rampplot}.vbcg_ramp)
print pgate_error vbcg_error
if pgate_error gt 2m or vbcg_error gt 2m
  echo "loop: the operating point is not the one reached from the supply ramp"
  quit 1
end

foreach loop equalizer replica
  set output = vbcg
  set gates = replica_gate
  strcmp other $loop equalizer
  if $other eq 0
    set output = pgate
    set gates = pmirror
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
