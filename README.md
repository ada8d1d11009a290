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
 port ---->| ideal  |---+----->| lna_cg: M1 M2 cross-coupled  |----->| lna_sf    |------> || Cmix
           | balun  |   |  inn |  by Cc, feedback Cf, shunt CP |  dn  | AC-coupled|  outn   (mixer)
           +--------+---|----->|  gate bias Rg from vbcg      |----->| lvt       |------>
                        |      +------------------------------+      | followers |
                 Lchoke | x2          |  lna_load: RL to vdd  |      +-----------+
                 (Q 15) to vss        +-----------------------+          ^    ^
                                      lna_core (to be drawn)             |    |
                                             ^ vbcg                 vbsf |    | vnsf
                                      +------+----------------------------+----+--+
                            trim[2:0] | lna_bias: constant-gm, start-up, 3-bit trim |
                                      +---------------------------------------------+
```

| Pin | Function |
|---|---|
| vdd, vss | supply, 1.62 to 1.98 V |
| inp, inn | RF input: the sources of the pair, returned to vss through off-chip chokes |
| outp, outn | RF output: the follower outputs into the mixer input |
| trim2, trim1, trim0 | bias trim, binary, tied to vdd or vss; mid-scale is 100, about 4 percent of gm a step (10.4 to 13.9 mS over the eight codes at tt: schematic, scratch operating-point deck of the whole amplifier, 2026-12-23) |

## Results

Every figure below comes from the schematic: ngspice with the kit's models, junction areas on
every transistor, and estimated wire loads, MIM bottom plates and the pair's gate resistance (netlist/lna_parasitics.spice). None
comes from an extracted layout, because this configuration still simulates the core's schematic
(the drawn core has its own sign-off, below), and none from the model, which
is not written yet. The run that made them is `signoff run signoff/lna.toml` of 2026-12-23 (trim
at 100), except the crossing, from `signoff run signoff/lna_crossings.toml` of the same day.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain, lowest over 0.8-1.8 GHz (dB) | at least 11 | 18.75 | 17.88 | 18.58 | 19.51 |
| gain at 1.2 GHz (dB) | spread at most 2 (stretch) | 19.73 | 19.26 | 19.86 | 20.20 |
| noise figure, highest over the band (dB) | at most 4.0 | 2.81 | 3.69 | 2.32 | 2.10 |
| S11, highest over the band (dB) | at most -7 | -15.83 | -15.37 | -15.99 | -14.75 |
| Rollett K, lowest over 0.1-10 GHz | above 1 | 38.0 | 39.0 | 38.7 | 39.8 |
| \|delta\|, highest over 0.1-10 GHz | at most 1 | 0.196 | 0.242 | 0.220 | 0.160 |
| start-up after a 10 us ramp (us) | at most 2 | 0 | 0 | 0 | 0 |
| load drop, larger side (V) | at most 0.9 | 0.697 | 0.776 | 0.626 | 0.588 |
| pair current over 16 x replica | 0.9 to 1.1 (own row) | 1.006 | 1.029 | 1.029 | 0.972 |
| supply power (mW) | at most 16, at tt | 10.72 | | | |
| transient tone gain at 1.2 GHz from start-up (dB) | at least 11 | 19.73 | 19.25 | 19.86 | 20.19 |
| IIP3 at 0.8 GHz (dBm) | at least -12, on the model | open: no model yet | | | |
| model against transistors at 1.2 GHz (dB) | at most 1 | open: no model yet | | | |

Mismatch, ten fixed seeds at tt: gain 17.84 to 19.18 dB, S11 -16.33 to -15.13 dB, start-up 0 us in
every sample. The gain spread at 1.2 GHz over the corners is 0.94 dB. Slow transistors with low
passives at 85 C (a crossing the locked corners leave out) give a load drop of 0.827 V.

What is not built yet, and every row not met, stands in signoff/pending with its best figure: the
Python model and its two rows, the extracted core in the whole amplifier's rows, the model fault,
the other crossings and the datasheet.

## Drawn core

The core (lna_core: the pair, Cf, CP and the load resistors) is drawn by layout/lna_core.tcl with
Magic's device generators, from the sizes in layout/lna_core_params.tcl, which must agree with
netlist/lna_cg.spice and netlist/lna_load.spice. The picture below is generated by
`make layout-png`.

![lna_core layout](doc/lna_core_layout.png)

From the bottom, the core holds the lower row's source and gate lines, the lower pair row, the
drain channel, the upper pair row (drawn upside down), its source and gate lines, the Cf array, the
load rows, the vdd bus and the CP array, all inside one substrate guard ring on vss. Each side of
the pair is split into four units of 14 fingers in two rows of four with a shorted dummy at each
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

signoff/core.toml signs the core off on its own: Magic's and the KLayout deck's DRC, LVS, and S11
from the whole amplifier's sp deck with the extracted core and every other block as its schematic.
The figures below are from `signoff run signoff/core.toml` of 2026-12-23 (extracted layout).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S11, highest over 0.8-1.8 GHz (dB) | at most -7 | -16.13 | -11.54 | -12.12 | -18.65 |

The same run gives an area of 3638 um^2 (lna_core.area_um2) and 223.1 fF of extracted wiring
capacitance in all (lna_core.wiring_fF). The extracted coupling of each side, summed by net pair
from that run's netlist, is below.

| Nets | fF |
|---|---|
| drain to own source (in parallel with Cf) | 19.5 |
| drain to vss | 5.6 |
| dp to dn | 3.9 |
| drain to own gate | 6.9 |
| inp to inn | 17.0 |
| source to vss | 30.5 |
| gate to vss | 17.4 |
| gp to gn | 2.7 |
| gate to own source | 10.2 |

About 10 fF of the drain to own source coupling and nearly all of the drain to own gate coupling
sit in the fingers' own contacts and metal, so the wiring can't remove them. With the extracted
core, `signoff sim signoff/lna.toml ac noise --samples 0` gives a noise figure of 2.99 dB at tt and
4.10 dB at ss_hot, and a lowest gain of 15.04 dB at tt and 13.02 dB at ss_hot.

## Tools

The project needs ngspice, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with numpy, and
`signoff`, the machine's sign-off command (`signoff help`). `signoff` is the project's sign-off:
the project writes the circuits, benches and measurements, and `signoff` judges them against the
locked limits in signoff/lna.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Use

On a fresh machine, these two commands do all the set-up that each needs.

    make bench     # the main job: every bench at typical, printing its figures
    make test      # the tests (installs pytest if it is missing)

Other targets: `make sizing` sweeps the gm/ID tables into build/gmid and prints the first-cut
sizes and the gm-boost noise table; `make layout` draws the core into build/layout/lna_core.gds
(Magic) and `make layout-png` redraws its picture (KLayout's Python module under `$PYTHON_EXE`);
`make sweep` simulates the matched design points over the gm boost and writes doc/design_sweep.md
(about a minute, two simulations at a time); `make crossings` runs the benches at the crossings
that CI leaves out; `make signoff` draws the core and then runs `signoff run` on every
configuration in signoff/; `make pending` prints the open items. `bash .ci/run` is CI: it installs
what it uses, builds the tables, runs `make test`, signs off every configuration and prints
signoff/pending.
While designing, one bench at one corner is `signoff sim signoff/lna.toml BENCH --corner tt`.

## Layout of the project

| Path | Contents |
|---|---|
| layout/ | the script that draws lna_core, its sizes, and the script that draws its picture |
| netlist/ | one hand-written subcircuit a block: lna_cg, lna_load, lna_core, lna_cross, lna_sf, lna_bias, lna (top), and lna_parasitics, the estimated parasitics between blocks |
| bench/ | plain ngspice decks: ac, noise, sp, startup, dc, supply, function, trim, and board.spice with the balun, choke and mixer models; loop.sp with loop.sh, which runs it on a copy of the cells with the bias loops opened |
| measure/ | the project's measurements on transient waveforms (start-up time, tone gain) |
| sizing/ | the gm/ID table generator and the first-cut sizing script |
| sweep/ | the design-point sweep and its match deck (Rout, Co, gate divider and input admittance at 1.3 GHz) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review table, the design failures, the sweep's table, the crossing runs and the generated picture of the core |
