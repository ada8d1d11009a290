* model follower: gain of the followers into the mixer load, driven at the drains

* supply, trim at mid-scale (100)
Vdd vdd 0 {vdd}
Xbias vdd 0 0 vbcg vbsf vnsf vdd 0 lna_bias

* drains at the amplifier's operating point
Vdp dp 0 dc @drain@ ac 0.5
Vdn dn 0 dc @drain@ ac 0.5 180
Xsf dp dn outp outn vbsf vnsf vdd 0 lna_sf
Xwires inp inn dp dn outp outn 0 lna_wires
Xmixp outp 0 mixer
Xmixn outn 0 mixer

.control
set wr_vecnames
set wr_singlescale
ac lin 11 0.8e9 1.8e9
let follower = v(outp) - v(outn)
let follower_re = real(follower)
let follower_im = imag(follower)
wrdata follower.txt follower_re follower_im
.endc
.end
