# closedloop-cg-lna

A differential wideband low-noise amplifier for 0.8 to 1.8 GHz, delivered as hard IP in SKY130.
It is a common-gate pair cross-coupled by capacitors, with a feedback capacitor from each drain
to its own source and a shunt capacitor at each source. Together these set the input resistance
to (1 + w^2 C^2 Rout^2) / (2 gm), so the pair can run at a higher gm than a plain 50 ohm
common-gate match allows, and the noise factor falls below the cross-coupled value of
1 + gamma/2 + 4 RS/Rout. A res_high_po load, AC-coupled nfet_01v8_lvt source followers into the
mixer, and a constant-gm bias with start-up and a 3-bit trim complete it. It runs from 1.62 to
1.98 V over -40 to 85 C, in 100 ohm differential at the input, into a mixer of 4 kohm and 100 fF
on each output. The design follows "A 0.8-1.8 GHz Wideband Low Noise Amplifier with Capacitive
Feedback" (Ito, Okada and Matsuzawa, sections II and III).

## Block diagram

```
             off-chip (bench models)         |  hard IP "lna"
                                             |
 100 ohm   +--------+    inp   +------------------------------+  dp  +-----------+  outp   4 kohm
 port ---->| ideal  |---+----->| lna_cg: M1 M2, feedback Cf,  |----->| lna_sf    |------> || Cmix
           | balun  |   |  inn |  shunt CP; gates on gp, gn   |  dn  | AC-coupled|  outn   (mixer)
           +--------+---|----->|  lna_load: RL to vdd         |----->| lvt       |------>
                        |      +------------------------------+      | followers |
                 Lchoke | x2     lna_core (drawn)   | gp gn          | (drawn)   |
                 (Q 15) to vss                      | gate resistance+-----------+
                                +-------------------+----------+ (lna_parasitics)
                                | lna_cross: Cc to the opposite|          |    |
                                | source, gate bias from vbcg  |          |    |
                                | (drawn)                      |          |    |
                                +--------------+---------------+          |    |
                                               ^ vbcg                vbsf |    | vnsf
                                      +--------+--------------------------+----+--+
                        trim[2:0], en | lna_bias: constant-gm, start-up, trim, en   |
                                      +---------------------------------------------+
```

Every block is drawn, and every configuration simulates all four extracted from their layouts.
The kit's MOS model has no gate resistance, so the
pair's is an estimate from the drawn fingers and contacts, placed in the top level's parasitic
file (netlist/lna_parasitics.spice) between the core's gate pins and lna_cross. It can't sit
inside a drawn block, because LVS refuses ideal elements. The rest of that file is the wiring
between the blocks, which `make floorplan` computes from the floorplan (see Drawn blocks).

| Pin | Function |
|---|---|
| vdd, vss | supply, 1.62 to 1.98 V |
| inp, inn | RF input: the sources of the pair, returned to vss through off-chip chokes |
| outp, outn | RF output: the follower outputs into the mixer input |
| en | enable, high for operation and low in power-down, where every bias current stops and only leakage is left |
| trim2, trim1, trim0 | bias trim, binary, tied to vdd or vss; mid-scale is 100, about 6 percent of the pair current a step (1.00 to 1.51 mA over the eight codes at tt, trim bench of the CI run in Results) |

## Design point

The pair has 68 fingers of 2 um a side, the sweep's boost of 1.7 at 40 fingers per unit of boost
(gm 18.0 mS at tt, so 2 gm RS is 1.8 by gm), with RL of 565 ohm, Cf of 132 fF of MIM for 114 fF
of net drain-to-source C at tt, and an 18 fF CP trim. The replica in lna_bias has 22 fingers, so
the pair runs 68/22 times its current: 1.29 mA a side at tt and 1.22 mA at ss_hot, where the load
drops 0.79 V (model, trim and dc benches of the CI run in Results).

It was chosen by `make sweep` (doc/design_sweep.md) over two axes. The first is the boost, 1.0 to
1.8, with the pair at 40 fingers per unit of boost and RL as 1 / boost, so the drop at 85 C stays.
At each boost the pair is first built without Cf and CP (its Cf-free twin). The boosts at which
the twin misses S11 of -10 dB at some corner or over the ten seeds at tt (1.5 to 1.8) are the
candidates, because there Cf is what holds the match. The second axis is the net drain-to-source
C that the model bench measures, which lies below the drawn Cf because the drain also reaches the
opposite source through Cgd and Cc. At each candidate it takes four steps from the least net C
that holds S11 of -10 dB at every corner and seed up to the matched value of eqs. (9) and (10),
with CP re-solved at each step. Steps that would need a negative CP, the twins and the plain
cross-coupled stage stay in the table for comparison only. The three best steps by the noise
figure at ss_hot over ten seeds are drawn and extracted, each once with the schematic's Cf and
once with Cf made smaller by the layout's own drain-to-source C, and so is the product's own
point. The point with the lowest noise figure at ss_hot over the seeds is kept.

The first run of the sweep, with the replica at 24 fingers, kept the boost of 1.7 at 146 fF of net
C (its second step, the first with a CP of zero or more) at 3.81 dB drawn and extracted. Two fewer
replica fingers then brought the drawn pair back to the current that the schematic sweep had seen
(the schematic's one 136 um device runs 7 percent hot at ss_hot), for 3.71 dB. The present sweep
runs on that bias, so all its points carry the extra current and its grid moves up in net C. Its
best step (167 fF net, 76 fF of CP) reads 3.79 dB drawn and extracted (`make sweep` of
2026-12-23), and the product's own point, which needs
a CP of 14 fF on the sweep's terms and lies between its steps, reads 3.71 dB and is kept. The full
match over-damps the drain: Cf lowers the drain's gain, through which the followers' noise is
referred to the input, so the noise figure falls with the net C down to where CP reaches zero.
doc/design_failures.md has each attempt.

The sweep ran with lna_sf as a schematic with estimated wire loads. Drawn, lna_sf's follower gate
net carries about 17 fF a side of wiring that no estimate held, and the noise figure at ss_hot
rose to 3.88 dB at its worst seed against the design's 3.75 dB. The follower coupling capacitor
therefore went from 350 to 700 fF (3.78 dB), and Cf from 161 to 132 fF of MIM (30 fF less net C),
which the model had predicted would pay once the drain carried the drawn load. At that point the worst seed
read 3.73 dB and S11 at ff_cold -11.0 dB (`signoff sim` at ss_hot and ff_cold, the three RF blocks
extracted). With lna_bias drawn as well the worst seed reads 3.68 dB (Results). The design
failures hold each step.

## Results

Every figure below comes from `signoff run signoff/lna.toml` of 2026-12-24, as `bash .ci/run` ran
it on a fresh clone of 2333d85 (trim at 100), with all four blocks (lna_core, lna_cross, lna_sf
and lna_bias) extracted from their layouts (Magic, capacitance only), junction areas on every
transistor, the floorplan's wiring between the blocks and the gate-resistance estimate. The IIP3
and model rows come from the model (model/lna.py), with every parameter simulated at the corner by
the model bench; the rest are the transistors'.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain, lowest over 0.8-1.8 GHz (dB) | at least 11 | 16.85 | 15.30 | 15.73 | 18.48 |
| gain at 1.2 GHz (dB) | spread at most 2 (stretch) | 18.73 | 17.62 | 18.01 | 19.91 |
| noise figure, highest over the band (dB) | at most 4.0 | 2.73 | 3.64 | 2.33 | 1.90 |
| S11, highest over the band (dB) | at most -7 | -13.76 | -14.54 | -14.93 | -11.04 |
| Rollett K, lowest over 0.1-10 GHz | above 1 | 32.7 | 31.8 | 30.8 | 34.6 |
| \|delta\|, highest over 0.1-10 GHz | at most 1 | 0.308 | 0.359 | 0.348 | 0.262 |
| start-up after a 10 us ramp (us) | at most 2 | 0 | 0 | 0 | 0 |
| load drop, larger side (V) | at most 0.9 | 0.728 | 0.792 | 0.599 | 0.654 |
| supply power (mW) | at most 16, at tt | 13.43 |  |  |  |
| IIP3 at 0.8 GHz, model (dBm) | at least -12 | -2.82 | -4.36 | -4.79 | -1.31 |
| model against transistors, gain at 1.2 GHz (dB) | at most 1 | 0.29 | 0.20 | 0.21 | 0.44 |
| model against transistors, noise figure (dB) | at most 0.25 (own row) | 0.06 | 0.14 | 0.07 | 0.01 |
| model's gain, lowest over the band (dB) | at least 11 (own row) | 16.66 | 15.19 | 15.62 | 18.16 |
| transient tone gain at 1.2 GHz from start-up (dB) | at least 11 | 18.72 | 17.62 | 18.00 | 19.91 |
| pair current over 68/22 x replica | 0.9 to 1.1 (own row) | 0.975 | 0.981 | 0.975 | 0.966 |
| replica loop, phase / gain margin | 45 deg / 10 dB (own rows) | 79.6 / 42.1 | 84.3 / 44.8 | 85.9 / 44.2 | 73.6 / 38.8 |
| equalizer loop, phase / gain margin | 45 deg / 10 dB (own rows) | 62.7 / 19.3 | 66.1 / 19.9 | 77.1 / 24.7 | 57.9 / 18.7 |
| trim, smallest step (mA) | above 0 (own row) | 0.070 | 0.063 | 0.051 | 0.074 |
| supply current with en low (uA) | at most 1 (own row) | 0.021 | 0.029 | 0.018 | 0.015 |
| wake-up from en's rise (us) | at most 1 (own row) | 0.39 | 0.52 | 0.73 | 0.41 |

Ten fixed mismatch seeds, same run:

| Figure | Limit | tt | ss_hot |
|---|---|---|---|
| gain, lowest (dB) | at least 11 | 16.67 to 17.11 | |
| S11, highest (dB) | at most -7 | -14.08 to -13.28 | |
| start-up (us) | at most 2 | 0 in every seed | |
| noise figure, highest (dB) | at most 4.0 | | 3.57 to 3.68 |
| load drop (V) | at most 0.9 | | 0.773 to 0.841 |
| pair current spread, sigma over mean | at most 0.04 (own row) | 0.029 | 0.026 |
| follower current (mA) | 1.73 to 2.35 (own row) | | 1.91 to 1.98 |
| wake-up from en's rise (us) | at most 1 (own row) | 0.39 to 0.48 | |

The noise figure at ss_hot is 3.68 dB at its worst seed, 0.32 dB inside the specification's
4.0 dB and inside the design's own target of 3.75 dB. The noise figure at tt meets the 3.0 dB
stretch row. The gain at 1.2 GHz spreads 2.29 dB over the corners, which misses the 2 dB stretch
row (printed, not gating). Five attempts at it are recorded in doc/design_failures.md, and 2.28 dB
(with lna_bias still a schematic) is the best. The spread grows with Cf, and every point with less
net C at the candidate boosts would need a negative CP.

Drawing lna_bias moved no DC figure: the pair current, its ratio to the replica, the follower
current and the supply power agree with lna_bias as its schematic to 0.01 percent or better at
every corner (`signoff sim signoff/lna.toml dc supply` with lna_bias extracted and as its
schematic, 2026-12-24). Its wiring does slow the loops. The replica loop keeps 73.6 degrees and
the equalizer 57.9 degrees at ff_cold, and the wake-up at ss_cold went from 0.59 us with the bias
as its schematic to 0.73 us, inside the 1 us row and above the 0.5 us that the power-down plan aimed
at (design failures). The mismatch seeds come out differently with lna_bias drawn, because the
extracted netlist orders its devices differently and each device draws its own sample.

Drawing lna_cross and lna_sf cost 0.095 dB of noise figure and 0.51 dB of gain at 1.8 GHz at
ss_hot against the same blocks as schematics with their estimated wire loads, more than the 0.05
and 0.3 dB that the design allowed. Nearly all of it is the follower gate net's drawn wiring
(datasheet, Layout). It stands in signoff/pending with its attempts. The follower coupling
capacitor (350 to 700 fF) and Cf (161 to 132 fF of MIM) were changed to win the noise figure back.

With en low the supply current is 15 to 29 nA after 5 us, and the amplifier is back within
2 percent of its pair current and 0.5 dB of its tone 0.39 to 0.73 us after en rises, inside the
1 us row.

Slow transistors with low passives at 85 C, a crossing that the locked corners leave out, give a
load drop of 0.851 V, and fast transistors at 1.98 V and 85 C with low passives a supply current
of 0.082 uA with en low (`signoff run signoff/lna_crossings.toml`, same CI run). The other
crossings were run once with `make crossings` on 2026-12-24 with every block extracted, and are
recorded in doc/crossings.md. Every row held there except the power at ss_hot with low passives
(16.01 mW), a row that the specification sets at tt only, and the tt-only noise stretch row.

A two-tone transient of the whole amplifier at 0.8 GHz (`make twotone`, doc/twotone.md, run on
2026-12-24 with every block extracted) gives an IIP3 of -3.38, -5.01, -5.63 and -1.33 dBm at tt,
ss_hot, ss_cold and ff_cold on the transistors, 3.4 dB or more better than the -9 dBm that the
design aims at and clear of the specification's -12 dBm. The model of those runs gave -2.82,
-4.36, -4.79 and -1.36 dBm, within 0.83 dB of the transistors at every corner. The model of the
release run gives -2.82, -4.36, -4.79 and -1.31 dBm.

The datasheet for the engineer who integrates the block is doc/datasheet.md. It adds the curves,
the layout, the model beside the transistors at each corner with the noise budget that explains
where they part, the comparison with the plain cross-coupled stage and with the same pair without
Cf, and the known limits.

### Release check

`signoff run` of 2026-12-24 in the CI run above ended as follows on every configuration in signoff/,
with `signoff lock` passing in each. The run took 20 min 5 s on 8 cores, with the two-tone runs of
`make twotone` taking two of the cores throughout. Fresh clones of 0513ad3 and of 82ef87b, with only
documents, the layout scripts' shared tap helper (the GDS unchanged by XOR) and lna_bias's layout
fault's hunk changed since, took 22 min 31 s and 19 min 28 s with nothing else running, every
configuration again SIGNOFF PASS and every figure the same. signoff/pending holds two rows of the
project's own: gain_spread_stretch, the stretch row on the gain spread that stays unmet at 2.29 dB
with its attempts, and drawing_cost_cross_sf, the cost of drawing lna_cross and lna_sf above its
allowance. Neither gates, and no check of `signoff` is waived by them.

| Configuration | Locked row | Verdict |
|---|---|---|
| signoff/lna.toml | the specification | SIGNOFF PASS |
| signoff/core.toml | S11 with lna_core extracted | SIGNOFF PASS |
| signoff/cross.toml | noise figure with lna_cross extracted | SIGNOFF PASS |
| signoff/sf.toml | gain with lna_sf extracted | SIGNOFF PASS |
| signoff/bias.toml | start-up with lna_bias extracted | SIGNOFF PASS |
| signoff/lna_crossings.toml | the project's own crossing rows | SIGNOFF PASS |

## The model

model/lna.py holds the paper's equations in its own symbols: the input impedance (eq. 6), the
gain (eq. 14), the noise factor (eq. 12) with a closed form derived under the match (eqs. 9 and
10), and IIP3 from the power series of the pair's drain current. Three things are added that the
transistors need: the output admittance 1/Rout + jwCo, the gate divider a in G = gm (1 + a) + gmb
where the paper has 2 gm, and the channel's gds beside C from drain to source. The printed eq. (13)
has its gamma term as gamma / (2 + w^2 C^2 RS^2 / u^2), u = 1 + w^2 C^2 Rout^2; eq. (12) under the
match gives gamma / (2 + 2 w^2 C^2 RS^2 / u^2), which the model uses, and tests/test_model.py
holds the closed form to eq. (12) within 1e-9 and the limit C to 0 at 1 + gamma/2 + 4 RS/Rout
(1.5606 for 50 ohm, 880 ohm and gamma of 2/3).

The paper stops at the drain, and so did the model, which read the noise figure 0.2 to 0.7 dB
low and IIP3 6 to 9 dB high against the transistors. It now goes past the drain. The followers'
and sinks' noise at the drain node comes from a .noise run of lna_sf alone into the mixer load and
is referred to the input through the model's own gain from the port to the drain. The pair's
drain current is a power series in vgs, vds and vbs with their cross terms, fitted to sweeps of
the extracted core at the operating point and driven by the drain swing that the model's gain
gives, with the common-mode path of its quadratic terms. The followers' own cubic and quadratic
terms come from a sweep of lna_sf alone, and the two stages are cascaded by the sum of inverse
squares of their intercept amplitudes. With the follower noise at zero the model returns its eq.
(12) figure, and with the vds terms and the followers' nonlinearity at zero its former IIP3;
tests/test_model.py holds both. A row of the project's own (model_noise_agreement) holds the
model's noise figure within 0.25 dB of the noise bench at every corner.

The model bench (model/bench.py, bench model of signoff/lna.toml) simulates the blocks at each
corner through signoff's header and netlist, so the drawn blocks are read from their extraction: the whole
amplifier from the port (the transistors' gain, the gate divider), with the drains driven and the
sources held (Rout, Co, gds and C), with the sources driven and the drains held (CP), the core
alone (gm and its first two derivatives, gmb, gds, the channel noise), and the followers alone
(their gain into the mixer). It exits non-zero when a simulation fails or a figure is missing, and
writes no cache. The planted model fault (tests/faults/cc_own_source.patch) returns one Cc of
lna_cross to its own source, in its netlist and its layout script alike, since the extracted block
is what the benches simulate. The model's lowest gain then falls to 10.24 dB at ss_hot and
10.67 dB at ss_cold (the fault's run in the CI run of Results), which fails the own row
model_gain.

## Drawn blocks

The four blocks are drawn by short Magic scripts in layout/, with the kit's device generators and
explicit wires, each from a params file that must agree with the block's netlist
(tests/test_cross_layout.py, tests/test_sf_layout.py and tests/test_bias_layout.py hold
lna_cross's, lna_sf's and lna_bias's to theirs). lna_core, lna_sf and lna_cross stand in one
column on the core's axis, lna_sf above the core and lna_cross below it, with lna_bias to the
left. The pictures are generated by `make layout-png` from the floorplan and the layouts.

![Placed blocks](doc/lna_floorplan.png)

| Block | Width x height (um) | Area (um^2) | Source |
|---|---|---|---|
| lna_core | 61.5 x 61.4 | 3774 | layout |
| lna_cross | 61.0 x 125.7 | 7670 | layout |
| lna_sf | 57.8 x 52.9 | 3061 | layout |
| lna_bias | 106.0 x 296.4 | 31428 | layout |
| IP outline | 175.5 x 300.6 | 52755 | floorplan, 2 um around the placed blocks |

### Floorplan and wiring

layout/floorplan.toml places each block and states every net between blocks as a route of
segments on a metal, and layout/floorplan.py (`make floorplan`) reads each drawn block's outline
and pins from its GDS and writes the parasitic file. Each wire's capacitance is its area and
perimeter times the kit's defaultareacap and defaultperimeter for that metal to substrate, from
Magic's tech file. Magic extracts capacitance only, so the Cc loop's gate and source nets (the
core's gate pins to lna_cross's top plates, the core's source spines to its bottom plates) also
get their resistance from length, width and the kit's sheet resistance. It sits in series beside
the gate-resistance estimate and includes the drawn segments inside lna_cross, stated in the
table. Via cuts are not counted.

| Net | Route | R (ohm) | C (fF) |
|---|---|---|---|
| inp (core to lna_cross) | 2.3 um of 4 um metal3, then lna_cross's spine, plates and channel crossing | 0.51 | 1.0 |
| inn | the same, with the metal2 jump under inp in the channel | 0.66 | 1.0 |
| gp (core to lna_cross, after the gate-resistance estimate) | 2.3 um of 1 um metal2, then lna_cross's pin stack, top plates and metal5 crossing | 0.64 | 0.37 |
| gn | the same, crossing on metal4 | 0.79 | 0.37 |
| dp, dn (core to lna_sf) | 25 um of 1.6 um metal5, straight up over the core | | 2.5 |

| vbcg, hold (lna_bias to lna_cross) | 6 to 9 um across and 80 to 90 um down, 0.5 um metal2 | | 7.4, 8.5 |
| vbsf, vnsf (lna_bias to lna_sf) | 13 to 14 um across and 14 to 40 um down, 0.5 um metal2 | | 4.6, 2.4 |
| outp, outn (lna_sf to the IP's top edge) | 28 um of 1 um metal4 | | 2.4 |

The figures are those of the generated file. `make floorplan-check`, which
CI runs, regenerates the file from the drawn blocks and fails on any difference. With every
block drawn the file holds only the gate-resistance estimate and this wiring (and, apart, the
core's schematic wire loads that the design-point sweep uses). The floorplan can still give a
block an estimated outline from its devices, with estimated loads of its own insides, which
`drawn = false` selects.

### lna_core

The core (the pair, Cf, CP and the load resistors) is drawn by layout/lna_core.tcl from
layout/lna_core_params.tcl, which must agree with netlist/lna_cg.spice and netlist/lna_load.spice.

![lna_core layout](doc/lna_core_layout.png)

From the bottom, the core holds the lower row's source and gate lines, the lower pair row, the
drain channel, the upper pair row (drawn upside down), its source and gate lines, the Cf array, the
load rows, the vdd bus and the CP array, all inside one substrate guard ring on vss. Each side of
the pair is split into four units of 17 fingers in two rows of four with a shorted dummy at each
row end. The units form a cross-quad of unit pairs: p holds the lower left and the upper right, n
the other two, which is a common centroid and also the mirror image of p into n about the vertical
axis. Every pair of p and n lines that crosses the axis swaps tracks there, so both nets run the
same length.

The drains carry the costly wiring, so they are kept short, narrow and high. Each row faces its
drains into the channel between the rows, where each half holds one p and one n track on metal4
(0.3 um) with a tap row on vss between them. The tap row also keeps the upper row within the
15 um that LU.2 allows. The drains swap tracks on the axis and rise there on metal4, 1.6 um to
either side, through the gap of the upper row into the Cf array. Each drain takes its lower Cf
unit below the array and its upper unit in the array's gap, where n jumps under p on metal3 half
way between the rows (metal3 must keep 1.34 um from a MIM plate). The upper Cf units feed the loads
above them. The sources carry the wide metal: the lower row's sources run to metal3 lines below it,
the upper row's to metal4 lines above it, and metal3 spines at the edges join the pieces. The upper
row's gates leave at the row ends and come down outside the dummies to the lower gate lines.

The Cf and CP arrays are 2 x 2 cross-quads with shorted dummy columns, and the loads are two rows
of two units, the p chain changing column from row to row. The load units lie on the substrate,
so their body terminal in lna_load is vss.

| Pin | Where |
|---|---|
| dp, dn | above the upper Cf units, left and right, metal4 |
| inp, inn | bottom edge, left and right, metal3 |
| gp, gn | bottom edge on the axis, metal2 |
| vdd | left edge, metal2 (the bus reaches both edges) |
| vss | guard ring, metal1 |

Every finger is contacted at both ends, one licon an end, through 0.11 um of stem and 0.08 um of
contact head. The gate resistance in netlist/lna_parasitics.spice is computed from that.

### lna_cross

Each 4 pF Cc is four 22.2 um MIM units (the kit's generator stops at 30 um a side), 1.000 pF each at
tt by the model's area and perimeter terms. The eight units stand in two columns of four, a
cross-quad of unit pairs: Cc1 (gp to inn) takes the upper right and lower left pairs, Cc2 (gn to
inp) the other two. The bottom plates sit on the sources. The upper pairs join the source spine
on their own side, which runs up to the pins facing the core's sources, and the lower pairs reach
across the axis in a 6 um channel, where inp stays on metal3 and inn jumps under it on metal2. The
gate nets cross twice, in the channel and above the array, each time as a single 1.6 um square of
metal5 over metal4, because a gate-to-gate capacitance subtracts from the cross-coupling on both
sides. Each 21 kohm gate bias resistor is two 9.76 um res_high_po units in series, beside its 2 um
lvt bypass switch, in a row under the array with vbcg and hold leaving on the left edge. A p-tap
guard ring closes the block.

### lna_sf

The two halves mirror each other about the axis, p on the left. From the bottom: the 700 fF
coupling MIMs straight over the drain pins, with their bottom plates on the drains and the
61 kohm bias resistors (five 12 um units in series) outside them, then one follower row of 32
fingers a side, its vdd track over the follower drains and its output track above, four sink rows
of 16 fingers, and the degeneration row of four units with a dummy at each end, under the output
pins. The follower and sink rows have dummies at their outer ends, and a tap column on the axis
keeps the inner fingers within the 15 um that LU.2 allows. Every follower finger is contacted at
both ends by a poly head of its own, joined on li and metal1, to keep the gate net's capacitance to
the supplies low (about 8 fF to vss and 2 fF to vdd a side): on that net each femtofarad costs
about 6 mdB of noise figure and 0.035 dB of gain at ss_hot.

| Pin | lna_cross | lna_sf |
|---|---|---|
| inp, inn | top edge, facing the core's source pins, metal3 | |
| gp, gn | top edge on the axis, metal2 | |
| dp, dn | | bottom edge, under the core's drain pins, metal4 |
| outp, outn | | top edge on the axis, metal4 |
| vbcg, hold | left edge, metal2 | |
| vbsf, vnsf | | left edge, metal2 and metal3 |
| vdd | | left edge, metal3 |
| vss | guard ring, metal1 | guard ring, metal1 |

### lna_bias

lna_bias is drawn in rows from a table of its devices (layout/lna_bias_params.tcl), which the
script places left to right and routes. Each transistor group is one diffusion from the kit's
generator with its fingers in the order of the table, gates joined on poly, li and metal1 under
the row, and taps above and below every row. Each row has a channel above it with one metal3
track a net. A net that reaches two neighbouring channels crosses the row between them on a
short metal4 line, and any other net, and every pin, runs to a metal4 spine at the right edge,
where the pins sit at the spine ends that face the blocks they feed (vbcg and hold at the lower
end, toward lna_cross). From the bottom:

| Row | Contents |
|---|---|
| RB array | RB's four units and its trim legs' seven as one array of 48.4 um units with a dummy at each end, the wake timer's six units, the level shift and the follower gate bias; the timer's 2 pF MIM stands over the array |
| constant-gm pair, two rows | two-finger units of 4 um at L 1.2, reference (R) and degenerated (D) units as D D R D D D D R D D D D R D D in both rows, so both centroids are on the axes, with a dummy unit at each end |
| sinkgate row | the setpoint mirror (its and XNSET's fingers as M S S M), the replica amplifier's tail and boost, the follower feed and its boost |
| amplifiers | the equalizer's and the replica amplifier's input pairs (the latter as BIN1 BIN2 BIN2 BIN1), tails, sinks and switches |
| loads and start-up | the amplifiers' p-channel loads, the start-up pull-up, the enable inverter, the power-down and hold switches |
| replica and switches | the replica's 22 fingers at the pair's 2 um and density with two dummy fingers at each end, the trim switches, the start-up's sense and kick devices and the n-channel power-down switches |
| set chain | the eight set units and the replica's own unit in their middle, in one n-well on vdd with a dummy at each end, and the sink reference's degeneration |
| pmos mirror | XPREF, XPDEG and XPSET's drains as (R D S S D R) four times across 48 fingers of 20 um at L 1, a dummy at each end, and the two loop MIMs over it |
| follower mirror, two rows | XPSINK, XPFOL and XPDIODE in 20 um fingers, the legs swapped between the rows, and half of the wake diode in each; vbcg's and vnsf's MIMs over them |

Each row is kept next to the rows it works with: the amplifiers' n- and p-channel halves, and the
start-up's pull-up and its sense and kick devices, stand in neighbouring rows, because every
femtofarad on the kick node and on the amplifiers' mirror nodes delays the start-up and costs
loop margin (design failures). The extracted wiring is 3.2 pF, mostly on the supplies, and the
busiest signal nets carry 0.29 pF (reference), 0.27 pF (degenerated) and 0.33 pF (followgate),
beside several picofarads of gate on each (`signoff extract signoff/bias.toml lna_bias`,
2026-12-24, summed by net from the extracted netlist).

![lna_bias](doc/lna_bias_layout.png)

### Each block on its own

Each drawn block has a configuration of its own, kind analog, that includes its locked limits
file and lists every drawn block with its layout, so its row is judged with the other three
extracted as well and their DRC and LVS run again. Its bench is the whole amplifier's deck of that
name, and its fault is a slip in its layout script that LVS refuses. The figures are from the CI
run of Results (`signoff run` on each, extracted layouts).

| Configuration | Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| signoff/core.toml | S11, highest over 0.8-1.8 GHz (dB) | at most -7 | -13.76 | -14.54 | -14.93 | -11.04 |
| signoff/cross.toml | noise figure, highest over the band (dB) | at most 4.0 | 2.73 | 3.64 | 2.33 | 1.90 |
| signoff/sf.toml | gain, lowest over the band (dB) | at least 11 | 16.85 | 15.30 | 15.73 | 18.48 |
| signoff/bias.toml | start-up after a 10 us ramp (us) | at most 2 | 0 | 0 | 0 | 0 |

| Block | Area (um^2) | Extracted wiring (fF) | Layout fault |
|---|---|---|---|
| lna_core | 3774 | 236.3 | one Cf unit's bottom plate on the other source |
| lna_cross | 7670 | 506.0 | a via of the channel crossing landed on the other source's track |
| lna_sf | 3061 | 278.7 | a coupling MIM with its plates swapped |
| lna_bias | 31428 | 3198.9 | the joins of neighbouring resistor heads drawn on the opposite heads |

The extracted coupling of each side, summed by net pair from the netlists that `signoff extract`
writes (build/extracted, run of 2026-12-23 on the layouts of the CI run), is below for the nets that
carry the signal.

| Nets | fF | Nets | fF |
|---|---|---|---|
| core: drain to own source (beside Cf) | 19.9 | lna_cross: gate to opposite source (beside Cc) | 184 |
| core: drain to vss | 6.4 | lna_cross: source to vss (Cc bottom plates) | 45 to 47 |
| core: drain to own gate | 8.7 | lna_cross: gp to gn | 5.2 |
| core: source to vss | 29.3 | lna_cross: gate to vss | 7.6 to 9.6 |
| core: gate to vss | 20.1 | lna_sf: drain to follower gate (beside the MIM) | 31.8 |
| core: inp to inn | 17.9 | lna_sf: drain to vss (MIM bottom plate) | 8.8 |
| core: gp to gn | 3.0 | lna_sf: follower gate to vss / vdd | 8.3 / 2.1 |

Much of the core's drain to own source coupling and nearly all of its drain to own gate coupling
sit in the fingers' own contacts and metal, so the wiring can't remove them.

### Schematics as drawn

The kit scales its corner threshold shift with an instance's total width, even when nf is given,
while Magic extracts single fingers. lna_cg and lna_sf therefore write one transistor instance per
drawn finger (lna_cg as a 17-finger unit used four times a side). The schematic and the extraction
agree to every printed digit at the four corners on the pair current, its ratio to the replica,
the follower current, the supply power and vbcg, vbsf and vnsf (`signoff sim signoff/lna.toml dc
supply` with and without `--schematic`, 2026-12-23, run before Cf and the follower coupling
capacitor were changed, which no DC figure depends on). The old single 136 um pair device ran 5.9 percent hot at
ss_hot, 8.1 percent hot at ss_cold and 8.0 percent cold at ff_cold.

lna_bias writes one instance per drawn finger too, with its constant-gm pair as a two-finger unit.
Against its earlier netlist of multi-finger instances (lna_bias as its schematic, the other
blocks extracted, `signoff sim signoff/lna.toml dc supply loop trim startup powerdown` at the four
corners, 2026-12-24) the pair current moved by 0.13 percent or less, the follower current by up to
0.89 percent (ss_cold), and every loop margin, trim code and wake-up by as little. Drawn, it agrees
with that schematic to 0.01 percent on every DC figure at every corner (Results).

## Tools

The project needs ngspice, Magic, KLayout, netgen, the SKY130 kit under `$PDK_ROOT`, Python 3.11
with numpy (matplotlib for `make plots` only), and `signoff`, the machine's sign-off command (`signoff help`). `signoff` is the
project's sign-off: the project writes the circuits, benches, measurements and layout script,
and `signoff` judges them against the locked limits in signoff/*.limits.toml, with its own DRC, LVS
and extraction of the drawn blocks. Its last line
is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands in signoff/pending.

## Use

On a fresh machine, these two commands do all the set-up that each needs.

    make bench     # the main job: every bench at typical, printing its figures
    make test      # the tests (installs pytest if it is missing)

Other targets:

| Target | What it does |
|---|---|
| `make sizing` | sweeps the gm/ID tables into build/gmid and prints the first cut, named as such, its gm-boost noise table, and the kept point beside it read from the netlists |
| `make layout` | draws lna_core, lna_cross, lna_sf and lna_bias into build/layout/ (Magic) |
| `make floorplan` | places the blocks and writes the wiring between them into netlist/lna_parasitics.spice |
| `make floorplan-check` | regenerates that file into build/floorplan and fails if it differs from the committed one |
| `make layout-png` | redraws the pictures of the core, of lna_bias and of the placed blocks (KLayout's Python module under `$PYTHON_EXE`) |
| `make sweep` | simulates the design points over the gm boost and the net feedback C, and draws and extracts the three best, into doc/design_sweep.md (about five minutes) |
| `make compare` | the amplifier beside itself without Cf and the plain cross-coupled stage, transistors and model, into doc/comparison.md (under a minute) |
| `make noise-budget` | each block's share of the noise at the four corners beside the model's figure, and the split inside lna_sf from a run of the schematic, into doc/noise_budget.md |
| `make chokes` | noise figure, match and gain against the bench's source choke, 15 to 120 nH |
| `make twotone` | the two-tone transient at 0.8 GHz at tt, ss_hot, ss_cold and ff_cold beside the model's IIP3, into doc/twotone.md (about 80 minutes with every block extracted, two corners at a time) |
| `make plots` | the datasheet's curves from one `signoff sim` (installs matplotlib if it is missing) |
| `make crossings` | every bench at the crossings that CI leaves out, into doc/crossings.md |
| `make modes` | the mode changes of en (en low through the supply ramp, a 50 ns low pulse, en toggled at code 000 and ss_cold), each once, recorded in the datasheet's power-down section (about 8 minutes) |
| `make signoff` | draws the blocks, then `signoff run` on every configuration in signoff/ |
| `make pending` | prints the open items |

`bash .ci/run` is CI (19 min 28 s on a fresh clone of 82ef87b, on 8 cores): it installs what it uses, builds the tables, runs `make test`, checks the parasitic file against the floorplan with `make floorplan-check`, signs off
every configuration and prints signoff/pending.
While designing, one bench at one corner is `signoff sim signoff/lna.toml BENCH --corner tt`.

## Layout of the project

| Path | Contents |
|---|---|
| layout/ | the scripts that draw lna_core, lna_cross, lna_sf and lna_bias with their sizes (lna_bias's as a table of rows) and the drawing helpers they share (draw.tcl), the floorplan table and its script, and the scripts that draw the pictures |
| netlist/ | one hand-written subcircuit a block: lna_cg, lna_load, lna_core, lna_cross, lna_sf, lna_bias, lna (top), and lna_parasitics, the gate-resistance estimate and the wiring between blocks (generated by `make floorplan`) |
| bench/ | plain ngspice decks: ac, noise, sp, startup, dc, supply, function, loop, trim, powerdown, powerdown_off (the crossing's off current without the tone), and board.spice with the balun, choke and mixer models; the mode-change decks (modes_*.sp, make modes), the noise budget and two-tone decks with their configurations, outside CI. The dc and loop decks write lna's body themselves, with sense sources or loop breaks between pins that lna joins, and tests/test_bench_top.py holds them to netlist/lna.spice |
| model/ | the model (lna.py), its command bench (bench.py) and the bench's decks of the amplifier, the core and the followers |
| measure/ | the project's measurements: start-up time, tone gain, off current and wake-up time, two-tone IM3, the noise budget, and the wrdata reader |
| plots/ | the datasheet's plot script and the reading of the runs it draws from |
| sizing/ | the gm/ID table generator and the first-cut sizing script |
| sweep/ | the design-point sweep, its match deck, and the comparison with the plain stage |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the design failures, the generated tables (sweep, comparison, noise budget, two-tone), the crossing runs and the generated pictures |
