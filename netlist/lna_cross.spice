* lna_cross: gate cross-coupling of the common-gate pair and its gate bias
* gp and gn are the gate nodes on this block's side of the gate-resistance estimate.
.subckt lna_cross inp inn gp gn vbcg hold vss

* gate cross-coupling
* 4 pF against about 0.6 pF of Cgs and Miller Cgd keeps the gate swing near 0.85 of the ideal
* two times. At 2 pF the divider was 0.75 and the noise figure 0.09 dB higher at ss_hot. The
* bottom plate sits on the source, where it adds to CP.
* The kit's MIM generator stops at 30 um a side, so each Cc is four 22.2 um units, drawn as a
* cross-quad of unit pairs (A and B above, C and D below). With the model's area and perimeter
* terms a unit is 1.000 pF at tt, so each Cc stays at 4.00 pF.
XCC1A gp inn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCC1B gp inn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCC1C gp inn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCC1D gp inn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCC2A gn inp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCC2B gn inp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCC2C gn inp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCC2D gn inp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

* gate bias
* 21 kohm: its noise current into the floating gate node is negligible in band. Each resistor is
* two 9.76 um units in series, which with the extra head give 20.88 kohm at tt, as the single
* 20.5 um unit did.
XRG1A gp gp_half vss sky130_fd_pr__res_high_po W=0.35 L=9.76
XRG1B gp_half vbcg vss sky130_fd_pr__res_high_po W=0.35 L=9.76
XRG2A gn gn_half vss sky130_fd_pr__res_high_po W=0.35 L=9.76
XRG2B gn_half vbcg vss sky130_fd_pr__res_high_po W=0.35 L=9.76

* gate bypass
* Through 21 kohm each gate settles with a time constant of 0.1 us, and the pair current needs
* 6.5 of them. While lna_bias holds hold high (power-down and the first 0.35 us of a wake) the
* gates follow vbcg through a few kohm instead. The switch passes 0.75 V from a 1.62 V gate
* with its body at vss, which left a standard nfet near threshold at ss_cold (the gates lagged
* vbcg by 130 mV), so it is lvt. Open, each switch still loads its gate, and at 4 um they moved
* S11 by 0.028 dB at ss_cold. At 2 um S11 moves by under 0.02 dB.
XGBP gp hold vbcg vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XGBN gn hold vbcg vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

.ends lna_cross
