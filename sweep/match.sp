* match: drain admittance, gate divider and input admittance of the pair at 1.3 GHz
.include ../netlist/lna_core.spice
.include ../netlist/lna_cross.spice
.include ../netlist/lna_sf.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_parasitics.spice
.include board.spice

* supply and trim at mid-scale (100)
Vdd vdd 0 {vdd}

* the body of lna, repeated here so that the drains are nodes of the deck
Xcore inp inn dp dn gp gn vdd 0 lna_core
Xcross scp scn gcp gcn vbcg hold 0 lna_cross
Xrg gp gn gwp gwn lna_gate_resistance
Xsf dp dn outp outn vbsf vnsf vdd 0 lna_sf
Xbias vdd 0 0 en vbcg vbcg pgate pgate 0 hold vbsf vnsf vdd 0 lna_bias
* enable high through its driver's resistance
Ren vdd en 1k
Xwires inp inn gwp gwn dp dn outp outn vbcg hold vbsf vnsf scp scn gcp gcn 0 lna_wires
Xcorewires inp inn dp dn 0 lna_core_wires

* port, balun, chokes and mixer
Vport pp 0 dc 0 ac 1
Rport pp p 100 noisy=0
Xbalun p inp inn balun
Xchokep inp 0 choke
Xchoken inn 0 choke
Xmixp outp 0 mixer
Xmixn outn 0 mixer

* drain probe and source hold, off in the first run
* The hold capacitors are open at DC, so both runs share one operating point.
Idrainp 0 dp dc 0 ac 0
Idrainn dn 0 dc 0 ac 0
Choldp inp 0 1e-18
Choldn inn 0 1e-18

.control
let w = 2 * pi * 1.3e9

* input admittance and gate divider, port driven
ac lin 1 1.3e9 1.3e9
let yin = -2 * i(Vport) / v(p)
let divider = real(-(v(gp) - v(gn)) / (v(inp) - v(inn)))

* gm and gmb of side p, summed over its fingers
let unit_fingers = 17
let gm_ms = 0
let gmb_ms = 0
foreach unit a b c d
  let finger = 1
  while finger le unit_fingers
    let gm_ms = gm_ms + 1000 * @m.xcore.xcg.xm1{$unit}.xf{$&finger}.msky130_fd_pr__nfet_01v8[gm]
    let gmb_ms = gmb_ms + 1000 * @m.xcore.xcg.xm1{$unit}.xf{$&finger}.msky130_fd_pr__nfet_01v8[gmbs]
    let finger = finger + 1
  end
end

let yin_re_ms = 1000 * real(yin)
let yin_im_ms = 1000 * imag(yin)
print gm_ms gmb_ms divider yin_re_ms yin_im_ms

* drain admittance with the sources held
alter Vport acmag = 0
alter Idrainp acmag = 1
alter Idrainn acmag = 1
alter Choldp = 1
alter Choldn = 1
ac lin 1 1.3e9 1.3e9
let yout = 2 / (v(dp) - v(dn))
let rout_ohm = 1 / real(yout)
let co_ff = 1e15 * imag(yout) / w
print rout_ohm co_ff
.endc
.end
