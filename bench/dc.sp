* dc: load drop and the pair's current against its replica, at steady state
.include ../netlist/lna.spice
.include board.spice

* supply ramp, trim at mid-scale (100)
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

* amplifier and mixer
Xdut inp inn outp outn vdd 0 0 en vdd 0 lna
* enable high through its driver's resistance
Ren vdd en 1k
Xmixp outp 0 mixer
Xmixn outn 0 mixer

.control
* the replica's 24 fingers
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
  save @m.xdut.xbias.xnrep{$finger}.msky130_fd_pr__nfet_01v8[id]
end
save vdd xdut.dp xdut.dn i(Vsensep) i(Vsensen)
+ @m.xdut.xsf.xsp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsf.xsn.msky130_fd_pr__nfet_01v8[id]
tran 10n 8u
let dropp = v(vdd) - v(xdut.dp)
let dropn = v(vdd) - v(xdut.dn)
meas tran drop_p avg dropp from=7u to=8u
meas tran drop_n avg dropn from=7u to=8u
let load_drop_v = max(drop_p, drop_n)
let ipair = 1e3 * (i(Vsensep) + i(Vsensen)) / 2
let ireplica = 0 * ipair
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
  let ireplica = ireplica + 1e3 * @m.xdut.xbias.xnrep{$finger}.msky130_fd_pr__nfet_01v8[id]
end
let ifollower = 1e3 * (@m.xdut.xsf.xsp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsf.xsn.msky130_fd_pr__nfet_01v8[id]) / 2
meas tran pair_ma avg ipair from=7u to=8u
meas tran replica_ma avg ireplica from=7u to=8u
meas tran follower_ma avg ifollower from=7u to=8u
* N is 68 pair fingers over 22 replica fingers
let pair_ratio = pair_ma / (3.0909 * replica_ma)
print load_drop_v pair_ratio
.endc
.end
