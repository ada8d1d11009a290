# LNA datasheet

The lna block is a differential low-noise amplifier for 0.8 to 1.8 GHz in SKY130, delivered as
hard IP. Its input is a common-gate pair whose gates are cross-coupled to the opposite sources by
capacitors. A feedback capacitor Cf runs from each drain to its own source, and a small CP sits at
each source. With Cf the input resistance becomes (1 + w^2 C^2 Rout^2) / (2 gm), so the pair can
run at about 1.8 times the gm of a plain 50 ohm common-gate match (Ito, Okada and Matsuzawa, "A
0.8-1.8 GHz Wideband Low Noise Amplifier with Capacitive Feedback", section III). Cf is 132 fF of
MIM a side, for 114 fF of net drain-to-source C at tt. That is less than the full match of eqs. (9)
and (10) asks, because a larger Cf lowers the drain's gain, through which the followers' noise is
referred to the input. The drains drive res_high_po loads and, through AC coupling, lvt source
followers into the mixer. A constant-gm bias with start-up and a 3-bit trim sets the pair's
current through a replica.

Every figure below names the run that made it and says where it comes from: the drawn blocks
(all four drawn and extracted by Magic, capacitance only, with the floorplan's wiring between
them), the schematic, or the model. Unless a table says otherwise, the trim is at its mid-scale
code 100 and the figures are from `signoff run signoff/lna.toml` of 2026-12-24, as `bash .ci/run`
ran it on a fresh clone of 2333d85. The two-tone, crossing and noise-budget pages were run again on
2026-12-24 with every block drawn. The comparison and choke pages come from earlier runs with only
the core drawn, at the earlier design point (350 fF of follower coupling and 161 fF of Cf), and
say so where they are used.

## Block diagram

```
 100 ohm   +--------+    inp   +------------------------------+  dp  +-----------+  outp   mixer
 port ---->| balun  |---+----->| lna_core: pair M1 M2, Cf, CP |----->| lna_sf    |------>  4 kohm
           | (board)|   |  inn |  and the RL loads (drawn)    |  dn  | AC-coupled|  outn   100 fF
           +--------+---|----->|                              |----->| lvt       |------>  each
                        |      +------------------------------+      | followers |
                 choke  | x2                          | gp gn        | (drawn)   |
            (board) to vss                            |              +-----------+
                                                      | gate resistance estimate ^    ^
                                +---------------------+--------+                 |    |
                                | lna_cross: Cc to the opposite|                 |    |
                                | source, gate bias from vbcg  |                 |    |
                                | (drawn)                      |                 |    |
                                +--------------+---------------+                 |    |
                                               ^ vbcg                       vbsf |    | vnsf
                                      +--------+---------------------------------+----+--+
                        trim[2:0], en | lna_bias: constant-gm, startup, trim, power-down |
                                      +--------------------------------------------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | RF input, the sources of the pair. Each needs a choke to vss on the board, which carries the pair's DC current (1.29 mA at tt in the trim bench of the release run). |
| outp, outn | output | RF output, the follower sources, for a mixer input of 4 kohm and 100 fF on each side (AC-coupled in the benches). |
| trim2, trim1, trim0 | input | Bias trim, binary, tied statically to vdd (1) or vss (0). The code 100 is mid-scale. |
| en | input | Enable, CMOS from the 1.8 V logic on the same supply. High for operation, low for power-down (see Power-down). |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and ground |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Source impedance, differential | | 100 | | ohm |
| Input choke, each side (bench value 60 nH, Q = 15, 1 ohm at DC) | 30 | 60 | 120 | nH |
| Mixer load, each side | | 4 kohm parallel 100 fF | | |
| Band | 0.8 | | 1.8 | GHz |

The process corners are those of the specification: tt at 1.8 V and 27 C, ss at 1.62 V with
high passives at 85 C (ss_hot) and -40 C (ss_cold), and ff at 1.98 V, -40 C with low passives
(ff_cold). The choke range is the one shown below under known limits.

## Results over the corners

Every block extracted, trim 100. Min and max are over the four corners, and typ is tt.

| Figure | Limit | Min | Typ | Max | Corner of the worst |
|---|---|---|---|---|---|
| Voltage gain, port to mixer load, lowest over the band (dB) | at least 11 | 15.30 | 16.85 | 18.48 | ss_hot |
| Gain at 1.2 GHz (dB) | | 17.62 | 18.73 | 19.91 | |
| Noise figure, highest over the band (dB) | at most 4.0 | 1.90 | 2.73 | 3.64 | ss_hot |
| S11, highest over the band (dB) | at most -7 | -14.93 | -13.76 | -11.04 | ff_cold |
| Rollett K, lowest over 0.1 to 10 GHz | above 1 | 30.8 | 32.7 | 34.6 | ss_cold |
| \|delta\|, highest over 0.1 to 10 GHz | at most 1 | 0.262 | 0.308 | 0.359 | ss_hot |
| Start-up after a 10 us supply ramp (us) | at most 2 | 0 | 0 | 0 | |
| Load drop, larger side (V) | at most 0.9 | 0.599 | 0.728 | 0.792 | ss_hot |
| Supply power (mW) | at most 16, at tt | | 13.43 | | |
| IIP3 at 0.8 GHz, model (dBm) | at least -12 | -4.79 | -2.82 | -1.31 | ss_cold |
| Model against transistors, gain at 1.2 GHz (dB) | at most 1 | 0.20 | 0.29 | 0.44 | ff_cold |
| Model against transistors, noise figure, highest over the band (dB) | at most 0.25 | 0.01 | 0.06 | 0.14 | ss_hot |
| Tone gain at 1.2 GHz, transient from a supply ramp (dB) | at least 11 | 17.62 | 18.72 | 19.91 | ss_hot |
| Pair current, each side, trim bench at code 100 (mA) | | 0.96 | 1.29 | 1.36 | |
| Pair current over 68/22 times the replica's | 0.9 to 1.1 | 0.966 | 0.975 | 0.981 | |
| Trim, pair current over the eight codes at tt (mA) | rising | | 1.00 to 1.51 | | |
| Trim, smallest step between codes (mA) | above 0 | 0.051 | 0.070 | 0.074 | ss_cold |
| Bias loops, lowest phase margin (deg) | at least 45 | 57.9 | | | ff_cold |
| Bias loops, lowest gain margin (dB) | at least 10 | 18.7 | | | ff_cold |

The gain at 1.2 GHz spreads 2.29 dB over the corners (17.62 dB at ss_hot to 19.91 dB at ff_cold),
which still misses the specification's 2 dB stretch row. The noise figure at tt, 2.73 dB, meets
the 3.0 dB stretch row.

### Ten mismatch seeds

Same run, ten fixed seeds of the kit's mismatch on every device.

| Figure | Limit | tt | ss_hot |
|---|---|---|---|
| Gain, lowest (dB) | at least 11 | 16.67 to 17.11 | |
| S11, highest (dB) | at most -7 | -14.08 to -13.28 | |
| Start-up (us) | at most 2 | 0 in every seed | |
| Noise figure, highest (dB) | at most 4.0 | | 3.57 to 3.68 |
| Load drop (V) | at most 0.9 | | 0.773 to 0.841 |
| Pair current, sigma over mean | at most 0.04 | 0.029 | 0.026 |
| Follower current (mA) | 1.73 to 2.35 | | 1.91 to 1.98 |
| Wake-up from en's rise (us) | at most 1 | 0.39 to 0.48 | |

The noise figure at ss_hot over mismatch has 0.32 dB to spare, and 0.07 dB inside the design's own
3.75 dB. The load drop has 0.059 V to spare. Ten seeds estimate sigma to about 30 percent, and
the seeds fall differently on every change of the netlist's devices: over 30 seeds at tt with
lna_bias as its schematic the pair current spread read 0.026 (design failures).

### Crossings

The specification's ranges also allow corners that the locked four leave out. `make crossings`
ran every bench once at five of them (the generated page "Crossings", 2026-12-24, with every
block drawn),
and every row that holds at every corner also held at every crossing. Two rows that the
specification sets at tt only are printed there for comparison and read past their limits. The
supply power reaches 16.01 mW at slow transistors, low passives and 85 C, against the power row's
16 mW, and the noise figure reads 3.18 to 3.34 dB at three crossings, against the 3.0 dB of the
stretch row. The highest noise figure, 3.34 dB, and the highest load drop, 0.851 V, are both at
slow transistors, low passives and 85 C. That load drop is kept as a row in CI
(signoff/lna_crossings.toml), where the CI run of 2333d85 gives the same 0.851 V.

## Power-down

With en low every current of the amplifier stops. Inside lna_bias an inverter of its own buffers
en, and small switches on bias nodes pull pgate and the follower mirror's gate to vdd and vbcg,
vnsf and the mirrors' diode nodes to vss, and open the start-up's pull-up. The pair then sits with
its drains at vdd through RL and its sources at vss through the chokes, with VGS of zero. No
switch sits in series with the pair, the loads or the followers, so they add no noise.

When en rises the start-up finds the constant-gm loop at zero current and restarts it as after a
supply ramp. An RC timer (295 kohm into 2 pF, about 0.35 us at tt) holds a signal called hold high
in power-down and for a fixed time after en rises. There is no stored state, and a 50 ns pulse
on en resets the timer. While hold is high the replica amplifier's tail runs at sixteen times its
current, the drain equalizer's at four times, and the follower mirror at eight times with a diode
to match. Switches in lna_cross also bypass the 21 kohm gate bias resistors, so the pair's gates
follow vbcg directly. When hold falls the small-signal loops are the ones that the loop rows
measure.

### Wake-up budget

The wake-up is budgeted as charge over the current that restores each node. The budget is
closed at ss_cold with code 000, where the currents are lowest. The times below come from
scratch transients of the powerdown bench's form, without the tone (`signoff sim`, with only the
core drawn, at the earlier design point).

| Node | Charge | Restoring current while hold is high | Time after en rises |
|---|---|---|---|
| pgate, start-up kick | | start-up pull-up, then XSKICK | 0.07 us to the kick |
| vbcg and both Cc gates, about 9 pF (10 pF with high MIMs) by 0.79 V | 8 pC | replica amplifier output, about 42 uA (4.2 V/us) | 0.28 us to 98 percent |
| Follower mirror gate, about 16 pF by 1.2 V | 19 pC | eight feed fingers into eight diodes | 0.15 us to 80 percent |
| Pair gates, through the bypass switches | | a few kohm into 4.6 pF | tracks vbcg |

Without the boosts, the replica amplifier's output (at most half of its 13.5 uA tail) would take
1 to 2 us for the same charge, and each gate's 21 kohm into 4.6 pF would take 6.5 time constants,
about 0.75 us at ss_cold, to bring the pair current within 2 percent. The loop's own restart from a
supply step, with hold high after the step as well, brings the constant-gm loop's current within
2 percent in 0.41, 0.48, 0.45 and 0.34 us at tt, ss_hot, ss_cold and ff_cold (0.71 us at ss_cold
and code 000), measured once before the equalizer's boost was added.

### Off current and wake-up

From the powerdown bench (`signoff run signoff/lna.toml` of 2026-12-24, run by `bash .ci/run` on a
fresh clone of 2333d85, every block extracted, trim 100). The off current is the supply current
averaged over the microsecond of a 5 us power-down that ends 10 ns before en rises, so that en's
own edge, which pushes its displacement current back into the supply, stays out. The wake-up runs
from en's rising edge (1 ns through 1 kohm) until the pair current has entered and stays within
2 percent of its final value and the 1.2 GHz tone at the mixer load within 0.5 dB of its steady
amplitude.

| Figure | Limit (own row) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Supply current with en low (uA) | at most 1 | 0.021 | 0.029 | 0.018 | 0.015 |
| Wake-up (us) | at most 1 | 0.39 | 0.52 | 0.73 | 0.41 |

Over the ten mismatch seeds at tt the wake-up reads 0.39 to 0.48 us. The 1 us row holds with
0.27 us to spare at ss_cold, which misses the 0.5 us that the power-down plan aimed at. With
lna_bias as its schematic the same deck read 0.33, 0.43, 0.59 and 0.34 us, and the drawn bias's
wiring adds the rest, mostly on the start-up's kick node and the loop amplifiers' inner nodes,
which the rows' order keeps short (design failures, "Wake-up over 1 us at ss_cold with lna_bias
drawn"). Before that, the 700 fF follower coupling capacitor had taken ss_cold from 0.49 to
0.57 us (design failures, "Wake-up at ss_cold slowed by the larger coupling capacitor"). The
leakiest case, ff at 1.98 V and 85 C with low passives, is a row of signoff/lna_crossings.toml
on the powerdown_off bench, without the tone, and reads 0.082 uA against the same 1 uA. What the
transient reads after 5 us is mostly the tail of the bias nodes' discharge, not the devices'
leakage.

### Mode changes

`make modes` ran each case once (bench/modes.toml, `signoff sim` of 2026-12-24, with every block
extracted).
The time is when the pair current last enters 2 percent of its final value after en's last
rising edge, and the final current is the pair's, both sides, at the end of the run.

| Case | Corner | Settling after en rises (us) | Final pair current (mA) | Normal current (mA) |
|---|---|---|---|---|
| en low through a 10 us supply ramp, raised 10 us after it | tt | 0.44 | 2.580 | 2.580 |
| | ss_hot | 0.36 | 2.438 | 2.438 |
| | ss_cold | 0.69 | 1.914 | 1.914 |
| | ff_cold | 0.44 | 2.727 | 2.727 |
| a 50 ns low pulse on en | tt | 0.32 | 2.580 | 2.580 |
| | ss_hot | 0.31 | 2.438 | 2.438 |
| | ss_cold | 0.46 | 1.914 | 1.914 |
| | ff_cold | 0.26 | 2.727 | 2.727 |
| en low 1 us, high 0.2 us, low 1 us, then high, at code 000 | ss_cold | 0.89 | 1.499 | 1.499 |

Every case ends with the amplifier at its normal current, the settled current of the start-up
bench at that corner (at code 000, twice the trim bench's figure for one side). The toggle raises en again before the timer has run
out, and the start-up still re-arms. None of these runs failed, so no case became a row.

## Curves

The plots are generated by `make plots` (plots/draw.py) from `signoff sim` of 2026-12-24 with
every block extracted, and committed with their generator. The pictures of the placed blocks and
of lna_bias are under Layout.

![Gain, noise figure and S11 against frequency](lna_gain_nf_s11.png)

![Rollett K and |delta| from 0.1 to 10 GHz](lna_stability.png)

![Pair current through and after the supply ramp](lna_startup.png)

![Pair current against trim code](lna_trim.png)

![Pair and supply current through power-down and wake-up](lna_powerdown.png)


## Layout

All four blocks are drawn and simulated extracted (Magic, capacitance only) in every figure of
this datasheet that names them. The wiring between the blocks comes from the floorplan
(layout/floorplan.toml, `make floorplan`), as each wire's length and width times the kit's
capacitance per area and fringe, and for the Cc loop's gate and source nets also its resistance
(0.51 to 0.79 ohm a side, beside the pair's 2.25 ohm gate-resistance estimate).

![Placed blocks](lna_floorplan.png)

| Block | Width x height (um) | Area (um^2) | Source |
|---|---|---|---|
| lna_core | 61.5 x 61.4 | 3774 | layout |
| lna_cross | 61.0 x 125.7 | 7670 | layout |
| lna_sf | 57.8 x 52.9 | 3061 | layout |
| lna_bias | 106.0 x 296.4 | 31428 | layout |
| IP outline | 175.5 x 300.6 | 52755 | floorplan |

lna_bias is drawn in rows from a table of its devices, with the constant-gm pair, the pmos
mirror, the replica and the setpoint mirror in common-centroid groups with dummies, RB with its
trim legs as one array of equal units with dummies, and the set chain as one array around the
replica's own unit. Its picture is below, and the README's lna_bias section lists the rows.
Drawing it moves the pair current by less than 0.01 percent at every corner against its
schematic (`signoff sim signoff/lna.toml dc` with lna_bias extracted and as its schematic,
2026-12-24), because Magic extracts capacitance only and the schematic already has one instance
per drawn finger. What the drawn wiring does move is timing: the start-up and the loops, which the
rows' order keeps short (design failures, "Wake-up over 1 us at ss_cold with lna_bias drawn").

![lna_bias](lna_bias_layout.png)

Drawing lna_cross and lna_sf costs more than the 0.05 dB of noise figure and 0.3 dB of gain
that the design allowed for it. Against the same blocks as schematics with their estimated wire
loads, at the same design point and with the same floorplan wiring (`signoff sim
signoff/lna.toml noise ac` at ss_hot, 2026-12-23):

| Figure at ss_hot | Schematics with estimates | Drawn and extracted | Cost |
|---|---|---|---|
| Noise figure, highest over the band (dB) | 3.545 | 3.640 | 0.095 |
| Noise figure over ten seeds (dB) | 3.555 to 3.630 | 3.648 to 3.725 | |
| Gain at 1.8 GHz (dB) | 15.82 | 15.31 | 0.51 |

Nearly all of it is lna_sf's follower gate net, which carries about 8 fF to vss and 2 fF to vdd
a side in its drawn poly heads, straps and feeds, and divides the signal against the coupling
capacitor. Three redraws took its cost from 0.113 to 0.096 dB, and the coupling capacitor went
from 350 to 700 fF and Cf from 161 to 132 fF of MIM to win the noise figure back (design
failures, "Noise figure target missed with lna_cross and lna_sf drawn").

## The model beside the transistors

model/lna.py computes the input impedance (eq. 6), the gain (eq. 14), the noise factor (eq. 12)
and IIP3 of the paper's half circuit, with the output admittance 1/Rout + jwCo, the gate divider
a in G = gm (1 + a) + gmb, and the channel's gds beside C from drain to source. It carries the
noise and IIP3 past the drain. The noise of the followers, their sinks and their gate bias is
referred to the input through the model's gain from the port to the drain. For IIP3 the
pair's drain current is a power series in vgs, vds and vbs with their cross terms, driven by the
swings that the model's gain gives and with the common-mode path of its quadratic terms, and it
is cascaded with the followers' cubic and quadratic terms.

The parameters come from block simulations at each corner by the model bench (`python3 -m
model.bench` under signoff). The whole amplifier is run from the port (the transistors' gain, the
gate divider), with the drains driven and the sources held (Rout, Co, gds and C), with the sources
driven and the drains held (CP), and with a common-mode current in both channels. The extracted
core alone gives the drain current's series from a grid of DC sweeps about the amplifier's
operating point, and the channel noise. The followers alone give their gain, noise and power
series into the mixer. The figures are from the model bench of the release run and from `make
noise-budget`, both of 2026-12-24 with every block extracted. The admittances
and the gate divider are read at 1.2 GHz.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gm, each side (mS) | 18.00 | 15.11 | 15.75 | 23.10 |
| Gate divider a | 0.838 | 0.870 | 0.866 | 0.791 |
| G = gm (1 + a) + gmb (mS) | 36.2 | 31.2 | 32.5 | 44.9 |
| gds (mS) | 0.95 | 0.81 | 0.77 | 1.10 |
| C, drain to source (fF) | 114.4 | 134.8 | 134.8 | 96.1 |
| CP, source to ground (fF) | 722.0 | 741.9 | 743.8 | 700.3 |
| Rout (ohm) | 566 | 656 | 630 | 480 |
| Co (fF) | 195.7 | 205.0 | 201.0 | 188.1 |
| Channel noise, S_id / (4 k T gm) | 1.47 | 1.63 | 1.41 | 1.40 |
| Follower gain into the mixer at 1.2 GHz (dB) | -1.88 | -1.87 | -1.86 | -2.10 |
| Followers' noise at the drain, worst point (nV/rtHz) | 2.04 | 2.46 | 1.76 | 1.63 |
| Gain at 1.2 GHz, model (dB) | 18.44 | 17.43 | 17.80 | 19.47 |
| Gain at 1.2 GHz, transistors (dB) | 18.73 | 17.62 | 18.01 | 19.91 |
| S11, highest, model (dB) | -14.64 | -15.01 | -15.61 | -11.91 |
| S11, highest, transistors from the same run's port (dB) | -14.16 | -14.69 | -15.22 | -11.34 |
| Noise figure, highest, eq. (12) alone (dB) | 2.22 | 2.87 | 1.87 | 1.61 |
| Noise figure, highest, model with the followers (dB) | 2.67 | 3.50 | 2.26 | 1.91 |
| Noise figure, highest, noise bench (dB) | 2.73 | 3.64 | 2.33 | 1.90 |
| Noise figure with only the pair's and the loads' noise, noise budget (dB) | 2.11 | 2.79 | 1.78 | 1.48 |
| Followers, sinks and gate bias, share of F - 1, model (%) | 21.3 | 24.5 | 21.5 | 18.5 |
| lna_sf's share of F - 1, noise budget (%) | 25.7 | 29.1 | 26.2 | 22.8 |
| IIP3 at 0.8 GHz, model (dBm) | -2.82 | -4.36 | -4.79 | -1.31 |

C is the drain-to-source admittance of the whole differential circuit, so the drain's coupling to
the opposite source counts against Cf. The model's S11 is taken with the bench's choke beside its
Zin, and the transistors' beside it is read from the port of the model bench's run, where the
outputs see only the mixer. The model reads 0.32 to 0.57 dB below that port. The sp bench, which
also terminates the outputs in its 100 ohm second port, reads 0.15 to 0.40 dB above it. The
model's gain at 1.2 GHz is 0.20 to 0.44 dB low.

The model's noise figure agrees with the noise bench within 0.14 dB at every corner. It reads
0.06 to 0.14 dB low at tt, ss_hot and ss_cold and 0.01 dB high at ff_cold. Eq. (12) alone counts
the source, the pair's channel and Rout, and reads 0.29 to 0.77 dB below the bench. What the
model adds is the followers' part, 18 to 25 percent of its F - 1.

The noise budget (`make noise-budget`, the generated page "Noise budget of the LNA") splits the
bench's noise by block at its worst point, 1.8 GHz at every corner, and shows where the model
still differs. With only the pair's and the loads' noise counted, the transistors give 1.48 to
2.79 dB, and eq. (12) reads 0.08 to 0.14 dB above them. lna_sf (the followers, their sinks and
their gate bias) gives 22.8 to 29.1 percent of F - 1, about 4 points more than the model gives
them. The gate-resistance estimate, the floorplan's wire resistance, the pair's gate bias and the
chokes' loss, which the model leaves out, give another 2.1 to 3.4 percent. The model's excess on the pair and loads and its shortfall
on the followers partly cancel, and its total agrees more closely than either part.

## Two-tone check of IIP3

`make twotone` (the generated page "Two-tone IIP3 on transistors") drives the whole amplifier from
the port with two equal tones at 800 and 804 MHz and takes IM3 from a coherent transform of one
period of the spacing, at -40 and -35 dBm a tone. The figures are from its runs of 2026-12-24 at the
four corners with every block extracted, and the model's beside them are of the same runs. The
model of the release run reads -2.82, -4.36, -4.79 and -1.31 dBm, within 0.05 dB of those.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IM3 slope (dB/dB) | 3.04 | 2.98 | 3.06 | 3.04 |
| IIP3 from -40 / -35 dBm, transistors (dBm) | -3.27 / -3.38 | -5.01 / -4.97 | -5.47 / -5.63 | -1.23 / -1.33 |
| IIP3, model (dBm) | -2.82 | -4.36 | -4.79 | -1.36 |
| Model minus the transistors' lesser figure (dB) | +0.56 | +0.65 | +0.83 | -0.03 |

The model lies within 0.83 dB of the transistors at the four corners, well inside the 3 dB that
the two-tone page asks, and reads high except at ff_cold. The transistors clear that page's aim of
-9 dBm, 3 dB inside the specification's -12 dBm, at all four corners, with the least margin
(3.37 dB) at ss_cold. In the model the pair at its drain and the followers' cubic term set IIP3
together, with intercepts of 0.41 and 0.61 dBm at tt and 0.16 and -1.72 dBm at ss_hot. The
followers' quadratic term, which mixes the pair's common-mode swing into the differential one,
matters less, with an intercept of 5 to 12 dBm. The iip3 row itself is judged on the
model, as the specification sets it. Against the runs with only the core drawn, at the earlier design point,
the transistors moved by -0.33 dB (ss_cold) to +0.11 dB (ff_cold), and the model with them.

## Beside the plain cross-coupled stage

`make compare` (sweep/compare.py, the generated page "The amplifier beside the plain cross-coupled
stage") simulates three points on the schematic with the core's wire estimate, all at about the
same load drop. They are the amplifier at the sweep's pick (boost 1.7, with the schematic's Cf of
174 fF, which the drawn core's 161 fF of MIM matched with its own drain-to-source coupling before
Cf was re-centred to 132 fF for the drawn followers), the same pair without Cf, and
the plain cross-coupled common-gate stage (boost 1, 40 fingers, no Cf and no CP). The figures are
from its run of 2026-12-23, schematic, at tt, ss_hot and ss_cold.

| Figure | Amplifier | Without Cf | Plain stage |
|---|---|---|---|
| Noise figure, highest, tt / ss_hot / ss_cold (dB) | 2.61 / 3.40 / 2.15 | 2.48 / 3.18 / 2.02 | 2.90 / 3.69 / 2.45 |
| Noise figure, model (dB) | 2.56 / 3.28 / 2.10 | 2.51 / 3.17 / 2.04 | 2.85 / 3.65 / 2.37 |
| Gain, lowest, tt / ss_hot / ss_cold (dB) | 17.04 / 15.73 / 16.26 | 20.09 / 19.75 / 20.22 | 19.91 / 19.42 / 19.90 |
| Gain, lowest, model (dB) | 16.88 / 15.63 / 16.16 | 19.74 / 19.47 / 19.93 | 19.72 / 19.27 / 19.74 |
| S11, highest, tt / ss_hot / ss_cold (dB) | -19.08 / -18.79 / -20.33 | -9.44 / -9.86 / -9.56 | -14.09 / -13.97 / -14.24 |
| S11, model (dB) | -20.26 / -19.29 / -21.68 | -9.96 / -10.19 / -9.96 | -13.80 / -13.30 / -13.74 |
| IIP3 at 0.8 GHz, model, tt / ss_hot / ss_cold (dBm) | -2.9 / -4.4 / -4.6 | -2.4 / -4.1 / -3.9 | -5.2 / -6.6 / -6.5 |
| Pair current, each side, tt / ss_hot / ss_cold (mA) | 1.290 / 1.292 / 1.036 | 1.290 / 1.292 / 1.036 | 0.763 / 0.762 / 0.613 |
| Supply power, tt / ss_hot / ss_cold (mW) | 13.43 / 11.65 / 9.06 | 13.43 / 11.65 / 9.06 | 11.53 / 9.93 / 7.68 |
| Load drop, tt / ss_hot / ss_cold (V) | 0.728 / 0.839 / 0.649 | 0.728 / 0.839 / 0.649 | 0.732 / 0.848 / 0.650 |

The pair at a boost of 1.7 without Cf is not matched, with S11 at -9.4 to -9.9 dB. Cf brings it
to -18.8 dB or better at all three corners. It costs 0.13 to 0.22 dB of noise figure and 3.0 to
4.0 dB of gain at the same current. Against the plain stage, which draws 41 percent less pair
current for the same drop, the amplifier has 0.29 to 0.30 dB less noise, an S11 better by 4.8 to
6.1 dB, and 2.9 to 3.7 dB less gain, for 1.4 to 1.9 mW more supply power.

The model follows the transistors in gain within 0.35 dB at all nine points, in noise figure
within 0.12 dB, and in S11 within 1.4 dB of the sp bench. It now ranks the points in noise as the
transistors do, because it refers the followers' noise to the input through the drain's gain,
which Cf lowers. It gives Cf a cost of 0.05 to 0.11 dB of noise figure, against the transistors'
0.13 to 0.22 dB.

## Known limits

- The balun is ideal and lossless, the chokes are 60 nH with Q = 15 across the band, a series
  loss bypassed at DC and 1 ohm of DC resistance, and the mixer is 4 kohm (noiseless) parallel
  100 fF behind 100 pF. A real balun's loss adds to the noise figure one for one.
- The choke's value moves the match at the bottom of the band. `make chokes` (2026-12-23,
  extracted core, tt and ss_hot only) gives:

  | Choke (nH) | NF tt (dB) | NF ss_hot (dB) | S11 tt (dB) | S11 ss_hot (dB) | Gain ss_hot (dB) |
  |---|---|---|---|---|---|
  | 15 | 2.84 | 3.57 | -11.98 | -11.92 | 14.91 |
  | 30 | 2.71 | 3.61 | -17.41 | -17.46 | 14.91 |
  | 60 | 2.74 | 3.64 | -15.84 | -15.35 | 14.90 |
  | 120 | 2.75 | 3.67 | -15.09 | -14.47 | 14.90 |

  At 15 nH the choke no longer stands off the source at 0.8 GHz. The noise figure stays under
  the specification's 4.0 dB there, but S11 rises to about -12 dB. The run did not cover
  ff_cold, where S11 is already the worst with the bench's 60 nH, so the choke range above
  starts at 30 nH. CP is solved with the bench's 60 nH,
  which cancels part of the source capacitance at the bottom of the band.
- Every block is drawn. The extraction is capacitance only, so no resistance inside lna_bias is
  simulated either (its long gate bars and tracks carry DC and slow bias signals). The pair's gate resistance is a hand estimate (2.25 ohm a
  side), and the floorplan gives the Cc loop's wiring its resistance from length, width and sheet
  resistance without the via cuts (the single-cut stacks at lna_cross's gate pins add about
  0.4 ohm). No netlist carries the resistance of the wiring inside the core (its gate lines and
  source spines, about 2.8 ohm end to end, spread along the fingers) or the follower gate net's
  resistance in lna_sf (about 10.5 ohm a side from the coupling capacitor's top plate through the
  feed stacks, poly heads and straps). The follower's resistance adds to its own channel noise,
  which is about a quarter of F - 1 at ss_hot, so it is the larger of the two.
- Drawing lna_cross and lna_sf costs 0.095 dB of noise figure and 0.51 dB of gain at ss_hot,
  over the 0.05 and 0.3 dB that the design allowed (see Layout). It is listed in signoff/pending.
- The chokes' table above and the comparison page come from runs with only the core drawn, at the
  earlier design point (350 fF follower coupling, 161 fF of Cf).
- Mismatch was run at tt and ss_hot only, ten seeds each.
- The model's IIP3 leaves out the followers' nonlinearity at RF (their series comes from a DC
  sweep), the charge nonlinearity of the junctions, and the phase between the pair's and the
  followers' IM3, which the cascade adds in phase as the worst case. Its noise figure leaves out
  the gate resistance, the pair's gate bias and the chokes' loss.
- The wake-up at ss_cold (0.73 us) is above the 0.5 us that the power-down plan aimed at, since
  the follower coupling capacitor grew to 700 fF and lna_bias was drawn. The wake-up at code 000
  and ss_cold (0.89 us in `make modes`' toggle) is outside CI, and mismatch of the wake-up was run
  at tt only.
- lna_bias takes 31428 um^2, 60 percent of the IP's outline. Its rows are placed for matching and
  short loop nets, not for area, and each row's channel holds one track a net.
- Not run: pads and ESD, supply rejection, compression (P1dB) and blocking, and aging.
