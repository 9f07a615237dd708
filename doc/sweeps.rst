.. ------------------------------------------------------------------------------
.. sweeps.rst    results of the long runs kept out of CI
.. ------------------------------------------------------------------------------

=========================
mote-nuller long runs
=========================

The runs below take too long for CI and are make targets (Makefile, section
"Long runs outside CI"). Each writes under build/sweeps/. All were run on the
schematic with estimated wire loads, before osota's rows moved onto its
extracted netlist. `make mismatch` now simulates the extracted core through
signoff/mote_nuller.toml and has not been repeated there. Over the 8 samples
of the sign-off run, offset_modulator on the extracted core has a sigma of
7.0 uV at tt and 8.4 uV at ff_hot (worst 27.5 uV), against 3.8 uV over these
100 schematic samples, so a 100-sample run may find samples over 32 uV.

1. Offset over 100 mismatch samples
===================================

`make mismatch` runs the offset bench at tt with 100 fixed-seed mismatch
samples and prints the statistics of the two rows that read it. The run was
made on the circuit with the output precharge, the nulling amplifier's input
pair at W = 32 um and the resistors at the kit's 0.69 um width.

The results are listed in the following table.

===================  =========  ========  ========  =========  ===============
row                  limit      worst     mean      sigma      over the limit
===================  =========  ========  ========  =========  ===============
offset               50 uV      4.21 uV   1.45 uV   1.03 uV    0 of 100
offset_modulator     32 uV      15.3 uV   5.49 uV   3.78 uV    0 of 100
===================  =========  ========  ========  =========  ===============

The worst samples are 60 (offset) and 96 (offset_modulator). The histogram is
doc/plots/offset_hist.png. An earlier run of the same target on the
three-times-wider nulling input pair gave 3.68 uV and 14.3 uV worst.

2. Crossings of the ranges
==========================

`make crossings` runs each block's shortest bench once at the crossings that
the specification's ranges allow, without mismatch: ss at 1.7 V and -20 C
(ss_cold), ff at 1.7 V and 85 C (ff_lowv_hot), ss at 1.7 V and -20 C with low
R and C (ss_lowrc), and ff at 1.9 V and 85 C with high R and C (ff_highrc).
The AC benches also run at -20 C and 85 C at each of these.

The worst figure of each row over the four crossings is listed in the
following table.

==========================  ============  ====================  =================
row                         limit         worst                 at
==========================  ============  ====================  =================
offset_injected             50 uV         6.06 uV               ff_lowv_hot
ugf                         15 MHz        24.6 MHz              ff_highrc, 85 C
main_pm                     60 deg        63.0 deg              ss_lowrc, 85 C
main_cm_pm                  45 deg        57.7 deg              ss_lowrc, -20 C
null_pm                     45 deg        89.3 deg              ss_lowrc, 85 C
null_cm_pm                  45 deg        70.9 deg              ff_highrc, -20 C
null_gain                   90 dB         96.5 dB               ff_lowv_hot, 85 C
null_headroom               50 mV         63.9 mV               ss_cold, -20 C
int2_pm                     60 deg        61.5 deg              ff_highrc, -20 C
int2_cm_pm                  45 deg        61.3 deg              ss_lowrc, 85 C
int2_gbw                    30 MHz        32.7 MHz              ss_cold, 85 C
comparator_delay            31.25 ns      22.5 ns               ss_cold
comparator_resolve          10 ns         1.15 ns               ss_lowrc
op_margin                   50 mV         64.1 mV               ss_cold
==========================  ============  ====================  =================

The run was made before the nulling input pair returned to W = 32 um and
before the resistors were redrawn at 0.69 um, and has not been repeated since.
No block stopped working and no row was missed at a crossing. The offset and
comparator offset benches ran without mismatch here, so their symmetric
figures (under 4 uV and 0 mV) show only that the loops settle, and the DAC
bench reads 0 uV for the same reason. The modulator itself was not run at the
crossings.

3. Sine records
===============

`make sine` runs the whole transistor modulator on a coherent sine of 7 periods
in 4096 clocks (4375 Hz), after 512 clocks (200 us) of settling, at -6 and
-12 dBFS, each at reltol 2e-3 and 2e-4. The bitstream is read just after each
falling clock edge and analysed with a Hann window, which leaves the tone in
three bins. The in-band error is the mean of the bins that hold neither DC,
the tone nor a harmonic, over the 32 bins of the band. The ideal loop with the
same coefficients runs on the same tone and length. The low-passed error is
the bitstream through a brick-wall band filter less its tone, and its search
leaves out the first and last sixteenth of the record, where the circular
filter rings.

The first -6 dBFS run was made on the circuit with the output precharge and
the retiming gate closed at the falling edge, but with the first-cut nulling
amplifier, before its noise redesign. The other runs were made on the circuit
as it stands, with the resistors at the kit's 0.69 um width.

The results are listed in the following table. Harmonics are in dBc and the
in-band error excludes them. A harmonic below the error floor is read as one
bin of that floor (-80.4 dBc at -6 dBFS) and written as floor.

============  =======  ========  ==========  ==============  =============  ===========  ============  ========
level         reltol   SNDR      ideal loop  in-band error   ideal error    HD2/HD3      HD4           conflict
============  =======  ========  ==========  ==============  =============  ===========  ============  ========
-6 dBFS (*)   2e-3     64.3 dB   73.4 dB     -63.4 dBc       -73.3 dBc      below floor  below floor   0 ns
-6 dBFS       2e-3     65.87 dB  73.43 dB    -65.32 dBc      -73.26 dBc     floor        floor         0 ns
-6 dBFS (+)   2e-3     67.44 dB  73.43 dB    -66.62 dBc      -73.26 dBc     floor        floor         0 ns
-6 dBFS (+)   2e-4     71.53 dB  73.43 dB    -71.07 dBc      -73.26 dBc     floor        -83.7         0 ns
-12 dBFS      2e-3     66.85 dB  68.78 dB    -66.89 dBc      -67.61 dBc     -81.9/-81.9  -76.1         0 ns
-12 dBFS      2e-4     69.78 dB  68.78 dB    -69.36 dBc      -67.61 dBc     floor        -82.4         0 ns
============  =======  ========  ==========  ==============  =============  ===========  ============  ========

The -12 dBFS run at reltol 2e-4 took about 2 h 40 min of CPU time. It gives
69.78 dB, 2.9 dB above the same record at 2e-3, so the figures at 2e-3 are not
converged, and with only two tolerances the 2e-4 figure is not shown converged
either. Its largest low-passed error is 172 uV at 1623 us. The -6 dBFS run at
2e-4 was not made. The case stays on the pending list (sine_convergence). The causes of the gap
at -6 dBFS (the handover's signal-dependent residual, DAC inter-symbol
interference, the first integrator's input stage under the clock-rate steps)
have not yet been separated by probes.

A third -6 dBFS run at reltol 2e-3 was made on the circuit with the 40 uA
precharge followers, the lengthened latch pair and the drawn-core wiring
loads, before the nulling input pair was cut to W = 16, L = 0.5 and Rz raised
to 70.6 kohm. It gives 67.44 dB, an in-band error of -66.62 dBc, harmonics
at the floor (-81.7 dBc), a largest low-passed error of 305 uV at 571.9 us
and no conflict, in about 72 minutes of CPU time. The same record at reltol
2e-4 gives 71.53 dB, an in-band error of -71.07 dBc, HD2 and HD3 at the floor
(-86.1 dBc), HD4 at -83.7 dBc and a largest low-passed error of 230 uV at
1259.8 us, in about 3 hours of CPU time. The two tolerances lie 4.1 dB apart,
so the 2e-3 figures are not converged, and with two tolerances the 2e-4
figure is not shown converged either.

`make sine_model` (sweeps/sine_model.py) runs the model on the
same tone, level, length, settling and window, with the parameters that a
model bench run at tt printed for the same circuit (build/plots/model of
`make plots`). On that record the model gives 69.68 to 74.40 dB over 8 noise
seeds (71.80 dB pooled), and the ideal continuous-time loop 73.99 dB. A
single 4096-clock record therefore moves by several dB with the noise alone.
The transistors' 67.44 dB at 2e-3 lies 2.2 dB under the lowest seed, and
their error sits about 8 dB above the model's from DC to 13 kHz
(doc/plots/sine_model.png). At 2e-4 the same record gives 71.53 dB, inside
the model's range and 0.3 dB under its pooled figure, so most of that floor
is the solver's error at 2e-3. What remains at 2e-4 (the handover charge,
which moves with the bit at each handover, doc/failures.rst 3.13, and the
DAC's inter-symbol interference) is smaller than a 4096-clock record can
resolve, and neither is in the model.

(*) First-cut nulling amplifier. (+) Circuit with the 40 uA precharge followers, before the Rz change. The largest low-passed error is 377 uV at
1557 us in the -6 dBFS run and 330 uV at 366.8 us in the -12 dBFS run, both at
2e-3, against 753 uV in the first run. A run at 2e-3 takes about 50 minutes of CPU time.

4. Modulator on the extracted core
==================================

`make modulator_drawn` runs the modulator bench at tt and -0.45, 0 and
+0.45 V on the extracted osota (mote_nuller_drawn), with the other blocks as
schematics. CI runs the same bench on osota's schematic copy. The run was made
on the circuit with Rz at 70.6 kohm, and its figures are listed in the
following table beside those of the sign-off run on the schematic copy.

================  ===========  ==================  ==================
figure            vin          extracted core      schematic copy
================  ===========  ==================  ==================
ones_density      -0.45 V      0.24997             0.24998
ones_density      0 V          0.50005             0.49995
ones_density      +0.45 V      0.74810             0.74998
power             0 V          2.2727 mW           2.2715 mW
startup           +0.45 V      0.492 us            0.450 us
int2 peak swing   +0.45 V      230 mV              245 mV
kick_uv           -0.45 V      32.4 uV             9.2 uV
kick_uv           0 V          20.3 uV             8.1 uV
kick_uv           +0.45 V      7.8 uV              15.1 uV
================  ===========  ==================  ==================

The densities and power agree within one decision in 512 clocks and 0.1%.
The handover kick reads up to 32.4 uV on the extracted core against the 4 uV
of handover_kick, so the row's figure on the schematic copy understates it.
That points at the extracted wiring and junctions on the summing and
nulling input nets, which the schematic copy's estimated loads leave out. The three runs took about 28 minutes of wall time side by
side, beside other simulations.


5. Model run time
=================

The model bench (`signoff sim signoff/mote_nuller.toml model --corner tt`)
simulates the passives deck and five block testbenches, then runs the loop
model on 16 records of 2^17 clocks for the ideal loop and each of the eight
loss terms, and on the three record sets of the whole model. Its loop is now
carried from clock to clock by the exact propagator of each span (clock to
DAC edge, DAC edge to the next clock), which is how the comparator sees it.
The outputs at the 16 sub-step instants of each clock are filled in
afterwards from the stored states, for the peak figures and for the clamp.
From the first clock on which an output would pass the clamp, that clock is
run again sub-step by sub-step with the clamp applied, and the propagation
starts afresh after it. The result is therefore the sub-step loop itself,
and tests/test_continuous.py compares the two on records where the clamp
holds both outputs at 0.3 V and 0.5 V.

The CPU time of each part of one model bench run at tt is listed in the
following table. The old figure is the model_cpu_s of the bench at commit
0f30872, run in a copy of that commit with --out build/scratch/model_old. The
new figures come from the run with --out build/scratch/model_clean, which
prints the CPU time of each testbench. Both ran beside other simulations.

===========================  ===============  ===============
part                         old code         new code
===========================  ===============  ===============
passives deck and ota_ac     not printed      17.6 s
int2_ac                      not printed      0.7 s
comparator                   not printed      73.7 s
offset                       not printed      95.6 s
noise                        not printed      24.2 s
loop model and spectra       about 190 s      23.0 s
whole bench (model_cpu_s)    380.1 s          234.7 s
===========================  ===============  ===============

The old loop's share is the old total less the 190 s that the same decks took
in the new runs. Without the comparator and offset benches the bench costs
65.4 s (model_clean) or 55.5 s (the patched copy below), under the 1.5 CPU
minutes aimed at once those decks are short. At ss_cold the same sum is
94.2 s (model_clean_ss_cold, run beside a second model run), of which the
passives deck and the extracted ota_ac take 42.8 s.

The loop change was checked by a recorded pair on the same parameters.
`python3 sweeps/model_pair.py build/scratch/model_new` reads the block
figures that the model bench printed at tt (--out build/scratch/model_new)
and computes every figure twice, with span propagators and with every clock
in sub-steps, which is the loop of commit 0f30872. `make model_pair` runs
both steps. Every figure came out exactly equal, as the following table
shows.

====================  ============  ============  ===========
figure                spans         sub-steps     difference
====================  ============  ============  ===========
ideal_sqnr_db         72.40346      72.40346      0
loss_passives_db      -0.74418      -0.74418      0
loss_delay_db         -0.26681      -0.26681      0
loss_ota1_db          0.47646       0.47646       0
loss_ota2_db          0.56850       0.56850       0
loss_comparator_db    0.00000       0.00000       0
loss_offset_db        0.05967       0.05967       0
loss_noise_db         0.20421       0.20421       0
loss_swing_db         0.00000       0.00000       0
sndr_base_db          72.68655      72.68655      0
sndr_tones_db         72.69662      72.69662      0
sndr_length_db        72.63423      72.63423      0
sndr_db               72.63423      72.63423      0
peak_x1_side_v        0.22474       0.22474       -1.4e-16
peak_x2_side_v        0.21463       0.21463       7.6e-15
density at -0.45 V    0.25000       0.25000       0
density at 0 V        0.50000       0.50000       0
density at +0.45 V    0.75000       0.75000       0
====================  ============  ============  ===========

The densities are those of the agreement bench's window (64 settle clocks,
512 counted). The loop took 24.4 s of CPU time by spans and 247.5 s by
sub-steps in this pair.

The bench itself moved by more than the loop does, because it now reads
each passive on both sides. At tt the sides are equal, but the DAC's two
ends differ by 18 ohm (100045 and 100063 ohm with DOUT high), and the six
printed digits of each end give Rdac 1e-5 away from the old single figure of
100055 ohm. That moves the bits, and with them the record
sets by their own scatter, as the following table shows for the old bench
(model_old) and the new (model_new).

====================  ==========  ==========
figure                old bench   new bench
====================  ==========  ==========
ideal_sqnr_db         72.40       72.40
every loss term       unchanged   unchanged
sndr_base_db          72.69       72.69
sndr_tones_db         72.76       72.70
sndr_length_db        72.65       72.63
sndr_spread_db        0.11        0.06
sndr_db               72.65       72.63
====================  ==========  ==========

The span loop on the old bench's parameters (its printed figures with the
single Rdac) gives 72.68655, 72.75503 and 72.64715 dB for the three record
sets, the old bench's figures, so the move of sndr_tones_db comes from Rdac
and not from the loop. sndr_db moved by 0.02 dB and no loss term moved.

The same holds at the other corners, where the bench was run once more
(--out build/scratch/model_clean_ss_cold and model_clean_ff_hot). Their
printed figures were also put through the old single-sided reading, with one
Rdac from both ends' mean conductance cut to six digits and every other
passive from the P side, and run through the span loop. The two readings are
compared in the following table.

====================  ==========  ==========  ==========  ==========
figure                ss_cold     ss_cold     ff_hot      ff_hot
                      one side    both sides  one side    both sides
====================  ==========  ==========  ==========  ==========
a_dac change          4.5e-6                  1.9e-8
loss_passives_db      1.29        1.10        1.04        1.05
sndr_base_db          71.37       71.37       70.78       70.83
sndr_tones_db         71.49       71.49       70.95       70.96
sndr_length_db        71.35       71.33       70.80       70.85
sndr_db               71.35       71.33       70.78       70.83
ones_density_0p45                 0.75000                 0.75000
====================  ==========  ==========  ==========  ==========

The loss terms run without noise, so a change of a_dac in the sixth digit or
below moves them by the scatter of their bit patterns, up to 0.19 dB here,
and sndr_db moved by 0.02 dB and 0.05 dB. This scatter is as large as the
0.05 dB allowed, so the loop itself is judged by the pair on equal
parameters above, where nothing moved.

The planted fault dac_length_transposed was checked in a copy of the work
tree with the patch applied (`signoff sim signoff/mote_nuller.toml model
--corner tt --out build/scratch/model_fault`). The passives deck read Rdac at
117585 and 117606 ohm, the model's ones-density at +0.45 V was 0.79297, and
model_ones_density failed there. Without the patch (model_clean) the same
figure is 0.75000 and the row is met. At ff_hot the patched copy
(model_fault_ff_hot) printed 0.79297 as well and the row failed. At ss_cold
(model_fault_ss_cold) it printed 0.79297, but the bench then stopped on its
spread check, with sndr_base_db at 71.64 dB and sndr_tones_db at 72.87 dB, and
its exit code left every row of the bench without a figure there.
