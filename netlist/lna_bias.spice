* lna_bias: constant-gm bias with start-up, RB trim, M1 replica, follower bias and power-down, one instance per drawn finger
* The kit's corner threshold shift follows an instance's total width even with nf given, so every
* finger is its own instance, as Magic extracts it. Shared strips are split between their two
* fingers, end strips are whole, and the shorted dummies are written as drawn (LVS drops them).
* The top level joins pgate to pmirror, vbcg to replica_gate and replica_source to vss. Each pair
* is a loop's break point or the replica's current, so that benches reach them by pins.
.subckt lna_bias trim2 trim1 trim0 en vbcg replica_gate pgate pmirror replica_source hold vbsf vnsf vdd vss

* pmos mirror
* 16 fingers of 20 um each at L = 1 for matching. XPDEG's threshold moves the loop current by 2.6
* percent per mV, the most of any device, so the three pfets take the most area. In weak inversion
* their VSG stays near 1.15 V at ss_cold, clear of the amplifier's tail at 1.62 V.
* One row of 48 fingers on vdd strips, the drains in the order ref deg set set deg ref four times.
* XPDEG is equal to XPREF and its drain is held at the same voltage, and XPSET feeds the setpoint
* sink.
XPREF1 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XPREF2 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPREF3 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPREF4 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPREF5 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPREF6 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPREF7 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPREF8 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPREF9 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPREF10 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPREF11 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPREF12 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPREF13 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPREF14 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPREF15 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPREF16 reference pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XPDEG1 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDEG2 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDEG3 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDEG4 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDEG5 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDEG6 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDEG7 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDEG8 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDEG9 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDEG10 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDEG11 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDEG12 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDEG13 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDEG14 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDEG15 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDEG16 degenerated pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET1 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET2 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET3 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET4 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET5 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET6 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET7 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET8 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET9 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET10 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET11 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET12 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET13 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET14 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET15 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSET16 sinkgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
* the row's end dummies
XDUMMYMIR1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XDUMMYMIR2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XDUMMYMIR3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XDUMMYMIR4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58

* constant-gm pair
* Their threshold mismatch acts against the 70 mV across RB, so they are long and wide: at L = 1.2
* each mV of mismatch moves the current by 1.3 percent. Their W/L equals the replica's, and the
* pair's gm still follows RB within a few percent over the corners.
* Each unit is two 4 um fingers around its drain. The two rows are D D R D D D D R D D D D R D D
* between end dummies, which gives four degenerated units for each reference unit (K = 4).
XNREF1 reference reference vss vss lna_bias_pair_unit
XNREF2 reference reference vss vss lna_bias_pair_unit
XNREF3 reference reference vss vss lna_bias_pair_unit
XNREF4 reference reference vss vss lna_bias_pair_unit
XNREF5 reference reference vss vss lna_bias_pair_unit
XNREF6 reference reference vss vss lna_bias_pair_unit
XNDEG1 degenerated reference rb vss lna_bias_pair_unit
XNDEG2 degenerated reference rb vss lna_bias_pair_unit
XNDEG3 degenerated reference rb vss lna_bias_pair_unit
XNDEG4 degenerated reference rb vss lna_bias_pair_unit
XNDEG5 degenerated reference rb vss lna_bias_pair_unit
XNDEG6 degenerated reference rb vss lna_bias_pair_unit
XNDEG7 degenerated reference rb vss lna_bias_pair_unit
XNDEG8 degenerated reference rb vss lna_bias_pair_unit
XNDEG9 degenerated reference rb vss lna_bias_pair_unit
XNDEG10 degenerated reference rb vss lna_bias_pair_unit
XNDEG11 degenerated reference rb vss lna_bias_pair_unit
XNDEG12 degenerated reference rb vss lna_bias_pair_unit
XNDEG13 degenerated reference rb vss lna_bias_pair_unit
XNDEG14 degenerated reference rb vss lna_bias_pair_unit
XNDEG15 degenerated reference rb vss lna_bias_pair_unit
XNDEG16 degenerated reference rb vss lna_bias_pair_unit
XNDEG17 degenerated reference rb vss lna_bias_pair_unit
XNDEG18 degenerated reference rb vss lna_bias_pair_unit
XNDEG19 degenerated reference rb vss lna_bias_pair_unit
XNDEG20 degenerated reference rb vss lna_bias_pair_unit
XNDEG21 degenerated reference rb vss lna_bias_pair_unit
XNDEG22 degenerated reference rb vss lna_bias_pair_unit
XNDEG23 degenerated reference rb vss lna_bias_pair_unit
XNDEG24 degenerated reference rb vss lna_bias_pair_unit
XDUMMYPAIR1 vss vss vss vss lna_bias_pair_unit
XDUMMYPAIR2 vss vss vss vss lna_bias_pair_unit
XDUMMYPAIR3 vss vss vss vss lna_bias_pair_unit
XDUMMYPAIR4 vss vss vss vss lna_bias_pair_unit

* drain equalizer
* The amplifier drives pgate so that the degenerated drain sits at the reference drain. The
* two loop nfets and every mirror pfet then see equal VDS, and the current holds within
* 0.3 percent from 1.62 to 1.98 V. Without it the loop moved by more than 30 percent.
* lvt and 5 fingers of 2 um for a low VGS, which leaves the tail 0.15 V above vss at ss_cold
XAIN1_1 mirror degenerated tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
XAIN1_2 mirror degenerated tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XAIN1_3 mirror degenerated tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XAIN1_4 mirror degenerated tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XAIN1_5 mirror degenerated tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.62 AS=0.33 PD=4.62 PS=2.33
XAIN2_1 pgate reference tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
XAIN2_2 pgate reference tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XAIN2_3 pgate reference tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XAIN2_4 pgate reference tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XAIN2_5 pgate reference tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.62 AS=0.33 PD=4.62 PS=2.33
* one short finger off the reference gate, about 2 uA at tt. A larger tail raises the amplifier's
* unity-gain frequency toward the pole at pgate and cost 30 degrees of phase margin.
XATAIL tail reference vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.62 AS=0.33 PD=4.62 PS=2.33
* wake boost of the equalizer
* Its unity-gain frequency (1.2 MHz at ss_cold) set the loop's own settling after the start-up's
* kick. While hold is high three more fingers quadruple the tail, and the switch on their drains
* keeps them off the tail otherwise.
XABOOST1 atailboost reference vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XABOOST2 atailboost reference vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XABOOST3 atailboost reference vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.62 AS=0.33 PD=4.62 PS=2.33
XABOOSTEN tail hold atailboost vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.62 AS=0.62 PD=4.62 PS=4.62
* one mirror finger, so the output rests near the pgate level
XALOAD1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=1 AD=2.9 AS=1.45 PD=20.58 PS=10.29
XALOAD2 pgate mirror vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=1 AD=2.9 AS=1.45 PD=20.58 PS=10.29
* 0.8 pF tied to vdd so that pgate follows supply steps
XCCOMP vdd pgate sky130_fd_pr__cap_mim_m3_1 W=20 L=20
* The long mirror pfets put 8 pF on pgate and the degenerated drain is a high-impedance node, so
* the loop had two low poles (16 degrees of margin). A Miller capacitor across XPDEG splits them.
XCMILLER pmirror degenerated sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* rb base
* four 5.8 kohm units in parallel give 80 percent of the nominal RB conductance; wide units
* keep the resistor's own mismatch under 0.2 percent
XRB1 rb vss vss sky130_fd_pr__res_high_po W=2.85 L=48.4
XRB2 rb vss vss sky130_fd_pr__res_high_po W=2.85 L=48.4
XRB3 rb vss vss sky130_fd_pr__res_high_po W=2.85 L=48.4
XRB4 rb vss vss sky130_fd_pr__res_high_po W=2.85 L=48.4

* trim legs
* Each leg adds 5, 10 or 20 percent of the nominal RB conductance, built from the same unit, so
* one code step moves gm by about 4 percent (10.4 to 13.9 mS over the eight codes at tt). A
* switch's width follows its leg, which keeps its on-resistance at 1 to 2 percent of the leg over
* the corners, under 0.5 percent of gm.
* one unit, 20 percent
XRT2 rb leg2 vss sky130_fd_pr__res_high_po W=2.85 L=48.4
XST2_1 leg2 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
XST2_2 leg2 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XST2_3 leg2 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XST2_4 leg2 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
* two units in series, 10 percent
XRT1A rb leg1a vss sky130_fd_pr__res_high_po W=2.85 L=48.4
XRT1B leg1a leg1 vss sky130_fd_pr__res_high_po W=2.85 L=48.4
XST1_1 leg1 trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
XST1_2 leg1 trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
* four units in series, 5 percent
XRT0A rb leg0a vss sky130_fd_pr__res_high_po W=2.85 L=48.4
XRT0B leg0a leg0b vss sky130_fd_pr__res_high_po W=2.85 L=48.4
XRT0C leg0b leg0c vss sky130_fd_pr__res_high_po W=2.85 L=48.4
XRT0D leg0c leg0 vss sky130_fd_pr__res_high_po W=2.85 L=48.4
XST0 leg0 trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.62 AS=0.62 PD=4.62 PS=4.62
* the array's end dummies
XRDUMMYB1 vss vss vss sky130_fd_pr__res_high_po W=2.85 L=48.4
XRDUMMYB2 vss vss vss sky130_fd_pr__res_high_po W=2.85 L=48.4

* start-up
* four 5 um devices in series: 20 um in all keeps the standing current near 0.3 uA, and a single
* 20 um device falls in a model bin that fails the model check at ss
XSPULL1 kick vss pull1 vdd sky130_fd_pr__pfet_01v8 L=5 W=0.42 nf=1 AD=0.1218 AS=0.0609 PD=1.42 PS=0.71
XSPULL2 pull1 vss pull2 vdd sky130_fd_pr__pfet_01v8 L=5 W=0.42 nf=1 AD=0.0609 AS=0.0609 PD=0.71 PS=0.71
XSPULL3 pull2 vss pull3 vdd sky130_fd_pr__pfet_01v8 L=5 W=0.42 nf=1 AD=0.0609 AS=0.0609 PD=0.71 PS=0.71
XSPULL4 pull3 vss pull4 vdd sky130_fd_pr__pfet_01v8 L=5 W=0.42 nf=1 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
* open in power-down, so the start-up neither draws current nor fights the pgate switch
XSPEN pull4 enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 AD=0.1302 AS=0.0693 PD=1.46 PS=0.75
* four times one finger, so that it outweighs the pull-up at every corner once reference is up
XSSENSE1 kick reference vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
XSSENSE2 kick reference vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
* small; the loop runs before even a 1 us ramp ends
XSKICK pgate kick vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 AD=0.31 AS=0.31 PD=2.62 PS=2.62

* setpoint
* L = 2 for a low output conductance and for matching, 8 um fingers for a VGS near 0.75 V
XNMIR1 sinkgate sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=2.32 PD=8.29 PS=16.58
XNMIR2 sinkgate sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XNMIR3 sinkgate sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XNMIR4 sinkgate sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=2.32 PD=8.29 PS=16.58
XNSET1 setdrain sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XNSET2 setdrain sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XNSET3 setdrain sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XNSET4 setdrain sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
* 5.6 kohm drops 0.3 V, which brings XNSET's VDS down to XNMIR's at tt. Without it XNSET sat
* 0.3 V higher and the pair ran 3 percent hot.
XRSHIFT setpoint setdrain vss sky130_fd_pr__res_high_po W=1.41 L=23
* Eight 1.68 kohm units against one unit on the replica set the replica at eight times the loop
* current. With the replica at 22 fingers the chain's unit is 0.96 N RL, so the replica's drain
* sits about 15 mV above the pair's at ss_hot. The kit scales its corner threshold shift with total
* width, so the pair's ratio to N times the replica moves with the corner; the dc bench's pair
* ratio row holds it within 10 percent.
XRSET1 vdd setchain1 vdd sky130_fd_pr__res_high_po W=2.85 L=13.5
XRSET2 setchain1 setchain2 vdd sky130_fd_pr__res_high_po W=2.85 L=13.5
XRSET3 setchain2 setchain3 vdd sky130_fd_pr__res_high_po W=2.85 L=13.5
XRSET4 setchain3 setchain4 vdd sky130_fd_pr__res_high_po W=2.85 L=13.5
XRSET5 setchain4 setchain5 vdd sky130_fd_pr__res_high_po W=2.85 L=13.5
XRSET6 setchain5 setchain6 vdd sky130_fd_pr__res_high_po W=2.85 L=13.5
XRSET7 setchain6 setchain7 vdd sky130_fd_pr__res_high_po W=2.85 L=13.5
XRSET8 setchain7 setpoint vdd sky130_fd_pr__res_high_po W=2.85 L=13.5

* replica of M1
* 22 fingers of 2 um at the pair's density, N = 68/22 of M1, written finger by finger as the drawn
* pair is extracted: one 48 um device ran 6 percent more current than the extracted pair's fingers
* at ss_hot. At 24 fingers, where N RL equals the chain's unit, the drawn pair ran 6 percent under
* the current that the design-point sweep had chosen it at, and 0.1 dB more noise at ss_hot; 22
* restores it. Its threshold mismatch moves the pair current by 0.9 percent per mV, so it gets the
* area that the first 1/16 replica lacked (7 percent spread), for 0.37 mA more supply current.
XNREP1 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
XNREP2 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP3 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP4 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP5 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP6 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP7 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP8 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP9 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP10 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP11 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP12 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP13 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP14 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP15 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP16 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP17 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP18 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP19 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP20 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP21 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XNREP22 replica replica_gate replica_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
* the row's end dummies
XDUMMYREP1 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
XDUMMYREP2 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
XDUMMYREP3 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
XDUMMYREP4 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
* one unit of the setpoint chain
XRREP1 vdd replica vdd sky130_fd_pr__res_high_po W=2.85 L=13.5
* the chain's end dummies
XRDUMMYSET1 vdd vdd vdd sky130_fd_pr__res_high_po W=2.85 L=13.5
XRDUMMYSET2 vdd vdd vdd sky130_fd_pr__res_high_po W=2.85 L=13.5

* replica drain amplifier
* The amplifier drives vbcg until the replica drain meets the setpoint, so XNREP carries the
* reference current at the pair's VDS. Its input sits at 0.8 V (ss_hot) to 1.35 V (ff_cold)
* while vbcg stays near 0.75 V, so it is a symmetric OTA, whose output range does not follow
* the input.
* lvt at L = 0.5 for a low VGS, which keeps the tail clear of vss at ss_hot. Four two-finger
* devices in the order BIN1 BIN2 BIN2 BIN1.
XBIN1_1 gateleft setpoint gatetail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
XBIN1_2 gateleft setpoint gatetail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
XBIN1_3 gateleft setpoint gatetail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
XBIN1_4 gateleft setpoint gatetail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
XBIN2_1 gateright replica gatetail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
XBIN2_2 gateright replica gatetail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
XBIN2_3 gateright replica gatetail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
XBIN2_4 gateright replica gatetail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
* one XNMIR finger, 13.5 uA
XBTAIL gatetail sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=2.32 AS=1.16 PD=16.58 PS=8.29
* short and wide for the lowest VSG, so the inputs keep 0.28 V of VDS at ss_cold
XBLOAD1_1 gateleft gateleft vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=1 AD=1.45 AS=1.45 PD=10.29 PS=10.29
XBLOAD1_2 gateleft gateleft vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=1 AD=1.45 AS=2.9 PD=10.29 PS=20.58
XBLOAD2_1 gateright gateright vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=1 AD=1.45 AS=1.45 PD=10.29 PS=10.29
XBLOAD2_2 gateright gateright vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=1 AD=1.45 AS=2.9 PD=10.29 PS=20.58
* half a load each, for a lower output gm and 65 degrees of phase margin or more
XBOUTL gatesink gateleft vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=1 AD=2.9 AS=1.45 PD=20.58 PS=10.29
XBOUTP vbcg gateright vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=1 AD=2.9 AS=1.45 PD=20.58 PS=10.29
XBSINK gatesink gatesink vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 AD=0.58 AS=0.29 PD=4.58 PS=2.29
XBOUTN vbcg gatesink vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 AD=0.58 AS=0.29 PD=4.58 PS=2.29
* 1 pF is the dominant pole; the pair's gate resistors and Cc hang on vbcg as well
XCBCG vbcg vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* wake boost of the replica amplifier
* While hold is high, fifteen more tail fingers take the tail to sixteen times 13.5 uA. At
* ss_cold and code 000 a finger carries only 7 uA and the output half of its side, so eight
* fingers slewed vbcg and both Cc gates (about 9 pF by 0.75 V) at 19 uA, 0.4 us. The input
* and mirror gm rise together, and the wake transients at the four corners show vbcg settling
* without ringing. The loop bench measures the small-signal loop, with hold low.
XBBOOST1 tailboost sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XBBOOST2 tailboost sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XBBOOST3 tailboost sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XBBOOST4 tailboost sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XBBOOST5 tailboost sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XBBOOST6 tailboost sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XBBOOST7 tailboost sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XBBOOST8 tailboost sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XBBOOST9 tailboost sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XBBOOST10 tailboost sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XBBOOST11 tailboost sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XBBOOST12 tailboost sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XBBOOST13 tailboost sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XBBOOST14 tailboost sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XBBOOST15 tailboost sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=2.32 AS=1.16 PD=16.58 PS=8.29
* On the drains, so that the idle fingers hang no junction or overlap capacitance on the tail.
* With the switch on their sources the replica loop lost 2 degrees of margin at tt. 8 um drops
* under 0.1 V at 200 uA.
XBBOOSTEN1 gatetail hold tailboost vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
XBBOOSTEN2 gatetail hold tailboost vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XBBOOSTEN3 gatetail hold tailboost vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.33 PD=2.33 PS=2.33
XBBOOSTEN4 gatetail hold tailboost vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62

* follower mirror
* The follower currents come from their own L = 2 mirror because XPFOL has only 0.11 to
* 0.22 V of VSD at 1.62 V. Off pgate, at L = 0.25, both legs lost 10 to 20 percent.
* Two rows of 20 fingers of 20 um on vdd strips. A 40 um finger would sit more than 15 um from
* the taps above and below it, which the latch-up rule does not allow.
* one XNMIR finger, 13.5 uA
XNFEED followgate sinkgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=2.32 PD=8.29 PS=16.58
* four 20 um fingers, wide for a VSDsat near 0.1 V
XPDIODE1 followgate followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDIODE2 followgate followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDIODE3 followgate followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPDIODE4 followgate followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
* 18 fingers each, 60 uA: two sink units, one follower finger
XPSINK1 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XPSINK2 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSINK3 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSINK4 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSINK5 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSINK6 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSINK7 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSINK8 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSINK9 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSINK10 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XPSINK11 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSINK12 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSINK13 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSINK14 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSINK15 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSINK16 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSINK17 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPSINK18 vnsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL1 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL2 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL3 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL4 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL5 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL6 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL7 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL8 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL9 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XPFOL10 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL11 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL12 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL13 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL14 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL15 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL16 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL17 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPFOL18 vbsf followgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
* the rows' end dummies
XDUMMYFOL1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XDUMMYFOL2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XDUMMYFOL3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XDUMMYFOL4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XDUMMYFOL5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XDUMMYFOL6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XDUMMYFOL7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XDUMMYFOL8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58

* wake boost of the follower mirror
* followgate carries about 13 pF and falls by a VSG, which XNFEED alone takes 1 us to slew.
* While hold is high, seven more feed fingers and a diode of seven times XPDIODE's W/L join
* the mirror. The gate then slews eight times faster and settles at the same current density,
* so the followers and sinks keep about their normal current. At L = 1 the extra diode adds
* 2.4 pF. At L = 0.5 it added only 0.6 pF, but its lower threshold halved the follower current
* while hold was high.
XNBOOST1 followgate sinkgate feedboost vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XNBOOST2 followgate sinkgate feedboost vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XNBOOST3 followgate sinkgate feedboost vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XNBOOST4 followgate sinkgate feedboost vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XNBOOST5 followgate sinkgate feedboost vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XNBOOST6 followgate sinkgate feedboost vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=1.16 PD=8.29 PS=8.29
XNBOOST7 followgate sinkgate feedboost vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 AD=1.16 AS=2.32 PD=8.29 PS=16.58
XNBOOSTEN1 feedboost hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
XNBOOSTEN2 feedboost hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62
* two devices of seven 20 um fingers
XPBOOST1 followgate followgate diodeboost vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XPBOOST2 followgate followgate diodeboost vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPBOOST3 followgate followgate diodeboost vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPBOOST4 followgate followgate diodeboost vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPBOOST5 followgate followgate diodeboost vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPBOOST6 followgate followgate diodeboost vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPBOOST7 followgate followgate diodeboost vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=5.8 AS=2.9 PD=40.58 PS=20.29
XPBOOST8 followgate followgate diodeboost vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=5.8 PD=20.29 PS=40.58
XPBOOST9 followgate followgate diodeboost vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPBOOST10 followgate followgate diodeboost vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPBOOST11 followgate followgate diodeboost vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPBOOST12 followgate followgate diodeboost vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPBOOST13 followgate followgate diodeboost vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=2.9 AS=2.9 PD=20.29 PS=20.29
XPBOOST14 followgate followgate diodeboost vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 AD=5.8 AS=2.9 PD=40.58 PS=20.29
* 10 um, so that it drops under 50 mV at 100 uA
XPBOOSTEN1 diodeboost holdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 AD=0.825 AS=1.55 PD=5.33 PS=10.62
XPBOOSTEN2 diodeboost holdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 AD=0.825 AS=1.55 PD=5.33 PS=10.62

* follower sink reference
* two sink units at 30 uA each
XNSINK1 vnsf vnsf sinksource vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
XNSINK2 vnsf vnsf sinksource vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 AD=0.29 AS=0.58 PD=2.29 PS=4.58
* eight 600 ohm units in series, 32 times the sink's 150 ohm
XRNSF1 sinksource sinkdeg1 vss sky130_fd_pr__res_high_po W=2.85 L=4
XRNSF2 sinkdeg1 sinkdeg2 vss sky130_fd_pr__res_high_po W=2.85 L=4
XRNSF3 sinkdeg2 sinkdeg3 vss sky130_fd_pr__res_high_po W=2.85 L=4
XRNSF4 sinkdeg3 sinkdeg4 vss sky130_fd_pr__res_high_po W=2.85 L=4
XRNSF5 sinkdeg4 sinkdeg5 vss sky130_fd_pr__res_high_po W=2.85 L=4
XRNSF6 sinkdeg5 sinkdeg6 vss sky130_fd_pr__res_high_po W=2.85 L=4
XRNSF7 sinkdeg6 sinkdeg7 vss sky130_fd_pr__res_high_po W=2.85 L=4
XRNSF8 sinkdeg7 vss vss sky130_fd_pr__res_high_po W=2.85 L=4
* 1 pF, the sink gates couple the outputs into vnsf
XCNSF vnsf vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* follower gate bias
* One lvt finger at the follower's current density sits on 10.7 kohm, so the follower output
* lands near 0.65 V at tt and follows the loop current times res_high_po, as the sink's
* degeneration does. The window is narrow at ss_hot: the sink needs 0.65 V for 0.1 V above
* VDSsat, which puts vbsf at 1.5 V and XPFOL at the edge of saturation.
XNFOL vbsf vbsf follower vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 AD=0.62 AS=0.62 PD=4.62 PS=4.62
* two 5.35 kohm units
XRFOL1 follower level vss sky130_fd_pr__res_high_po W=1.41 L=19
XRFOL2 level vss vss sky130_fd_pr__res_high_po W=1.41 L=19

* enable buffer
XENP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 AD=0.2604 AS=0.2604 PD=2.3 PS=2.3
XENN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 AD=0.1302 AS=0.1302 PD=1.46 PS=1.46

* power-down switches
* Each sits on a bias node and only discharges it and then holds it against leakage, so one
* small finger will do.
* pgate at vdd stops the mirror and with it every current of the bias.
XDPG pgate en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 AD=0.31 AS=0.165 PD=2.62 PS=1.33
XDFG followgate en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 AD=0.31 AS=0.165 PD=2.62 PS=1.33
* the pair and its replica held off, not left on leakage
XDBCG vbcg enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 AD=0.31 AS=0.165 PD=2.62 PS=1.33
XDNSF vnsf enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 AD=0.31 AS=0.165 PD=2.62 PS=1.33
* The mirrors' diode nodes are cleared too. Left floating, they decayed through their own
* diodes for microseconds, and every copy of them drew 0.5 uA from the supply 2 us after en fell.
XDREF reference enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 AD=0.31 AS=0.165 PD=2.62 PS=1.33
XDSINK sinkgate enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 AD=0.31 AS=0.165 PD=2.62 PS=1.33
XDDEG degenerated enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 AD=0.31 AS=0.165 PD=2.62 PS=1.33
* The start-up's node is cleared, so it re-arms as after a supply ramp.
XDKICK kick enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 AD=0.1302 AS=0.1302 PD=1.46 PS=1.46

* wake timer
* hold is high in power-down and for about 0.35 us after en rises at tt (295 kohm into 2 pF,
* 0.45 us at ss_cold, where the gates settle slowest through their bypass switches). It is an RC,
* so nothing is stored, and XTCLEAR empties it within a 50 ns pulse.
XTCHARGE timerfeed enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 AD=0.1302 AS=0.0693 PD=1.46 PS=0.75
XRTIMER1 timerfeed timer1 vss sky130_fd_pr__res_high_po W=0.35 L=48
XRTIMER2 timer1 timer2 vss sky130_fd_pr__res_high_po W=0.35 L=48
XRTIMER3 timer2 timer3 vss sky130_fd_pr__res_high_po W=0.35 L=48
XRTIMER4 timer3 timer4 vss sky130_fd_pr__res_high_po W=0.35 L=48
XRTIMER5 timer4 timer5 vss sky130_fd_pr__res_high_po W=0.35 L=48
XRTIMER6 timer5 timer vss sky130_fd_pr__res_high_po W=0.35 L=48
XCTIMER timer vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XTCLEAR timer enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 AD=0.31 AS=0.165 PD=2.62 PS=1.33
* long, to keep the crossing current low while the timer rises slowly through it
XHOLDP hold timer vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XHOLDN hold timer vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XHOLDBP holdb hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 AD=0.2604 AS=0.2604 PD=2.3 PS=2.3
XHOLDBN holdb hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 AD=0.1302 AS=0.1302 PD=1.46 PS=1.46

.ends lna_bias

* constant-gm pair unit: two 4 um fingers around the drain, both end strips on the source
.subckt lna_bias_pair_unit d g s b
XF1 d g s b sky130_fd_pr__nfet_01v8 L=1.2 W=4 nf=1 AD=0.58 AS=1.16 PD=4.29 PS=8.58
XF2 d g s b sky130_fd_pr__nfet_01v8 L=1.2 W=4 nf=1 AD=0.58 AS=1.16 PD=4.29 PS=8.58
.ends lna_bias_pair_unit
