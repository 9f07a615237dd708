.. ------------------------------------------------------------------------------
.. failures.rst    design failures met while building
.. ------------------------------------------------------------------------------

===========================
mote-nuller design failures
===========================

Each entry gives what failed, its cause and the fix.

1. Loop and modulator
=====================

1.1 Second integrator swing at RC -24%
   With b = 0.5 the second integrator reached 0.79 V a side at RC -24%. The
   proportional path c = Rz/R2 is a resistor ratio while b scales with RC, so a
   fast RC corner lowers c/b and peaks the NTF. b was lowered to 0.35, which
   gives 0.55 V a side at the worst corner (model/coefficients.py).

1.2 Modulator run time
   The first modulator deck (reltol 1e-3, 5 ns step limit, sparse solver) had not
   finished 225 us after 8 minutes. A 20 us section took 55 s, with 70% of the
   time in device evaluation of about 520 MOSFETs. KLU, a 20 ns step limit and
   reltol 2e-3 with abstol 1e-10 brought a run to about 3.7 CPU minutes. At
   reltol 1e-3 the same run took 6.3 minutes, and the density moved by 0.004.
   These figures are from the modulator bench at tt before the comparator got
   its preamplifier.

1.3 Second integrator phase margin with the real network
   With Rz = 54 kohm, Ci2 = 11.2 pF and a bottom-plate estimate of 0.1 fF/um2,
   int2_pm fell to 47.5 deg. The estimate was three times the kit's met3 area
   capacitance (12.4 aF/um2 in its Magic technology). With the kit's figure the
   Rz/Ci2 node carries 70 fF, and the margin was 66 deg at tt and 61 deg at
   ff_hot (int2_ac, with the first-cut comparator as load; see 4.8).

1.4 Comparator kickback on the second integrator
   In the whole modulator the StrongARM input pair (32 um a side) kicked the
   second integrator's outputs by 120 to 180 mV of common mode at every clock
   edge, so the start-up row (common mode within 50 mV of VCM) never settled. A
   10 kohm series resistor only halved the kick at the integrator and left
   -290 mV at the comparator's input. The comparator got a static preamplifier
   that isolates its inputs, and start-up now takes 0.05 to 0.73 us (modulator
   bench, whole sign-off run).

1.5 Retiming latch left metastable by long time steps
   With the gated NAND latch the tt densities still read 0.2453, 0.4870 and
   0.7408, and int2 swing reached 965 mV at ff_hot (modulator bench, whole
   sign-off run). In 28 places over the window
   a 14 ns step across the delayed-clock edge left the latch at its metastable
   point, both outputs near 0.84 V and DOUT and DOUTB both low, for a whole half
   cycle. Breakpoints every 3 ns from 9 to 30 ns after each clock edge keep the
   steps short there. The densities became 0.2499, 0.5000 and 0.7519 at tt and
   0.7500 at ff_hot, and the bench prints conflict_ns, the time with both outputs
   equal, which the project row retiming_conflict holds (modulator bench,
   whole sign-off run). A run takes 4.8 to 5.4 CPU minutes.

1.6 Gating residual below the solver's resolution
   The mean main-OTA input vx_mean_uv at +0.45 V and the second alignment read
   21.7 uV at reltol 2e-3, 1.0 uV at 1e-3 and 31.3 uV at 2e-4 (14 CPU minutes),
   from the modulator deck rerun with only reltol changed, all three before the
   time grid of 1.5. The node tolerance at any affordable reltol is far above
   the 25 uV limit, so that figure does not converge. The gating rows now read
   the gating bench, the first integrator under a fixed DAC pattern through
   kit inverters, with abstol 1e-13, vntol 0.1 uV, a 5 ns step limit and
   breakpoints around each phase edge. It read 3.96 and 3.90 uV at reltol 1e-4
   and 1e-5 (tt, +0.45 V, first alignment), and within 0.1 uV of each other in
   every case run at both, on the circuit before the precharge. With the
   modulator's loose settings the same bench still gave 5.36 and 4.21 uV at
   2e-3 and 2e-4, which points at the closed loop for the old spread.

1.7 Mean of a rippled waveform
   meas avg gave 4.00 uV where the trapezoid sum of the same points gave
   3.95 uV, and the halves of one window differed by 0.1 uV (gating bench, tt).
   The bench takes meas integ over whole auto-zero periods divided by their
   length.

1.8 Symmetric alignment at +0.5625 V
   At the first alignment each nulling amplifier's window holds one and a half
   zeros of the 16-clock pattern, so a gm mismatch cancels there. A 5% wider
   tail in amplifier B read 4.0 uV at that alignment and 10.8 uV at the second,
   and one amplifier correcting alone read -22 against -496 uV (gating bench,
   tt, scratch copies). The +0.5625 V row now runs all four alignments.

1.9 Loop linearity on a sine (open)
   On a -6 dBFS coherent sine at reltol 2e-3 the first transistor modulator
   gave 64.3 dB of SNDR and a 753 uV peak low-passed error, against 73.4 dB for
   the ideal loop, and the retiming latch could move DOUT half a clock late
   after an undecided cycle. With the retiming gate closed at the falling
   edge, the reset held behind it and the nulling amplifier redesigned, the
   same record gives 65.9 dB and 377 uV with no conflict, and -12 dBFS gives
   66.9 dB against 68.8 dB. The -12 dBFS record gives 69.8 dB at reltol 2e-4,
   so the figures at 2e-3 carry about 3 dB of solver error, and convergence
   is not yet shown (make sine, doc/sweeps.rst). On the circuit with the
   40 uA precharge followers -6 dBFS gives 67.44 dB at 2e-3 and 71.53 dB at
   2e-4, which lies inside the model's 69.7 to 74.4 dB on the same record.
   The remaining causes have not been separated by probes.

1.10 Model SNDR below 74 dB (open)
   The model bench gives 71.57 dB at tt, 71.63 dB at ss_cold and 68.83 dB at
   ff_hot at -6 dBFS, against 72.40 dB for the ideal loop with the design's
   coefficients (model bench runs under signoff sim, osota extracted). The
   losses that each term costs alone at tt are 0.58 dB for the second
   integrator's OTA, 0.48 dB for the main OTA, 0.20 dB for thermal noise and
   under 0.1 dB for the others. At ff_hot the passives' RC of about 0.79
   costs 2.8 dB, because c = Rz/R2 does not track the integrators' RC. Three
   loops were tried in the model only, with the same blocks:

   ====  ==============================================  =======  ========  ========
   try   change                                          tt       ss_cold   ff_hot
   ====  ==============================================  =======  ========  ========
   0     none                                            71.60    71.70     68.88
   1     c times 1.25 (Rz from 54 to 68 kohm)            72.70    71.59     70.74
   2     c times 1.2 and a 4 ns retiming delay           73.08    71.41     71.12
   3     direct path kd = 0.025 to the comparator,       73.55    72.52     71.54
         c times 0.9
   ====  ==============================================  =======  ========  ========

   The ideal loop with the direct path reaches about 74.1 dB, and 73.84 dB
   with the blocks and no noise, so 74 dB is out of reach at every corner in
   this architecture with these coefficients. The direct path needs a summing
   node ahead of the comparator, which is an architecture change, and the
   4 ns retiming delay a new comparator timing, so neither is carried into
   the transistors.

   The first try is carried in, as Rz of 1.3 times the fitted 54.3 kohm
   (70.6 kohm). A scan of the factor in the model, with the block figures
   that the model bench printed in the clean-clone sign-off of 73b5961 and
   the base records only, gave the figures below (dB).

   ======  ========  ========  ========
   factor  tt        ss_cold   ff_hot
   ======  ========  ========  ========
   1.0     71.60     71.70     68.88
   1.1     72.09     71.95     69.92
   1.2     72.51     71.89     70.40
   1.25    72.70     71.59     70.74
   1.3     72.78     71.39     70.90
   ======  ========  ========  ========

   Scratch `signoff sim` runs with the new Rz and the smaller nulling pair
   of 3.13 gave 70.82 dB from the model bench at ff_hot, a second-integrator
   peak swing of 365 mV (from 525 mV) in the modulator bench at ff_hot and
   +0.45 V, and int2_pm of 62.9 deg (from 62.1). With the pair back at its
   first size, the sign-off of 4ea1948 gives 72.65, 71.29 and 70.78 dB at
   tt, ss_cold and ff_hot, 394 mV and 62.9 deg. The row stays short of 74 dB
   and on the pending list.

1.11 Modulator run past its time-out under load
   With the model and agreement benches added, a whole-modulator run at tt
   and 0 V passed its 12-minute time-out while nine agreement runs shared the
   8 cores (clean-clone CI of the commit that added the model), so
   function_typical and handover_kick gave no value. The time-out is now
   30 minutes, and the rerun of CI met every row that is not pending.

2. Offset-stabilized OTA
========================

2.1 ota_ac dead operating point
   Tying the inputs straight to the outputs through the AC-break inductors gave
   an operating point with every node at 0 V. Only the differential output is
   now fed back through the inductors, and the input common mode is held at VCM.

2.2 Main OTA offset and charge sharing
   With L = 1 current-source units the main OTA had 2.6 mV of offset, which put
   Chm 86 mV from the Chn level, and the charge shared at each phase change left
   55 uV in one sample (offset bench). Four times the gate area at the same W/L shrank the
   offset. The CMFB margin fell from about 80 deg to 57 to 65 deg (ota_ac).

2.3 Misleading UGF with a large nulling resistor
   A nulling resistor of l = 6 flattened the loop gain near 0 dB and gave a high
   UGF figure in ota_ac. Rz of l = 4 with Cc of 30 x 30 um restored a clean crossing.

2.4 Offset figures moving with the time step
   At the default reltol the offset figures moved by several microvolts with the
   time step. The offset-type decks run at reltol 1e-4. A residual spread of
   about 5 uV between runs of the same sample is still seen.

2.5 Charge sharing onto Chm at each handover
   offset_injected at ss_cold read 34.96 uV at the OTA input (70.1 uV at the
   modulator input) with both sources at -10 mV, and about 19 uV for opposite
   signs. Each incoming nulling amplifier's outputs (about 0.1 pF each) joined
   Chm from the level its auto-zero left them at, 0.5 V differential away for
   equal signs and 0.27 V for opposite ones, and the sub-path can only remove
   that charge through a standing input error of Q/(gm2 Tph). Adding 50 fF to
   each output raised the figure to 55.5 uV, which puts the output node near
   85 fF. A pair of unity-gain followers (pre_buf) now copies Chm, and four
   more switches bring the incoming amplifier's outputs to that level in the
   gap before its correction starts. The worst injected case is 5.9 uV at the
   OTA input and 11.9 uV at the modulator input (ff_hot, both sources -10 mV),
   from offset_injected at tt, ss_cold and ff_hot before the nulling
   amplifier's noise redesign. The followers' gain error of about 1% leaves
   4 mV of the 0.38 V step.

2.6 Precharge window held low by the output keeper
   The first precharge window drove the complementary output pair straight
   from a four-high NOR stack. The pair's cross-coupled keeper held its input
   at 0.29 V through the pass gate, so PCA never rose and the injected case
   read 40.9 uV, worse than without the precharge (offset_injected, ss_cold).
   Two inverters now drive the pair, as for the other phase signals.

2.7 Sub-path figure blind to its loop
   subpath_pulse read 1.5e-6 uV at every corner. Its pulses were equal and
   opposite on a symmetric schematic and it averaged long after the last one,
   so it read zero whatever the loop did. The bench now runs with 10 mV in
   series with the main and nulling pairs, so Chm and Chn hold a real
   correction, and prints the peak after the last pulse and the settling time
   in auto-zero periods. subpath_ac measures the sub-path's loop gain. With the
   main auxiliary pair crossed in a scratch copy the pulse bench read a 17.7 mV
   peak and 17.7 mV of offset, and subpath_ac a margin of -103 deg (tt).

2.8 Sub-path crossover above 50 kHz
   f_c is 54 to 86 kHz against the plan's 50 kHz, but the phase margin is 75 to
   78 deg, because the gain-100 loop closes at 235 to 361 kHz rather than the
   150 kHz the plan assumed (subpath_ac at every corner, -20 and 85 C, before
   the nulling amplifier's noise redesign raised gm2 by 4 to 6%). Chm and
   alpha1 are unchanged.

2.9 Correction range at ss_cold (open)
   The sub-path corrects about +/-12 mV at the main input at ss_cold and -20 C,
   against the +/-20 mV of the plan: 20 uV is left at 12 mV, 590 uV at 14 mV
   and 3.0 mV at 20 mV (sub-path loop alone, scratch bench, before the noise
   redesign). The nulling amplifier's PMOS output cascode enters triode near
   1.29 V at the 1.7 V supply, while the main auxiliary pair is only 36%
   steered. A 1.66 times larger alpha1 alone reaches about 14 mV. The 10 mV
   injected cases pass. The case is on the pending list.

2.10 Phase margin read a whole turn away
   ota_ac folded its phase margin into (-180, 180] by one subtraction of 360
   degrees, but ngspice unwraps the phase from its low-frequency value, which
   the sub-path's gain puts more than a turn away at 85 C. At tt and 85 C the
   bench printed 790.5 degrees, which meets any lower limit. The margin is now
   folded by a loop in both directions in ota_ac and null_ac, and the same run
   reads 70.5 degrees. int2_ac already used a floor.

2.11 Wire-load estimates below the drawn core
   The drawn blocks carry more wiring than the schematics' estimated loads.
   Magic's extraction of the drawn null_amp gives about 110 fF on each folding
   node against 10 fF, and 74 and 114 fF on its outputs. The drawn ota_main
   gives 193 and 220 fF on its outputs against 51 fF, and 56 fF on the Miller
   nodes against 6 fF, most of it from the channel tracks that run the length
   of each row. The main path still meets its limits on the extracted osota
   (ugf 23.6 MHz worst in signoff/osota.toml). The rows of
   signoff/mote_nuller.toml still run on the schematic with the estimates.

2.12 Phase-line coupling in the drawn top level
   A scratch run of the offset bench on the extracted osota at tt, without
   mismatch, read 104.9 uV at the OTA input and 370.9 uV at the modulator
   input, with a mean kick current of 1.6 nA, against 1.2 uV on the
   schematic. The top-level channel packed its tracks by their left ends, so
   INN ran beside OUTP (55 fF), HMP and the phase net AZB while INP did not.
   Straps and tracks placed INP and INN symmetrically first, and the same
   scratch run still read 86.7 uV with the kick current reversed
   (-1.6 nA). The kick came from the nulling inputs instead: BIP saw 5.5 fF
   more of a B phase line than BIN, so each handover left 10 fC on the
   summing nodes. Every differential pair of the top level (summing nodes,
   nulling inputs and outputs, hold nodes) now takes two tracks of its own
   over one span, between VSS tracks, above the other tracks. The summed
   phase-line imbalance is 0.03 fF on the inputs and 0.5 fF on the hold
   nodes, which the project rows input_clock_coupling and
   hold_clock_coupling of signoff/osota.toml hold, and the scratch run reads
   0.40 uV at the OTA input and 0.59 uV at the modulator input.

2.13 Output steps fed through the open auto-zero switches
   With the shields in place the injected cases on the extracted core
   (offset_injected at tt) read 42 uV at the OTA input for equal signs and
   25 uV for opposite signs, the pattern of 2.5, against about 3 uV on the
   schematic. Scratch runs that left out groups of extracted capacitors
   traced it to the capacitance between each nulling output and its own hold
   node (7 fF): the output steps by up to 0.5 V at each handover while the
   auto-zero switch is open, and the charge moves the 8 pF Chn, about 5 uV at
   the OTA input for each femtofarad. The switch now has its phase and supply
   straps between A and B (4.3 fF to 2.0 fF), and the nulling amplifier's
   straps place each output one strap from the opposite auxiliary input and
   far from its own, so the cross coupling cancels the rest. The four cases
   then read 10.7 uV worst at tt (scratch runs of offset_injected).
   Faster precharge followers (tails from 10 uA to 40 uA, for 0.3 pF of drawn
   output and precharge line) changed nothing while the feedthrough
   dominated, and with it cancelled they bring the worst case at tt to
   5.0 uV, so they are kept (0.11 mW more).

2.14 Two stub vias closer than a via pitch
   With the nulling amplifier's straps reordered, a pin from each row of the
   top level landed 0.18 um apart on one track, and their via2 cuts merged
   into a 0.38 um cut (KLayout via2.1a_b, four markers, signoff run of
   signoff/osota.toml). The second stub of a net now shares the first one's
   via through their overlapping met3, and DRC is clean.

2.15 ngspice error test matching a figure's name
   benches/run_injected.py first treated any output line beginning with
   "error" as an ngspice error, so subpath_pulse failed on its own figure
   error_peak (scratch run at tt). It now looks for ngspice's error forms
   only, and a unit test holds both cases.

3. Nulling amplifier, switches and phase driver
===============================================

3.1 Switch resistance at ss_cold
   Standard-threshold complementary switches were 76 kohm near mid-rail at
   ss_cold, because both devices barely conduct at 0.9 V from 1.7 V.
   Low-threshold devices give 3.6 kohm. Both figures come from a run of the
   switch alone that is not kept in the project.

3.2 PMOS current sources in triode
   PMOS sources of W/L = 2 sat at the edge of triode and railed the boosters. The
   units were widened to W = 32, L = 2 with 40 kohm source resistors.

3.3 CMFB in triode at ss_cold
   Standard-threshold CMFB diodes left the CMFB pairs in triode at ss_cold
   (output common mode 1.24 V, A2 59 dB, margin 16 deg). Low-threshold diodes and
   sources fixed it (0.906 V, 86 deg). Both sets of figures are from null_ac at
   ss_cold.

3.4 Booster tail starved at ss_cold
   A standard-threshold level-shift follower starved the PMOS-cascode booster's
   tail. A low-threshold follower and a wider pair fixed it.

3.5 Nulling amplifier noise
   The first cut had 28 to 32 nV/rtHz, because current sources sized for headroom
   had high gm. Resistor-degenerated sinks and sources and a 40 uA main tail gave
   12 nV/rtHz at -20 C and 17.0 nV/rtHz at 85 C against 13, and the noise bench
   gave 26.7 uVrms at ff_hot. A pair three times wider at 17.5 uA a side and
   one common-mode tail for the auxiliary pair, whose noise then cancels, give
   15.2 nV/rtHz at 85 C (null_ac). See 3.8 for the bench's own faults.

3.6 A2 at ff_hot
   A2 was 88 dB at ff_hot and 85 C. Longer booster inputs and loads raised it to
   96 dB (null_ac).

3.7 Bench faults in null_ac
   ngspice's unwrapped phase put the CMFB margin 360 deg high, so margins are
   brought back into range. Vectors were lost across separate noise runs, so the
   deck keeps values as strings between analyses.

3.8 Noise estimate faults
   The folded term took kT at 300 K at every corner and held each sample for a
   whole 160 kHz period. With the ping-pong pair the samples alternate every
   3.125 us, which halves their power. Amplifier B's flicker noise was counted
   in full, and inoise_total read 12% high in power, because ngspice refers
   each interval to one end's gain and the integrator's gain falls as 1/f. The
   bench now reads kT at the corner's temperature, holds the samples for half a
   period, applies the auto-zero high-pass to both amplifiers' low-frequency
   noise and prints the removed part, and integrates the spectra itself. The
   old amplifier then read 17.3, 16.3 and 19.8 uVrms at tt, ss_cold and ff_hot
   (noise bench).

3.9 Booster tails starved at ss_cold
   The booster tails sat at 69 mV of VDS carrying 3.5 of 5 uA, 47 mV below
   VDSAT. A bias diode four times wider for the booster and auxiliary tails,
   and a wider follower and booster pair, give 64 mV over VDSAT (null_ac at
   ss_cold, -20 C), which the project row null_headroom holds.

3.10 Slow shift node
   A level-shift follower at 1 uA slewed after each handover, and
   offset_injected at ss_cold read 118 to 240 uV. It keeps its 5 uA.

3.11 Booster ringing
   The wider booster pair made the PMOS booster ring after every handover, and
   one offset_injected run at tt took 197 s of CPU against 45 s. 0.2 pF from
   each booster output to VDD brought it to 29 s.

3.12 Handover charge through the nulling input pair
   The three-times-wider input pair of 3.5 took about 590 fF times Vx from
   the summing nodes at every handover, against 208 fF before, because the
   incoming amplifier's inputs leave auto-zero at VCM. In the modulator bench at
   tt the 100 us means of that charge gave -10 to +12.8 uV at the modulator
   input, which no bench row saw. The pair went back to W = 32, which gives
   20.5 uVrms at ff_hot in the noise bench against 19.0 with the wide pair, and
   the term is on the pending list until a bench measures it.

3.13 Handover kick at the modulator input (open)
   handover_kick holds the mean current that osota draws from the summing
   nodes over 100 us of the modulator bench, times Rin, to 4 uV. It read
   10.3 uV at tt and -0.45 V. A scratch run of the same bench to 625 us gave
   -10.3, -4.8, -11.4, +0.5 and -1.2 uV in its five 100 us windows and
   -5.4 uV over all 500 us, so the row's window holds a real mean and a
   window-to-window spread of the same size. The charge comes at the
   handovers, when the incoming amplifier's inputs leave VCM and join the
   summing nodes at Vx, which is set by the bit in that clock period. For a
   DC input whose pattern repeats within eight clocks every handover sees
   the same bit, so the charge does not average out.

   A nulling input pair of W = 16, L = 0.5, a quarter of the gate area at
   the same W/L, was tried. In the same runs the -0.45 V
   windows read -1.7, -1.0, +1.5, +6.9 and +2.1 uV, and +1.6 uV over 500 us.
   The 100 us figure at tt is 1.7 uV at -0.45 V, 5.3 uV at 0 V and 0.05 uV
   at +0.45 V, against 10.3, 4.95 and 6.0 uV before. At 0 V the charge did
   not fall with the pair's area. A mean over one auto-zero period at each
   end of the window, which removes the current that only charges osota's
   input capacitance, gave +7.3 uV before and -5.2 uV after, so the 0 V
   charge does not scale with the pair's area. Its source (the input
   switches and their dummies, the wiring, or the main OTA's own input) has
   not been separated by probes.

   The smaller pair was drawn (DRC and LVS clean) and taken into a
   clean-clone CI run, which was stopped after its offset runs. There
   offset_modulator read 32.86 uV at ff_hot, sample 6 (2 x 10.84 uV of
   osota offset plus 11.2 uV of switch-kick current times Rin), 30.76 uV at
   tt and 27.99 uV at ss_cold for the same sample, against the 32 uV of the
   row, which the first-cut pair meets at 27.5 uV. The new geometry changes
   every sample's draw, so the worst sample moved from 3 to 6. The pair went
   back to W = 32, L = 1, and the row handover_kick stays on the pending
   list. A smaller pair needs the offset_modulator margin first, for
   example a smaller switch-kick current.

   With Rz at 70.6 kohm the sign-off run reads 9.2, 8.1 and 15.1 uV at
   -0.45, 0 and +0.45 V on osota's schematic copy, and make modulator_drawn
   reads 32.4, 20.3 and 7.8 uV on the extracted core (doc/sweeps.rst,
   section 4), so the row's schematic figure understates the drawn core's
   kick.

4. Second integrator, comparator, DAC and bias
==============================================

4.1 SR latch hysteresis
   Driving the NAND SR latch straight from the StrongARM gave over 1 mV of
   hysteresis in the comparator bench, because the NAND input load depends on the latch state. Two
   inverters now buffer each latch output.

4.2 Standard PMOS at -20 C
   The standard PMOS needs 1.2 V or more at -20 C, and int2_ota locked up there.
   Every PMOS in int2_ota and bias is low-threshold.

4.3 int2_ac dead operating point
   An inductor DC path from outputs to inputs gave a solution with every node at
   0 V at -20 C. A 10 Mohm DC path replaces it, so R2 holds the input common mode.

4.4 Metastable decision stalled by the time step
   With 1 ns trapezoidal steps the 1 uV decision took 17 ns and the ramp
   threshold moved by 0.4 mV (comparator bench). Breakpoints every cycle and a 50 ps step limit in
   the timing run fixed it.

4.5 Retiming flip-flop flipped by ringing
   Trapezoidal ringing and slow edges on the delayed clock flipped the slave
   latch of the retiming flip-flop in the comparator bench. The bench uses Gear
   integration, and two more inverters sharpen the delayed clock.

4.6 Latch offset against regeneration
   Latch devices of L = 0.3 for lower offset gave tau = 0.30 ns at ss_cold. They
   were returned to W = 4, L = 0.15 (comparator bench).

4.7 Retiming flip-flops flipping at the delayed clock edge
   Under the kit's compatibility mode (ngbehavior hsa, as in sign-off runs) the
   transmission-gate slave latch and its keeper fell together within one time
   step at the falling delayed-clock edge, so Q rose with no decision behind it.
   Three of eight comparator mismatch samples failed this way, and in the whole
   modulator DOUT and DOUTB from the two separate flip-flops were not
   complementary (their mean levels summed to 1.64 V, not 1.8 V), which pulled
   every ones-density 0.01 to 0.04 low (modulator bench at tt and ss_cold). One NAND SR latch gated by the delayed
   clock now gives both outputs. All eight samples decide, and the tt densities
   moved to within 0.008 of ideal (modulator bench, tt, vin -0.45, 0 and 0.45).

4.8 Second integrator margin with the preamplified comparator
   The comparator's preamplifier pair (360 um2 a side) loads the second
   integrator's outputs, and int2_pm fell to 48 deg at ff_hot and -20 C (five of
   six corner and temperature cases under 60 deg). A larger Rc only lowered the
   margin. The output stage went from 100 to 150 uA a side and Cc from 1.0 to
   1.2 pF, which gives 61.9 deg at ff_hot and -20 C and a GBW of 32.6 MHz at
   ss_cold and 85 C (int2_ac bench).

4.9 Latch decisions at 1 uV set by the solver tolerance
   At ff_hot the 1 uV cycles of the comparator bench both repeated the previous
   decision, so neither moved Q and the run failed. The preamplifier delivered
   +8 and -8 uV to the latch, well below the node tolerance of the default
   reltol (1e-3 of 1.8 V). Solved to reltol 1e-6, the same cycles follow the
   input sign. The bench's timing run now uses that tolerance.

4.10 Second integrator loads at the edge of saturation
   At ff_hot and 85 C the first-stage loads (xm3, xm4) sat at VDS 0.601 V
   against VDSAT 0.605 V, because W/L = 2 at 20 uA needs 0.6 V of overdrive
   there. The loads and their CMFB diodes are four times wider, which gives
   0.60 V against 0.33 V (operating-point run at ff_hot with the bias block in
   place). int2_pm is 61.7 deg worst (ff_hot, -20 C) and int2_gbw 32.7 MHz
   worst (ss_cold, 85 C), from int2_ac at the three corners.

4.11 Bias cascodes without headroom at ss_cold
   The nulling amplifiers' bias pins sit at 0.25 V at ss_cold, which left the
   bias block's output cascodes (xmc2, xmc3) at 43 mV of VDS. The block benches
   fed ideal 10 uA sinks and could not see it. Those two outputs are now single
   long devices at 0.247 V against a VDSAT of 0.121 V (operating-point run at
   ss_cold), and the bench op_check holds every listed device's margin with the
   bias block in place.

4.12 Retiming window open across the StrongARM reset
   The retiming latch's gate was open from 17 ns after CLK rose until 17 ns
   after it fell, so a cycle that left the first SR latch undecided could
   change qs at the reset and move DOUT half a clock late. The gate now also
   takes CLK from the pin and closes at the falling edge, several gates before
   the reset reaches the first SR latch. The comparator rows are unchanged
   (comparator bench at tt: 16.95 ns fixed delay, 0.73 ns decision at 1 uV).

4.13 Retiming gate closing one gate before the reset
   With the retiming gate closed by CLK from the pin, the three-input NAND
   still closed only 0.20 ns before the StrongARM reset reached the first SR
   latch at ff_hot with 1 ns clock edges, and 0.03 ns after it with 6 ns edges
   (a scratch run of the comparator). Two more inverters now drive the
   StrongARM's tail and reset devices. The comparator bench gives 22.5 ns of
   fixed delay and 1.20 ns of decision at 1 uV at ss_cold, and now takes about
   93 s of CPU at tt.

4.14 Comparator offset after the held reset
   With the StrongARM's tail and reset moved behind two more inverters (4.13),
   comparator_offset read 1.7 mV worst at tt (sample 8), and 6 of its 24
   mismatch samples exceeded the 1 mV share, against 0.9 mV worst before
   (whole sign-off run on a clean clone). 4.15 gives the cause.

4.15 Comparator offset set by the latch's own mismatch
   The inverters of 4.13 did not change the offset. Mismatch draws are handed
   out in netlist order under a fixed seed, so the four added devices moved
   every later device's draw, and with them placed at the end of the
   subcircuit the tt samples read as before the change (0.9 mV worst). The
   spread itself was too wide for 24 samples under 1 mV (about 0.56 mV sigma),
   because the latch's offset reaches the input divided only by the
   preamplifier gain of about 10. Threshold steps of 10 mV on one device at a
   time (nominal runs of the comparator bench) gave about 0.39 mV sigma from
   the minimum-length cross-coupled pair and 0.31 mV from the 4 um2 latch
   input pair. Both pairs now have l = 0.5 um, with 16 um2 a side at the
   input, and comparator_offset reads 0.7 mV worst at each of the three
   corners (8 samples each). The decision at 1 uV slows from 1.20 ns to
   1.76 ns at ss_cold, and the retiming gate now closes 0.52 ns before the
   reset at ff_hot with 1 ns edges (0.25 ns before).

5. Sign-off cost
================

5.1 Comparator ramp held to 1 ns steps
   The comparator bench ramped its input over 80 clocks with a 1 ns step
   limit, about 390 time points a clock, and ran its 1 uV decisions with a
   50 ps limit, 122,645 points and 76 s at tt in all. The threshold is now
   bracketed by a 1 mV ramp over 8 clocks and found by a 0.1 mV ramp over 18,
   with a 10 ns limit in the ramps and 1 ns in the timing run. Running the
   1 mV cycles at a looser tolerance as well moved t_fixed_1mv_ns from 16.95
   to 15.72 ns, so it was dropped. The bench takes about 21 s.

5.2 Offset read before the loop had settled
   With two settle periods in place of five, offset_modulator moved from
   10.346 to 9.880 uV at tt, sample 2, more than a tenth of its margin,
   because that sample still held 0.8 uV of error after its second period.
   The bench settles for three periods and averages the next two, with steps
   of up to 200 ns.

5.3 Injected offsets settling slowly at ss_cold
   With three settle periods and amplifier B's hold started at VCM,
   offset_injected at ss_cold (-10 mV and +10 mV) read 1.98 uV against
   7.17 uV, because the sub-path works near the end of its range there and
   the error falls only about fourfold a period from 1.5 mV. A 1 ns transient
   now reads amplifier A's auto-zeroed hold and B's hold starts there, and
   the loop settles within two periods. The same start tried on the offset
   bench moved ss_cold sample 1 by 0.33 uV, because mismatch makes A's hold a
   worse start for B than VCM, so the offset bench keeps VCM.

5.4 Extracted core 2.7 times slower per time point
   Magic lists every finger as a transistor of its own, 927 against the
   schematic's 476, each with about five internal nodes of the kit's model.
   Time points and iterations were the same as on the schematic, so no node
   held the step back; the cost lay in each iteration. layout/merge_fingers.py
   now merges parallel fingers into m copies of one finger, and a 40 us
   modulator run fell from 213 s to 89 s.

5.5 Merged fingers read as one multi-finger transistor
   A first merge wrote each group as one transistor with nf fingers. The
   kit's model treats such a device otherwise than its fingers, and main_pm
   at tt and 85 C moved from 68.768 to 70.445 deg. Written as m copies of the
   finger, with mult set to the same count for the mismatch draw, the merged
   netlist simulates exactly as Magic's without mismatch.

5.6 Extraction read the project's own netlist
   Once a cell names its own extracted netlist, signoff extract returns that
   netlist, so the merge read its own output and stopped on nf. The merge now
   extracts through sweeps/drawn.toml, which keeps Magic's netlist.

5.7 Planted layout fault stopping the build
   signoff extract fails when LVS fails, which stopped make layout under the
   planted fault mim_tab_detached before the sign-off could run. make merged
   now removes the netlists and carries on, so the simulations fail and LVS
   catches the fault.

5.8 Chaotic peak and kick figures
   A time grid after the rising clock edges only saved a quarter of a
   modulator run but moved v2_peak_mv by 26.6 mV and kick_uv by 18.3 uV. The
   same two figures moved by 44.9 mV and 4.3 uV between Magic's netlist and
   the merged one, which simulate alike. Any perturbation changes the bit
   pattern within a few clocks, and a peak over 512 clocks moves with it. The
   grid stays at both edges.

5.9 Model reading one side of the loop
   The passives deck measured the P-side resistors and capacitors only, so a
   one-sided slip (the planted fault rin_length_transposed, Rin 17.5% high on
   one side) moved the model and not the transistors, and agreement caught
   it only through that gap, at the cost of nine whole-modulator reruns. Both
   sides are now measured and combined by current balance at both summing
   nodes, and the model gives 0.7305 under that slip, like the transistors'
   0.731. The planted fault is now dac_length_transposed (both DAC resistors
   17.5% long), which the model's own density row catches.

5.10 Model bench voided by its spread check
   Under dac_length_transposed the SNDR records at ss_cold spread by 1.23 dB,
   and the bench's exit on its spread check left model_ones_density without
   a figure there, an error rather than a miss. The spread check now voids
   sndr_db alone, which leaves the sndr rows without a figure as before.

5.11 Model bench using several cores
   NumPy's BLAS started threads of its own in the model and agreement
   benches. Both set OPENBLAS_NUM_THREADS=1.

5.12 Set-up refused by Debian's pip
   .ci/setup installed its Python packages with the system's pip, which
   Debian's own python3 refuses outside a virtual environment, so a run with
   only the system's folders on PATH stopped at its first step. The packages
   now go into build/venv, from which make runs every Python step.

5.13 Merged netlist off at the process corners
   The merged extracted osota reads exactly as Magic's netlist at tt, but at
   ff_hot and 85 C main_pm reads 64.99 deg against 62.17 deg, and at ss_cold
   72.97 deg against 74.86 deg, with the bias and DC gain the same. Both the
   m copies and the means of the junction areas take part, and the cause in
   the kit's corner models was not found. The drawn core's sign-off stays on
   Magic's netlist, and the modulator's configuration keeps the merged one
   for its run time (open, merged_corners).

5.14 Density moved by one decision under a shorter grid
   A time grid after the rising clock edges only cut the modulator's time
   points by about 30%, but moved ones_density at ff_hot by 0.00189 against
   the 0.0018 allowed, one decision in 512 clocks. A reltol of 1.9e-3 in
   place of 2e-3 on the present deck moved it by 0.00196 as well, so the
   chaotic loop shifts a decision under any perturbation. The grid was not
   changed. A density measure finer than one decision would be needed before
   this deck can pass a tenth of its margin.

5.15 A grid window that opened too late
   A grid from 11 ns after the rising edge left only 1 ns before the delayed
   retiming clock at ff_hot, which rose at 11.9 ns. The trial form started at
   9 ns, as the present deck does.

5.16 Sign-off over its budget on the same code (open)
   The clean-clone runs of 7d66acf and d8aca4a, whose changes after 0df6c27
   are documents only, took 35.6 minutes of wall time and 223.5 and
   219.0 CPU minutes, against 29.1 and 183.8 for 0df6c27, with the same
   figures. Every bench ran 10 to 25% longer, the whole-modulator runs
   included (agreement 10.8 to 11.0 minutes a run against 8.9). With the
   code and figures the same, that points to a slower machine, and run C4
   left no margin for it. The 14 whole-modulator runs stay two thirds of
   the time (signoff_cost).
