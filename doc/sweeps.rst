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
copy. Section 5 gives the bench as it now runs. The run was made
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


5. The extracted core's run time
================================

The modulator and gating benches now simulate osota as extracted from its
layout, from Magic's netlist with its parallel fingers merged. On Magic's own
netlist a modulator run took several times longer than on osota's schematic
copy, which is why both benches ran on the copy before.

5.1 Cause
---------

The cause was measured with `rusage all` at the end of a scratch copy of the
modulator bench cut to 40 us (its figures read over 25 to 40 us), at tt and
+0.45 V, as `signoff sim CONFIG mod40 --corner tt --at vin=0.45` on three
netlists of osota, one run each. The merged netlist of this table is the
first form of section 5.2, with nf fingers, which has as many transistors as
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

5.2 Merged netlist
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

5.3 Merged against Magic's netlist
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

5.4 Time grid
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
stays at both edges. Section 5.3 shows the same two figures scattering as
far between netlists that simulate alike, so the pair does not show the
shorter grid harmful either. A convergence check of v2_peak_mv would settle
it.

5.5 Against the schematic copy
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
