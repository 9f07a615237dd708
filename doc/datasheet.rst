.. ------------------------------------------------------------------------------
.. datasheet.rst    mote-nuller modulator IP datasheet
.. ------------------------------------------------------------------------------

=======================================================================
mote-nuller: offset-stabilized second-order continuous-time modulator
=======================================================================

1. Description
==============

mote-nuller is a second-order, single-bit, continuous-time delta-sigma
modulator IP on the SKY130 1.8 V devices. It converts a differential input of
up to +/-0.9 V at a clock of 2.56 MHz and an oversampling ratio of 64, so its
signal band is 20 kHz. Its main figure is an untrimmed input offset within
50 uV over process, supply, temperature and mismatch.

The offset is set by the first integrator, because the loop divides every
later offset by that integrator's gain. The first integrator's OTA (osota) is
offset-stabilized. Its main OTA never leaves the signal path. Two nulling
amplifiers, each auto-zeroed at 160 kHz, take turns in ping-pong to sense the
main OTA's input and to correct it through an auxiliary input pair, so the
summing node is sensed without a gap. A pair of followers brings the incoming
amplifier's outputs to the level of the shared hold capacitors before each
handover, so the handover shares no charge with them. A resonator T-network
from the second integrator back to the first summing node places the
noise-transfer zeros in the band.

The bitstream feeds a sinc3 decimator that divides by 64, written in
synthesisable SystemVerilog, which the stock OpenROAD flow routes on
sky130hd.

The main features are listed below, with the figures of run C2 (section 5).

- Input offset 4.40 uV worst at the OTA and 10.3 uV worst at the modulator
  input, static (gain-100 testbench), extracted on the finger-merged netlist,
  over three corners and 8 mismatch samples a corner. Magic's own netlist
  read about twice as wide (open item extracted_mismatch): 9.34 uV and
  27.5 uV for the same two figures in the sign-off of commit 4ea1948. In
  operation the handover kick adds 16.6 uV at 0 V and up to 30.5 uV at
  -0.45 V at the modulator input (open item handover_kick).
- Residual of 16.9 uV at the modulator input with 10 mV in series with the
  main and nulling input pairs, static (gain-100 testbench), on the
  finger-merged netlist (16.5 uV on Magic's own netlist in the sign-off of
  commit 4ea1948).
- Input noise 20.5 uVrms from 100 Hz to 20 kHz (estimate from .noise).
- 2.27 mW at 1.8 V and 27 C.
- Model SNDR of 72.63 dB at -6 dBFS at tt.

2. Block diagram
================

Every block is one subcircuit in one file under spice/. The figure below shows
the loop.

::

                       +-------- Ci1 --------+          +--- Ci2 -- Rz ---+
                       |                     |          |                 |
  INP/INN --- Rin --+--+-- osota ------------+-- R2 ----+-- int2_ota -----+--+-- comparator --+-- DOUT/DOUTB
                    |      ota_main            o1                          o2 |   preamp        |
                    |      null_amp A, B                                      |   StrongARM     |
                    |      az_switch, phase_drv <- PH1, PH2                   |   SR latch      |
                    |      pre_buf (output precharge)                         |                 |
                    |                                                         |   retiming <- CLK
                    +<------------------- Rres (T-network) -------------------+                 |
                    |                                                                           |
                    +<------------------- dac (NRZ, Rdac) <-------------------------------------+

  bias: IREF -> ota_main, null_amp A, null_amp B, int2_ota

The loop's components are listed in the following table, with the values of
the typical corner.

==========================  ==============  ============================================
component                   value           part
==========================  ==============  ============================================
Rin, Rdac                   100 kohm        res_high_po, w = 1 um, l = 306.6 um a side
Ci1                         13.0 pF         cap_mim_m3_1 a side, a = T/(Rin Ci1) = 0.30
R2                          100 kohm        res_high_po a side
Ci2                         11.2 pF         cap_mim_m3_1 a side, b = 0.35
Rz                          70.6 kohm       res_high_po in series with Ci2, c = 0.71
Rres                        13.1 Mohm       res_high_po T-network, g = 0.0023
loop delay                  17.0 ns         retimed DAC edge after CLK, 0.043 T
==========================  ==============  ============================================

3. Pins
=======

The top cell mote_nuller has the pins below. Levels are those the testbenches
apply.

==============  ==========  ==========  ============================  ====================================================
pin             type        direction   range                         function
==============  ==========  ==========  ============================  ====================================================
VDD             supply      in          1.7 to 1.9 V                  single supply
VSS             ground      in          0 V                           ground and substrate
INP, INN        analog      in          VCM +/- 0.45 V                differential input, full scale +/-0.9 V
VCM             analog      in          0.9 V                         common-mode reference
VREFP           analog      in          1.35 V                        DAC reference, VREFP - VREFN = 0.9 V
VREFN           analog      in          0.45 V                        DAC reference
IREF            bias        in          10 uA into the pin            bias reference current
CLK             digital     in          0 to VDD, 2.56 MHz            modulator clock, decision on the rising edge
PH1             digital     in          0 to VDD, 160 kHz             nulling amplifier A auto-zeroes, B corrects
PH2             digital     in          0 to VDD, 160 kHz             nulling amplifier B auto-zeroes, A corrects
DOUT, DOUTB     digital     out         0 to VDD                      bitstream and complement, DOUT = 1 feeds back +0.9 V.
                                                                      DOUT and DOUTB drive the feedback DAC directly, so
                                                                      they must carry equal loads (20 fF each in the
                                                                      testbenches). A heavier load on one pin adds input
                                                                      offset.
==============  ==========  ==========  ============================  ====================================================

The ones-density of DOUT is (1 + Vin/0.9)/2, so +0.45 V gives 0.75. PH1 and
PH2 last eight CLK periods each, less 20 ns of non-overlap at each edge, and
change on the falling edge of CLK so that no switch moves while the comparator
decides.

4. Operating conditions
=======================

The IP is specified over the conditions in the following table. The sign-off
corners sit at the ends of these ranges.

=====================  ==================  =====================================================
condition              range               sign-off corners
=====================  ==================  =====================================================
supply VDD             1.7 to 1.9 V        tt 1.8 V, ss_cold 1.7 V, ff_hot 1.9 V
temperature            -20 to 85 C         tt 27 C, ss_cold -20 C, ff_hot 85 C, both ends for
                                           the AC rows
process                tt, ss, ff          tt, ss (ss_cold), ff (ff_hot)
resistors, capacitors  low, typical, high  high R and C at ss_cold, low R and C at ff_hot
clock                  2.56 MHz            every corner
input common mode      0.9 V               every corner
=====================  ==================  =====================================================

5. Electrical characteristics
=============================

Every figure is the worst over its row's runs in the sign-off that
`bash .ci/run` made on a clean clone of commit 297e21a with an empty HOME and
only the system's folders on PATH (named run C2 below), with 8 fixed-seed
mismatch samples a corner where a row asks for them. The source column says
how osota was simulated: extracted (Magic's extraction of its layout, wiring
capacitance, with parallel fingers merged in the modulator's configuration),
schematic (osota's schematic copy with estimated wire loads), or model (the
Python model with parameters from the block testbenches of the same run).
Blocks other than osota are always schematics. The margin is the distance
from the limit in the row's unit.

5.1 Specification rows
----------------------

The specification's rows are listed in the following table.

=======================  ==============  ===============  ==================================  =========  ==============  =======
row                      limit           figure           where                               source     margin          status
=======================  ==============  ===============  ==================================  =========  ==============  =======
offset                   <= 50 uV        4.40 uV          ff_hot, sample 3                    extracted  45.6 uV         met
offset_injected          <= 50 uV        7.53 uV          ss_cold, -10/+10 mV                 extracted  42.5 uV         met
ugf                      >= 15 MHz       23.31 MHz        ss_cold, 85 C                       extracted  8.31 MHz        met
noise (estimate)         <= 25 uVrms     20.5 uVrms       ff_hot                              schematic  4.5 uVrms       met
ones_density             0.73 to 0.77    0.74801          tt, +0.45 V                         extracted  0.0180          met
function_typical         <= 0.02         0.00199          tt, +0.45 V                         extracted  0.018           met
startup                  <= 20 us        0.872 us         ss_cold, +0.45 V                    extracted  19.1 us         met
power                    <= 2.7 mW       2.27 mW          tt, +0.45 V                         extracted  0.43 mW         met
main_pm                  >= 60 deg       64.99 deg        ff_hot, 85 C                        extracted  4.99 deg        met
main_cm_pm               >= 45 deg       54.7 deg         ff_hot, -20 C                       extracted  9.7 deg         met
null_pm                  >= 45 deg       89.4 deg         ff_hot, 85 C                        schematic  44.4 deg        met
null_cm_pm               >= 45 deg       69.1 deg         ff_hot, -20 C                       schematic  24.1 deg        met
int2_pm                  >= 60 deg       62.9 deg         ff_hot, -20 C                       schematic  2.9 deg         met
int2_cm_pm               >= 45 deg       59.0 deg         ff_hot, 85 C                        schematic  14.0 deg        met
subpath_stability        <= 50 uV        4.74 uV          ss_cold                             extracted  45.3 uV         met
sndr                     >= 74 dB        70.74 dB         ff_hot (72.63 dB at tt)             model      -3.26 dB        missed
agreement                <= 0.01         0.00199          tt, +0.45 V                         model      0.0080          met
drift (stretch)          <= 0.1 uV/C     0.0103 uV/C      ff_hot                              extracted  0.090 uV/C      met
sndr_stretch (stretch)   >= 76 dB        70.74 dB         ff_hot                              model      -5.26 dB        missed
decimator_bench          0 words         0                RTL                                 RTL        0               met
decimator_reset          0 bits          0                RTL                                 RTL        0               met
decimator_route          0               0                routed                              routed     0               met
decimator_slack_slow     >= 0 ns         0.763 ns         ss, 100 C, 1.60 V Liberty           routed     0.763 ns        met
decimator_slack_fast     >= 0 ns         0.171 ns         ff, -40 C, 1.95 V Liberty           routed     0.171 ns        met
=======================  ==============  ===============  ==================================  =========  ==============  =======

The offset and offset_injected figures were read on the finger-merged
netlist; Magic's own netlist read the figures that draw mismatch about twice
as wide (open item extracted_mismatch). In the sign-off of commit 4ea1948,
on the same circuit with Magic's own netlist and the longer settling that
the offset benches then had, offset read 9.34 uV and offset_modulator
27.5 uV worst (ff_hot, sample 3), against 4.40 uV and 10.3 uV here. Why
Magic's netlist spread about twice as wide as the schematic is not found
(doc/sweeps.rst, section 7.2.1). The injected cases draw no mismatch, and in
the same sign-off offset_injected read 7.18 uV worst and
offset_injected_modulator 16.5 uV.

The drawn core also carries its DRC (no marker from KLayout or Magic), its
LVS (570 devices and 12 ports match) and the ugf row again, in its own
configuration on Magic's own netlist, and ends SIGNOFF PASS there. The
modulator's configuration simulates Magic's netlist with its parallel
fingers merged, which reads as Magic's at tt but not at the process corners:
main_pm reads 62.17 deg at ff_hot and 85 C on Magic's netlist, a margin of
2.2 deg, and ugf 23.54 MHz at ss_cold and 85 C (doc/sweeps.rst, section 7.3).

Note that the agreement figure is the transistors' ones-density less the
model's over 512 clocks, so one decision of difference reads 0.00195, and a
harmless change of the solver's tolerance moves the transistors' density by
about one decision. The drift row runs without mismatch, with 4 mV in series
with the main and nulling pairs in place of a mismatch draw.

The planted faults of the sign-off are listed in the following table. Each
is a patch applied to a copy, and signoff reported each caught in run C2.

=========================  ============================================  =================================
fault                      slip                                          caught by
=========================  ============================================  =================================
precharge_swapped          precharge followers' inputs swapped           handover_precharge (one run)
mim_tab_detached           every MIM top-plate tab drawn short of it     lvs (signoff/osota.toml)
dac_length_transposed      two digits of both DAC resistors transposed   model_ones_density, 0.79297
decimator_short_register   the third integrator a bit short              decimator_bench
=========================  ============================================  =================================

5.2 Project rows
----------------

The project's own rows cover the design review's findings and the parts of
the offset budget. They are listed in the following table.

=========================  ==============  ===============  ==============================================  =========  ==============  =======
row                        limit           figure           where                                           source     margin          status
=========================  ==============  ===============  ==============================================  =========  ==============  =======
offset_modulator           <= 32 uV        10.3 uV          static (gain-100 testbench), ff_hot, sample 3   extracted  21.7 uV         met
offset_injected_modulator  <= 50 uV        16.9 uV          ss_cold, -10/+10 mV                             extracted  33.1 uV         met
offset_injected_budget     <= 50 uV        10.5 uV          ff_hot, -4/-4 mV                                extracted  39.5 uV         met
handover_precharge         <= 50 uV        0.64 uV          tt, +10/+10 mV                                  extracted  49.4 uV         met
gating_0p45                <= 25 uV        13.06 uV         tt, first alignment                             extracted  11.94 uV        met
gating_0p5625              <= 25 uV        12.79 uV         tt, third alignment                             extracted  12.21 uV        met
comparator_offset          <= 1.0 mV       0.7 mV           tt, sample 8                                    schematic  0.3 mV          met
comparator_delay           <= 31.25 ns     22.5 ns          ss_cold                                         schematic  8.8 ns          met
comparator_resolve         <= 10 ns        1.76 ns          ss_cold                                         schematic  8.24 ns         met
dac_offset                 <= 5 uV         4.85 uV          ss_cold, sample 8                               schematic  0.15 uV         met
int2_gbw                   >= 30 MHz       32.8 MHz         ss_cold, 85 C                                   schematic  2.8 MHz         met
int2_swing                 <= 600 mV       408 mV           ff_hot, +0.45 V                                 extracted  192 mV          met
null_gain                  >= 90 dB        95.6 dB          ff_hot, 85 C                                    schematic  5.6 dB          met
null_headroom              >= 50 mV        65.4 mV          ss_cold, -20 C                                  schematic  15.4 mV         met
noise_unlisted             <= 1 uVrms      0.086 uVrms      tt                                              schematic  0.91 uVrms      met
op_margin                  >= 50 mV        65.5 mV          ss_cold                                         schematic  15.5 mV         met
subpath_pm                 >= 60 deg       77.1 deg         ff_hot, 85 C                                    extracted  17.1 deg        met
subpath_peak               <= 1000 uV      671 uV           ff_hot                                          extracted  329 uV          met
subpath_settle             <= 4 periods    2.75 periods     ss_cold                                         extracted  1.25 periods    met
retiming_conflict          <= 50 ns        0 ns             every corner, +0.45 V                           extracted  50 ns           met
handover_kick              <= 4 uV         30.5 uV          tt, -0.45 V                                     extracted  -26.5 uV        missed
model_ones_density         0.73 to 0.77    0.75000          every corner, +0.45 V                           model      0.020           met
input_clock_coupling       <= 0.5 fF       0.033 fF         layout                                          extracted  0.467 fF        met
hold_clock_coupling        <= 2 fF         0.515 fF         layout                                          extracted  1.49 fF         met
summing_signal_coupling    <= 5 fF         0.508 fF         layout                                          extracted  4.49 fF         met
=========================  ==============  ===============  ==============================================  =========  ==============  =======

The noise figure is an estimate from .noise plus the auto-zero folding term,
because ngspice has no periodic noise analysis and its devices are silent in
transient. The comparator's 1 uV decisions are taken at +/-1 uV about the
threshold that a coarse and a fine ramp find, the fine one in steps of
0.1 mV.

offset_modulator is static: it holds osota in the gain-100 testbench, where
no DAC moves the summing nodes. In operation the handover kick adds 16.6 uV
at 0 V and up to 30.5 uV at -0.45 V at the modulator input (open item
handover_kick), and no row yet holds static offset and kick together.

5.3 Long runs
-------------

The runs outside CI are recorded in doc/sweeps.rst. Over 100 mismatch samples
at tt on the schematic (`make mismatch`, before extraction) the offset is
4.21 uV worst, with a mean of 1.45 uV and a sigma of 1.03 uV. The histogram
below comes from that run.

.. image:: plots/offset_hist.png

6. Model
========

model/continuous.py simulates the loop from its state equations. Both
integrators carry the finite gain-bandwidth and DC gain of their OTAs, and the
model adds the resonator, the NRZ DAC with its delay, the comparator's offset,
the residual input offset, the input-referred thermal noise and a swing clamp
on each integrator. Every parameter comes from the block testbenches of the
same corner (passives, ota_ac, int2_ac, comparator, offset and noise). The
SNDR is taken at -6 dBFS from 16 Hann-windowed records of 131072 clocks, with
the tone moved over bins 301 to 391, and checked against tones at bins 401
to 491 and records twice as long. The figure moved by 0.15 dB at most in run C2.

The loss that each error term costs, with the ideal loop's SQNR of 72.40 dB as
reference, is listed in the following table (run C2). A negative loss is a
gain, and the terms do not add exactly.

=====================  ==========  ==========  ==========
term                   tt          ss_cold     ff_hot
=====================  ==========  ==========  ==========
passives (RC corner)   -0.74 dB    1.10 dB     1.05 dB
loop delay             -0.19 dB    0.11 dB     -0.48 dB
first OTA              0.46 dB     0.42 dB     0.29 dB
second OTA             0.57 dB     0.43 dB     0.40 dB
comparator offset      0.00 dB     0.00 dB     0.00 dB
input offset           -0.01 dB    -0.05 dB    0.08 dB
thermal noise          0.20 dB     0.27 dB     0.34 dB
swing clamp            0.00 dB     0.00 dB     0.00 dB
model SNDR             72.63 dB    71.39 dB    70.74 dB
=====================  ==========  ==========  ==========

The reference is the loop that the coefficient fit gives, with Rz at
54.3 kohm. The schematics carry Rz at 1.3 times that value, because the two
OTAs' finite GBW adds phase that the fit leaves out, so the passives term is
a gain at tt. The largest loss is the RC spread. At ss_cold and ff_hot the
integrator coefficients move by about 25% from their typical values, which
moves the noise-transfer zeros and lowers the loop's SQNR. The 74 dB row lies
above the fitted loop's 72.40 dB, and three loops tried in the model reach at
best 73.55 dB at tt (doc/failures.rst, 1.10). Of these only the larger Rz is
carried into the transistors, and the row stays on the pending list.

The model's spectrum at -6 dBFS at tt is drawn below, with the ideal loop in
grey. This plot and the next come from make plots on the circuit of run S
(commit 4ea1948), before the model read both sides of the loop,
and their figures are recorded in doc/plots/datasheet_plots.txt.

.. image:: plots/model_spectrum.png

The ones-density against DC input, model and transistors at tt, is drawn
below.

.. image:: plots/density.png

6.1 Sine record against the model
---------------------------------

The transistor modulator was run on a coherent -6 dBFS sine of 7 periods in
4096 clocks at tt and reltol 2e-3 (make sine), on the circuit before the
nulling input pair was cut and Rz raised. The model was run on the same tone,
length, settling and window with the parameters of a model bench at tt on
the same circuit (make sine_model). The figures are listed in the following
table.

===========================  ================  =============================
figure                       transistors       model
===========================  ================  =============================
SNDR at reltol 2e-3          67.44 dB          69.68 to 74.40 dB, 8 seeds
SNDR at reltol 2e-4          71.53 dB
SNDR pooled over the seeds                     71.80 dB
in-band error                -66.62 dBc        -74.24 dBc (seed 0)
HD2, HD3, HD4                -81.7 dBc floor   -89.3, -89.3, -82.9 dBc
ideal loop on the record                       73.99 dB
===========================  ================  =============================

A single record of 4096 clocks moves by several dB with the noise alone. At
reltol 2e-3 the transistors lie 2.2 dB under the model's lowest seed, and
their in-band error sits about 8 dB above the model's from DC to 13 kHz. The
same record at reltol 2e-4 gives 71.53 dB (in-band error -71.07 dBc), inside
the model's range, so most of that floor is solver error. The handover charge
and the DAC's inter-symbol interference are not in the model, and the record
cannot resolve them (doc/sweeps.rst, section 3).

.. image:: plots/sine_model.png

7. Main-path loop gain
======================

The main path of the extracted osota, in unity feedback with 3 pF between its
outputs and the phases held, has the loop gain drawn below at tt and at both
ends of the temperature range (make plots). Its unity-gain frequency is
31.7 MHz with 73.0 deg of phase margin at -20 C and 25.2 MHz with 68.8 deg
at 85 C. The gain of about 170 dB below 20 Hz includes the nulling sub-path,
because the correcting amplifier keeps driving the main OTA's auxiliary
inputs while the phases are held.

.. image:: plots/loop_gain.png

8. Decimator
============

rtl/sinc3_decimator.sv is a Hogenauer sinc3 decimator that divides by 64.
Three integrators run at CLK and three combs at CLK/64, all 19 bits wide.
model/decimator.py is its bit-exact model. Its ports are listed in the
following table.

==========  =========  ======  =====================================================================
port        direction  width   function
==========  =========  ======  =====================================================================
clk         in         1       modulator clock, 2.56 MHz
rst_n       in         1       synchronous reset, active low
dout        in         1       modulator bitstream
data        out        19      output word, unsigned (offset binary), 0 to 2^18, 131072 at 0 V input
valid       out        1       high for one clock with each new word
==========  =========  ======  =====================================================================

The self-checking Icarus testbench compares every word with the model on a
model sine and on all ones, all zeros and alternating bits, with no mismatch
and no unknown output after reset. The stock OpenROAD flow on sky130hd routes
it with no violation. Its worst slack with a 5% derate is 0.763 ns at the slow
Liberty corner and 0.171 ns at the fast one, both hold.

9. Layout
=========

osota is drawn by layout/osota.py with klayout.db in rows of devices that
face routing channels, 788.4 by 224.4 um (176,934 um2), with 570 devices. The
input pairs of the main OTA and of both nulling amplifiers, and the auxiliary
pairs, are common-centroid (ABBA by unit) with dummies. The two nulling
amplifiers are mirror images about the main OTA. Every differential pair of
the channels runs on its own two tracks over one span between VSS shield
tracks. The other blocks are schematics.

.. image:: plots/osota_layout.png

10. Open items
==============

The items below are not met or not built. Each stands in signoff/pending
with its reason, and CI prints that list.

======================  =====================================================================
item                    state
======================  =====================================================================
sndr                    72.63 dB at tt and 70.74 dB at ff_hot against 74 dB (model)
handover_kick           30.5 uV at tt and -0.45 V against 4 uV (extracted)
correction_range        about +/-12 mV at ss_cold against the +/-20 mV of the plan
sine_convergence        the transistor sine figures move with the solver tolerance
merged_corners          the merged extracted osota reads as Magic's netlist at tt only
extracted_mismatch      Magic's netlist spread the offset twice as wide, cause not found
signoff_cost            two sign-off runs took 35.6 min and 219 to 224 CPU min, over 30, 200
======================  =====================================================================
