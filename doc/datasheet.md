# LNA datasheet

The lna block is a differential low-noise amplifier for 0.8 to 1.8 GHz in SKY130, delivered as
hard IP. Its input is a common-gate pair whose gates are cross-coupled to the opposite sources by
capacitors. A feedback capacitor Cf runs from each drain to its own source, and a small CP sits at
each source. With Cf the input resistance becomes (1 + w^2 C^2 Rout^2) / (2 gm), so the pair can
run at about 1.3 times the gm of a plain 50 ohm common-gate match (Ito, Okada and Matsuzawa, "A
0.8-1.8 GHz Wideband Low Noise Amplifier with Capacitive Feedback", section III). The drains drive
res_high_po loads and, through AC coupling, lvt source followers into the mixer. A constant-gm bias
with start-up and a 3-bit trim sets the pair's current through a replica.

Every figure below names the run that made it and says where it comes from: the extracted core
(lna_core drawn and extracted by Magic, capacitance only, with lna_cross, lna_sf and lna_bias as
their schematics), the schematic, or the model. Unless a table says otherwise, the trim is at its
mid-scale code 100 and the figures are from `signoff run --release signoff/lna.toml` of
2026-12-23 with the core extracted.

## Block diagram

```
 100 ohm   +--------+    inp   +------------------------------+  dp  +-----------+  outp   mixer
 port ---->| balun  |---+----->| lna_core: pair M1 M2, Cf, CP |----->| lna_sf    |------>  4 kohm
           | (board)|   |  inn |  and the RL loads (drawn)    |  dn  | AC-coupled|  outn   100 fF
           +--------+---|----->|                              |----->| lvt       |------>  each
                        |      +------------------------------+      | followers |
                 choke  | x2                          | gp gn        +-----------+
            (board) to vss                            | gate resistance estimate ^    ^
                                +---------------------+--------+                 |    |
                                | lna_cross: Cc to the opposite|                 |    |
                                | source, gate bias from vbcg  |                 |    |
                                +--------------+---------------+                 |    |
                                               ^ vbcg                       vbsf |    | vnsf
                                      +--------+---------------------------------+----+--+
                            trim[2:0] | lna_bias: constant-gm, start-up, 3-bit trim      |
                                      +--------------------------------------------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | RF input, the sources of the pair. Each needs a choke to vss on the board, which carries the pair's DC current (0.93 mA at tt in the trim bench of the release run, extracted core). |
| outp, outn | output | RF output, the follower sources, for a mixer input of 4 kohm and 100 fF on each side (AC-coupled in the benches). |
| trim2, trim1, trim0 | input | Bias trim, binary, tied statically to vdd (1) or vss (0). The code 100 is mid-scale. |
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

Extracted core, trim 100. Min and max are over the four corners; typ is tt.

| Figure | Limit | Min | Typ | Max | Corner of the worst |
|---|---|---|---|---|---|
| Voltage gain, port to mixer load, lowest over the band (dB) | at least 11 | 14.28 | 15.97 | 17.75 | ss_hot |
| Gain at 1.2 GHz (dB) | | 16.79 | 18.05 | 19.37 | |
| Noise figure, highest over the band (dB) | at most 4.0 | 1.98 | 2.89 | 3.88 | ss_hot |
| S11, highest over the band (dB) | at most -7 | -18.01 | -16.99 | -13.06 | ss_hot |
| Rollett K, lowest over 0.1 to 10 GHz | above 1 | 23.2 | 24.5 | 26.0 | ss_cold |
| \|delta\|, highest over 0.1 to 10 GHz | at most 1 | 0.234 | 0.279 | 0.326 | ss_hot |
| Start-up after a 10 us supply ramp (us) | at most 2 | 0 | 0 | 0 | |
| Load drop, larger side (V) | at most 0.9 | 0.565 | 0.687 | 0.750 | ss_hot |
| Supply power (mW) | at most 16, at tt | | 12.14 | | |
| IIP3 at 0.8 GHz, model (dBm) | at least -12 | -0.68 | 2.87 | 3.34 | ss_cold |
| Model against transistors, gain at 1.2 GHz (dB) | at most 1 | 0.14 | 0.22 | 0.35 | ff_cold |
| Tone gain at 1.2 GHz, transient from a supply ramp (dB) | at least 11 | 16.78 | 18.04 | 19.36 | ss_hot |
| Pair current, each side, trim bench at code 100 (mA) | | 0.69 | 0.93 | 0.98 | |
| Pair current over 52/24 times the replica's | 0.9 to 1.1 | 0.997 | 1.005 | 1.010 | |
| Trim, pair current over the eight codes at tt (mA) | rising | | 0.72 to 1.10 | | |
| Trim, smallest step between codes (mA) | above 0 | 0.037 | 0.051 | 0.054 | ss_cold |
| Bias loops, lowest phase margin (deg) | at least 45 | 61.2 | | | ff_cold |
| Bias loops, lowest gain margin (dB) | at least 10 | 19.1 | | | ff_cold |

The gain at 1.2 GHz spreads 2.57 dB over the corners, against a stretch goal of 2 dB, which is
missed. The noise figure at tt meets the stretch row of 3.0 dB.

### Ten mismatch seeds

Same run, ten fixed seeds of the kit's mismatch on every device.

| Figure | Limit | tt | ss_hot |
|---|---|---|---|
| Gain, lowest (dB) | at least 11 | 15.71 to 16.14 | |
| S11, highest (dB) | at most -7 | -17.28 to -16.64 | |
| Start-up (us) | at most 2 | 0 in every seed | |
| Noise figure, highest (dB) | at most 4.0 | | 3.84 to 3.96 |
| Load drop (V) | at most 0.9 | | 0.735 to 0.784 |
| Pair current, sigma over mean | at most 0.04 | 0.029 | 0.025 |
| Follower current (mA) | 1.73 to 2.35 | | 1.90 to 1.98 |

The noise figure at ss_hot over mismatch has 0.04 dB to spare.

### Crossings

The specification's ranges also allow corners that the locked four leave out. `make crossings`
ran every bench once at five of them (doc/crossings.md, 2026-12-23, extracted core), and every
row held. The highest load drop, 0.806 V at slow transistors, low passives and 85 C, is kept as a
row in CI (signoff/lna_crossings.toml). The highest power, 14.5 mW, is at the hot crossings with
low passives. That run came before the model bench and before S11 was measured on a sweep with
the band's edges, so it holds no model figures, and its S11 reads up to 0.2 dB better than the
present bench would.

## Curves

The plots are generated by `make plots` (plots/draw.py) from `signoff sim` of 2026-12-23 with the
core extracted, and committed with their generator.

![Gain, noise figure and S11 against frequency](lna_gain_nf_s11.png)

![Rollett K and |delta| from 0.1 to 10 GHz](lna_stability.png)

![Pair current through and after the supply ramp](lna_startup.png)

![Pair current against trim code](lna_trim.png)

![The drawn core](lna_core_layout.png)

## The model beside the transistors

model/lna.py computes the input impedance (eq. 6), the gain (eq. 14), the noise factor (eq. 12)
and IIP3 of the paper's half circuit, with the output admittance 1/Rout + jwCo, the gate divider
a in G = gm (1 + a) + gmb, and the channel's gds beside C from drain to source. Its parameters
come from block simulations at each corner by the model bench (`python3 -m model.bench` under
signoff): gm and its first two derivatives from a DC sweep of the extracted core at the
amplifier's operating point, gmb and gds from two more sweeps, the channel noise of the core, the
drain admittance and the drain-to-source admittance with the sources held, the source admittance
with the drains held, the gate divider from the port, and the followers' gain into the mixer. The
figures are from `signoff sim signoff/lna.toml model` and `make noise-budget` of 2026-12-23,
extracted core.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gm, each side (mS) | 13.24 | 11.08 | 11.56 | 17.02 |
| Gate divider a | 0.879 | 0.905 | 0.902 | 0.841 |
| G = gm (1 + a) + gmb (mS) | 27.1 | 23.2 | 24.2 | 33.8 |
| gds (mS) | 0.66 | 0.57 | 0.54 | 0.75 |
| C, drain to source (fF) | 114.9 | 134.9 | 134.9 | 96.8 |
| CP, source to ground (fF) | 567.6 | 580.1 | 581.9 | 554.5 |
| Rout (ohm) | 740 | 861 | 823 | 623 |
| Co (fF) | 143.0 | 150.1 | 147.3 | 137.1 |
| Channel noise, S_id / (4 k T gm) | 1.44 | 1.60 | 1.39 | 1.38 |
| Follower gain into the mixer at 1.2 GHz (dB) | -2.11 | -2.07 | -2.07 | -2.38 |
| Gain at 1.2 GHz, model (dB) | 17.83 | 16.66 | 17.01 | 19.02 |
| Gain at 1.2 GHz, transistors (dB) | 18.05 | 16.79 | 17.16 | 19.37 |
| S11, highest, model (dB) | -16.82 | -12.64 | -13.62 | -19.69 |
| S11, highest, transistors from the same run's port (dB) | -16.88 | -12.65 | -13.64 | -18.87 |
| Noise figure, highest, model (dB) | 2.45 | 3.19 | 2.09 | 1.76 |
| Noise figure, highest, noise bench (dB) | 2.89 | 3.88 | 2.50 | 1.98 |
| Noise figure with only the pair's and the loads' noise (dB) | 2.34 | 3.11 | 1.99 | 1.61 |
| Followers, their sinks and gate bias, share of F - 1 (%) | 22.4 | 25.8 | 23.3 | 19.7 |
| IIP3 at 0.8 GHz, model (dBm) | 2.87 | 2.83 | -0.68 | 3.34 |

C is the drain-to-source admittance of the whole differential circuit, so the drain's coupling to
the opposite source counts against Cf. The model's S11 is taken with the bench's choke beside its
Zin, and the transistors' beside it is read from the port of the model bench's own run, where the
outputs see only the mixer. The sp bench also terminates the outputs in its 100 ohm second port,
which loads the followers and with them the drains, so it reads 0.1 to 0.4 dB lower. With that
port at 100 kohm the sp bench gives -16.88, -12.65 and -18.86 dB at tt, ss_hot and ff_cold, the
port run's figures (a one-off `signoff sim` of a copy of the deck, 2026-12-23, extracted core).

The model's noise figure is below the noise bench's by 0.44 dB at tt, 0.69 dB at ss_hot, 0.42 dB
at ss_cold and 0.22 dB at ff_cold. Eq. (12) counts the source, the pair's channel and Rout, and
nothing behind the drain. The noise budget (`make noise-budget`, doc/noise_budget.md) splits the
bench's noise by block at its worst point, 1.8 GHz at every corner. The followers, their current
sinks and their gate bias give 20 to 26 percent of the amplifier's own noise there, because their
noise is referred to the input through the drain's gain, which the output pole lowers at 1.8 GHz.
The gate-resistance estimate, the gate bias of the pair and the chokes' loss add 1.5 to 3 percent.
With only the pair and the loads counted, the transistors give 2.34, 3.11, 1.99 and 1.61 dB, which
is within 0.15 dB of the model at every corner, the model reading higher.

## Two-tone check of IIP3

`make twotone` (doc/twotone.md) drives the whole amplifier from the port with two equal tones at
800 and 804 MHz and takes IM3 from a coherent transform of one period of the spacing, at -35 and
-30 dBm a tone. The figures are from its runs of 2026-12-23 with the core extracted.

| Figure | tt | ss_hot |
|---|---|---|
| IM3 slope (dB/dB) | 3.05 | 2.92 |
| IIP3 from -35 / -30 dBm, transistors (dBm) | -4.87 / -5.03 | -5.97 / -5.80 |
| IIP3, model (dBm) | 2.87 | 2.83 |

The model reads 7.7 dB high at tt and 8.8 dB at ss_hot. A copy of the two-tone deck that takes
its output at the drains instead of the mixer load gives -1.50 dBm at tt (a one-off `signoff sim`,
2026-12-23, extracted core), so the followers cost 3.5 dB of IIP3, and the pair reads 4.4 dB below
the model. The model takes the power series of the drain current at a fixed drain voltage, so it
leaves out the drain's swing of about ten times the source's, and it leaves out the common-mode
path of the second-order current. How the 4.4 dB splits between the two was not run. The transistors clear the specification's -12 dBm by about
6 dB, and the row itself is judged on the model, as the specification sets it.

## Beside the plain cross-coupled stage

`make compare` (sweep/compare.py, doc/comparison.md) simulates three points on the schematic with
the core's wire estimate, all at the same load drop: the amplifier (boost 1.3, Cf 146 fF, the
schematic equal of the drawn core), the same pair without Cf, and the plain cross-coupled
common-gate stage (boost 1, 40 fingers, no Cf and no CP). The figures are from its run of
2026-12-23, schematic.

| Figure | Amplifier | Without Cf | Plain stage |
|---|---|---|---|
| Noise figure, highest, tt / ss_hot / ss_cold (dB) | 2.80 / 3.67 / 2.34 | 2.66 / 3.43 / 2.20 | 2.96 / 3.76 / 2.50 |
| Noise figure, model, tt / ss_hot / ss_cold (dB) | 2.39 / 3.05 / 1.97 | 2.44 / 3.11 / 2.02 | 2.73 / 3.49 / 2.28 |
| Gain, lowest, tt / ss_hot / ss_cold (dB) | 16.32 / 14.90 / 15.42 | 19.86 / 19.45 / 19.90 | 19.69 / 19.20 / 19.66 |
| Gain, lowest, model (dB) | 16.21 / 14.84 / 15.35 | 19.59 / 19.24 / 19.68 | 19.49 / 19.04 / 19.49 |
| S11, highest, tt / ss_hot / ss_cold (dB) | -18.84 / -13.85 / -15.26 | -12.25 / -12.62 / -12.44 | -14.37 / -14.10 / -14.46 |
| S11, model (dB) | -18.03 / -13.15 / -14.52 | -12.54 / -12.56 / -12.54 | -13.98 / -13.36 / -13.87 |
| Pair current, each side, tt / ss_hot / ss_cold (mA) | 0.932 / 0.934 / 0.749 | 0.932 / 0.934 / 0.749 | 0.719 / 0.719 / 0.578 |
| Supply power, tt / ss_hot / ss_cold (mW) | 12.14 / 10.49 / 8.13 | 12.14 / 10.49 / 8.13 | 11.37 / 9.79 / 7.57 |

The pair at a boost of 1.3 without Cf is no longer matched: S11 rises to about -12.5 dB at every
corner. Cf brings it back to -13.85 dB at the worst corner and to -18.8 dB at tt. It costs 0.14 to
0.24 dB of noise figure and 3.5 to 4.6 dB of gain at the same current. Against the plain stage,
which draws 23 percent less pair current for the same drop, the amplifier has 0.09 to 0.16 dB
less noise, a better match at tt (-18.8 against -14.4 dB) and a slightly worse one at ss_hot
(-13.85 against -14.10 dB), and 3.4 to 4.3 dB less gain.

The model follows the transistors in gain within 0.3 dB at all nine points, and in S11 within
0.9 dB of the sp bench, whose output port loads the followers. In noise it ranks the points differently. Eq. (12) has Cf lowering the noise figure by
about 0.05 dB, while the transistors have it raising the noise figure by 0.14 to 0.24 dB. Cf lowers the
drain's gain by 3.5 to 4.6 dB, and the followers' noise, which eq. (12) leaves out, is referred to
the input through that gain. So the model holds where the pair and its loads set the noise, and
it does not hold for the trade that Cf makes against the followers.

## Known limits

- The balun is ideal and lossless, the chokes are 60 nH with Q = 15 across the band, a series
  loss bypassed at DC and 1 ohm of DC resistance, and the mixer is 4 kohm (noiseless) parallel
  100 fF behind 100 pF. A real balun's loss adds to the noise figure one for one.
- A smaller choke raises the noise figure and spoils the match at the bottom of the band, where
  the choke no longer stands off the source. `make chokes` (2026-12-23, extracted core) gives:

  | Choke (nH) | NF tt (dB) | NF ss_hot (dB) | S11 tt (dB) | S11 ss_hot (dB) | Gain ss_hot (dB) |
  |---|---|---|---|---|---|
  | 15 | 3.20 | 4.06 | -11.27 | -10.01 | 14.29 |
  | 30 | 2.88 | 3.85 | -18.48 | -14.21 | 14.28 |
  | 60 | 2.89 | 3.88 | -16.99 | -13.06 | 14.28 |
  | 120 | 2.91 | 3.90 | -15.96 | -12.49 | 14.28 |

  At 15 nH the noise figure at ss_hot exceeds the specification's 4.0 dB, so the choke must be
  30 nH or more. CP is trimmed for 60 nH, which cancels part of the source capacitance at the bottom
  of the band.
- Only lna_core is drawn. lna_cross, lna_sf and lna_bias are schematics with estimated wire loads
  and MIM bottom plates, and the pair's gate resistance is a hand estimate (2.94 ohm a side). The
  extraction is capacitance only, with no resistance or inductance of the wiring.
- Mismatch was run at tt and ss_hot only, ten seeds each.
- The model's IIP3 leaves out the followers, the drain's swing and the common-mode path of the
  pair's second-order current, and the two-tone check ran at tt and ss_hot only.
- Not run: pads and ESD, a power-down mode, supply rejection, compression (P1dB) and blocking, and
  aging.
