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

The former target `make modulator_drawn` ran the modulator bench at tt and
-0.45, 0 and +0.45 V on Magic's netlist of osota (mote_nuller_drawn), with the
other blocks as schematics, while CI ran the same bench on osota's schematic
copy. Section 7 gives the bench as it now runs. The run was made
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

6. Bench run times
==================

The comparator, offset and offset_injected benches were shortened so that the
whole sign-off fits its CPU budget. Each change was measured first with
`rusage all` at the end of the deck's control block, and each shortened deck
is shown against its long form, the deck of commit 0f30872 with `rusage all`
added, at the same corner and mismatch sample. The long forms were run
through a copy of signoff/mote_nuller.toml that names them, under
build/scratch/. The `rusage` lines print no figure that signoff reads, since
each name holds more than one word or ends in "bytes.".

CPU times below are ngspice's own "Total analysis time" of one run, taken
while two other workers shared the machine, so they vary by up to a third
from run to run. Transient iterations do not vary with the load and are given
beside them. A `signoff sim` of an extracted bench spends about a minute more
on extraction and LVS, once per call.

6.1 Comparator
--------------

The long form ran the ramp of 80 clock cycles with a 1 ns step limit, so
each cycle took at least 390 time points, and the timing run with a 50 ps
step limit at reltol 1e-6. At tt the two runs wrote 47304 and 75341 time
points, with 330602 iterations and 5966 rejected steps in all, in 76.4 s.
The 0.1 ns breakpoint grid after each rising edge cost little, because the
regenerating latch holds the step below 0.1 ns on its own.

The short form finds the threshold with two ramps from the same source. A
coarse ramp of 1 mV a cycle over 8 cycles brackets the threshold, and a fine
ramp of 0.1 mV a cycle over 18 cycles, on the grid of the long ramp, covers
the bracket with 0.35 mV to spare on either side. The threshold, vos_mv and
its 0.1 mV resolution are those of the long ramp. A threshold outside the
fine ramp stops the run with an error. i_avg_ua is the mean supply current
over the fine ramp's cycles 2 to 18 in place of cycles 2 to 78. Outside the
breakpoint grid the step limit is 10 ns in the ramps and 1 ns in the timing
run, which keeps reltol 1e-6 and its 1 uV decisions.

The pairs at tt are listed in the following table. The long form is more
than tenfold tighter in step than the short form, so the same pairs also
serve as its convergence check. The run times are for the nominal run.

=====================  ==========  ==========  ==========  ===============
figure                 long form   short form  moved by    tenth of margin
=====================  ==========  ==========  ==========  ===============
vos_mv, nominal        0           0           0           0.03 mV
vos_mv, samples 1-8    0.1, 0.3,   same        0           0.03 mV
                       0.2, 0.1,
                       0.2, 0.1,
                       0, 0.7
t_dec_1mv_ns           0.8055      0.8061      +0.0006
t_dec_1uv_ns           1.0841      1.0841      0           0.82 ns
t_fixed_1mv_ns         16.9551     16.9511     -0.0040
t_fixed_1uv_ns         16.9551     16.9511     -0.0040     0.88 ns
tau_ns                 0.04033     0.04024     -0.00009
i_avg_ua               28.6455     28.68       +0.035
time points            122645      22129
rejected steps         5966        4867
iterations             330602      92063
CPU time               76.4 s      20.8 s
=====================  ==========  ==========  ==========  ===============

Over samples 1 to 8 at tt, t_dec_1uv_ns is unchanged, t_fixed_1uv_ns moves
by 0.003 to 0.004 ns and i_avg_ua by at most +0.074 uA. The commands were

.. code-block:: sh

   signoff sim build/scratch/long.toml comparator --corner tt -j 1 --out build/scratch/cmp_long_tt
   signoff sim build/scratch/long.toml comparator --corner tt --samples 8 -j 1 --out build/scratch/cmp_long_tt8
   signoff sim signoff/mote_nuller.toml comparator --corner tt -j 1 --out build/scratch/cmp_short_tt

The last one runs the nominal case and the 8 samples of comparator_offset.

The timing rows are worst at ss_cold, where the nominal pair is listed in the
following table. It was made with the same commands at `--corner ss_cold
--samples 0`.

=====================  ==========  ==========  ==========  ===============
figure                 long form   short form  moved by    tenth of margin
=====================  ==========  ==========  ==========  ===============
vos_mv                 0           0           0           0.03 mV
t_dec_1uv_ns           1.7555      1.7555      0           0.82 ns
t_fixed_1uv_ns         22.476      22.468      -0.008      0.88 ns
tau_ns                 0.09721     0.09721     0
i_avg_ua               23.303      23.345      +0.042
iterations             322329      88070
CPU time               76.5 s      22.0 s
=====================  ==========  ==========  ==========  ===============

The short form was also run at ff_hot and ss_cold with the 8 samples of
comparator_offset (`signoff sim signoff/mote_nuller.toml comparator --corner
ff_hot`, and the same at ss_cold). Every run found its threshold inside the
fine ramp, and vos_mv reached 0.7 mV at sample 8 of both corners, the same
as the worst figure of the last sign-off (0.7 mV at tt, sample 8). The long
form was not run on those samples.

The bracket logic was tried on the tt deck with a fixed offset added to the
input source, run to the end of the ramps. Offsets that put the threshold at
-2.37, -3.8, -4.5, +3.7 and +3.93 mV gave vos_mv of 2.4, 3.8, 4.0, 3.7 and
3.9, as the long ramp would, and +4.5 mV stopped the run with "offset outside
the ramp".

Running the 1 mV cycles of the timing run apart, at a looser tolerance than
the 1 uV cycles, would save about a fifth more. It moved t_fixed_1mv_ns at tt
from 16.951 to 15.719 ns at the ramps' default reltol and to 16.867 ns at
1e-4, while the 1 uV cycles run apart gave the same figures as before, so the
timing run was kept whole.

6.2 Offset and offset_injected
------------------------------

Both decks start from an operating point with amplifier A auto-zeroing, let
the loop settle for a number of auto-zero periods and average the output
over the next two. The long form settled for 5 periods with a 20 ns step
limit, which tstep sets by default, and wrote about 650 time points in each
period, 312 of them forced by the limit. At ff_hot sample 3 of offset it took
5047 time points, 873 rejected steps and 18392 iterations in 83.7 s.

The long form was rerun with `wrdata` of its outputs to find how soon the
loop settles. The following table lists vos_mod_uv over each single period,
where period 0 starts at 11.5 clock cycles, the end of the first phase-2
half-period. The offset_injected columns were run with the 200 ns step limit,
the last one with amplifier B's hold started as described below.

=======  ===========  ===========  ===================  ===================
period   offset, tt,  offset,      offset_injected,     offset_injected,
         sample 2     ff_hot,      ss_cold, -10 mV      ss_cold, -10 mV
                      sample 3     and +10 mV           and +10 mV, hold
                                                        started
=======  ===========  ===========  ===================  ===================
0        314.45 uV    11.37 uV     1553.79 uV           16.21 uV
1        5.61 uV      26.90 uV     292.56 uV            16.64 uV
2        9.57 uV      27.46 uV     56.22 uV             16.75 uV
3        10.31 uV     27.50 uV     0.93 uV              16.77 uV
4        10.34 uV     27.51 uV     12.44 uV             16.77 uV
5        10.33 uV     27.47 uV     15.71 uV             16.81 uV
6        10.35 uV     27.51 uV     16.52 uV             16.79 uV
7                                  16.75 uV
8                                  16.80 uV
=======  ===========  ===========  ===================  ===================

The slow part of the start is amplifier B's hold, which the operating point
leaves undriven and the long form starts at VCM. With the injected offsets at
ss_cold, where the sub-path works near the end of its range, the error then
falls only about fourfold a period, and even the long form of
offset_injected reads some 0.7 uV below the value that it approaches by
period 8.

The short form of offset_injected first runs a 1 ns transient, whose
operating point has amplifier A auto-zeroing, and starts B's hold at A's hold
voltages through alterparam and reset. Both nulling amplifiers carry the same
injected offset and no mismatch, so B starts next to its settled state, and
the bench then settles for 2 periods and averages periods 2 and 3.

The short form of offset keeps B's hold at VCM, settles for 3 periods and
averages periods 3 and 4. With mismatch, A's hold is not always the better
start for B. The hold start with 2 settle periods moved vos_mod_uv at ss_cold
sample 1 from 3.349 to 3.681 uV (--out build/scratch/off_ic_ss2), and a run
of that form with `wrdata` showed why. Before period 0 it read 568 uV against
256 uV with B at VCM, and periods 2 to 4 read 3.94, 3.44 and 3.39 uV.

Two earlier tries moved figures too far. Offset with 2 settle periods and B
at VCM moved vos_mod_uv at tt sample 2 from 10.346 to 9.880 uV, over the
tenth of the margin, and offset_injected with 3 settle periods and B at VCM
moved vos_uv at ss_cold, -10 mV and +10 mV, from 7.175 to 1.975 uV and
vos_mod_uv from 16.189 to 5.842 uV.

Both short forms also raise the step limit to 200 ns, tenfold the long
form's, so the pairs below are also the convergence check of that limit. With
the 200 ns limit alone, and 5 settle periods, offset read vos_mod_uv of
27.577 uV at ff_hot sample 3 and 10.285 uV at tt sample 2.

The offset pairs are listed in the following table. The tenth of the margin
is 4.07 uV for offset and 0.45 uV for offset_modulator.

=================  ===========  ==========  ==========  =========  ============  ============
run                figure       long form   short form  moved by   iterations    CPU time
=================  ===========  ==========  ==========  =========  ============  ============
ff_hot, sample 1   vos_mod_uv   2.3773      2.4347      +0.057     19830, 10792  85.1, 67.2 s
ff_hot, sample 2   vos_mod_uv   11.3636     11.4743     +0.111     18232, 10509  75.6, 58.8 s
ff_hot, sample 3   vos_mod_uv   27.4912     27.6357     +0.145     18392, 10708  83.7, 62.9 s
ff_hot, sample 3   vos_uv       9.3384      9.4292      +0.091
tt, sample 1       vos_mod_uv   3.4408      3.3745      -0.066     not kept      not kept
tt, sample 2       vos_mod_uv   10.346      10.274      -0.072     19474, 11667  96.9, 70.8 s
tt, sample 2       vos_uv       3.3200      3.2985      -0.022
ss_cold, sample 1  vos_mod_uv   3.3493      3.3743      +0.025     19699, 11639  107.3, 72.8 s
ss_cold, sample 2  vos_mod_uv   8.4491      8.2930      -0.156     19928, 11783  109.4, 58.5 s
=================  ===========  ==========  ==========  =========  ============  ============

The CPU times of these short runs were taken while the machine was busier
than for the long ones, so the iterations give the fairer ratio of about 0.58.

The long form at tt sample 1 is the baseline run of commit 6a34573, whose
circuit is that of 0f30872, made with
`signoff sim signoff/mote_nuller.toml offset --corner tt --samples 2 -j 2`,
which kept no `rusage` lines. The long form at tt sample 2 came from the
run.sp of an earlier short run with the long form's parameters and `wrdata`
added, run by ngspice alone with signoff's start-up file, and reads as the
baseline. The settling runs were made the same way.

The offset_injected pairs are listed in the following table. The tenth of the
margin is 4.28 uV for offset_injected, 3.35 uV for offset_injected_modulator
and 3.96 uV for offset_injected_budget, which reads the -4 mV cases. The long
form at tt is the baseline run of commit 6a34573 made with
`signoff sim signoff/mote_nuller.toml offset_injected --corner tt --at vos_main=0.01 --at vos_null=0.01`,
which kept no `rusage` lines.

===========================  ===========  ==========  ==========  =========  ============  ============
run                          figure       long form   short form  moved by   iterations    CPU time
===========================  ===========  ==========  ==========  =========  ============  ============
ss_cold, -10 mV and +10 mV   vos_uv       7.1748      7.5018      +0.327     20300, 9734   112.5, 36.8 s
ss_cold, -10 mV and +10 mV   vos_mod_uv   16.189      16.846      +0.657
ff_hot, -10 mV and -10 mV    vos_uv       6.7561      6.7563      +0.000     19013, 9056   74.1, 29.0 s
ff_hot, -10 mV and -10 mV    vos_mod_uv   16.5125     16.492      -0.020
ff_hot, -4 mV and -4 mV      vos_uv       4.4932      4.5931      +0.100     19766, 8804   90.7, 25.5 s
ff_hot, -4 mV and -4 mV      vos_mod_uv   10.371      10.581      +0.210
tt, +10 mV and +10 mV        vos_uv       1.3485      1.3207      -0.028     not kept      not kept
tt, +10 mV and +10 mV        vos_mod_uv   0.5578      0.6082      +0.050
===========================  ===========  ==========  ==========  =========  ============  ============

At ss_cold the short form moves toward the value that the long form
approaches by period 8, and lies within 0.05 uV of it. The form with 5
settle periods and B's hold started at VCM read vos_uv of 7.1779 uV and
vos_mod_uv of 16.200 uV there, and vos_mod_uv of 16.492 and 10.582 uV at
ff_hot and 0.6344 uV at tt.

The commands were

.. code-block:: sh

   signoff sim build/scratch/long.toml offset --corner ff_hot --samples 3 -j 1 --out build/scratch/off_long_ff3
   signoff sim signoff/mote_nuller.toml offset --corner ff_hot --samples 3 -j 1 --out build/scratch/off_short3_ff3
   signoff sim signoff/mote_nuller.toml offset --corner tt --samples 2 -j 1 --out build/scratch/off_short3_tt2
   signoff sim build/scratch/long.toml offset --corner ss_cold --samples 2 -j 1 --out build/scratch/off_long_ss2
   signoff sim signoff/mote_nuller.toml offset --corner ss_cold --samples 2 -j 1 --out build/scratch/off_short3_ss2
   signoff sim build/scratch/long.toml offset_injected --corner CORNER --at vos_main=M --at vos_null=N -j 1 --out build/scratch/inj_long_CORNER_M_N
   signoff sim signoff/mote_nuller.toml offset_injected --corner CORNER --at vos_main=M --at vos_null=N -j 1 --out build/scratch/inj_ic_CORNER_M_N

6.3 The precharge_swapped fault
-------------------------------

The planted fault precharge_swapped was applied to a copy of the project
under build/faultcopy/, which was built with
`make layout injected PYTHON_EXE=/opt/eda/bin/python3`. Each sign case of
offset_injected was then run alone at tt, both in the copy and in the
unchanged project, with a first short form of the deck that settled for 3
periods, and with commands of the form
`signoff sim signoff/mote_nuller.toml offset_injected --corner tt --at vos_main=0.01 --at vos_null=0.01 -j 1 --out build/scratch/fault_0.01_0.01`.
The figures are listed in the following table.

=================  ==========================  ==========================
vos_main,          with the fault              without the fault
vos_null           vos_uv, vx_uv, vos_mod_uv   vos_uv, vx_uv, vos_mod_uv
=================  ==========================  ==========================
+10 mV, +10 mV     214.46, -207.20, 433.19     1.066, 1.343, 1.118
+10 mV, -10 mV     216.09, -208.89, 435.23     0.665, 0.839, 0.704
-10 mV, +10 mV     219.62, 212.32, 442.14      3.844, 3.543, 9.547
-10 mV, -10 mV     218.37, 210.99, 440.88      2.689, 2.309, 8.448
=================  ==========================  ==========================

Under the fault the residual follows the sign of vos_main and is about 2.1%
of it, whatever the sign of vos_null. Every case reads about 9 times the
50 uV of offset_injected_modulator, so one case at one corner catches the
fault. The lowest reading is 433.19 uV at +10 mV and +10 mV. In the same
case under the fault, the long form read 432.79 uV
(`signoff sim build/scratch/long.toml offset_injected --corner tt --at vos_main=0.01 --at vos_null=0.01`
in the copy) and the committed deck 432.78 uV, with vos_uv at 214.25 uV.

The fault is aimed at the project row handover_precharge, which holds
offset_injected.vos_mod_uv to 50 uV in the +10 mV and +10 mV case at tt. That
case is one of the sixteen runs of offset_injected_modulator, so the row costs
no run of its own, and the fault reruns one offset_injected run in place of
twelve.

6.4 Drift
---------

The drift bench runs the offset loop twice, at -20 C and 85 C, with 4 mV in
series with the main and nulling pairs. It takes the offset bench's short form
(three settle periods, 200 ns step limit). The pair at tt is listed in the
following table. The long form is the deck of commit 0f30872 in the baseline
run `signoff sim signoff/mote_nuller.toml drift --corner tt`, and the short
form was run through a copy of the configuration that names the short deck.
The tenth of the stretch row's margin is 0.009 uV/C.

=================  ===========  ===========  ==========
figure             long form    short form   moved by
=================  ===========  ===========  ==========
uv_per_c           0.0026688    0.0032435    +0.00058
vos_cold_uv        -1.9823      -2.0261      -0.044
vos_hot_uv         -1.7021      -1.6856      +0.017
user CPU time      273 s        202 s
=================  ===========  ===========  ==========

Both CPU times are those of the whole `signoff sim` call, with about a minute
of extraction and LVS, on a shared machine. The short form at its two
temperatures took 6281 time points, 1529 of them rejected, and 23295
transient iterations. Matrix loading took 83 s of its 129 s of transient
analysis, so the extracted core's device count sets the cost.

The subpath_pulse bench was tried the same way at tt. The pair is listed in
the following table. The long form is the deck of commit 0f30872 in the
baseline run `signoff sim signoff/mote_nuller.toml subpath_pulse --corner tt`.
Three settle periods before the pulses in place of five left the rows'
figures as they were but not vpre_uv (82 uV, the mean before the first
pulse), and saved no time, so the bench keeps five and takes only the 100 ns
step limit.

=================  ===========  =============  ==============
figure             long form    100 ns steps   and 3 periods
=================  ===========  =============  ==============
vos_uv             0.55151      0.55344        0.55327
vpre_uv            0.67504      0.67503        81.987
peak_uv            491.66       491.7          491.7
settle_periods     2            2              2
time points                     20599          19438
user CPU time      498 s        417 s          424 s
=================  ===========  =============  ==============

Its 20 pulse periods and 6 recovery periods hold about 20,000 time points
that the step limit does not set, so the saving is small.

6.5 Gating
----------

The gating bench settled for six auto-zero periods and averaged the next two,
with a 5 ns step limit at reltol 1e-4, which the gating rows need to resolve
their mean (doc/failures.rst, 1.6). The short form settles for three periods
and keeps both. The pairs on the extracted core with merged fingers at tt are
listed in the following table. The long form is the committed deck, and the
short form ran through a copy of the configuration that names the short deck,
as `signoff sim CONFIG gating --corner tt --at vin=V --at ph_shift=S`. The
long form at +0.45 V is the run of section 7.5. A tenth of the gating rows'
margin is 1.19 uV, from 13.14 uV on the extracted core against 25 uV.

===================  ================  ==========  ==========  ==========
vin, ph_shift        figure            long form   short form  moved by
===================  ================  ==========  ==========  ==========
+0.45 V, 0           vx_mean_uv        13.140      13.062      -0.078
+0.45 V, 0           ngspice time      166 s       106 s
+0.5625 V, 2         vx_mean_uv        12.883      12.785      -0.098
+0.5625 V, 2         ngspice time      292 s       177 s
===================  ================  ==========  ==========  ==========

The first integrator's mean output (o1_mean_mv, printed but held to no row)
is not settled after three periods. It read 176.8 mV against 157.5 mV at
+0.45 V, because the loop around the first integrator settles more slowly
than the nulling sub-path, but the mean input residual that the rows hold
moves by under 0.1 uV. Four settle periods read 13.137 uV at +0.45 V in
131 s.

7. The extracted core's run time
================================

The modulator and gating benches now simulate osota as extracted from its
layout, from Magic's netlist with its parallel fingers merged. On Magic's own
netlist a modulator run took several times longer than on osota's schematic
copy, which is why both benches ran on the copy before.

7.1 Cause
---------

The cause was measured with `rusage all` at the end of a scratch copy of the
modulator bench cut to 40 us (its figures read over 25 to 40 us), at tt and
+0.45 V, as `signoff sim CONFIG mod40 --corner tt --at vin=0.45` on three
netlists of osota, one run each. The merged netlist of this table is the
first form of section 7.2, with nf fingers, which has as many transistors as
the form kept. The counts are listed in the following table. The transistors
are osota's own, and the equations and non-zeros are those of the whole
modulator's matrix.

=================  ===========  =========  ==========  ===========  ========  ==========  ==========  ===========  ==========
osota as           transistors  equations  non-zeros   time points  rejected  iterations  load time   factor time  analysis
=================  ===========  =========  ==========  ===========  ========  ==========  ==========  ===========  ==========
schematic copy     476          3504       27,426      13,826       403       56,319      54.4 s      10.9 s       78.8 s
Magic's netlist    927          5759       50,076      14,176       517       56,239      151.9 s     30.4 s       213.2 s
fingers merged     448          3364       31,560      14,196       524       56,660      58.5 s      16.4 s       89.1 s
=================  ===========  =========  ==========  ===========  ========  ==========  ==========  ===========  ==========

All three netlists take the same time points and iterations within 3%, so
no node of the extracted core holds the step back. The cost lies in each
iteration. Magic lists every finger as a transistor of its own, and each kit
transistor brings five internal nodes of its model (its series and body
resistances), so Magic's netlist loads twice the transistors and factors 1.7
times the equations. Its 3123 wiring capacitors (1087 of them under 0.1 fF,
12.54 pF in all) join only 242 nets. They add fill-in to the factored matrix
(16.4 s against 10.9 s) but little load.

7.2 Merged netlist
------------------

layout/merge_fingers.py reads Magic's netlist and writes
build/layout/osota_merged.spice, which both sign-off configurations simulate
in place of Magic's. `make layout` builds it through `make merged`, which has
signoff extract osota through sweeps/drawn.toml, the configuration that keeps
Magic's netlist. Fingers that share their drain and source nets (in either
order), gate, bulk, model, length and width become one instance of that
finger with m copies, whose ad, as, pd and ps are the fingers' mean, each
taken on the merged transistor's own drain or source side. The kit's mult
parameter takes the same count, so that the one mismatch draw of the copies
has the spread of their whole area. The 927 transistors become 448. Every
capacitor and resistor is kept as Magic wrote it, so the netlist holds all of
Magic's 12.54 pF and the coupling rows read the same figures. Nothing is
dropped.

Without mismatch the merged netlist is Magic's, device for device, and
ota_ac at tt and 85 C reads the same 25.213 MHz and 68.768 deg on both. With
mismatch one draw is shared by a group's copies in place of one draw for each
finger. The spread of the group is the same (30 fixed-seed instances of
w = 5, l = 1, m = 4 read a threshold sigma of 0.79 mV with mult = 4 and
2.03 mV without), but one seed draws other values, so a sample on one netlist
is not the same sample on the other.

A first form merged each group into one transistor with nf fingers and the
summed width. The kit's model treats a multi-finger transistor otherwise
than its fingers, and ota_ac at tt and 85 C read 25.398 MHz and 70.445 deg
against 25.213 MHz and 68.768 deg on Magic's netlist, so main_pm moved by
1.68 deg against a tenth of its margin of 0.22 deg. That form was dropped.

A layout that fails LVS leaves no merged netlist, so its simulations fail as
well. `signoff run signoff/osota.toml` on a copy of the project, with the
first form, gave SIGNOFF PASS with ugf at 23.63 MHz (ss_cold, 85 C), the
coupling rows at 0.033, 0.515 and 0.508 fF as before, and the planted fault
mim_tab_detached caught by LVS. `signoff run signoff/osota.toml --only
lvs,pex` on the form kept matches 570 devices and 12 ports and reads 12,542 fF
of wiring.

7.2.1 Mismatch of m copies
^^^^^^^^^^^^^^^^^^^^^^^^^^

`make copies` draws 30 fixed-seed mismatch samples at tt of one 20 um by
1 um nfet_01v8 in five forms (sweeps/copies.sp): one transistor, four
separate transistors of 5 um, m = 4 copies of 5 um with mult = 4, the same
copies without mult, and one transistor of four fingers. The drain currents
at 0.75 V of gate and 0.9 V of drain are listed in the following table.

=====================================  ==========  ==========  ==========
form                                   mean        sigma       sigma/mean
=====================================  ==========  ==========  ==========
one transistor, w = 20 um              79.04 uA    0.795 uA    1.01%
four transistors, w = 5 um each        73.70 uA    0.744 uA    1.01%
m = 4 copies, mult = 4                 73.38 uA    0.727 uA    0.99%
m = 4 copies, no mult                  73.66 uA    1.353 uA    1.84%
one transistor, nf = 4, w = 20 um      73.49 uA    0.716 uA    0.97%
=====================================  ==========  ==========  ==========

The copies with mult spread as the four separate transistors do, and the
copies without it nearly twice as wide, so the merged netlist draws the
mismatch of Magic's separate fingers. Its figures over the sign-off's
samples still differ from Magic's netlist's. The sign-off run of commit
9156b60 reads offset_modulator at 10.32 uV worst (ff_hot, sample 3) on the
merged netlist, against 27.49 uV on Magic's in the sign-off of 4ea1948, and a
sigma near the 3.8 uV of the schematic's 100 samples rather than the 7 to
8 uV that Magic's netlist gave. One seed draws other values on the two
netlists, so single samples can't be compared, and no run of many samples
on both has been made. The cause of the wider spread on Magic's netlist is
not found.

7.3 Merged against Magic's netlist
----------------------------------

`make merged_check` runs the benches that feed osota's rows at tt on both
netlists: offset without mismatch (rows offset_nominal and
offset_modulator_nominal of sweeps/drawn.toml), offset_injected at -10 mV and
-10 mV, ota_ac at -20 C and 85 C and the modulator at +0.45 V. Its figures are
listed in the following table, beside a tenth of each row's margin, which is
taken from the worst figure in the README's tables.

==========================  ===============  ===============  ==========  ===============
row                         Magic's netlist  fingers merged   moved by    tenth of margin
==========================  ===============  ===============  ==========  ===============
offset                      2.4233 uV        2.4281 uV        0.005 uV    4.07 uV
offset_modulator            5.0862 uV        5.0952 uV        0.009 uV    0.45 uV
offset_injected             2.4557 uV        2.4515 uV        0.004 uV    4.28 uV
offset_injected_modulator   7.9984 uV        7.9872 uV        0.011 uV    3.35 uV
ugf (85 C)                  25.213 MHz       25.213 MHz       0           0.85 MHz
main_pm (85 C)              68.768 deg       68.768 deg       0           0.22 deg
main_cm_pm (-20 C)          59.305 deg       59.305 deg       0           0.97 deg
ones_density                0.74810          0.74801          0.00009     0.0018
function_typical            0.0018962        0.0019863        0.00009     0.0020
startup                     0.4915 us        0.4915 us        0           1.92 us
power                       2.2724 mW        2.2724 mW        0           0.043 mW
int2_swing                  230.2 mV         185.3 mV         44.9 mV     20.6 mV
retiming_conflict           0 ns             0 ns             0           5 ns
handover_kick               7.77 uV          12.06 uV         4.29 uV     none, open
offset run                  132 s            44 s
offset_injected run         98 s             46 s
modulator run               1370 s           562 s
==========================  ===============  ===============  ==========  ===============

Every row agrees within a tenth of its margin but int2_swing, and
handover_kick, which is open and has no margin. ota_ac agrees to the last
digit, the offsets within 0.011 uV, and the density reads one decision under
0.75 on both. The peak second-integrator swing reads 230.2 mV on Magic's
netlist and 185.3 mV on the merged one, which simulates as Magic's but for
the order of its sums, and 238.8 mV on the first form and 245.0 mV on the
schematic copy. The figure is a peak over 512 clocks of a loop whose bit
pattern a rounding difference changes, so at reltol 2e-3 it scatters by more
than a tenth of int2_swing's margin between runs of the same circuit, and
the kick scatters likewise. The merge can't be shown to agree within 20.6 mV
on this figure. A run at a tighter tolerance, which would show how far the
figure is converged, was not made. The merged netlist runs the offset benches
three and two times faster and the modulator 2.4 times faster than Magic's.

At the other two corners the two netlists do not agree. ota_ac, run as
`signoff sim sweeps/drawn.toml ota_ac --corner C` on Magic's netlist and as
`signoff sim signoff/mote_nuller.toml ota_ac --corner C` on the merged one,
gives the figures in the following table, with a tenth of each row's margin
taken from Magic's netlist.

=============================  ===============  ===============  ===============
figure                         Magic's netlist  fingers merged   tenth of margin
=============================  ===============  ===============  ===============
ugf, tt, 85 C                  25.213 MHz       25.213 MHz       0.85 MHz
main_pm, tt, 85 C              68.768 deg       68.768 deg       0.22 deg
ugf, ss_cold, 85 C             23.541 MHz       23.314 MHz       0.85 MHz
main_pm, ss_cold, 85 C         74.862 deg       72.968 deg       0.22 deg
ugf, ff_hot, 85 C              27.129 MHz       26.832 MHz       0.85 MHz
main_pm, ff_hot, 85 C          62.173 deg       64.989 deg       0.22 deg
=============================  ===============  ===============  ===============

The bias current and the DC gain agree to the last digit at every corner, so
the netlists differ in their high-frequency capacitance only at the process
corners. Both netlists hold the same 3123 capacitors at every corner. The
merged netlist without mult reads the same as with it, and with its copies
written out again as separate transistors (their ad, as, pd and ps still
the merge's means) it reads 27.090 MHz and 63.130 deg at ff_hot, between the
two, so both the copies and the means of the junction areas take part. The
cause in the kit's corner models was not found. The drawn core's own
sign-off (signoff/osota.toml) therefore stays on Magic's netlist, and only
the modulator's configuration simulates the merged one, where main_pm reads
2.8 deg higher at ff_hot than on Magic's netlist. Both netlists meet the
ugf and main_pm rows at every corner.

7.4 Time grid
-------------

The modulator bench puts breakpoints every 3 ns from 9 to 30 ns after each
clock edge, so that no step crosses the retiming latch's delayed clock. The
latch closes at the falling edge straight from CLK, whose source marks it, so
a grid after the rising edges only was tried. The pair was run on the first
form of the merged netlist at tt and +0.45 V, the long form as `signoff sim
CONFIG modulator_grid --corner tt --at vin=0.45` on a scratch copy of
benches/modulator.sp, and the short form as `signoff sim
signoff/mote_nuller.toml modulator --corner tt --at vin=0.45` with the grid
after the rising edges only. Their figures are listed in the following table.

==============  ==================  ==================  ==========  ===============
figure          grid at both edges  rising edges only   moved by    tenth of margin
==============  ==================  ==================  ==========  ===============
ones_density    0.749961            0.749965            0.000004    0.0018
power_mw        2.27241 mW          2.27243 mW          0.00002 mW  0.043 mW
startup_us      0.4915 us           0.5052 us           0.014 us    1.92 us
v2_peak_mv      238.8 mV            212.2 mV            26.6 mV     20.6 mV
conflict_ns     0 ns                0 ns                0 ns        5 ns
kick_uv         7.66 uV             25.95 uV            18.3 uV     none, open
ngspice time    585 s               444 s
==============  ==================  ==================  ==========  ===============

The peak second-integrator swing moved by more than a tenth of int2_swing's
margin, and the handover kick by more than four times its limit, so the grid
stays at both edges. Section 7.3 shows the same two figures scattering as
far between netlists that simulate alike, so the pair does not show the
shorter grid harmful either. A convergence check of v2_peak_mv would settle
it.

7.5 Against the schematic copy
------------------------------

The figures of the changed benches at tt on the merged extracted core and on
osota's schematic copy are listed in the following table, with the ngspice
time of each run (from the run's deck to its log, on a machine shared with
other simulations). The extracted runs were made as `signoff sim
signoff/mote_nuller.toml modulator --corner tt --at vin=V` and `signoff sim
signoff/mote_nuller.toml gating --corner tt --at vin=0.45 --at ph_shift=0`.
The schematic copy's runs at +0.45 V were made with the same commands on the
same circuit before the change. Its figures at 0 V are those of the sign-off
run of 4ea1948. The other alignments of gating and gating_0p5625 were not
run on the extracted core.

======================  ===========  ================  ================  ================
figure                  input        fingers merged    Magic's netlist   schematic copy
======================  ===========  ================  ================  ================
ones_density            +0.45 V      0.74801           0.74810           0.74998
ones_density            0 V          0.50005           not run           0.49995
power_mw                +0.45 V      2.2724 mW         2.2724 mW         2.2712 mW
power_mw                0 V          2.2727 mW         not run           2.2715 mW
startup_us              +0.45 V      0.4915 us         0.492 us          0.450 us
v2_peak_mv              +0.45 V      185.3 mV          230.2 mV          245.0 mV
conflict_ns             +0.45 V      0 ns              0 ns              0 ns
kick_uv                 +0.45 V      12.06 uV          7.77 uV           15.12 uV
kick_uv                 0 V          16.56 uV          not run           8.1 uV
gating vx_mean_uv       +0.45 V, 0   13.14 uV          13.14 uV          4.195 uV
modulator run           +0.45 V      562 s             1370 s            464 s
modulator run           0 V          581 s             not run           not timed
gating run              +0.45 V, 0   166 s             356 s             133 s
======================  ===========  ================  ================  ================

The densities, power and start-up agree with the schematic copy. The
gating residual reads three times higher on the extracted core, where the
wiring on the summing and nulling input nets is drawn rather than estimated.
It reads the same 13.14 uV on Magic's netlist, so the merge does not cause
it, and it stays within the 25 uV of gating_0p45. The kick reads lower at
+0.45 V and twice as high at 0 V, within its own scatter. The agreement
bench, which runs the same modulator bench, reads a density gap of 0.00199 at
tt and +0.45 V on the merged core (`signoff sim signoff/mote_nuller.toml
agreement --corner tt --at vin=0.45`, transistors 0.74801, model 0.75),
against its limit of 0.01.

A modulator run takes about 9.5 minutes of ngspice time on the merged core,
2.4 times less than on Magic's netlist but 1.2 times the schematic copy's,
and a gating run 2.8 minutes, against the 4 and 1.5 minutes aimed at. The
merged core moves the offset benches the other way, to 44 s and 46 s
against 132 s and 98 s on Magic's netlist. A whole sign-off holds 14
whole-modulator runs, 8 gating runs, 24 offset runs and 36 offset_injected
runs (faults included), so at these times it takes about 23 and 4 CPU
minutes more for the modulator and gating and about 35 and 31 less for the
offsets, some 39 CPU minutes less in all. subpath_pulse, subpath_ac and
drift also run on the merged core and were not timed again.

8. Whole-modulator run time
===========================

The modulator bench and the agreement bench run the same whole-modulator
deck 14 times in a sign-off, and at about 9.5 minutes of ngspice time a run
on the merged core they took some 130 of the 200 CPU minutes that a whole
sign-off may use. The cost of each Newton iteration is set by the device count
(section 7.1), so the run is made cheaper by taking fewer time points. A grid
after the rising clock edges only, from 9 to 27 ns in steps of 3 ns, takes 27
to 31% fewer time points and 16 to 20% fewer iterations than the bench's grid
at both edges. It is not adopted, because at ff_hot it moved the density by
one decision, just over a tenth of its margin (section 8.3).

8.1 Time points within a clock
------------------------------

The time points were counted on a scratch copy of the bench cut to 40 us,
whose figures are read over 25 to 40 us, with the time vector and CLK, DOUT,
PH1, PH2, the comparator's latch outputs (xdut.xcomp.outp, outn), its delayed
clock (xdut.xcomp.cd), its retiming latch (xdut.xcomp.y, yb) and the second
integrator's outputs written out by wrdata. It was run as `signoff sim CONFIG
s_base --corner tt --at vin=0.45` on the merged core, where CONFIG is a
scratch copy of signoff/mote_nuller.toml that names the scratch decks. The
points that fall in each part of a clock are listed in the following table,
as a mean over the 38 clocks, beside those of a copy with the grid after the
rising edges only (11 to 26 ns).

=================  ========================================================  ===========  ===========
after rising edge  events                                                    grid at      rising
                                                                             both edges   edges only
=================  ========================================================  ===========  ===========
0 to 3 ns          StrongARM regeneration, first SR latch                    10.4         10.4
3 to 40 ns         grid, delayed clock (15.6 to 16.3 ns), retiming latch     41.8         33.3
                   and DAC edge (DOUT at 17 to 18 ns)
40 to 195 ns       high phase, steps at the 20 ns limit                      12.1         12.0
195 to 198 ns      StrongARM reset, retiming gate shut by CLK                11.7         11.7
198 to 235 ns      grid, auto-zero phase edges (216 ns, one clock in 8),     48.4         11.6
                   delayed clock falling (218 to 223 ns)
235 to 391 ns      low phase, steps at the 20 ns limit                       9.4          9.4
whole clock                                                                  133.9        88.4
=================  ========================================================  ===========  ===========

ngspice cuts the step after every breakpoint to a tenth of the shorter of the
last step and the gap to the next breakpoint, and restarts at first order, so
each breakpoint costs about four points whatever the spacing of the grid. The
16 breakpoints a clock took about half of the run's points. The grid after the
falling edges alone took 37 points a clock and guards nothing, because the
delayed clock falls 17 to 29 ns after CLK has already shut the retiming gate
from the pin. Without it the falling window takes about 8 points in a clock
with no phase edge and 37 in the one clock in 8 where PH1 or PH2 switches.
The comparator's regeneration and reset take 22 points a clock and the quiet
phases, at the 20 ns step limit, another 21. Of all the events only the
delayed clock's rising edge needs the grid. The same run took 3.8% of its
steps as rejected ones.

8.2 Grid after the rising edges
-------------------------------

Shorter grids were tried on the same 40 us copy, each run as `signoff sim
CONFIG NAME --corner C --at vin=0.45`. Their counts from `rusage all` are
listed in the following table, with the longest step across the delayed
clock's rising edge and the times at which that edge was first seen above half
the supply. The machine ran a whole sign-off in another folder at the same
time (a load of about 10 on 8 cores), so the analysis times are rough and the
counts are the measure.

========================  =======  ===========  ========  ==========  ========  ===============  ==============
grid                      corner   time points  rejected  iterations  analysis  delayed edge     step across it
========================  =======  ===========  ========  ==========  ========  ===============  ==============
9 to 30 ns, both edges    tt       14,198       533       56,318      122.7 s   15.6 to 16.3 ns  1.54 ns
11 to 26 ns, rising only  tt       9,351        398       43,965      76.6 s    15.7 to 17.1 ns  1.32 ns
11 to 27 ns by 4 ns       tt       8,992        393       43,185      91.9 s    15.8 to 16.1 ns  1.40 ns
11 to 26 ns, rising only  ff_hot   9,347        472       42,211      85.2 s    11.9 to 13.1 ns  1.20 ns
11 to 26 ns, rising only  ss_cold  9,588        493       42,516      85.2 s    21.2 to 22.0 ns  1.33 ns
========================  =======  ===========  ========  ==========  ========  ===============  ==============

The retiming latch's outputs (y, yb) never disagreed in any of these runs,
and conflict_ns read 0. A 4 ns spacing saves only 4% more points than 3 ns
and lengthens the step at the edge, so 3 ns was chosen. At ff_hot the delayed
clock rose as early as 11.9 ns, within 1 ns of the first breakpoint at 11 ns,
so the grid run in full starts at 9 ns as before. It ends at 27 ns, 5 ns
after the latest edge seen at ss_cold, which makes 7 breakpoints a clock
against 16. Solver settings (method=gear, trtol, maxord) were not tried,
because the grid held half of the points, so no tolerance was loosened.

8.3 Pairs on the whole run
--------------------------

Each pair was run on the merged core at one corner and input. The grid at
both edges ran as `signoff sim signoff/mote_nuller.toml modulator --corner tt
--at vin=0.45` and, for the other three pairs, as `signoff sim CONFIG f_base
--corner C --at vin=V` on a copy of the bench with `rusage all` added. The
shorter grid ran as `signoff sim CONFIG f_keep --corner C --at vin=V` on a copy
that differs from that one only by its grid. The figures are
listed in the following table, beside a tenth of each row's margin, which is
taken from the worst figure in the README's tables.

=============  ================  ==================  ==========  ==========  ===============
figure         corner, input     grid at both edges  shorter     moved by    tenth of margin
=============  ================  ==================  ==========  ==========  ===============
ones_density   tt, +0.45 V       0.748014            0.748007    0.000007    0.0018
ones_density   ss_cold, +0.45 V  0.750889            0.750864    0.000025    0.0018
ones_density   ff_hot, +0.45 V   0.749916            0.748027    0.001889    0.0018
ones_density   tt, 0 V           0.500049            0.499894    0.000155    0.0018
density_error  tt, +0.45 V       0.001986            0.001993    0.000007    0.0018
density_error  ss_cold, +0.45 V  0.000889            0.000864    0.000025    0.0018
density_error  ff_hot, +0.45 V   0.000084            0.001973    0.001889    0.0018
density_error  tt, 0 V           0.000049            0.000106    0.000057    0.0018
power_mw       tt, +0.45 V       2.27242 mW          2.27244 mW  0.00002 mW  0.043 mW
power_mw       ss_cold, +0.45 V  2.10683 mW          2.10687 mW  0.00004 mW  0.043 mW
power_mw       ff_hot, +0.45 V   2.44744 mW          2.44771 mW  0.00027 mW  0.043 mW
power_mw       tt, 0 V           2.27266 mW          2.27276 mW  0.00010 mW  0.043 mW
startup_us     tt, +0.45 V       0.4915 us           0.4897 us   0.0019 us   1.92 us
startup_us     ss_cold, +0.45 V  0.8722 us           0.8493 us   0.0229 us   1.92 us
startup_us     ff_hot, +0.45 V   0.2232 us           0.2504 us   0.0272 us   1.92 us
startup_us     tt, 0 V           0.5050 us           0.5038 us   0.0013 us   1.92 us
conflict_ns    every run         0 ns                0 ns        0 ns        5 ns
v2_peak_mv     tt, +0.45 V       185.3 mV            234.6 mV    49.3 mV     20.6 mV
v2_peak_mv     ss_cold, +0.45 V  194.3 mV            187.9 mV    6.4 mV      20.6 mV
v2_peak_mv     ff_hot, +0.45 V   407.9 mV            435.3 mV    27.3 mV     20.6 mV
v2_peak_mv     tt, 0 V           146.7 mV            186.3 mV    39.6 mV     20.6 mV
kick_uv        tt, +0.45 V       12.06 uV            3.68 uV     8.39 uV     none, open
kick_uv        ss_cold, +0.45 V  10.10 uV            19.06 uV    8.95 uV     none, open
kick_uv        ff_hot, +0.45 V   5.68 uV             7.39 uV     1.71 uV     none, open
kick_uv        tt, 0 V           16.55 uV            20.71 uV    4.16 uV     none, open
vx_mean_uv     tt, +0.45 V       28.20 uV            2.31 uV     25.89 uV    no row
vx_mean_uv     ss_cold, +0.45 V  11.73 uV            17.58 uV    5.85 uV     no row
vx_mean_uv     ff_hot, +0.45 V   6.53 uV             1.50 uV     5.03 uV     no row
vx_mean_uv     tt, 0 V           6.10 uV             8.25 uV     2.16 uV     no row
time points    tt, +0.45 V       not counted         54,958
time points    ss_cold, +0.45 V  77,819              56,665      27%
time points    ff_hot, +0.45 V   75,706              55,136      27%
time points    tt, 0 V           80,167              55,261      31%
iterations     ss_cold, +0.45 V  296,635             244,841     17%
iterations     ff_hot, +0.45 V   288,022             241,174     16%
iterations     tt, 0 V           320,539             256,382     20%
ngspice time   tt, +0.45 V       648 s               441 s       32%
ngspice time   ss_cold, +0.45 V  616 s               503 s       18%
ngspice time   ff_hot, +0.45 V   500 s               378 s       24%
ngspice time   tt, 0 V           572 s               467 s       18%
=============  ================  ==================  ==========  ==========  ===============

At tt (both inputs) and ss_cold every figure with a margin but int2_swing's
moved by less than a tenth of it, the densities by 0.00016 at most and the
start-up by 0.023 us at most. At ff_hot the density moved by 0.00189, one
decision in 512 clocks, against a tenth of its margin of 0.0018, so the grid
does not meet the rule and the bench keeps its grid at both edges.
conflict_ns read 0 in every run. The peak second-integrator swing moved by
6.4 to 49.3 mV, the kick by 1.7 to 9.0 uV and the mean main-OTA input by 2.2
to 25.9 uV, which section 8.4 compares with the scatter of the present deck.
The shorter grid read 435.3 mV at ff_hot, above the 394.0 mV that the README
gives as int2_swing's worst figure, and the present deck read 407.9 mV there.

The shorter grid takes 27 to 31% fewer time points, 16 to 20% fewer
iterations and 18 to 32% less ngspice time than the grid at both edges. The
time moves with the load of the machine, and the iterations are the steadier
measure of the cost. At the present 9.5 minutes a run, a fifth less would
save some 25 of the 130 CPU minutes that the 14 whole-modulator runs of a
sign-off take.

8.4 Scatter of the chaotic figures
----------------------------------

The loop's bit pattern changes within a few clocks of any perturbation, so a
peak or a mean over the window moves between runs that differ only by
rounding. The present deck at tt and +0.45 V was run three times, at reltol
2e-3 (the sign-off's), at reltol 1.9e-3 and at abstol 0.9e-10 in place of
1e-10, as `signoff sim CONFIG f_base_r19 --corner tt --at vin=0.45` and
`signoff sim CONFIG f_base_a09 --corner tt --at vin=0.45`. Their figures are
listed in the following table.

=============  ===========  =============  ==============  =========  ===============
figure         reltol 2e-3  reltol 1.9e-3  abstol 0.9e-10  spread     tenth of margin
=============  ===========  =============  ==============  =========  ===============
ones_density   0.748014     0.749971       0.748095        0.001957   0.0018
density_error  0.001986     0.000029       0.001905        0.001957   0.0018
power_mw       2.27242 mW   2.27242 mW     2.27242 mW      0          0.043 mW
startup_us     0.4915 us    0.4916 us      0.4915 us       0.0001 us  1.92 us
conflict_ns    0 ns         0 ns           0 ns            0          5 ns
v2_peak_mv     185.3 mV     252.1 mV       192.5 mV        66.8 mV    20.6 mV
kick_uv        12.06 uV     7.86 uV        23.02 uV        15.16 uV   none, open
vx_mean_uv     28.20 uV     3.25 uV        30.47 uV        27.22 uV   no row
time points    not counted  80,191         79,742
ngspice time   648 s        613 s          564 s
=============  ===========  =============  ==============  =========  ===============

The peak second-integrator swing spreads over 66.8 mV and the kick over
15.2 uV between these three runs of one circuit, against pair moves of 6.4 to
49.3 mV and 1.7 to 9.0 uV. The grid's pairs therefore lie within the scatter
of the present deck, but they can't show that the grid moves int2_swing by
less than a tenth of its margin, since the deck itself can't resolve 20.6 mV
on this figure at reltol 2e-3. The same holds for the kick, whose figure spans
3.7 to 23.0 uV over the four runs at tt and +0.45 V against handover_kick's
limit of 4 uV. The density also moves by one decision in 512 clocks (0.00195)
between the first two runs, just over a tenth of its margin, so a pair at
another corner or input can show the same move by chance, as the pair at
ff_hot did. Whether the grid or the rounding moved it there can't be told
from one pair. The scatter was measured at tt and +0.45 V only.
