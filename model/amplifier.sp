* model amplifier: operating point, gain, gate divider, the half circuit's admittances and the common mode
* The lna's body is included flat (lna_body.spice), so that the drains and gates are nodes here.

* supply, trim at mid-scale (100)
Vdd vdd 0 {vdd}

* port, balun, chokes and mixer
Vport pp 0 dc 0 ac 1
Rport pp p 100 noisy=0
Xbalun p inp inn balun
Xchokep inp 0 choke
Xchoken inn 0 choke
Xmixp outp 0 mixer
Xmixn outn 0 mixer

* one more choke, alone, for its admittance
Vchoke choke 0 dc 0 ac 0
Xchoke choke 0 choke

* drain and source probes, off in the first run
* The hold capacitors are open at DC, so every run shares one operating point.
Idrainp 0 dp dc 0 ac 0
Idrainn dn 0 dc 0 ac 0
Isourcep 0 inp dc 0 ac 0
Isourcen inn 0 dc 0 ac 0
Cholddp dp hdp 1e-18
Cholddn dn hdn 1e-18
Vholddp hdp 0 0
Vholddn hdn 0 0
Choldsp inp hsp 1e-18
Choldsn inn hsn 1e-18
Vholdsp hsp 0 0
Vholdsn hsn 0 0

* a common-mode current in both channels, drain to source, off until the last run
Ichannelp dp inp dc 0 ac 0
Ichanneln dn inn dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale

* operating point
op
let bias_gate_v = v(gp)
let bias_source_v = v(inp)
let bias_drain_v = v(dp)
print bias_gate_v bias_source_v bias_drain_v

* port driven: the transistors' gain, the divider and the input admittance
ac lin 11 0.8e9 1.8e9
let vs = v(inp) - v(inn)
let gain = (v(outp) - v(outn)) / vs
let gain_db = db(gain)
let divider = -(v(gp) - v(gn)) / vs
let yin = 2 * (-i(Vport)) / v(p)
let yin_re = real(yin)
let yin_im = imag(yin)
let divider_re = real(divider)
let divider_im = imag(divider)
wrdata port.txt gain_db divider_re divider_im yin_re yin_im

* the choke alone
alter Vport acmag = 0
alter Vchoke acmag = 1
ac lin 11 0.8e9 1.8e9
let ychoke = -i(Vchoke)
let ychoke_re = real(ychoke)
let ychoke_im = imag(ychoke)
wrdata choke.txt ychoke_re ychoke_im

* drains driven, sources held
alter Vchoke acmag = 0
alter Idrainp acmag = 1
alter Idrainn acmag = 1
alter Choldsp = 1
alter Choldsn = 1
ac lin 11 0.8e9 1.8e9
let vd = v(dp) - v(dn)
let ydrain = 2 / vd
let ytransfer = (i(Vholdsp) - i(Vholdsn)) / vd
let ydrain_re = real(ydrain)
let ydrain_im = imag(ydrain)
let ytransfer_re = real(ytransfer)
let ytransfer_im = imag(ytransfer)
wrdata drain.txt ydrain_re ydrain_im ytransfer_re ytransfer_im

* sources driven, drains held
alter Idrainp acmag = 0
alter Idrainn acmag = 0
alter Choldsp = 1e-18
alter Choldsn = 1e-18
alter Cholddp = 1
alter Cholddn = 1
alter Isourcep acmag = 1
alter Isourcen acmag = 1
ac lin 11 0.8e9 1.8e9
let ysource = 2 / (v(inp) - v(inn))
let ysource_re = real(ysource)
let ysource_im = imag(ysource)
wrdata source.txt ysource_re ysource_im

* common mode at the two-tone spacing and at twice the tone, sources and drains free
alter Isourcep acmag = 0
alter Isourcen acmag = 0
alter Cholddp = 1e-18
alter Cholddn = 1e-18
alter Ichannelp acmag = 1
alter Ichanneln acmag = 1
* ngspice makes one point of ac lin 2, so three are taken
ac lin 3 @spacing@ @double@
let common_vgs = v(gp) - v(inp)
let common_vds = v(dp) - v(inp)
let common_vbs = -v(inp)
let common_vgs_re = real(common_vgs)
let common_vgs_im = imag(common_vgs)
let common_vds_re = real(common_vds)
let common_vds_im = imag(common_vds)
let common_vbs_re = real(common_vbs)
let common_vbs_im = imag(common_vbs)
wrdata common.txt common_vgs_re common_vgs_im common_vds_re common_vds_im common_vbs_re common_vbs_im
.endc
.end
