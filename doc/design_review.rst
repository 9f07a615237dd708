.. ------------------------------------------------------------------------------
.. design_review.rst    design review findings and their coverage
.. ------------------------------------------------------------------------------

=========================
mote-nuller design review
=========================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was sized, by working concrete cases
through it (headroom, range, stability and start-up at the worst corner, the
phase sequences and the CPU time of the longest run) and by recomputing its
budgets. Each finding below names its failing case, its severity, the fix and
the test or run that covers it.

The first round of findings is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A bit-true second-order single-bit loop at OSR 64 gives 70 dB at -6 dBFS,
       so the SNDR row of 74 dB fails before any circuit error.
     - high
     - Resonator T-network from the second integrator to the first summing node
       puts the NTF zeros at wB/sqrt(3) (73.5 dB ideal). Thermal noise aims at
       16 uVrms. The limit stays.
     - tests/test_coefficients.py (plain loop 70 +/- 1 dB, resonator loop
       73.5 +/- 1 dB); model/coefficients.py prints sqnr_db
   * - DR2
     - A single gated nulling amplifier integrates the summing-node ripple
       (dV1/dt)/wu only in its own phase. A -6 dBFS sine folds about 1 mVrms
       into the band, and DC inputs whose pattern does not divide 16 clocks gain
       millivolts of offset.
     - high
     - Two nulling amplifiers in ping-pong share Chm, so the summing node is
       sensed without a gap.
     - project rows gating_0p45 and gating_0p5625 (modulator.vx_mean_uv at most
       25 uV)
   * - DR3
     - 2 pF hold capacitors give a 1.2 to 1.9 MHz auto-zero loop and 17 to
       22 uVrms of folded noise.
     - high
     - Chn of 8 pF each side, a 0.4 MHz auto-zero loop.
     - noise bench (folded part from the auto-zero bandwidth it measures);
       null_ac prints f_az_mhz
   * - DR4
     - An undegenerated auxiliary pair has under 0.1 V of overdrive at ss_cold,
       so the injected cases saturate it.
     - high
     - Both auxiliary pairs are degenerated with res_high_po for +/-20 mV at the
       input with at most 70% of the tail steered at ss_cold.
     - offset_injected at every corner; the correction range of section 2
   * - DR5
     - A sub-path crossover of 48 to 190 kHz meets the 150 kHz loop crossover of
       the gain-100 bench, which then rings.
     - medium
     - f_c below 50 kHz by Chm of 25 pF each side and alpha1 of 0.03.
     - subpath_stability row; the offset bench's settled output
   * - DR6
     - 14 modulator runs at 8 minutes and 45 offset runs at 3 minutes exceed the
       CI time on 2 cores.
     - medium
     - CPU limits per run (modulator 4 min, offset 1.5 min), one agreement run per
       input, faults aimed at short benches.
     - `minutes` on every bench; CPU times in the README
   * - DR7
     - The second integrator's closed-loop pole (R2/(R2 + Rz)) GBW adds 40 ns of
       loop delay at 10 MHz GBW.
     - medium
     - int2_ota GBW of 30 MHz or more.
     - project row int2_gbw (int2_ac.gbw_mhz)
   * - DR8
     - With b = 1 the second integrator swings 1.6 to 1.9 V differential, past
       the output range, and a clamp costs 15 dB.
     - medium
     - b = 0.35 and a = 0.3, checked at the RC corners (peak 0.55 V a side at
       RC -24%).
     - model/coefficients.py swing table and its test; project row int2_swing
       (modulator.v2_peak_mv)
   * - DR9
     - An SR latch driving the DAC moves each DAC edge by tau ln(V1/vin). Each
       nulling output node jumps between the Chn and Chm levels at every phase
       change.
     - medium
     - A retiming latch on a fixed delayed clock drives the DAC, and the
       coefficients absorb its delay. Nulling output nodes are kept small.
     - comparator bench (t_dec_1mv_ns, t_dec_1uv_ns, t_fixed_*); offset_injected
       opposite-sign cases

2. Second round
===============

A second reading of the plan gave five more cases, each checked by the shortest
simulation that shows it.

The second round is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At +0.45 V (pattern 1110) every 20 ns non-overlap gap meets the same bit.
       Neither amplifier senses in the gap, so about 96 uV of input offset can
       arise that no row sees.
     - high
     - phase_drv keeps the outgoing amplifier correcting through the gap and
       hands over break-before-make at the next phase's rising edge.
     - project row gating_0p45 at all four pattern alignments (ph_shift 0 to 3)
   * - R2
     - The resonator resistor carries the comparator's offset to the input
       (offset times Rin/Rres) at DC.
     - high
     - Budgeted at 8 uV (1 mV of comparator offset, Rin/Rres = 0.0077); the
       comparator's input pair is sized for it.
     - project row comparator_offset (8 mismatch samples at every corner)
   * - R3
     - DAC switch mismatch makes the two DAC levels asymmetric.
     - high
     - Budgeted at 5 uV, which sets the switches' on-resistance and size.
     - project row dac_offset (8 mismatch samples at every corner)
   * - R4
     - The offset budget left out the noise gain of 2 of the summing-node terms.
     - high
     - Summing-node terms are doubled in the budget, total 45 uV.
     - project row offset_modulator (offset.vos_mod_uv)
   * - R5
     - The gain-100 bench's 10 kohm source hides a switch-kick current that the
       100 kohm of the modulator turns into offset.
     - high
     - The offset bench measures the mean differential current into osota's
       inputs and adds it times Rin to vos_mod_uv.
     - project row offset_modulator

3. Third round, on the first landed circuit
===========================================

The landed netlists and benches were read, and each case below was confirmed
by a short run at one corner. Each was fixed at its cause, or is listed on the
pending list, and is kept as a row of the project's own configuration.

The third round is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - Charge sharing onto Chm at each handover. offset_injected at ss_cold read
       35 uV for equal-sign offsets and 19 uV for opposite signs. Each incoming
       nulling output (about 85 fF) joined Chm from its auto-zero level, up to
       0.5 V away, and the sub-path cancels that charge only through a standing
       input error of Q/(gm2 Tph).
     - high
     - A pair of unity-gain followers (pre_buf) copies Chm, and four more
       switches bring the incoming amplifier's outputs to the Chm level in the
       gap before its correction (windows PCA and PCB from phase_drv). The term
       is budgeted from the bench at 6 uV at the node.
     - offset_injected and the project rows offset_injected_modulator and
       offset_injected_budget at every corner, all four signs at 10 mV and at
       4 mV; planted fault precharge_swapped
   * - L2
     - The injected cases were held at the OTA input only, and the same run
       gave 70 uV at the modulator input.
     - high
     - Project rows on offset_injected.vos_mod_uv at most 50 uV, at 10 mV and at
       the budget's 4 mV.
     - offset_injected_modulator, offset_injected_budget
   * - L3
     - Noise missed at ff_hot (26.7 uVrms). The folded term took kT at 300 K and
       held each sample for a whole period, and amplifier B's flicker noise was
       counted unzeroed.
     - high
     - The bench prints each term from the .noise contributions, takes kT at
       the corner's temperature, holds the ping-pong samples for half a period,
       applies the auto-zero high-pass with its formula and prints the removed
       part. The nulling amplifier's auxiliary pair has one common-mode tail.
       Its input pair was made three times wider and then returned to its
       first width (F1).
     - noise at every corner; project row noise_unlisted
   * - L4
     - Sub-path stability was not shown. f_c from the measured figures is 56
       to 89 kHz, and subpath_pulse read zero by construction.
     - high
     - subpath_ac measures the sub-path's loop gain in the gain-100 loop, and
       subpath_pulse runs with 10 mV injected offsets and prints its peak and
       settling after the last pulse. The margin is 75 deg or more, because the
       gain-100 loop closes at 235 to 361 kHz, so Chm and alpha1 are unchanged.
     - project rows subpath_pm (every corner, -20 and 85 C), subpath_peak,
       subpath_settle
   * - L5
     - The gating figure moved with the solver tolerance by more than its
       limit.
     - medium
     - The gating bench runs the first integrator under a fixed DAC pattern
       through kit inverters, and agrees within 0.1 uV at reltol 1e-4 and 1e-5.
     - gating_0p45 and gating_0p5625, four alignments each
   * - L6
     - Bias cascodes at 43 mV of VDS and booster tails at 72 mV at ss_cold;
       second-integrator loads at the edge of saturation at ff_hot and 85 C.
     - medium
     - Single long devices for the nulling amplifiers' bias outputs, a wider
       tail diode in the nulling amplifier, loads four times wider in
       int2_ota, and a narrower cascode-bias diode in ota_main for the folding
       sources.
     - project rows op_margin (op_check, bias block in place) and
       null_headroom
   * - L7
     - Loop linearity on a -6 dBFS sine well below the ideal loop's.
     - high
     - The sine target runs the transistor modulator on a coherent tone at two
       tolerances a decade apart and prints SNDR, harmonics, in-band error,
       the largest low-passed error and conflict_ns.
     - make sine, recorded in doc/sweeps.rst
   * - L8
     - Excess loop delay costs SQNR.
     - high
     - Left to the model, which quantifies it.
     - pending (model)
   * - L9
     - The retiming latch stayed open across the StrongARM reset, so an
       undecided cycle could move DOUT half a clock late.
     - high
     - The retiming gate takes CLK from the pin and closes at the falling
       edge.
     - comparator rows; the sine target's conflict_ns and low-passed error
   * - L10
     - Long records at reltol 2e-3 show a white in-band floor that tighter
       tolerances remove.
     - medium
     - The sine target runs at 2e-3 and 2e-4.
     - make sine, recorded in doc/sweeps.rst

4. Fourth round, on the changes of the third
============================================

The output precharge, the bias and second-integrator headroom changes, the
retiming gate and the nulling amplifier's noise redesign were read by a
reviewer who had no part in them, with short runs at single corners. Three
faults were shown.

The fourth round is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Handover charge through the nulling amplifiers' input capacitance. The
       incoming amplifier's inputs leave auto-zero at VCM and join the summing
       nodes at Vx, so each handover takes C Vx. In the modulator bench at tt
       the charge fits 590 fF times Vx with the three-times-wider input pair,
       Vx at the handover spans -3 to +4.7 mV, and the 100 us means give -10
       to +12.8 uV at the modulator input. As a white sequence at 320 kHz it
       would be 10 to 14 uVrms in band. No bench saw it.
     - high
     - The input pair went back to its first width, 208 fF in the same fit,
       because the wide pair cut the noise estimate by only 0.8 uVrms. The
       modulator bench now measures the mean current that osota draws from
       the summing nodes, through ammeters in front of its inputs.
     - project row handover_kick, pending
   * - F2
     - Retiming gate against the StrongARM reset. The three-input NAND closed
       only 0.20 ns before the reset reached the first SR latch at ff_hot with
       1 ns clock edges, and 0.03 ns after it with 6 ns edges.
     - low
     - Two more inverters hold the StrongARM's tail and reset devices behind
       the gate.
     - comparator rows at every corner; not yet a printed margin
   * - F3
     - The precharge followers' tails leave saturation when HMP falls below
       0.72 V at ss_cold, which the 14 mV injected case reaches. The precharge
       still settles there.
     - low
     - None. The main OTA's auxiliary tail runs out at the same level
       (correction_range).
     - pending key correction_range

The reviewer found the precharge window (opens 0.29 to 0.52 ns after AZA
falls, closes 0.70 to 1.16 ns before CRA rises, at five corners), its
glitch-free gating, the followers' settling (0.2 mV from the follower at the
window's end, whose 1.3% gain error leaves 5.2 mV against Chm), the bias
outputs' matching (10.00 to 10.36 uA) and the second integrator's margins
sound. Mismatch, layout and drift were not checked in this round.

5. Fifth round, on the drawn core, the model and the sign-off
=============================================================

The drawn core, the model, the decimator with its flow and the sign-off were
read by a reviewer who had no part in them, and a whole sign-off was repeated
on a clean clone. The cases are those of the section "Review of the drawn
core, the model and the sign-off" of the design review of the plan (R3-1 is
the reviewer's own form of M3).

The fifth round is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - Offset in operation. The nulling inputs reconnect from VCM to the
       summing nodes at every handover and draw C_in (Vx - VCM), whose mean
       follows the DAC pattern. The kick reads 15.1 uV at +0.45 V on the
       schematic copy and up to 32.4 uV on the extracted core, against the
       budget's 4 uV, so static offset and kick together are not shown
       within 50 uV.
     - high
     - Open. The modulator bench now runs on the extracted core, where
       handover_kick reads its figure. Removing the mechanism and a row on
       static offset and kick together at every corner are still to come.
     - handover_kick on the extracted core (pending); the row on the sum is
       not built
   * - M2
     - Sign-off cost. About 540 CPU minutes and 114.9 minutes of wall time
       on 8 cores for the whole sign-off, against 200 and 30.
     - high
     - The comparator finds its threshold with a coarse and a fine ramp, the
       offset benches settle for fewer periods at longer steps, the model's
       loop steps a whole clock at a time, the extracted core is simulated
       with its fingers merged, and the faults moved to short rows.
     - the timed clean-clone run in the README, with each bench's CPU time
   * - M3, R3-1
     - The model read the loop's passives on the P side only, so the planted
       one-sided Rin slip was caught by agreement only through that gap, and
       with both sides read no row catches it.
     - medium
     - The passives deck reads both sides and combines them by current
       balance at both summing nodes. The planted fault is now a transposed
       length on both DAC resistors, which moves the model's density to
       0.793 at +0.45 V.
     - tests/test_blocks.py and tests/test_continuous.py (unequal sides in
       both orders); project row model_ones_density with the fault
       dac_length_transposed
   * - M4
     - The extracted core ran 2 to 5 times slower than its schematic, so the
       modulator and gating benches ran on the schematic copy.
     - medium
     - Magic's netlist lists every finger as a transistor with its own
       internal nodes. layout/merge_fingers.py merges parallel fingers, and
       both benches run on the merged extracted core.
     - make merged_check (doc/sweeps.rst, section 7); the modulator and
       gating rows
   * - M5
     - The layout script has grown to 1.3k lines with a channel-track
       assigner, close to a general router.
     - low
     - Open. The script is to be split by block, with placement kept as
       rows and straps, when the remaining blocks are drawn.
     - reading; not yet done
   * - R3-2
     - The modulator-referred offset counts the input current twice: the
       benches take 2 vos_signed - Rin ik, where the balance gives
       2 vos_signed - 80.2 kohm ik (multiplier 2.09 with the T-network).
     - medium
     - Open. The formula is to be taken from the measured vx_mean and
       ik_mean with the summing node's conductances, with a known-answer
       deck.
     - not yet covered
   * - R3-3
     - The two nulling amplifiers are drawn as mirror images 297 um apart,
       and no bench runs the gating residual with A and B unequal.
     - medium
     - Open. Gating now runs on the extracted core at tt; the split and the
       corners are still to come.
     - gating rows on the extracted core; the split is not built
   * - S1
     - .ci/setup installed Python packages with the system's pip, which
       Debian's own python3 refuses, so a run with only the system's folders
       on PATH stopped at its first step.
     - low
     - The packages go into build/venv, from which make runs every Python
       step.
     - .ci/run with only the system's folders on PATH and an empty HOME

6. Status of the cases
======================

The state of each case is given in the following table. Figures are the worst
of the row's runs in the whole sign-off run of signoff/mote_nuller.toml at tt,
ss_cold and ff_hot on the schematic, made by bash .ci/run on a clean clone,
unless a make target is named.

.. list-table::
   :header-rows: 1
   :widths: 8 16 56

   * - id
     - status
     - evidence
   * - DR1
     - fixed in the loop
     - tests/test_coefficients.py passes. The SNDR row waits for the model.
   * - DR2
     - fixed
     - Two nulling amplifiers in ping-pong share Chm. gating_0p45 and
       gating_0p5625 read 4.20 uV and 2.31 uV worst over their four alignments at tt from the gating bench.
   * - DR3
     - fixed
     - Chn is 8 pF a side. noise reads 20.5 uVrms worst (ff_hot) (estimate from .noise).
   * - DR4, L1
     - fixed
     - offset_injected 6.37 uV, offset_injected_modulator 12.8 uV and
       offset_injected_budget 5.22 uV (worst at ff_hot). The planted fault precharge_swapped
       moves offset_injected_modulator over its limit.
   * - DR5, L4
     - fixed
     - subpath_pm 76.9 deg, subpath_peak 708 uV, subpath_settle 2.5 periods.
   * - DR6, M2
     - partly
     - Every bench has its time-out. The clean-clone run of commit 0df6c27
       took 183.8 CPU minutes and 29.1 minutes of wall time on 8 cores, that
       of f27b9f8 30.8 minutes, and those of 7d66acf and d8aca4a, the same
       code, 223.5 and 219.0 CPU minutes and 35.6 minutes each (pending key
       signoff_cost). A modulator run takes about 8 CPU minutes on the
       extracted core, over the 4 planned.
   * - DR7
     - fixed
     - int2_gbw 32.7 MHz, int2_pm 61.7 deg.
   * - DR8
     - fixed
     - int2_swing 480 mV (ss_cold).
   * - DR9, F2
     - fixed
     - comparator_delay 22.5 ns and comparator_resolve 1.20 ns (ss_cold).
   * - R1, L5
     - fixed
     - The gating bench agrees within 0.1 uV at reltol 1e-4 and 1e-5
       (doc/failures.rst, 1.6).
   * - R2
     - open, listed
     - comparator_offset 1.7 mV worst over 24 samples since the held reset of F2, over the 1 mV share and listed (doc/failures.rst, 4.14).
   * - R3
     - fixed
     - dac_offset 4.85 uV over 24 samples.
   * - R4
     - fixed
     - offset_modulator 12.1 uV over 24 samples, and 15.3 uV worst over 100
       samples at tt (make mismatch).
   * - R5
     - fixed
     - The offset bench adds Rin times the mean kick current into vos_mod_uv,
       which offset_modulator holds.
   * - L2
     - fixed
     - As L1.
   * - L3
     - fixed
     - noise 20.5 uVrms worst (ff_hot) with every term printed, noise_unlisted 0.088 uVrms.
   * - L6
     - fixed
     - op_margin 65.5 mV, null_headroom 65.4 mV.
   * - L7, L10
     - open
     - make sine gives 65.9 dB of SNDR at -6 dBFS and reltol 2e-3 against
       73.4 dB for the ideal loop, and 66.9 dB at -12 dBFS against 68.8 dB.
       At 2e-4 the -12 dBFS record gives 69.8 dB, 2.9 dB apart, so
       convergence is not shown (doc/sweeps.rst, pending key
       sine_convergence).
   * - L8
     - open, listed
     - Waits for the model.
   * - L9
     - fixed
     - retiming_conflict reads 0 ns at every corner.
   * - F1, M1
     - open, listed
     - handover_kick reads 30.5 uV at tt and -0.45 V on the extracted core
       against the budget's 4 uV (pending).
   * - F3
     - open, listed
     - pending key correction_range.
