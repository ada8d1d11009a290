* model follower: the followers into the mixer load, driven at the drains
* Their gate bias passes through Vshift, which moves both gates at DC for the sweep.

* The cubic term of the sweep is small against its slope, so the sweep is solved well below the
* default tolerance. At that tolerance the extracted bias needs more than the default 50 Newton
* steps a sweep point at ss_cold; without itl2 every point fell back to a transient op, 18 minutes
* instead of one, 3 uV off the Newton solution in every point alike.
.options reltol=1e-7 vntol=1e-12 abstol=1e-15 itl2=1000

* supply, trim at mid-scale (100)
Vdd vdd 0 {vdd}
Xbias vdd 0 0 en vbcg vbcg pgate pgate 0 hold bias vnsf vdd 0 lna_bias
* enable high through its driver's resistance
Ren vdd en 1k
Vshift vbsf bias dc 0

* drains at the amplifier's operating point
Vdp dp 0 dc @drain@ ac 0.5
Vdn dn 0 dc @drain@ ac 0.5 180
Xsf dp dn outp outn vbsf vnsf vdd 0 lna_sf
* The wire loads' source and gate pins go to ground: left open, their nodes have no DC path,
* and the operating point fell through gmin and source stepping to a transient one.
Xwires 0 0 0 0 dp dn outp outn vbcg hold vbsf vnsf 0 0 0 0 0 lna_wires
Xmixp outp 0 mixer
Xmixn outn 0 mixer

.control
set wr_vecnames
set wr_singlescale

* noise of the followers, sinks and gate bias into the mixer
noise v(outp, outn) Vdp lin 11 0.8e9 1.8e9
setplot noise1
let output_noise = onoise_spectrum
wrdata follower_noise.txt output_noise

* gain into the mixer
ac lin 11 0.8e9 1.8e9
let follower = v(outp) - v(outn)
let follower_re = real(follower)
let follower_im = imag(follower)
wrdata follower.txt follower_re follower_im

* one output over its drain in common mode, at the two-tone spacing and at twice the tone
* ngspice makes one point of ac lin 2, so three are taken
alter Vdn acphase = 0
ac lin 3 @spacing@ @double@
let common = v(outp) / v(dp)
let common_re = real(common)
let common_im = imag(common)
wrdata follower_common.txt common_re common_im

* one side's output against its gate, moved at DC
dc Vshift -0.1 0.1 5m
let output = v(outp)
wrdata follower_sweep.txt output
.endc
.end
