* model pair: the core at the amplifier's operating point, its drain current and channel noise
* Gates, sources and drains are held by sources at the levels of the amplifier's operating point.

* The drain current's third derivatives come from a least-squares fit, so the operating points
* are solved well below the default tolerance.
.options reltol=1e-7 vntol=1e-12 abstol=1e-15

Vdd vdd 0 {vdd}
Vgp gp 0 dc @gate@ ac 1
Vgn gn 0 @gate@
Vsp inp 0 @source@
Vsn inn 0 @source@
Vdp dp 0 @drain@
Vdn dn 0 @drain@
Xcore inp inn dp dn gp gn vdd 0 lna_core

* the channel current as a voltage, for .noise
Hsense sense 0 Vsp 1

.control
set wr_vecnames
set wr_singlescale

* the load, from the supply current at the operating point
op
let load_ohm = (v(vdd) - v(dp)) / (-i(Vdd) / 2)
print load_ohm

* drain current of one side on a grid of vgs, vds and vbs
* Each source level carries the gate and drain sweeps with it, so that vgs and vds keep their
* span while vbs moves.
foreach index @indices@
  let offset = @source_step@ * $index - @source_span@
  let level = @source@ + offset
  let gate_low = @gate_low@ + offset
  let gate_high = @gate_high@ + offset
  let drain_low = @drain_low@ + offset
  let drain_high = @drain_high@ + offset
  alter Vsp dc = $&level
  dc Vgp $&gate_low $&gate_high @gate_step@ Vdp $&drain_low $&drain_high @drain_step@
  let id = i(Vsp)
  let gate = v(gp)
  let drain = v(dp)
  let source = v(inp)
  let point = vector(length(id))
  setscale point
  wrdata pair_grid_{$index}.txt gate drain source id
end
alter Vsp dc = @source@

* channel noise at 1.2 GHz
noise v(sense) Vgp lin 1 1.2e9 1.2e9
let channel_noise = onoise_spectrum
print channel_noise
.endc
.end
