* model pair: the core at the amplifier's operating point, its drain current and channel noise
* Gates, sources and drains are held by sources at the levels of the amplifier's operating point.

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

* drain current against gate, source and drain voltage, one side moved at a time
dc Vgp @gate_low@ @gate_high@ 2m
let id = i(Vsp)
wrdata pair_gate.txt id
dc Vsp @source_low@ @source_high@ 2m
let id = i(Vsp)
wrdata pair_source.txt id
dc Vdp @drain_low@ @drain_high@ 2m
let id = i(Vsp)
wrdata pair_drain.txt id

* channel noise at 1.2 GHz
noise v(sense) Vgp lin 1 1.2e9 1.2e9
let channel_noise = onoise_spectrum
print channel_noise
.endc
.end
