# Design failures

Each failure met while designing, with its cause and fix. Figures come from the
schematic (ngspice with the kit's models, estimated wire loads) unless a note says otherwise, and
each names the deck and corner that gave it. Scratch decks are not kept in the project; where a
figure came from one, the note says what it held.

## Transistors with several fingers fail to simulate

A scratch deck with `nf = 3` on nfet_01v8 stopped with "u0 at current temperature is not
positive". The kit's models need `set ngbehavior=hsa`. signoff sets it for its own runs, and the
gm/ID generator writes a `.spiceinit` with it into its work folder, because
CI runs with an empty HOME. On a fresh machine the first version of the generator still failed
("Dsub is negative", then "no such vector noise1.onoise_spectrum" in `tests/test_gmid.py`): it had
only worked because a `.spiceinit` in HOME was left over from scratch runs. The generator now
writes the file itself, and the test passes with no `.spiceinit` in HOME.

## The kit's channel noise is twice the plan's

The plan budgeted the pair's channel noise with gamma = 2/3. The gm/ID tables (`make tables`,
noise column at 1.8 GHz) give gamma of about 1.5 for nfet_01v8 at L = 0.15 and gm/ID 14, at tt
and ss_hot, with about 13 percent of it from the model's 1/f term even at 1 GHz. The pair's
channel term alone is therefore near 0.8 of F - 1 at ss_hot, against 0.42 in the plan. Longer
channels did not help: with the same current, L = 0.18 and 0.25 read 0.07 and 0.8 dB worse at
ss_hot (scratch core deck with ideal bias and a 40 fF drain load). The rest of the budget had to
come out of the source capacitance and the followers (below).

## Pair current 16 percent above 16 times the replica

The first bias had a diode-connected replica at VDS = VGS (0.76 V), while the pair sits at about
1.0 V. At L = 0.15 that alone made the pair carry 1.157 times 16 x the replica current at tt and
1.33 at ff_cold (dc bench, first-cut bias), against the project's 0.9 to 1.1. The loop and mirrors
were exact: a copy of M1 held at the replica's VDS drew 16 x 53.8 uA to four digits. The replica
now sits on a copy of 16 x RL, and a small amplifier sets vbcg so that its drain matches a
reference node carrying the loop current through the same resistance. The dc bench then gave a
pair ratio of 0.990 at tt (`signoff sim signoff/lna.toml dc --corner tt`). The kit scales its
corner threshold shift with total width, so the 96 um pair and 16 replicas part by about 3.5
percent at ff and ss. The replica's drain chain is now 16.8 RL, which sets its drain 30 mV under
the pair's and centres the ratio: 1.006 at tt, 1.029 at ss_hot and ss_cold and 0.972 at ff_cold
(`signoff run signoff/lna.toml`, 2026-12-23).

## Noise figure 4.74 dB at ss_hot

With the first cut of every block (CP of 0.67 pF, Cf of 70 fF, followers of 24 fingers at
0.92 mA with plain sinks), the noise bench read 4.74 dB at ss_hot, 3.48 dB at tt, 3.00 dB at
ss_cold and 2.37 dB at ff_cold. The worst point was 1.8 GHz. At ss_hot the pair's channel noise
was half of the output noise, the followers and sinks 30 percent and the loads 13 percent
(noise bench reduced to one frequency with its contributions printed). Three changes were tried,
each measured with the noise bench at ss_hot in a scratch copy of the project in which the bias
was idealised to put 16 x the reference current in the pair.

1. Followers with degenerated sinks and more current. The sink's drain noise (about twice
   4 k T gm in the kit's model) was cut with 150 to 200 ohm of res_high_po under each sink, and the
   current raised to 1.4 to 1.9 mA a side: 4.74 to 4.29 dB. Wider followers (40 and 56 fingers)
   gave only 0.05 dB more, because their input capacitance lowers the drain gain at 1.8 GHz.
2. CP from 0.67 pF to 34 fF. The noise of the pair rises with w^2 CP^2 RS^2 (eq. (12)), and
   Cgs across the cross-coupling, Csb and the Cc bottom plate already supply most of the source
   capacitance that the match needs. With the follower of attempt 1: 4.27 to 3.75 dB, and S11
   improved from -9.2 to -15 dB.
3. Cf from 70 fF to 34 fF: 3.75 to 3.70 dB at ss_hot, 2.86 dB at tt and 2.16 dB at ff_cold, with
   S11 under -15 dB at all three.

With the real bias in place of the idealised one (the sink reference degenerated as the sinks
are, the follower gate bias from an lvt replica), `signoff run signoff/lna.toml` of 2026-12-23
gave 3.69 dB at ss_hot, 2.81 dB at tt, 2.32 dB at ss_cold and 2.10 dB at ff_cold on the
schematic. The row is met with 0.31 dB to spare before extraction, which must still cover the
drawn core's wiring.

Raising the pair current from 0.81 to 1.18 mA at ss_hot (RL lowered to keep the drop) gave
4.38 to 4.13 dB before attempt 2, which agrees with the boost table of `make sizing`: the boost
moves the noise figure by about 0.1 dB, so the pair stays at 0.86 mA at tt.

## Transient tone gain 1.2 dB high

The function bench first ran with a 1 ns step limit and read 21.18 dB at tt against 19.94 dB from
the ac bench. ngspice kept its 1 ns step through the 1.2 GHz tone, because the tone is too small
to trip its truncation-error control. With a 25 ps limit the two agree within 0.01 dB, and the
bench then took about 9 s with the core as its schematic.

## Function bench slow with the core extracted

With the 25 ps limit held over the whole 4.03 us run, the function bench wrote 161,212 rows
(8.9 MB) at every corner, and with the core extracted it took 3 min 30 s at tt (wall time of
`/usr/bin/time -v signoff sim signoff/lna.toml function --corner tt --samples 0 -j 1`). Only the
tone needs the fine step. The bench now lets the step grow to 1 ns through the supply ramp and
the settling, and an idle pulse source (Vpace) with a corner every 25 ps from 3.99 us forces time
points from 10 ns before the tone starts to the end of the window. ngspice never steps across a
source's corner, so no step in that stretch is longer than 25 ps. The output is saved from 3.99 us
on (7,014 rows, 386 kB). The same command now takes about 16 s at tt.

The tone still starts at 4 us, after the amplifier has started from the supply ramp, and the
window (4.01 to 4.03 us) and the measurement are unchanged. The table gives the gain at each
corner from the old deck and the new one, each run as `signoff sim signoff/lna.toml function
--corner C --samples 0 -j 1` from the schematic with the extracted core.

| Corner | 25 ps step throughout (dB) | 1 ns step, points forced from 3.99 us (dB) | Difference (dB) |
|---|---|---|---|
| tt | 18.3876 | 18.3948 | +0.0072 |
| ss_hot | 17.2563 | 17.2663 | +0.0100 |
| ss_cold | 17.6336 | 17.6434 | +0.0098 |
| ff_cold | 19.5779 | 19.5824 | +0.0045 |

The new figure at tt stayed at 18.3948 dB with the step limit halved to 0.5 ns, and with the forced
points and the saved stretch starting at 3.98 us (scratch copies of the tt run, each with that one
change), so the coarse step before the tone does not reach the window.

## Follower bias without headroom at ss_cold

A replica stack (an lvt finger on a sink-replica node) would have needed vbsf of 1.75 V at
ss_cold, above the 1.62 V supply. vbsf is set instead by an lvt replica finger standing on a
res_high_po that carries a loop-derived current. The window stays narrow at ss_hot: the sink has
0.35 V of VDS against a VDSsat of 0.25 V, and the pfet that feeds the replica finger has 0.114 V
of VSD against a VDSsat of 0.112 V (operating point of the whole amplifier, scratch deck, ss_hot).
Every row holds there, but the follower bias has no margin left for a lower supply.

The follower gate bias now stands on 9.5 kohm instead of 11 kohm (XRFOL1 and XRFOL2 at L = 19),
which moved vbsf down by 40 mV at ss_hot. The transient operating point at ss_hot then gave XPFOL
64 mV above its VDSsat and the sinks 58 mV above theirs (51 mV once the sinks were raised by 10
percent for noise). A row of our own holds the follower current within 15 percent of its design
value over ten seeds at ss_hot.

## Start-up mismatch row not measured

The startup bench printed 0 us in all ten mismatch samples, because the loop settles before the
10 us ramp ends, and signoff declined the row: nothing showed that mismatch acts. The start-up
measurement now prints the settled pair current (final_ma) beside the time, and the row is judged.

## Pair current spreads over mismatch

The settled pair current of the first cut spread from 0.70 to 0.92 mA over ten seeds at ss_hot
(sigma 7.7 percent of the mean) and 0.71 to 0.97 mA at tt (9 percent), with the noise figure at
ss_hot moving over 3.56 to 3.95 dB (`signoff sim signoff/lna.toml dc noise --corner C`, ten
seeds, schematic). The dc bench now prints the pair, replica and follower currents in mA, and a
row of our own holds the spread (sigma over mean) to 4 percent at tt and ss_hot.

To see where it came from, a scratch copy of the dc deck at ss_hot shifted each bias device's
threshold by 2 mV (the BSIM4 instance parameter delvto) and read the pair current. Per mV, in
percent of the pair current: XPDEG 2.2, XNREF 1.2, XNDEG 1.1, XPREF 1.2, XPSET 1.1, XNMIR and
XNSET 0.9, the replica XNREP 0.9, and the two amplifiers' inputs 0.1 each. The kit's threshold
mismatch is 3.36 mV um over the root of the area for nfet_01v8 and 5.86 mV um for pfet_01v8,
raised by up to 1.4 times at L = 0.15 (models_global.spice and the device subcircuits of the
kit). The single-finger reference devices and the 3-finger replica were therefore the largest
terms. Each attempt below was run with the dc bench over ten seeds at tt and ss_hot.

1. Loop devices four times the area at the same W/L (XNREF and XNDEG at L = 0.6, the mirror pfets
   at L = 0.5, XNMIR and XNSET at L = 2) and the replica at 12 fingers: 5.2 percent at tt and 4.6
   percent at ss_hot.
2. The replica at 24 fingers (N = 2, 0.37 mA more supply current) and RB units of twice the width:
   3.5 and 3.1 percent.
3. XNREF and XNDEG at L = 1.2 and the mirror pfets at L = 1 (16 times the first area): 2.6 and 2.3
   percent. The pair current moved by 1 percent at tt against the first cut and by up to 10
   percent at ss_cold, because the long loop devices track the short pair less exactly; RB was
   set again for 0.86 mA at tt.

The bias's extra supply current is the replica's, 0.37 mA, or 0.67 mW. With the pair re-centred
and the core extracted, the spread is 2.9 percent at tt and 2.5 percent at ss_hot
(`signoff run signoff/lna.toml`, 2026-12-23).

## Equalizer loop with too little phase margin

The loop bench showed the drain equalizer of the constant-gm loop at 33 to 40 degrees of phase
margin on the first cut (9.9 dB of gain margin at ss_cold), below the 45 degrees of our own row.
After the mirror pfets were made long for matching they put about 8 pF on pgate, and the
degenerated drain is a high-impedance node, so the loop had two low poles and only 16 to 19
degrees. Two changes were tried with the loop bench at the four corners:

1. A larger tail for the amplifier (two L = 1.2 fingers off the reference gate, near 9 uA):
   29 to 36 degrees, worse, because the unity-gain frequency rose toward the second pole.
2. A 0.8 pF Miller capacitor (XCMILLER) from pgate to the degenerated drain, across XPDEG, with
   the amplifier's tail left at one short finger (about 2 uA): 61 to 79 degrees and 19 to 25 dB
   (`signoff sim signoff/lna.toml loop`, schematic core; the same with the core extracted).

The loop bench breaks the loop at pgate with XCMILLER on the mirror side of the break, because
otherwise the capacitor closes a second loop around the amplifier that the break does not open.

## No plain deck can open a loop inside the bias

Tian's method needs a series source at a point that every path of the loop passes. ngspice's
.probe inserts such sources only at the terminals of top-level instances ("Could not find the
instance line" for a terminal inside Xdut), and a hierarchical node name reaches an inner node
for a current injection but can't split it. A 0 V source inside lna_bias would be an ideal
element in the product. The first loop bench was a command that ran its deck on a copy of the
cells, in which the gates of the mirror pfets, the Miller capacitor's pgate plate and the
replica's gates were moved to nodes of their own by instance name. Magic numbers the devices of
a drawn block, so those names would not survive extraction.

lna_bias now brings each break point out as a pair of pins that lna joins: pgate (the
equalizer's output) and pmirror (the mirror gates and XCMILLER), vbcg (the replica amplifier's
output) and replica_gate (the replica's gates). The loop bench (bench/loop.sp) is a plain deck
that writes lna's body itself and keeps each pair apart with its own sources. It checks that
pgate and vbcg agree with a plain supply-ramp run within 2 mV. With the power-down and wake
devices taken out of a scratch copy of the cells, it gave the command's figures to every printed
digit at tt, ss_hot, ss_cold and ff_cold. The method gave 51.90 degrees for a two-pole loop of
ideal elements whose margin is 51.90 degrees by hand, and 47.48 degrees and 20.84 dB with a
third pole (scratch decks outside the project).

## Start-up circuit left on at fast transistors, high passives and -40 C

At the crossing ff, 1.98 V, -40 C with high passives (`make crossings`), the trim codes all gave
the same pair current (0.874 mA) and the equalizer loop showed -4 degrees of phase margin. A
transient operating point showed the start-up kick node at 0.78 V and XSKICK sinking 10.8 uA from
pgate: XSSENSE (one finger of 1 um at L = 0.5) could not pull the kick node down against the
pull-up at that corner, so the start-up current kept the equalizer railed. XSSENSE is now four
times wider, which leaves the kick node at 14 mV there, and every bench row holds at all five
crossings.

## Start-up pull-up in a failing model bin

XSPULL was one pfet of W = 0.42 and L = 20. With the model check on (no ng_nomodcheck), a one-device
deck of that geometry stops at ss with "Pclm = -0.00102272 is not positive"; L = 2, 4, 5 and 8 at
W = 0.42 pass at tt, ss and ff, while W = 1 and L = 8 fails at ss as well. The pull-up is now four
L = 5 devices in series. The dc bench of the whole amplifier, copied from a signoff run folder
with a .spiceinit that sets only ngbehavior and the thread count, ran without error at tt, ss_hot,
ss_cold and ff_cold, and gave the same figures as with the check off.

## Constant-gm loop moved 38 percent with the supply

With L = 0.15 devices the loop current changed by 38 percent from 1.62 to 1.98 V (30 percent with
lvt self-cascodes), and a pfet diode with a cascode does not fit in 1.62 V at ss_cold, where
VSG is about 1.07 V. A small amplifier now holds the degenerated branch's drain at the reference
branch's drain, and the replica current moves 0.24 percent over the supply range at tt (scratch
deck of the bias block with a stand-in pair).

## Noise figure above 4.0 dB with the core extracted

At the boost of 1.4 from the first sweep (56 fingers, Cf 169 fF), the whole amplifier with the
first drawing of the core extracted gave 4.19 dB at ss_hot and 3.06 dB at tt, against 3.80 and
2.84 dB on the schematic (`signoff sim signoff/lna.toml noise ac --corner C --samples 0`). Two
causes were found.

- The pair current at ss_hot was 6 percent lower with the extracted core. Magic extracts each
  finger as its own 2 um device, and the kit scales its corner threshold shift with each device's
  width, so at ss the extracted fingers ran at a higher threshold than the one 48 um replica. The
  replica is now written as 24 one-finger devices, which brought the pair ratio back to 1.01 at
  ss_hot.
- The drawn drains carried about 40 fF besides Cf (11.7 fF to vss, 8.8 fF to the other drain,
  6.8 fF to their own gate) and 19 fF to their own source, against the 10 fF of the schematic
  estimate. The noise of the followers is referred to the input through the drain's gain, and
  at ss_hot it was 22 percent of F - 1 (noise contributions of the noise bench at 1.8 GHz).

The steps, each measured with the noise bench at ss_hot with the core extracted:

| Step | Noise figure (dB) |
|---|---|
| first drawing, replica as one device | 4.19 |
| replica finger by finger | 4.10 |
| Cf drawn 19 fF smaller, for the drain-source coupling of the layout | 4.05 |
| follower sinks 10 percent up (0.7 mW) | 4.01 |
| Cc from 2 to 4 pF (gate divider 0.75 to about 0.85) | 3.94 |
| re-centred at the boost of 1.3 from the second sweep | 3.97 |
| pair in two rows, drains on a narrow channel between them | 3.88 |

Two other changes were tried and not kept. RL 5 percent higher read 3.94 dB against 3.94, because
the pair current fell with it. Cc at 6 pF read 3.93 dB against 3.94 at 4 pF, which is not worth
the area. With the two-row core the drains carry 5.6 fF to vss, 3.9 fF to the other drain and
6.9 fF to their own gate, most of the last inside the fingers. Over ten seeds at ss_hot the
noise figure is 3.84 to 3.96 dB (`signoff run signoff/lna.toml`, 2026-12-23), so the row is met
with 0.04 dB to spare. The same core as a schematic without its wiring gives 3.60 dB at ss_hot
and 2.75 dB at tt.

## Re-centring between two boosts

The first sweep, on the first-cut bias, ranked the matched point at a boost of 1.4 first. After
the bias was rebuilt and Cc doubled, `make sweep` ranked 1.3 first (3.766 dB at the worst seed at
ss_hot) and 1.4 second (3.777 dB), so the design was re-centred at 1.3. With the first drawing
of the core extracted, the two points read 4.05 dB each at ss_hot with Cc at 2 pF, and 3.94 dB
(1.4) against 3.97 dB (1.3) with Cc at 4 pF, so the rule's choice costs 0.03 dB there. The sweep is a schematic study with the core's wire estimate; it does not
know the drawn drain-source coupling, which the drawn Cf makes up.

## Gate resistance

At the former point (52 fingers), with the gate-resistance estimate of the drawn core (2.94 ohm a
side), the noise bench gave 3.883 dB at ss_hot, and 3.848 dB with it set to 1 mohm (extracted core, 2026-12-23).
At 68 fingers the estimate is 2.25 ohm a side.


## Model gain 0.43 dB low, and its S11 on the wrong side at two corners

The first model bench put the channel's gds into Rout, to ground, as the paper's half circuit
does. At tt it gave 17.62 dB at 1.2 GHz against the transistors' 18.05 dB, and S11 of -16.8 dB
against -12.7 dB at ss_hot and -12.4 dB against -18.9 dB at ff_cold (`signoff sim
signoff/lna.toml model`, 2026-12-23, extracted core). The input conductance was the cause: the
amplifier's own, read from the port with the choke taken off, was 17.6 mS at 1.2 GHz and tt, and
the model's 21.5 mS. gds sits from drain to source, so its current gds (vd - vs) carries the drain's
swing back into the source and lowers the input conductance by about gds times the drain gain
(0.66 mS times 8). The model now takes the feedback admittance Yf = gds + jwC from the run with the
drains driven and the sources held, and Rout from what is left at the drain. The gain error fell
to 0.14 to 0.35 dB, and the model's S11 came within 0.8 dB of the transistors' at every corner.

CP is taken from the run with the drains held. The gate divider is a little higher there than
with the drain swinging, so it reads 15 to 20 fF below what the amplifier's own input admittance
asks for beside the pair's (cp_needed_ff of the same bench), which moves the model's noise figure
by under 0.01 dB.

## S11 measured between the band's edges

The sp bench took the highest S11 over 0.8 to 1.8 GHz from its logarithmic sweep of 0.1 to
10 GHz, which has no point on either edge. The highest S11 lies at the top edge, and the last
point in the band was 1.778 GHz, so the printed figure read 0.10 to 0.18 dB better than the curve
at 1.8 GHz (found when the datasheet's S11 curve ran past the printed figure). The match is now
measured on a linear sweep of 101 points from 0.8 to 1.8 GHz, and stability keeps the logarithmic
one. S11 at ss_hot went from -13.16 to -13.06 dB (`signoff sim signoff/lna.toml sp`, 2026-12-23,
extracted core).

## Model IIP3 8 dB above the transistors

The model bench gives an IIP3 of 2.87 dBm at tt and 2.83 dBm at ss_hot. The two-tone transient of
the transistors (`make twotone`, 2026-12-23, extracted core) gives -4.87 and -5.97 dBm at -35 dBm
a tone, with IM3 rising at 3.05 and 2.92 dB/dB. A copy of the deck that takes the output at the
drains gives -1.50 dBm at tt, so 3.5 dB belongs to the followers, which the model leaves out as
the plan said it would. The other 4.4 dB belong to the pair at its drains. Two things there are
outside the model: its power series is taken at a fixed drain voltage, while in the amplifier the
drain swings about ten times the source, and the pair's second-order current, which the model
drops as common mode, still returns to the gates through (1 - a). How the 4.4 dB splits between
them was not run. The row is judged on the model by the specification and
both figures clear -12 dBm, so the model was left as it is and the gap is recorded in the datasheet.

## Faults in the model and budget benches while they were built

Three faults were met while the model bench and the noise budget were first run at tt, and each
was mended before any figure was taken from them.

- The core deck's noise run named its plot with `setplot noise1`, which ngspice refused after
  the op and dc plots, and the bench failed on the error. The deck now reads the spectrum from
  the plot that the noise run leaves current.
- The core deck wrote its sweeps to source.txt and drain.txt, the names of the amplifier deck's
  held-source and held-drain sweeps, so a later read would have found the wrong file. The core's
  files are now pair_gate.txt, pair_source.txt and pair_drain.txt.
- The noise budget writes every vector of the noise plot with wrdata, which repeats the frequency
  as a vector beside the scale, and the waveform reader refused the file ("the scale does not
  rise"). The reader now takes a repeated column when it equals the first, and fails when it
  differs.

## Two-tone IM3 off its 3 dB/dB line

The first two-tone runs at -30 and -25 dBm a tone gave IM3 slopes of 2.89 dB/dB at tt and 2.76 at
ss_hot, so the intercept taken from them would not have been a small-signal figure. Both levels
were moved 5 dB lower, to -35 and -30 dBm, where the slopes are 3.05 and 2.92 (`make twotone`,
2026-12-23, extracted core). At the solver's default reltol of 1e-3, IM3 at -30 dBm also read
0.15 dB high, so the deck runs at 1e-5. When the two-tone run was taken to ss_cold and ff_cold,
IM3 rose at 3.13 dB/dB at ff_cold from -35 to -30 dBm (`signoff sim bench/twotone.toml twotone
--corner ff_cold`, 2026-12-23, extracted core), so every corner moved another 5 dB lower, to -40
and -35 dBm, where IM3 still stands more than 90 dB over the solver's floor.

## Model carried past the drain

The model stopped at the drain, so it read the noise figure 0.2 to 0.7 dB low and IIP3 7 to 9 dB
high against the transistors. It now refers the followers' noise to the input through its own drain
gain, and takes IIP3 from the pair's drain current as a series in vgs, vds and vbs, with the
common-mode path of its quadratic terms, cascaded with the followers. The table gives the model
bench before and after, beside the transistors (`signoff sim signoff/lna.toml model noise --corner
tt,ss_hot,ss_cold,ff_cold --samples 0`, 2026-12-23, extracted core). The two-tone figures at tt and
ss_hot are those of doc/twotone.md. Those at ss_cold and ff_cold come from `signoff sim
bench/twotone.toml twotone --corner C --samples 0` of the same day, with IM3 rising at 3.08 and
3.13 dB/dB, so the ff_cold figure sits just outside the 2.9 to 3.1 dB/dB that the two-tone page
asks of its levels.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Noise figure, noise bench (dB) | 2.89 | 3.88 | 2.50 | 1.98 |
| Noise figure, model before (dB) | 2.45 | 3.19 | 2.09 | 1.76 |
| Noise figure, model after (dB) | 2.84 | 3.75 | 2.44 | 2.01 |
| IIP3, two-tone transient (dBm) | -4.87 | -5.97 | -6.74 | -3.42 |
| IIP3, model before (dBm) | 2.87 | 2.83 | -0.68 | 3.34 |
| IIP3, model after (dBm) | -4.41 | -5.46 | -6.10 | -3.43 |

The noise figure now agrees within 0.13 dB and IIP3 within 0.64 dB at every corner. The model's
follower share of F - 1 (18, 21, 19 and 16 percent) agrees with the noise budget's followers,
sinks and gate bias.

IIP3 took six steps, each tried at tt with the model's parameters from the model bench. The first
three were computed by a scratch script from that run's folder and a scratch grid deck of the core.

1. Third-order terms in vgs and vds from a 2-D grid (source held), driven by the model's drain
   swing: 8.36 dBm, further from the transistors than before. The drain swings 5.7 times vgs and
   nearly in opposite phase, so the vgs^2 vds term (dgm1/dvds of 44 mS/V^2) cancels most of the
   cubic in vgs (gm2 of 584 mS/V^2).
2. The quadratic terms' common-mode current added, with the amplifier's common-mode response to a
   channel current at the 4 MHz spacing and at 1.6 GHz: 1.11 dBm. At the spacing the drains move
   by 479 ohm per unit current, and the quadratic terms mix that back into the differential
   current.
3. The body added. Along the source the core's current has a third derivative of 1.48 S/V^2,
   against 0.72 from vgs and vds alone, and at 1.6 GHz the sources swing by 250 ohm per unit of
   common-mode current, which moves vbs. With a 3-D grid: -1.77 dBm for the pair, against -1.50 dBm
   from a copy of the two-tone deck that takes its output at the drains (`signoff sim` of that
   copy at tt, same day, extracted core).
4. That first 3-D grid swept the gate over a fixed range at each source level, so vgs reached
   120 mV at the corners of the grid. The fit then moved the pair's intercept from -1.2 to
   -1.9 dBm with its degree and reach, mostly through the body's curvature. The grid now carries
   the gate and drain sweeps with each source level (vgs 60 mV, vds 0.2 V and vbs 0.15 V each way,
   1287 points, degree 5), and a dense scratch grid of the same reach gave -1.87 to -1.90 dBm over
   degrees 5 and 6 and over every fourth point. The bench gives -1.85 dBm.
5. The followers' own cubic, from a DC sweep of their gates, cascaded with the pair: -4.17 dBm at
   tt and -5.08 dBm at ss_hot.
6. The followers' quadratic term, which mixes the pair's common-mode drain swing into the
   differential one: -4.41 and -5.46 dBm. It costs 0.2 to 0.4 dB, and depends on the spacing,
   because the coupling capacitors pass only half of the 4 MHz drain swing.

The model reads 0.35 dB low for the pair at the drains and 0.46 to 0.64 dB high for the whole
amplifier at tt, ss_hot and ss_cold, so the followers cost more in the transient than the model
gives them. Not modelled are the followers' nonlinearity at RF (their series is a DC sweep), the
charge nonlinearity of the junctions, and the phase between the stages' IM3, which the cascade
adds in phase.

## The followers' deck solved its operating point as a transient

The follower deck's wire loads left their source pins (inp, inn) with no DC path. ngspice reported
a singular matrix at inp, gmin and source stepping failed, and the operating point came from a
transient op. With the tolerances that the followers' cubic needs (reltol 1e-7) the deck took
42 s at tt. The wire loads' source pins now go to ground, and the deck takes 1.7 s with the
operating point found by gmin stepping. The followers' gain at 1.2 GHz read -2.113 dB before and
after (model bench at tt, extracted core).

At the default tolerances the same sweep gave a cubic term of -0.15 to -0.78 V^-2 over sweep spans
of 60 to 200 mV and fit degrees of 4 to 6, with 9 uV rms left by the fit. At reltol 1e-7 it holds
at -0.20 to -0.21 V^-2 over the same choices (scratch copy of the follower deck at tt). The core's
grid is solved at the same tolerances.

## ngspice traps met while the model bench was extended

- `ac lin 2 F1 F2` gives one point (F1) only. The common-mode runs take three points and use the
  two ends.
- A vector made with `let` before a `foreach` is lost once the loop's first analysis makes a new
  plot, so a counter kept that way fails ("no such variable"). The pair deck loops over the
  indices themselves.
- `wrdata pair_grid_$index.txt` reads the variable as `index.txt`; it must be written
  `pair_grid_{$index}.txt`.
- A dc sweep sometimes drops its last point to rounding (8 drain levels of 9 in the first grid),
  so every sweep ends half a step past it.

## Noise figure at ss_hot with 0.04 dB to spare: re-centred over boost and net C

At the boost of 1.3 with 146 fF of drawn Cf (about 115 fF net), the noise figure at ss_hot with
the core extracted was 3.88 dB, and 3.84 to 3.96 dB over the ten seeds. The full match of eqs. (9)
and (10) over-damps the drain: Cf lowers the drain's gain, through which the followers' noise is
referred to the input. `make sweep` (doc/design_sweep.md, 2026-12-23) now sets Cf on the net
drain-to-source C, keeps only the boosts at which the Cf-free pair misses S11 of -10 dB (1.5 to
1.8), and steps the net C from the least value that holds S11 to the matched one. The target was
3.75 dB or less at the worst seed at ss_hot, with the core extracted. The attempts, each a noise
run at ss_hot over the ten seeds with the core extracted:

| Attempt | Worst seed at ss_hot (dB) | Gain spread at 1.2 GHz (dB) | Run |
|---|---|---|---|
| landed point: boost 1.3, 128 fF of MIM | 3.96 | 2.57 | `signoff run --release signoff/lna.toml` before this change |
| sweep's first pick (boost 1.7, net 146 fF) drawn with the schematic's Cf, 174 fF | 3.826 | 2.48 | first `make sweep` run, replica at 24 fingers, b17_step2_ext |
| the same with Cf drawn 13 fF smaller, for the layout's own drain-source C | 3.810 | 2.39 | the same run, b17_step2_ext_cf |
| second pick (boost 1.8, net 177 fF), Cf corrected | 3.898 | 2.50 | the same run, b18_step2_ext_cf |
| third pick (boost 1.5, net 138 fF), Cf corrected | 3.837 | 2.53 | the same run, b15_step3_ext_cf |
| b17_step2_ext_cf with load units 6 percent longer (1.37 um) | 3.792 | 2.47 | scratch copy of the sweep's folder, `signoff sim` of noise, dc, ac, sp and model |
| b17_step2_ext_cf with the replica at 22 fingers instead of 24 | 3.709 | 2.32 | the same scratch copy |
| the product redrawn at the last | 3.709 (3.621 to 3.709) | 2.32 | `signoff run signoff/lna.toml`, 2026-12-23 |

The schematic sweep read 3.552 dB for the same point, 0.26 dB under its drawn copy. Half of that
is current: the sweep's pair is one 136 um device, and the kit scales its corner threshold shift
with each device's width, so it ran 7 percent above 68/24 times the replica at ss_hot (pair ratio
1.070), while the extracted pair's 2 um fingers ran at 1.008. The rest is the drawn source: 30 fF
to vss and 18 fF to the other source each side, against the estimate's 11 fF. Longer load units
bought only 0.02 dB, because the pair's current fell with its drain voltage. Two fewer replica
fingers bring the drawn pair back to the current that the sweep chose it at (1.22 mA at ss_hot,
load drop 0.79 V), for 0.27 mW at tt (13.43 mW). The target is met.

The sweep was then run again on the product with its 22-finger replica (doc/design_sweep.md as
committed, 2026-12-23). Every point now carries the extra current, so the matched net C at the
boost of 1.7 rose from 273 to 301 fF and the second step from 146 to 167 fF, with 76 fF of CP. That
step reads 3.790 dB drawn and extracted, and the product's own point, drawn beside it, reads
3.709 dB with 145 fF of net C. On that run's terms the product needs a CP of 14 fF, so it is a
valid point between the first and second steps, and it is kept. The noise figure falls with the
net C down to where CP reaches zero, and a grid of four equal steps can step over that point.

## Gain spread above the 2 dB stretch row

The specification's stretch row asks for a gain spread at 1.2 GHz of 2 dB or less over the
corners. It was 2.57 dB at the landed point, and the attempts in the table above gave 2.48, 2.39,
2.47 and 2.32 dB, the last in the product (17.27 dB at ss_hot to 19.59 dB at ff_cold, `signoff
run signoff/lna.toml`, 2026-12-23, extracted core). The spread grows with the net C: the
schematic sweep reads 0.41 dB for the pair without Cf at the boost of 1.7 and 1.76 dB with the
kept net C. The MIMs and the poly loads move together with the passive corner, so at ss_hot the
net C is 169 fF against 145 fF at tt and the load 22 percent higher, and the drain is damped most
where the transistors are slowest. Every step with less net C at the candidate boosts would need a
negative CP, which the sweep keeps for comparison only. After these attempts the row stays unmet
at 2.32 dB; it is printed by `signoff run`, and it does not gate.

## The dc bench named replica fingers that were gone

When the replica went from 24 to 22 fingers, the dc bench still summed the replica's current over
XNREP1 to XNREP24 by instance path. ngspice reported the two missing vectors as errors and signoff
refused the run's figures (`signoff sim` of a scratch copy of the sweep's folder, dc at ss_hot,
2026-12-23). The bench now takes N as 68/22, and it reads the replica's current from a 0 V
source on lna_bias's replica_source pin, which lna ties to vss, so a change of the replica's
fingers no longer touches it.

## Supply current with en low decayed for microseconds

The first power-down switches pulled pgate and the follower mirror's gate to vdd and vbcg and
vnsf to vss, and left the mirrors' diode nodes (reference and sinkgate) to discharge through their
own diodes. They fall only logarithmically, so every copy of them kept a subthreshold current:
the supply current was still 0.47 uA, averaged from 1 to 2 us after en fell, at tt. Two more
switches clear reference and sinkgate with en low, and the same scratch transient read 0.033 uA
(a scratch deck of the powerdown bench's form, en low for 2 us, no tone, `signoff sim` at tt,
extracted core). The operating point with en low gives 0.7 nA at tt and 25 nA at ff, 1.98 V and
85 C, so what the transient reads is the tail of the discharge, not leakage.

## Wake-up held by the drain equalizer's Miller node

With en low the drain equalizer's high-impedance input (degenerated) floated. XCMILLER lifted it
with pmirror, and after the start-up's kick it sat 1 V above its operating point and came down
only at the amplifier's 2 uA tail. The constant-gm loop ran about 10 percent low until 0.45 us, and
the pair current entered 2 percent of its final value 0.60 us after en rose at tt. A switch now
holds degenerated at vss with en low, and the same scratch transient read 0.415 us.

## Wake-up slew too slow at ss_cold and code 000

With seven extra tail fingers (eight in all) the replica amplifier slewed vbcg and the Cc gates at
19 uA at ss_cold and code 000, because a finger carries only 7 uA there and the output takes half
of its side. The pair current entered 2 percent at 0.91 us. Two changes brought it to 0.79 us.
The tail now has fifteen extra fingers, which slews the 9 pF at about 30 uA (0.75 V in 0.25 us).
The gate bypass switches were standard nfets, which pass 0.75 V from a 1.62 V gate with their body
at vss, so at ss_cold they sat near threshold and the gates lagged vbcg by 130 mV. They are lvt
now. (Scratch transients as above, at ss_cold with the trim at 000.)

## Follower mirror boost drove the sinks to eight times their current

The first boost of the follower mirror added seven feed fingers only, so while hold was high the
mirror ran at eight times its current. vbsf and vnsf rose to 1.76 V and the supply current to
12 mA at tt. A diode of seven times XPDIODE's W/L now joins the mirror with the feed fingers, so
the gate settles at the same current density. Drawn at L = 0.5 (0.6 pF), its lower threshold
halved the follower current while hold was high. At L = 1 (2.4 pF) the followers stay near their
normal current and followgate still settles within 0.1 us.

## Idle boost fingers moved the replica loop

The tail boost's switch first sat on the boost fingers' sources. Idle, the fingers then hung
their drain junctions and overlap capacitance on the amplifier's tail, and the replica loop's
phase margin fell from 81.3 to 79.4 degrees at tt (loop bench, `signoff sim` at the four corners).
With the switch on the drains the idle fingers are cut off from the tail, and the loop reads
81.3 degrees and 22.8 dB at tt and 74.2 degrees and 19.9 dB at ff_cold, against 81.3 and 22.0,
74.2 and 19.2 before the power-down mode.

## Wake-up above its 0.5 us target at ss_cold

With the boosts above, the powerdown bench read 0.41, 0.33, 0.53 and 0.43 us at tt, ss_hot,
ss_cold and ff_cold. At ss_cold vbcg and the gates had arrived 0.2 us after en rose, but the drain
equalizer's input still sat 100 mV high and decayed with the loop's own time constant, about
0.13 us (its unity-gain frequency is 1.2 MHz there), which left the loop current 2 percent low
until 0.5 us. Three more tail fingers of the equalizer, switched by hold on their drains, quadruple
its tail while hold is high. The bench then read 0.31, 0.32, 0.48 and 0.38 us, the loop rows
moved by under 0.03 degrees, and the toggle at code 000 and ss_cold settled in 0.79 us instead of
0.72 us (`signoff sim signoff/lna.toml powerdown` and `loop` at the four corners, `make modes`'
toggle deck, extracted core).

## Powerdown bench slow on the tone

The powerdown bench first forced a breakpoint every 80 ps from en's rise to a 10 us end. It took
3 min 47 s at tt. A breakpoint every 400 ps, with the run ending 1.5 us after en's rise, takes
40 s, and the wake-up agreed within 1 ns at tt (0.4144 against 0.4141 us), ss_hot and ss_cold
(`signoff sim signoff/lna.toml powerdown`, extracted core, before the equalizer's boost).

## Gate bypass switches moved S11

At 4 um the lvt bypass switches in lna_cross moved S11 by 0.028 dB at ss_cold (-16.224 to
-16.196 dB) and 0.026 dB at ss_hot, against the same amplifier without the power-down mode
(`signoff sim signoff/lna.toml sp` at the four corners on the last version without it, and on
that version with only the new lna_cross). Every other row moved by under 0.002 dB. At 1 um the
move was 0.007 dB, but the wake-up at ss_cold grew to 0.67 us. At 2 um S11 moves by 0.019 dB at
most and the wake-up read 0.31, 0.33, 0.55 and 0.38 us at tt, ss_hot, ss_cold and ff_cold. The
wake timer's resistors then went from 61 to 72 um (about 250 to 295 kohm), which holds the bypass
a little longer, and the powerdown bench read 0.30, 0.33, 0.49 and 0.33 us (`signoff sim
signoff/lna.toml powerdown` at the four corners, extracted core).

## CI time with the power-down mode

A fresh clone's `bash .ci/run` took 7 min 42 s at 4660cb7, nearly all of it the function bench.
With that bench's forced window and the powerdown bench's breakpoint every 400 ps, it took 9 min
03 s at ca728b0 and 5 min 48 s (1775 s of CPU) at 3656561, on the same 8-core machine, with an
empty HOME. The two runs differ only in the gate bypass width and the wake timer, so most of the
difference is the machine's other load. At 69543f6, which changed only comments and documents
after 3656561, it took 3 min 33 s with the same figures. Every configuration ended SIGNOFF PASS
each time.
`make bench`, the README's main job, went from 4 min 52 s to 57 s. In the 3656561 run the
powerdown bench took about 40 to 70 s a run, and it runs fourteen times (four corners and ten
seeds) plus four times for its fault.

## Model IIP3 at ss_cold moved by 0.06 dB

With the power-down mode, the model's IIP3 at ss_cold read -4.50 dBm in the CI run of 3656561
against -4.56 dBm before. The pair's terms are unchanged. The followers' own intercept moved from
-0.47 to -0.31 dBm, because the first point of the followers' DC sweep (model/follower.sp) now
converges 7.6 uV off the line of the others, which bends the cubic fit. With the wake timer's
resistors at 61 um instead of 72 um the same deck gave -4.56 dBm, so the DC solution of that
first point, not the circuit, moved. Solving the first point once on its own before the sweep
did not change it. The row's limit is -12 dBm, and the two-tone transient is what checks the
model's IIP3, so this is listed here and left as it is.

## The pair's schematic ran hot as one wide device

The kit scales its corner threshold shift with an instance's total width, even when nf is given,
while Magic extracts the drawn fingers one by one. lna_cg's single 136 um device a side therefore
ran the pair 5.9 percent hot at ss_hot, 8.1 percent hot at ss_cold and 8.0 percent cold at ff_cold
against the extracted core, and its pair ratio of 0.889 at ff_cold missed the 0.9 row on the
schematic (`signoff sim signoff/lna.toml dc supply` at the four corners, with and without
`--schematic`). lna_cg now writes one instance per drawn finger, as a 17-finger unit used four times
a side, and lna_sf writes its followers and sinks the same way. Schematic and extraction then agree
to every printed digit at all four corners on the pair current, its ratio to the replica, the
follower current, the supply power and vbcg, vbsf and vnsf. The followers' current moved by -0.67,
-0.91 and +0.79 percent at ss_hot, ss_cold and ff_cold from the old multi-finger schematic.
The sweep's match deck read gm by the path of the old device and now sums it over the fingers.

## lna_cross as drawn

The 44.6 um Cc of the schematic is over the 30 um that the kit's MIM generator draws, so each Cc is
four 22.2 um units, 1.000 pF each at tt by the model's area and perimeter terms. A via4 over a MIM's
top-plate contact erases the contact under it, so the units are drawn with their contact pulled
back from the inner side, where the via4s land. Via2 pads standing past a track near a plate edge
tripped capm.11 and the metal3 spacing rules; contacts now fill their metal flush. The lvt switch
drawn with `topc 0` is re-centred by the generator, so the hold wire first missed its gate.

The first cut ran both gate buses side by side on the axis with metal5 straps over the other bus,
which gave 22 fF from gp to gn. A gate-to-gate capacitance subtracts from the cross-coupling on both
sides, and that alone cost 0.035 dB of the first cut's 0.046 dB at ss_hot (noise bench, lna_cross
extracted). Redrawn with the gates crossing only twice, each time as one 1.6 um square, gp to gn
fell to 5 fF and the cost to 0.012 dB (3.646 to 3.658 dB, before the floorplan's wiring).

## lna_sf as drawn

The layout's own slips were: metal3 pads of the gate stacks within 1.34 um of a MIM plate, notches
under 0.14 um where the follower sources met the first sink row's drains on metal2, a metal4 via
pad under the minimum area at each drain pin, and, in the redraw, li enclosure of the drain contacts
(li.5) and metal1 islands under the minimum area (met1.6) once the drain metal became pads. Each was
fixed in the script. The layout fault's patch first came out empty, because git had not yet
tracked the script; it is now written with `diff -u`.

Drawn, lna_sf cost far more than its estimate. At ss_hot the noise figure went from 3.644 to
3.757 dB and the gain at 1.8 GHz from 14.91 to 14.37 dB (noise and ac benches, the core and lna_sf
extracted, lna_sf's 5 fF and 10 fF estimates dropped). Dropping groups of extracted capacitors in
copies of the deck found the follower gate net: about 17.5 fF a side that no estimate held, 8.9 fF
to vss, 3.6 fF to vdd and 4 fF to the output, 12.7 fF of it inside the 32-finger row. The gate bars
at both ends of the fingers alone gave 7.2 fF to substrate. The drain (5.8 fF against 5 fF) and the
41 fF on each output cost little. Three redraws of the gate net, each measured the same way:

| Attempt | Gate to vss / vdd (fF) | Noise figure (dB) | Gain at 1.8 GHz (dB) |
|---|---|---|---|
| first cut | 8.87 / 3.60 | 3.757 | 14.373 |
| 1: a poly head per finger end, joined on li and metal1, in place of the poly bars | 7.90 / 3.44 | 3.749 | 14.413 |
| 2: as 1, with the vdd track over the drains and the drain li on their upper half | 7.92 / 2.55 | 3.746 | 14.447 |
| 3: as 2, with the drain metal as pads and the inner gate strap removed (kept) | 7.52 / 2.15 | 3.740 | 14.477 |

Separate heads have more poly edge than one bar, so they paid only 1 fF. What is left to vss is
about 1.8 fF at each finger end, 0.9 fF at the MIM's top plate, 0.55 fF in the three feed stacks and
0.6 fF at the bias resistor's head, and at about 6 mdB per femtofarad even removing all of it would
leave about 0.04 dB. The drawn gate net's resistance is about 10.5 ohm a side, which no netlist
carries (see the datasheet's known limits).

## Wiring between blocks

With lna_cross and lna_sf still estimated, replacing the hand-set wire loads by the floorplan's
wiring raised the noise figure at ss_hot from 3.646 to 3.678 dB: 0.015 dB from the Cc loop's wire
resistance (about 0.014 dB per ohm) and 0.017 dB from the added capacitance. With lna_cross drawn
its inside runs were restated as its drawn segments, and the four resistors became 0.51 (inp),
1.05 (inn), 0.86 (gp) and 0.93 ohm (gn). The inn side pays for the metal2 jump under the inp track
in the channel between the unit pairs.

## Noise figure target missed with lna_cross and lna_sf drawn

With the three blocks extracted and the floorplan's wiring in place the noise figure at ss_hot read
3.784 dB nominal and 3.791 to 3.878 dB over the ten seeds, against the design's own 3.75 dB at the
worst seed (noise bench, `signoff sim signoff/lna.toml noise --corner ss_hot`, lna_bias as its
schematic). The specification's 4.0 dB held. Drawing the two blocks had cost 0.138 dB and 0.49 dB
of gain at 1.8 GHz (3.646 to 3.784 dB, 14.90 to 14.41 dB), against an allowance of 0.05 and 0.3 dB.
lna_sf was the cause (0.096 dB after its three redraws above), then the Cc loop's wire resistance
(0.021 dB for all four resistors, about 0.0056 dB per ohm rather than the 0.014 first measured),
lna_cross (0.012 dB) and the drain wires over the core (about 0.01 dB). The attempts after the
redraws of lna_sf, each measured at ss_hot nominal:

| Attempt | Noise figure (dB) | Gain at 1.8 GHz (dB) |
|---|---|---|
| as drawn | 3.7837 | 14.411 |
| 1: lna_cross's gate pin stacks and inn jump widened (Rinn 1.05 to 0.66, Rgp 0.86 to 0.64, Rgn 0.93 to 0.79 ohm) | 3.7810 | 14.414 |
| 2: follower coupling MIM 350 to 500 fF | 3.7262 | 14.564 |
| 3: follower coupling MIM 700 fF (kept) | 3.6907 | 14.664 |

At 700 fF the ten seeds read 3.696 to 3.781 dB. A 1 pF MIM gave 3.670 dB but widened lna_sf past
the tap distance of LU.2, and the model puts it at only 0.02 dB beyond 700 fF, so it was not kept.
With the capacitors at 700 fF, centring them on the follower rows made the two meet across the axis
and short dp to dn, and the drain pin's via stack then landed inside a capacitor once the block's
bottom edge followed the bias resistors. They now grow outward from the axis, and the bottom edge
follows whichever of the two reaches lower. The first wider inn jump put its via2 arrays 0.1 um
from the capacitor layer (capm.8), and they were pulled back to the capacitor's edges.

The rest had to come from the design point, which the sweep had chosen with lna_sf as a schematic
with estimated loads. Feeding the model with the model bench's parameters at ss_hot gave -0.036 dB
for 20 fF less net drain-to-source C and -0.048 dB for 30 fF less with CP's trim removed. Each step
was drawn, extracted and run the same way (noise at ss_hot over the ten seeds, sp at ff_cold):

| Attempt | Cf MIM a side (fF) | CP a side (fF) | Noise figure, nominal / worst seed (dB) | S11 at ff_cold (dB) |
|---|---|---|---|---|
| at the sweep's point | 162 | 18 | 3.691 / 3.781 | -11.97 |
| 4: Cf units 6.2 to 5.8 um | 142 | 18 | 3.657 / 3.746 | -11.36 |
| 5: Cf units 5.58 um (kept) | 132 | 18 | 3.640 / 3.725 | -11.05 |
| 6: as 5, CP units 1.95 to 1.1 um | 132 | 6 | 3.631 / 3.711 | -11.09 |

The model had predicted -0.036 dB for attempt 4, and it measured -0.034 dB. Attempt 4 met the
target by 0.004 dB only, while the bias, still a schematic, moves the noise figure by about
0.015 dB per percent of pair current once it is drawn, so attempt 5 is kept. Its net C is 114 fF at
tt (model bench), S11 stays under -10 dB at every corner and over the ten seeds at tt, and the gain
spread at 1.2 GHz falls to 2.28 dB. Attempt 6 changed the most for 0.014 dB more. CP units of
1.0 um fail m4.1, because the core script ties a dummy unit's top plate with a strip 0.8 um
shorter than the unit, so 1.1 um is the smallest CP that the script draws.

## Wake-up at ss_cold slowed by the larger coupling capacitor

With the follower coupling capacitor at 700 fF the wake-up at ss_cold read 0.57 us in the CI run of
811baab, against 0.49 us before, above the 0.5 us that the power-down plan aimed at (inside the 1 us
row). The same deck with lna_cross and lna_sf as schematics read 0.571 us, and with the capacitor
back at 350 fF 0.493 us (`signoff sim signoff/lna.toml powerdown --corner ss_cold`), so the drawing
was not the cause. The follower gate charges from vbsf through its 61 kohm bias resistor, and the
larger capacitor doubled that time constant to about 43 ns. With the resistor at 31 kohm, which
puts the high-pass corner back near the 7 MHz it had with 350 fF, the wake-up fell from 0.34 to
0.30 us at tt and from 0.43 to 0.35 us at ss_hot, but stayed at 0.569 us at ss_cold, and the
noise figure at ss_hot rose by 0.005 dB (0.007 dB at the worst seed). The gate's time constant
is therefore not what sets the wake-up at ss_cold, and the resistor stays at 61 kohm. The extra
charge on the two follower gates comes through vbsf from lna_bias, whose restoring current at
ss_cold was not measured here. The 1 us row holds with 0.43 us to spare.

## CI time with three blocks drawn

A fresh clone's `bash .ci/run` took 14 min 46 s at 811baab on 8 cores with an empty HOME (66 min
of CPU), against 3 min 33 s at 69543f6. The run now holds two more configurations, DRC and LVS of
the three blocks in each block's own configuration, and lna_cross and lna_sf extracted in every
bench. The time of each part was not measured. `make plots` ran beside it on two cores for its
first eight minutes. Every configuration ended SIGNOFF PASS. At c4cbbdc, with nothing else running, it took 12 min 10 s with the same
figures.

## lna_bias as drawn

The first script drew every MOS row with the generator's heads at both ends of each finger and
joined only the lower ones. With 0.15 um gates the upper heads stand 0.15 um apart, which broke
poly.2 and li.3 (48 places each in the KLayout deck of `signoff run signoff/bias.toml --only drc`,
2026-12-24, on the drawn GDS), so the upper heads are joined by poly and
li as well. The same first run found the MIMs 0.5 um from unrelated metal3 (capm.11 asks
1.34 um), tracks and spines of a single via under the metal3 and metal4 minimum area, and the
set chain's n-well tap 0.41 um from the resistor implant (rpm.3 asks 0.525 um). The MIMs then
moved over the transistor rows and the RB array, clear of both channels, which also took a row
and 26 um of height away, nets with a single terminal in the block (the nodes inside the
start-up's series stack) lost their tracks, and the tap moved down. `finger_pitch` in
layout/draw.tcl divided an integer gate length in integer arithmetic, so L=1 gave a pitch of
0.29 um and the 48-finger mirror stood on top of its dummies; it now divides in floating point,
which leaves the other blocks' GDS unchanged.

The first cut, with every MIM in a row of its own and one spine slot a net, was 148.9 x 350.4 um
(49525 um^2 in LVS). The MIMs over the rows and spines that share a slot where their spans leave
room brought it to 107.6 x 296.4 um, and the later reordering of the rows to 106.0 x 296.4 um
(31428 um^2).

The first `signoff run signoff/bias.toml` failed its start-up row with no value at every corner:
the bias_startup bench named the startup deck but not the measurement that prints startup_us
from its waveform, which signoff/lna.toml's startup bench runs after it. The bench now runs the
same measurement, with the same ramp end and design current.

## Wake-up over 1 us at ss_cold with lna_bias drawn

On the first cut every net that reached two channels ran along metal3 to a metal4 spine at the
block's right edge. The extracted bias then gave a wake-up of 0.59, 0.90, 1.19 and 0.44 us at tt,
ss_hot, ss_cold and ff_cold against 0.33, 0.43, 0.59 and 0.34 us with the same bias as its
schematic (`signoff sim signoff/lna.toml powerdown` with and without lna_bias's layout, the other
blocks extracted), and a start-up of 0.37 us at ss_cold. The pair current stayed at zero for
0.2 to 0.3 us after en rose, against 0.1 us in the schematic. The start-up's kick node carried
69 fF of wiring, which its 0.3 uA pull-up takes about 0.1 us to charge, and the replica
amplifier's mirror nodes about 80 fF each, which also cost the replica loop 22 degrees of phase
margin at tt (81.5 to 59.3 degrees) and the equalizer 8 degrees. The amplifiers' n-channel row
and their loads' p-channel row now stand next to each other, as do the start-up's pull-up and
its sense and kick devices, and a net that reaches only two neighbouring channels crosses the row
between them on a short metal4 line. kick fell to 17 fF and the mirror nodes to about 20 fF, the
start-up reads 0 at every corner, and the wake-up is 0.39 to 0.68 us, 0.09 us slower than the
schematic at ss_cold (inside the 1 us row, above the plan's 0.5 us aim, which the schematic missed
as well). The replica loop's phase margin is 73.6 degrees or more.

## Off current read below zero with lna_bias drawn

With the bias extracted the off current read -0.011 uA at ff_cold and -0.004 uA at tt (`signoff sim
signoff/lna.toml powerdown` at the four corners, 2026-12-24), under the
row's lower bound of zero. The averaging window ended at en's rise through half the supply, so
it held the first half of en's edge. Through the drawn en and enb wiring that edge pushes up to
45 uA back into the supply for a nanosecond or so, which over a 1 us window is as large as the
leakage itself. Over the window's first 800 ns the supply current was 14 to 16 nA at ff_cold,
as before. The window now ends 10 ns before en's rise, and the same runs read 0.015 to 0.029 uA
drawn and 0.013 to 0.027 uA schematic. The row's bounds are unchanged.

## lna_bias schematic in single fingers

Writing lna_bias one instance per drawn finger moved the pair current by 0.13 percent or less and
the follower current by up to 0.89 percent (ss_cold) against the old netlist, with lna_bias as
its schematic and the other blocks extracted. About three quarters of the follower move came from
XNMIR, whose single 32 um instance had a different width-scaled corner shift from the 8 um
XNFEED finger that it feeds; as equal fingers the feed is one XNMIR finger, as meant. The
follower mirror's 40 um fingers became 20 um fingers, because a 40 um finger lies more than
15 um from the taps above and below it (LU.3), and that moved nothing. The ten-seed pair current
spread read 0.029 at ss_hot against 0.015 before, but over 30 seeds at tt the new netlist gives
0.026 against 0.038 for the old one: adding instances reorders the kit's random draws for every
block, and ten samples estimate sigma to about 30 percent.

## CI time and the two-tone runs with lna_bias drawn

The first fresh-clone `bash .ci/run` with every block extracted took 37 min 52 s on 8 cores (at
50826f9, with `make twotone` taking two cores). The model bench's follower deck, which holds
lna_bias for its bias voltages, solves its DC sweep at reltol 1e-7, and at ss_cold every sweep
point ran out of the default 50 Newton steps, failed gmin and source stepping and fell back to a
transient op: 18 minutes a run, once in the spec and once in the model fault's run. With
itl2=1000 the sweep converges directly in about a minute, and its points move by 3 uV, the same
at every point, so the fitted slope and cubic term agree to 1e-5. The next CI run (2333d85, two
cores still busy) took 20 min 5 s, and a fresh clone of 0513ad3 with nothing else running
22 min 31 s, and one of 82ef87b 19 min 28 s. Its longest benches are now the powerdown transients, about
4 to 5 minutes each with the bias extracted, fourteen of them with the seeds.

The two-tone transients (two of 750 ns at a 5 ps step) ran out of signoff's default 30 minutes at
tt and ss_hot with the bias extracted, where they had taken about 12 minutes with only the core
drawn. A 20 ns piece of the tt run took 24 s, so a whole run needs about 30 minutes. The bench now
sets 80 minutes for itself in bench/twotone.toml. Nothing else about it changed.
