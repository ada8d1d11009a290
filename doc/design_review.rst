Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and
the plan. They worked concrete cases by hand from eqs. (6), (9), (10), (12) and (14) of Ito,
Okada and Matsuzawa, "A 0.8-1.8 GHz Wideband Low Noise Amplifier with Capacitive Feedback", and
from the kit's model files. A second reading of the plan against the specification added SR1 and
SR2. The first cut was then reviewed from simulation (R1 to R8), with the project's benches and
independent ones that agreed within 0.01 dB, and the revised plan once more by reading and hand
calculation (C1 to C5). A review of the noise-margin plan and the power-down plan added D1 to D5,
and a review of the plan to draw the other blocks E1 to E5. Drawing lna_bias added E6. Every finding below changed the plan, and the last column names the row,
bench or run that now covers it. Rows named as ``spec:ROW`` are rows of ``signoff/lna.toml``
(the locked limits and the project's own rows), ``crossing:ROW`` rows are in
``signoff/lna_crossings.toml``, and ``core:``, ``cross:``, ``sf:`` and ``bias:`` rows in ``signoff/core.toml``,
``signoff/cross.toml``, ``signoff/sf.toml`` and ``signoff/bias.toml``. Figures in the last two groups come from ``signoff run`` of 2026-12-23 with
the core extracted, those of E2 to E5 with lna_core, lna_cross and lna_sf extracted, and those of
E6 and the lna_bias parts of D3, D4, E2 and E3 from runs of 2026-12-24 with all four blocks
extracted, unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Tag
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - The noise budget was closed at typical. At ss_hot the devices run at 358 K against a
       290 K source, gm is 15 percent low and Rout and the MIMs are high, so the plan's own
       point gave 4.2 to 4.7 dB after extraction.
     - high
     - The budget is closed at ss_hot and 1.8 GHz. The noise bench takes the source at 290 K
       at every corner (noiseless port resistor, F = 1 + inoise^2 / (4 k 290 K RS)).
     - spec:nf at ss_hot (noise bench): 3.64 dB with the core extracted at the boost of 1.7
       (``signoff run --release`` of 2026-12-23)
   * - DR2
     - Under the 0.9 V drop a gm boost of 1.5 lowers Rout and raises the load term, so the
       paper's boost is not the optimum.
     - high
     - The sizing script prints NF against boost (1.1 to 1.5) at ss_hot and 1.8 GHz under the
       drop at 85 C. With the kit's gamma of about 1.5 the table spans only 0.13 dB (eq. (12)
       on the gm/ID tables, ``make sizing``, not a circuit simulation); the first cut runs
       near 1.2 at tt.
     - ``make sizing``; spec:nf
   * - DR3
     - gm follows 1/RB, so the match moves with the resistor corner: S11 near -6.8 dB at
       ss_hot and 1.8 GHz.
     - high
     - The match is centred for the passive corners. CP is sized from the input admittance with
       the device capacitances and the choke counted (a 6 fF trim at the re-centred point).
     - spec:s11 at every corner; spec:s11_mismatch
   * - DR4
     - The load drop is (gm RL) / (gm/ID) and rises when hot: 0.86 to 0.90 V at ss_hot and
       above 0.9 V at the hot crossings with low passives.
     - high
     - The drop is budgeted at 85 C (0.7 V at tt). The hot crossing with slow transistors and
       low passives is kept as a row (SR2).
     - spec:load_drop; crossing:load_drop_slow_lowres_hot
   * - DR5
     - The bench choke's series loss carried the pair's DC current and shifted its sources, so
       the benches biased the pair unlike silicon.
     - medium
     - The choke holds Q = 15 across the band with its series loss bypassed at DC and 1 ohm of
       DC resistance. The dc bench prints the pair current over N times the replica current.
       The replica's own drain voltage turned out to matter more than the choke (see the design
       failures), and the replica now copies the pair's drain voltage.
     - spec:pair_ratio (0.9 to 1.1)
   * - DR6
     - A model with a real Rout reads 2 dB high at 1.2 GHz, and an ideal gate divider another
       0.8 to 1.7 dB.
     - high
     - The model takes Co, the gate divider and the follower gain from block simulations. It
       also needed the channel's gds from drain to source, beside C, to get the input
       conductance right (see the design failures). Model against transistors at 1.2 GHz: 0.14
       to 0.35 dB over the corners.
     - spec:model_agreement; spec:model_gain; tests/test_model.py
   * - DR7
     - "Settled within 2 percent" passed a dead loop at 0 us and failed a loop that settled
       during the ramp.
     - high
     - startup_us is max(0, t - end of ramp), and a final current under half the design value
       prints 999. The measurement has its own tests.
     - spec:startup; spec:startup_mismatch; the planted start-up fault; tests/test_measure.py
   * - DR8
     - The output pole moves with the passive corners, so the gain spread misses the stretch
       goal and the follower noise rises at 1.8 GHz.
     - medium
     - Everything on the drain except Cf is kept small (pair Cdb, the follower input through
       its coupling capacitor, the drain wiring and the capacitor's bottom plate). The followers
       get current for noise. With lna_sf drawn, the coupling capacitor went from 350 to 700 fF,
       because the drawn gate net's wiring divided the signal more than the larger bottom plate
       costs on the drain.
     - stretch rows gain_1g2_lowest and gain_1g2_highest (goal gain_spread_db); spec:gain
   * - DR9
     - The model's IIP3 leaves out the followers and the drain swing.
     - medium
     - A two-tone transient of the transistors checks it once, outside CI. It gives -4.9 dBm
       at tt and -6.0 dBm at ss_hot against the model's 2.9 and 2.8 dBm. The followers cost
       3.5 dB of that at tt.
     - make twotone, doc/twotone.md; the datasheet
   * - DR10
     - The gate resistance allowed in the budget could not be checked: the kit model has none
       and the extraction is capacitance only.
     - low
     - Superseded by SR1: the estimate now sits in the simulated netlist.
     - spec:nf (noise bench)
   * - SR1
     - With no gate resistance in any simulated netlist, an extracted 3.98 dB would pass while
       the budgeted gate resistance makes it 4.08 dB.
     - medium
     - A noisy resistor at each gate of the pair, computed from the fingers and contacts. It
       first sat in lna_cg (2.7 ohm, 3.657 to 3.685 dB at ss_hot on the schematic), and now
       sits in the parasitic file between the core and lna_cross (R3), so that it stays with
       the extracted core.
     - spec:nf (noise bench); R3
   * - SR2
     - The locked corners pair slow transistors with high resistors only. Slow transistors at
       85 C with low resistors raise gm by about 1.4 while gm RL stays fixed, gm/ID falls, and
       the drop was estimated at 0.94 V.
     - high
     - The crossing (ss, 1.62 V, 85 C, res and cap low) is a corner of its own configuration
       with the load-drop row, run in CI. The first cut is sized for it: 0.827 V there against
       0.776 V at ss_hot (``signoff run`` of both configurations, 2026-12-23, schematic).
     - crossing:load_drop_slow_lowres_hot
   * - R1
     - Ten seeds at ss_hot spread the pair current 0.70 to 0.92 mA (sigma 7.8 percent), the noise
       figure 3.56 to 3.95 dB and the drop up to 0.870 V. The replica was three 2 um fingers and
       the loop devices single fingers.
     - high
     - The constant-gm devices are long and wide (L = 1.2, 16 times the area), the mirror pfets
       L = 1, and the replica one-finger devices (22 at the kept point). Spread 2.4 percent at
       tt and 2.1 at ss_hot; noise figure over the seeds 3.62 to 3.71 dB; drop at most 0.824 V
       (release run of 2026-12-23, extracted core).
     - spec:pair_current_spread (tt, ss_hot); spec:nf_mismatch; spec:load_drop_mismatch
   * - R2
     - The first cut sat below the noise optimum, and Cf cost noise there.
     - high
     - ``make sweep`` writes the table of design points over the boost and the net feedback C
       (doc/design_sweep.md) and extracts the three best. The design is re-centred at the boost
       of 1.7 (68 fingers, 145 fF of net C, the drawn Cf less the layout's own drain-source C).
       Extracted: 3.64 dB at ss_hot, 2.74 dB at tt (release run of 2026-12-23).
     - ``make sweep``; spec:nf; spec:nf_mismatch
   * - R3
     - The gate-resistance estimate sat inside lna_cg, and LVS refuses ideal elements.
     - high
     - The gates are ports of the core, Cc and the gate bias form lna_cross, and the estimate
       (2.25 ohm at 68 fingers, from the drawn fingers) sits in netlist/lna_parasitics.spice
       between them. At the former 52 fingers (2.94 ohm) it cost 0.035 dB at ss_hot (3.848 dB
       with 1 mohm, 3.883 dB with the estimate, noise bench, extracted core).
     - core:lvs; the noise runs in the design failures
   * - R4
     - No bench showed the margins of the bias's two feedback amplifiers; a supply step rang vbcg
       at ff_cold.
     - medium
     - The loop bench opens each loop by Tian's method between two lna_bias pins that lna
       joins. The equalizer needed a Miller capacitor. Phase margin 61 degrees and gain margin
       19 dB at worst (ff_cold).
     - spec:loop_pm_replica, loop_gm_replica, loop_pm_equalizer, loop_gm_equalizer
   * - R5
     - Nothing stepped the trim, so a dead or non-monotonic code would pass.
     - medium
     - The trim bench starts the amplifier at each code from a supply ramp. Smallest step
       0.037 mA (ss_cold), range 0.27 to 0.40 mA over the corners.
     - spec:trim_monotonic
   * - R6
     - The follower feed pfet had 2 mV over its VDSsat at ss_hot.
     - medium
     - The follower gate bias resistor is 14 percent lower, which gives XPFOL 64 mV and the sinks
       51 mV at ss_hot. Follower current 1.90 to 1.98 mA over ten seeds at ss_hot.
     - spec:follower_current
   * - R7
     - The start-up pull-up fell in a model bin that fails ngspice's model check at ss.
     - low
     - Four L = 5 devices in series. The dc bench ran with the check on at the four corners.
     - the run recorded in the design failures
   * - R8
     - Three crossings were unrun or unnamed.
     - medium
     - ``make crossings`` runs every bench at five crossings (doc/crossings.md). It found the
       start-up circuit left on at ff, -40 C, high passives, which was mended. The slow, hot,
       low-passive drop stays a row in CI.
     - doc/crossings.md; crossing:load_drop_slow_lowres_hot
   * - C1
     - A rule that only asked for the lowest noise figure with S11 of -10 dB would drive Cf to
       zero, and S11 was to be swept at two corners only.
     - high
     - Only matched points are candidates, Cf never under eq. (10), S11 at all four corners;
       the points without Cf and the plain stage stay in the table for comparison.
     - doc/design_sweep.md; spec:s11; spec:s11_mismatch
   * - C2
     - Buying a 2.5 percent spread with current would push the power past 16 mW.
     - high
     - The target is 4 percent, reached by area; the bias costs 0.67 mW more. Power 13.43 mW at
       tt (release run of 2026-12-23).
     - spec:pair_current_spread; spec:power
   * - C3
     - A model fault patched into lna_cg would leave the extracted core as it was.
     - medium
     - The model fault sits in lna_cross, which was then still a schematic: one Cc returned to
       its own source. The model's lowest gain falls to 9.84 dB at ss_hot (the fault's run in
       ``signoff run --release`` of 2026-12-23, extracted core). lna_cross is drawn now, and the
       fault patches its netlist and its layout script alike (D4).
     - tests/faults/cc_own_source.patch, which fails spec:model_gain
   * - C4
     - A core S11 bench with a fixed pair current would not let gm follow RB.
     - medium
     - core_sp is the whole amplifier's sp deck with only the core extracted. S11 -15.84,
       -15.35, -16.22 and -12.57 dB at tt, ss_hot, ss_cold and ff_cold (band edges included).
     - core:s11
   * - C5
     - A layout fault that only adds drain wiring moves no row.
     - low
     - The planted slip returns one Cf unit a side to the opposite source in the layout script,
       which LVS refuses.
     - core:lvs under tests/faults/cf_opposite_source.patch
   * - D1
     - The net drain-to-source C that the model bench measures lies 28 to 35 fF below the drawn
       Cf, because the drain also reaches the opposite source through Cgd and Cc. A Cf axis at a
       quarter of the matched value leaves a net C near zero, which is the Cf-free pair with more
       gm, so the sweep would keep a point that is not this amplifier.
     - high
     - The sweep's Cf axis is set on the net C. Candidates are the boosts (1.5 to 1.8) at which
       the same pair without Cf misses S11 of -10 dB at some corner or seed. There the net C steps
       from the least value that holds -10 dB at every corner and seed to the matched value, with
       CP re-solved; points that would need a negative CP, the Cf-free twins and the plain stage
       are for comparison only. The kept point has 145 fF of net C at a boost of 1.7, whose
       Cf-free twin reads -8.58 dB at ff_cold. The product's own point is drawn beside the
       three best steps, with the CP it needs on the sweep's terms (14 fF).
     - doc/design_sweep.md (net C and the twin's S11 beside each candidate); spec:s11 and
       spec:s11_mismatch (worst -12.57 dB at ff_cold, -15.64 dB over the seeds at tt); the
       datasheet's comparison with the pair without Cf
   * - D2
     - Wake-up from power-down is slew-limited: about 9 pF on vbcg and the Cc gate nodes must
       rise by 0.75 V from at most 7 uA, and the follower mirror's gate (about 13 pF) from 13.5 uA,
       so it would take 1 to 2 us.
     - high
     - Wake-up is budgeted as charge over restoring current for every node that power-down
       moves. While an RC timer holds hold high (power-down and about 0.3 us after en rises),
       the replica amplifier's tail runs at sixteen times its current, the equalizer's at four
       times and the follower mirror at eight times with a matching diode. The boost fingers'
       switches sit on their drains, so that idle they leave the small-signal loops as they
       were. The datasheet's power-down section gives the budget.
     - spec:wake_up at the four corners and spec:wake_up_mismatch over ten seeds at tt
       (powerdown bench); ``make modes``' toggle at code 000 and ss_cold (0.75 us, the three RF blocks extracted); the four
       loop rows (lowest 61.2 degrees and 19.3 dB at ff_cold)
   * - D3
     - Once lna_bias and lna_sf are drawn, the dc bench's instance paths and the loop bench's
       renamed device terminals stop resolving, and with them the drop and loop rows.
     - medium
     - The dc and loop benches read ports and labelled nets only. Each loop's break point and
       the replica's sources are pairs of lna_bias pins that lna joins, and both benches write
       lna's body with sense sources or breaks between them. The noise budget, outside CI,
       takes each block's share by its instance in the top level (E5).
     - tests/test_bench_top.py holds both decks to lna's body; spec:pair_ratio,
       pair_current_spread, follower_current and the four loop rows, with every block extracted
   * - D4
     - Once a block is drawn, a fault patched into its netlist changes only the LVS reference, so
       it no longer reaches the row that it should fail.
     - medium
     - A fault in a drawn block patches both its netlist and its layout script, and its build
       step (``make layout``) draws the slip. The model fault returns all four units of one Cc
       of lna_cross to its own source in both, so the layout still passes LVS against the
       patched netlist and the extracted block carries the slip into the model bench. Each drawn
       block also has a layout fault of its own that LVS refuses (core: a Cf unit on the other
       source; lna_cross: a via of the channel crossing landed on the other source's track;
       lna_sf: a coupling MIM with its plates swapped; lna_bias: the joins of neighbouring
       resistor heads drawn on the opposite heads). The start-up fault (XSKICK's gate on vss) and
       the power-down fault (XDPG's gate on vdd) patch lna_bias's netlist and its drawn rows in
       layout/lna_bias_params.tcl alike, so LVS still passes and the slip reaches the extracted
       bias.
     - spec:model_gain under tests/faults/cc_own_source.patch (fails at ss_hot and ss_cold);
       core:lvs, cross:lvs, sf:lvs and bias:lvs under their layout faults; spec:startup (999)
       and spec:off_current (487 uA at tt) under their faults, each rebuilt by ``make layout``
   * - D5
     - An off-current row at the locked corners misses the leakiest case, ff at 1.98 V and 85 C.
     - medium
     - The off current there is a row of signoff/lna_crossings.toml on a short bench without the
       tone (powerdown_off), at the same 1 uA, with low passives.
     - crossing:off_current_fast_hot at ff_hot_lowres
   * - E1
     - Wake-up is also limited by each pair gate's RC. The gate charges from vbcg through 21 kohm
       into Cc and Cgs (about 4.6 pF), so settling to 2 percent of the pair current takes about
       6.3 time constants, 0.63 to 0.75 us, however fast vbcg is restored.
     - high
     - A path around each gate resistor acts only while hold is high: an lvt switch in
       lna_cross from each gate node to vbcg. A standard nfet sat near threshold at ss_cold
       and let the gates lag vbcg by 130 mV. Lowering the resistor to 5 kohm instead would have
       cost 0.027 dB of noise figure at ss_hot (3.645 to 3.672 dB, noise bench, extracted core).
       The loop's own restart from a supply step was measured once (0.34 to 0.48 us over the
       corners) and is in the wake-up budget.
     - spec:wake_up and spec:wake_up_mismatch (powerdown bench); the datasheet's wake-up budget
   * - E2
     - A configuration that lists one drawn block simulates every other block from its
       schematic, so a block's own row would be judged beside a core that the product no longer
       has (the single wide pair device runs about 7 percent hot at ss_hot), and core_sp would
       lose the Cc bottom plates once lna_cross is drawn.
     - medium
     - Every configuration that simulates the amplifier lists every drawn leaf with its layout:
       lna.toml, lna_crossings.toml, core.toml, cross.toml, sf.toml and bias.toml, and the
       outside-CI configurations through their include of lna.toml. All four leaves are now
       drawn, so no row is judged beside a schematic block. A block's own row names that block,
       and the other blocks' DRC and LVS run again in its configuration.
     - the [library] and [[cell]] lists of every configuration in signoff/; core:s11,
       cross:nf, sf:gain and bias:startup
   * - E3
     - One multi-finger instance keeps the width error of the corner shift, because the kit
       scales it with the instance's total width while Magic extracts single fingers.
     - medium
     - lna_cg, lna_sf and lna_bias write one instance per drawn finger (lna_cg as a 17-finger
       unit used four times a side, lna_bias's constant-gm pair as a two-finger unit). The
       schematic and the extraction agree to every printed digit at the four corners on the pair
       current, the pair ratio, the follower current, the supply power and vbcg, vbsf and vnsf;
       the old single device ran 5.9 percent hot at ss_hot, 8.1 percent hot at ss_cold and 8.0
       percent cold at ff_cold. With lna_bias drawn the pair current moves by less than 0.01
       percent at every corner against its per-finger schematic, and the per-finger schematic
       moved it by 0.13 percent or less against the old one.
     - ``signoff sim signoff/lna.toml dc supply`` at the four corners with lna_bias extracted
       and as its schematic, and with and without ``--schematic``, recorded in the design
       failures; tests/test_bias_layout.py holds lna_bias's drawn rows to its netlist finger by
       finger
   * - E4
     - The Cc loop's wiring has resistance that no netlist carried, about 0.01 dB of noise
       figure per ohm at ss_hot.
     - low
     - layout/floorplan.py places the blocks from layout/floorplan.toml and writes the wiring
       between them into the parasitic file: every wire's capacitance from its length and width
       with the kit's area and fringe values, and for the Cc loop's gate and source nets also
       its resistance from the kit's sheet resistance, in series beside the gate-resistance
       estimate, including the drawn segments inside lna_cross. Via cuts are not counted.
     - ``make floorplan-check`` in CI; spec:nf and spec:nf_mismatch with the wiring in place
   * - E5
     - The noise budget grouped devices by instance path, which fails once lna_sf is extracted.
     - low
     - Each block's share is taken by its instance in the top level (the core split into pair
       and loads by device kind), and the split inside lna_sf comes from a second run with every
       block as its schematic, which the generated page names as such.
     - ``make noise-budget`` (doc/noise_budget.md); tests/test_budget.py
   * - E6
     - The bias's loops and its start-up have nodes that carry only a few femtofarads in the
       schematic. On the first cut of lna_bias, where every net that reached two channels ran
       to a spine at the block's edge, the start-up's kick node carried 69 fF and the replica
       amplifier's mirror nodes about 80 fF. The loop started 0.1 to 0.3 us late, the wake-up
       read 1.19 us at ss_cold against the 1 us row, and the replica loop lost 22 degrees of
       phase margin at tt.
     - high
     - The amplifiers' n and p rows, and the start-up's pull-up and its sense and kick devices,
       stand in neighbouring rows, and a net that reaches only two neighbouring channels
       crosses the row between them on a short metal4 line of its own. kick fell to 17 fF and
       the mirror nodes to about 20 fF. The wake-up is 0.39 to 0.68 us over the corners and the
       replica loop's margin 73.6 degrees or more.
     - spec:startup, spec:wake_up and the four loop rows with every block extracted;
       bias:startup
