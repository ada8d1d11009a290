* trim: pair current at each trim code, each code started from a supply ramp
.include ../netlist/lna.spice
.include board.spice

.param bit2=0 bit1=0 bit0=0

* supply ramp, trim pins tied to vdd or vss through their own ramps
Vdd vdd 0 PWL(0 0 1u {vdd})
Vtrim2 trim2 0 PWL(0 0 1u {bit2*vdd})
Vtrim1 trim1 0 PWL(0 0 1u {bit1*vdd})
Vtrim0 trim0 0 PWL(0 0 1u {bit0*vdd})

* port at rest, balun and chokes
* The pair's current is sensed between each source and its choke.
Vport pp 0 0
Rport pp p 100 noisy=0
Xbalun p inp inn balun
Vsensep inp sp 0
Vsensen inn sn 0
Xchokep sp 0 choke
Xchoken sn 0 choke

* amplifier and mixer
Xdut inp inn outp outn trim2 trim1 trim0 en vdd 0 lna
* enable high through its driver's resistance
Ren vdd en 1k
Xmixp outp 0 mixer
Xmixn outn 0 mixer

.control
save i(Vsensep) i(Vsensen)
set currents = ( )

* codes 000 to 111
* Each code's measure has a name of its own, so a failed one can't pass on the last code's value.
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      alterparam bit2 = $bit2
      alterparam bit1 = $bit1
      alterparam bit0 = $bit0
      reset
      tran 10n 8u
      let ipair = (i(Vsensep) + i(Vsensen)) / 2
      meas tran pair_{$bit2}{$bit1}{$bit0} avg ipair from=7u to=8u
      let pair_code{$bit2}{$bit1}{$bit0}_ma = 1000 * pair_{$bit2}{$bit1}{$bit0}
      print pair_code{$bit2}{$bit1}{$bit0}_ma
      let last_ma = pair_code{$bit2}{$bit1}{$bit0}_ma
      set currents = ( $currents $&last_ma )
    end
  end
end

* steps and range
compose current values $currents
let trim_step_min_ma = vecmin(current[1,7] - current[0,6])
let trim_range_ma = vecmax(current) - vecmin(current)
print trim_step_min_ma trim_range_ma
.endc
.end
