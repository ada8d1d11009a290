Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and
the plan. They worked concrete cases by hand from eqs. (6), (9), (10), (12) and (14) of Ito,
Okada and Matsuzawa, "A 0.8-1.8 GHz Wideband Low Noise Amplifier with Capacitive Feedback", and
from the kit's model files. A second reading of the plan against the specification added SR1 and
SR2. Every finding below changed the plan, and the last column names the row, bench or run that
now covers it. Rows named as ``spec:ROW`` are rows of ``signoff/lna.toml`` (the locked limits and
the project's own rows); ``crossing:ROW`` rows are in ``signoff/lna_crossings.toml``.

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
     - spec:nf at ss_hot (noise bench); the extracted figure is added when the core is drawn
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
     - The match is centred for the passive corners. CP was cut to a 34 fF trim once the device
       capacitances and the choke were counted, which also helps noise at 1.8 GHz.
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
       DC resistance. The dc bench prints the pair current over 16 times the replica current.
       The replica's own drain voltage turned out to matter more than the choke (see the design
       failures), and the replica now copies the pair's drain voltage.
     - spec:pair_ratio (0.9 to 1.1)
   * - DR6
     - A model with a real Rout reads 2 dB high at 1.2 GHz, and an ideal gate divider another
       0.8 to 1.7 dB.
     - high
     - The model takes Co, the gate divider and the follower gain from block simulations.
     - spec:model_agreement, when the model lands (pending)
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
     - Everything on the drain except Cf is kept small (pair Cdb, follower input through a
       350 fF coupling capacitor, 15 fF of wiring and bottom plate). The followers get current
       for noise.
     - stretch rows gain_1g2_lowest and gain_1g2_highest (goal gain_spread_db); spec:gain
   * - DR9
     - The model's IIP3 leaves out the followers and the drain swing.
     - medium
     - A two-tone transient of the transistors checks it once, outside CI.
     - make target with the model (pending)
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
     - A noisy 2.7 ohm resistor at each gate of the pair in lna_cg, from 48 fingers of
       2 um x 0.15 um poly (48.2 ohm/sq) contacted at both ends (152 ohm per licon). At ss_hot
       it adds 0.015 to F (3.657 to 3.685 dB, noise bench with the resistors set to 1 mohm and
       at 2.7 ohm, schematic). It must stay when the extracted core is substituted,
       which is listed with the layout.
     - spec:nf (noise bench); pending item layout
   * - SR2
     - The locked corners pair slow transistors with high resistors only. Slow transistors at
       85 C with low resistors raise gm by about 1.4 while gm RL stays fixed, gm/ID falls, and
       the drop was estimated at 0.94 V.
     - high
     - The crossing (ss, 1.62 V, 85 C, res and cap low) is a corner of its own configuration
       with the load-drop row, run in CI. The first cut is sized for it: 0.827 V there against
       0.776 V at ss_hot (``signoff run`` of both configurations, 2026-12-23, schematic).
     - crossing:load_drop_slow_lowres_hot
