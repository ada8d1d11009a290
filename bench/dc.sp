* dc: load drop and the pair's current against its replica, at steady state
.include ../netlist/lna.spice
.include board.spice

* supply ramp
Vdd vdd 0 PWL(0 0 1u {vdd})

* port at rest, balun and chokes
* The pair's current is sensed between each source and its choke.
Vport pp 0 0
Rport pp p 100 noisy=0
Xbalun p inp inn balun
Vsensep inp sp 0
Vsensen inn sn 0
Xchokep sp 0 choke
Xchoken sn 0 choke

* amplifier, as the body of lna, trim at mid-scale (100)
* The replica's sources and the followers' drains reach ground and vdd through sense sources, so
* that both currents are read at pins of lna_bias and lna_sf.
Xcore inp inn dp dn gp gn vdd 0 lna_core
Xcross scp scn gcp gcn vbcg hold 0 lna_cross
Xrg gp gn gwp gwn lna_gate_resistance
Xsf dp dn outp outn vbsf vnsf follower_supply 0 lna_sf
Xbias vdd 0 0 en vbcg vbcg pgate pgate replica_source hold vbsf vnsf vdd 0 lna_bias
Xwires inp inn gwp gwn dp dn outp outn vbcg hold vbsf vnsf scp scn gcp gcn 0 lna_wires
Vsensereplica replica_source 0 0
Vsensefollower vdd follower_supply 0

* enable high through its driver's resistance
Ren vdd en 1k

* mixer
Xmixp outp 0 mixer
Xmixn outn 0 mixer

.control
save vdd dp dn vbcg vbsf vnsf i(Vsensep) i(Vsensen) i(Vsensereplica) i(Vsensefollower)
tran 10n 8u
let dropp = v(vdd) - v(dp)
let dropn = v(vdd) - v(dn)
meas tran drop_p avg dropp from=7u to=8u
meas tran drop_n avg dropn from=7u to=8u
let load_drop_v = max(drop_p, drop_n)
let ipair = 1e3 * (i(Vsensep) + i(Vsensen)) / 2
let ireplica = 1e3 * i(Vsensereplica)
* the mixer is AC coupled, so the followers' drain current is the sinks'
let ifollower = 1e3 * i(Vsensefollower) / 2
meas tran pair_ma avg ipair from=7u to=8u
meas tran replica_ma avg ireplica from=7u to=8u
meas tran follower_ma avg ifollower from=7u to=8u
meas tran vbcg_v avg v(vbcg) from=7u to=8u
meas tran vbsf_v avg v(vbsf) from=7u to=8u
meas tran vnsf_v avg v(vnsf) from=7u to=8u
* N is 68 pair fingers over 22 replica fingers
let pair_ratio = pair_ma / (3.0909 * replica_ma)
print load_drop_v pair_ratio
.endc
.end
