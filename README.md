<!-- ------------------------------------------------------------------------------
  README.md    mote-nuller modulator IP
------------------------------------------------------------------------------- -->

# mote-nuller

mote-nuller is a second-order continuous-time delta-sigma modulator IP on
SKY130 for a wearable vital-signs chip. It converts a differential input of up
to +/-0.9 V at a 2.56 MHz clock with an oversampling ratio of 64 (20 kHz band).
Its main figure is an untrimmed input offset within 50 uV over corners and
mismatch.

The offset is set by the first integrator, because later offsets are shaped by
the loop. The first integrator's main OTA never leaves the signal path. Two
nulling amplifiers, each auto-zeroed at 160 kHz, take turns in ping-pong and
correct it through an auxiliary input pair, so the summing node is sensed
without a gap. Before each handover a pair of followers brings the incoming
amplifier's outputs to the level of the shared hold capacitors, so the
handover shares no charge with them. A resonator T-network from the second
integrator back to the first summing node places the noise-transfer zeros in
the band.

The bitstream DOUT feeds a sinc3 decimator that divides by 64
(rtl/sinc3_decimator.sv), with 19-bit registers, three integrators at the
modulator clock and three combs at the output rate, a synchronous active-low
reset and an output-valid strobe. model/decimator.py is its bit-exact model.
Its output word is unsigned (offset binary), 0 to 2^18, 131072 at 0 V input.
DOUT counts as 1 and 0, so the model gives 0 for an all-zeros bitstream,
131072 for alternating bits and 2^18 = 262144 for an all-ones bitstream, the
+0.9 V end of the input range, and decimator_bench holds the RTL to the model
on those patterns. The decimator reads DOUT alone, and DOUTB needs an equal
load (section 1's port table).

model/continuous.py simulates the loop from its state equations: both
integrators with the finite gain-bandwidth and DC gain of their OTAs, the
resonator, the NRZ DAC with its delay, the comparator's offset, the residual
input offset, the input-referred thermal noise and a swing clamp on each
integrator. It carries the loop from clock to clock with the exact
propagator of each span, and runs a clock in sub-steps only where an output
would pass its clamp. The model bench takes every parameter from the block
testbenches at the same corner, with each loop passive and the DAC measured
on both sides, and prints the SNDR at -6 dBFS with the loss that each term
costs and the ones-density at +0.45 V DC. With ideal blocks it reproduces the
sampled loop of model/coefficients.py bit for bit.

The offset-stabilized OTA (osota) is drawn by one klayout.db script,
layout/osota.py, in rows of devices facing routing channels. The input pairs
of the main OTA and of both nulling amplifiers, and the auxiliary pairs, are
common-centroid (ABBA by unit) with dummies, and the two nulling amplifiers
are mirror images about the main OTA. The other blocks are schematics.

## 1. Block diagram

The modulator is built from the blocks below (spice/, one subcircuit a file).

```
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
```

The ports of the parent subcircuit mote_nuller are listed in the following
table.

| port        | direction | function                                         |
|-------------|-----------|--------------------------------------------------|
| VDD, VSS    | supply    | 1.7 to 1.9 V                                     |
| INP, INN    | in        | differential input, full scale +/-0.9 V          |
| VCM         | in        | common mode, 0.9 V                               |
| VREFP, VREFN| in        | DAC references, 1.35 V and 0.45 V                |
| IREF        | in        | 10 uA bias current                               |
| CLK         | in        | 2.56 MHz modulator clock                         |
| PH1, PH2    | in        | auto-zero phases, 160 kHz, non-overlapping       |
| DOUT, DOUTB | out       | bitstream and its complement, retimed. DOUT and DOUTB drive the feedback DAC directly, so they must carry equal loads (20 fF each in the testbenches). A heavier load on one pin adds input offset. |

## 2. Results

The figures below come from the whole sign-off that `bash .ci/run` made on a
clean clone of commit 297e21a, with an empty HOME and only the system's
folders on PATH (run C2), at the corners tt (1.8 V, 27 C), ss_cold (ss,
1.7 V, -20 C, high R and C) and ff_hot (ff, 1.9 V, 85 C, low R and C), with
8 fixed-seed mismatch samples a corner where a row asks for them. Each
figure is the worst over the row's runs. The model's figures are marked as
such.

Two configurations are signed. signoff/osota.toml holds the drawn core:
DRC, LVS, the main-path UGF on Magic's extracted netlist (wiring
capacitance, no estimated loads), and the wiring balance of its differential
pairs. signoff/mote_nuller.toml holds the whole modulator, and there osota
is simulated from Magic's netlist with its parallel fingers merged into m
copies of one finger (layout/merge_fingers.py, `make merged`), which keeps
every capacitor and runs in under half the time. It reads exactly as
Magic's own netlist at tt, but not at ss_cold and ff_hot, where main_pm
differs by up to 2.8 deg (doc/sweeps.rst, section 7.3; open item
merged_corners). The modulator and gating benches run on it too. noise and
op_check name devices, which the extracted netlist renumbers, so they take
osota_named, the schematic with its blocks and their estimated wire loads.
null_ac simulates a nulling amplifier's schematic. The benches that need
offsets in series with the input pairs (offset_injected, subpath_pulse,
subpath_ac and drift) run through benches/run_injected.py, which makes those
copies from the extracted osota at device level.

The drawn core's rows are listed in the following table. The three coupling
rows are the project's own. Each sums, over the phase nets or the
differential nets, how much more wiring capacitance one side of a pair sees
than the other (benches/coupling.py, on the extracted netlist).

| row or check            | limit                         | figure                          | source    | status |
|-------------------------|-------------------------------|---------------------------------|-----------|--------|
| drc                     | no marker (KLayout and Magic) | none                            | layout    | met    |
| lvs                     | match                         | 570 devices and 12 ports match  | layout    | met    |
| ugf                     | >= 15 MHz                     | 23.54 MHz (ss_cold, 85 C)       | extracted | met    |
| input_clock_coupling    | <= 0.5 fF                     | 0.033 fF                        | extracted | met    |
| hold_clock_coupling     | <= 2 fF                       | 0.515 fF                        | extracted | met    |
| summing_signal_coupling | <= 5 fF                       | 0.508 fF                        | extracted | met    |
| fault mim_tab_detached  | caught                        | caught by lvs                   | layout    | met    |
| area                    |                               | 176,934 um2 (788.4 x 224.4 um)  | layout    |        |

The specification's rows of the modulator are listed in the following table.
The source column says whether osota was simulated extracted (merged
netlist) or from its schematic. The blocks other than osota are schematics.

| row                       | limit        | worst figure    | at                                   | bench           | source    | status  |
|---------------------------|--------------|-----------------|--------------------------------------|-----------------|-----------|---------|
| offset                    | <= 50 uV     | 4.403 uV        | ff_hot, sample 3                     | offset          | extracted | met     |
| offset_injected           | <= 50 uV     | 7.535 uV        | ss_cold, -10 mV and +10 mV           | offset_injected | extracted | met     |
| ugf                       | >= 15 MHz    | 23.31 MHz       | ss_cold, 85 C                        | ota_ac          | extracted | met     |
| noise (estimate)          | <= 25 uVrms  | 20.5 uVrms      | ff_hot                               | noise           | schematic | met     |
| main_pm                   | >= 60 deg    | 64.99 deg       | ff_hot, 85 C (62.17 on Magic's)      | ota_ac          | extracted | met     |
| main_cm_pm                | >= 45 deg    | 54.69 deg       | ff_hot, -20 C                        | ota_ac          | extracted | met     |
| null_pm                   | >= 45 deg    | 89.37 deg       | ff_hot, 85 C                         | null_ac         | schematic | met     |
| null_cm_pm                | >= 45 deg    | 69.09 deg       | ff_hot, -20 C                        | null_ac         | schematic | met     |
| int2_pm                   | >= 60 deg    | 62.86 deg       | ff_hot, -20 C                        | int2_ac         | schematic | met     |
| int2_cm_pm                | >= 45 deg    | 58.97 deg       | ff_hot, 85 C                         | int2_ac         | schematic | met     |
| subpath_stability         | <= 50 uV     | 4.738 uV        | ss_cold                              | subpath_pulse   | extracted | met     |
| ones_density              | 0.73 to 0.77 | 0.74801         | tt, +0.45 V                          | modulator       | extracted | met     |
| function_typical          | <= 0.02      | 0.00199         | tt, +0.45 V                          | modulator       | extracted | met     |
| startup                   | <= 20 us     | 0.872 us        | ss_cold, +0.45 V                     | modulator       | extracted | met     |
| power                     | <= 2.7 mW    | 2.272 mW        | tt, +0.45 V                          | modulator       | extracted | met     |
| drift (stretch)           | <= 0.1 uV/C  | 0.0103 uV/C     | ff_hot                               | drift           | extracted | met     |
| sndr (model)              | >= 74 dB     | 70.74 dB        | ff_hot (72.63 at tt)                 | model           | extracted | pending |
| sndr_stretch (model)      | >= 76 dB     | 70.74 dB        | ff_hot                               | model           | extracted | missed  |
| agreement                 | <= 0.01      | 0.00199         | tt, +0.45 V                          | agreement       | extracted | met     |
| decimator_bench           | 0 words      | 0               |                                      | decimator_sim   | RTL       | met     |
| decimator_reset           | 0 bits       | 0               |                                      | decimator_sim   | RTL       | met     |
| decimator_route           | 0            | 0               |                                      | decimator_flow  | routed    | met     |
| decimator_slack_slow      | >= 0 ns      | 0.763 ns (hold) | ss, 100 C, 1.60 V Liberty            | decimator_flow  | routed    | met     |
| decimator_slack_fast      | >= 0 ns      | 0.171 ns (hold) | ff, -40 C, 1.95 V Liberty            | decimator_flow  | routed    | met     |

The project's own rows, which cover the design review's findings, are listed in
the following table.

| row                       | limit        | worst figure    | at                                             | bench           | source    | status  |
|---------------------------|--------------|-----------------|------------------------------------------------|-----------------|-----------|---------|
| offset_modulator          | <= 32 uV     | 10.32 uV        | static (gain-100 testbench), ff_hot, sample 3  | offset          | extracted | met     |
| offset_injected_modulator | <= 50 uV     | 16.92 uV        | ss_cold, -10 mV and +10 mV                     | offset_injected | extracted | met     |
| offset_injected_budget    | <= 50 uV     | 10.54 uV        | ff_hot, -4 mV and -4 mV                        | offset_injected | extracted | met     |
| handover_precharge        | <= 50 uV     | 0.640 uV        | tt, +10 mV and +10 mV                          | offset_injected | extracted | met     |
| gating_0p45               | <= 25 uV     | 13.06 uV        | tt, first alignment                            | gating          | extracted | met     |
| gating_0p5625             | <= 25 uV     | 12.79 uV        | tt, third alignment                            | gating          | extracted | met     |
| comparator_offset         | <= 1.0 mV    | 0.7 mV          | tt, sample 8                                   | comparator      |           | met     |
| comparator_delay          | <= 31.25 ns  | 22.47 ns        | ss_cold                                        | comparator      |           | met     |
| comparator_resolve        | <= 10 ns     | 1.756 ns        | ss_cold                                        | comparator      |           | met     |
| dac_offset                | <= 5 uV      | 4.85 uV         | ss_cold, sample 8                              | dac_dc          |           | met     |
| int2_gbw                  | >= 30 MHz    | 32.77 MHz       | ss_cold, 85 C                                  | int2_ac         |           | met     |
| int2_swing                | <= 600 mV    | 407.9 mV        | ff_hot, +0.45 V                                | modulator       | extracted | met     |
| null_gain                 | >= 90 dB     | 95.63 dB        | ff_hot, 85 C                                   | null_ac         | schematic | met     |
| null_headroom             | >= 50 mV     | 65.45 mV        | ss_cold, -20 C                                 | null_ac         | schematic | met     |
| noise_unlisted            | <= 1 uVrms   | 0.0859 uVrms    | tt                                             | noise           | schematic | met     |
| op_margin                 | >= 50 mV     | 65.47 mV        | ss_cold                                        | op_check        | schematic | met     |
| subpath_pm                | >= 60 deg    | 77.12 deg       | ff_hot, 85 C                                   | subpath_ac      | extracted | met     |
| subpath_peak              | <= 1000 uV   | 671.2 uV        | ff_hot                                         | subpath_pulse   | extracted | met     |
| subpath_settle            | <= 4 periods | 2.75 periods    | ss_cold                                        | subpath_pulse   | extracted | met     |
| retiming_conflict         | <= 50 ns     | 0 ns            | every corner, +0.45 V                          | modulator       | extracted | met     |
| handover_kick             | <= 4 uV      | 30.5 uV         | tt, -0.45 V                                    | modulator       | extracted | pending |
| model_ones_density        | 0.73 to 0.77 | 0.75000         | every corner, +0.45 V                          | model           | extracted | met     |

Every figure above is static but handover_kick and the gating rows, which
are read in operation. The offset rows hold the first integrator's OTA in a
gain-100 loop with its auto-zero running, and handover_kick reads the mean
current that osota draws from the summing nodes while the whole modulator
converts. In operation the handover kick adds 16.6 uV at 0 V and up to
30.5 uV at -0.45 V at the modulator input to the static figure of
offset_modulator (open item handover_kick). No row yet holds static offset
and kick together.

The offset and offset_injected figures were read on the finger-merged
netlist; Magic's own netlist read the figures that draw mismatch about twice
as wide (open item extracted_mismatch). offset_modulator reads 10.32 uV
worst against 27.49 uV on Magic's own netlist in the sign-off of 4ea1948
(the same circuit, with the longer settling that the offset benches then
had), and offset 4.40 uV against 9.34 uV. The injected cases draw no
mismatch, and in that sign-off offset_injected read 7.175 uV worst and
offset_injected_modulator 16.51 uV. One seed draws other values on the two
netlists, and `make copies` shows that m copies with mult spread like
separate fingers, so the merged draws are sound, but why Magic's netlist
spread about twice as wide as the schematic is not found (doc/sweeps.rst,
section 7.2.1).

The planted circuit fault precharge_swapped (the precharge followers' inputs
swapped) is caught by handover_precharge, the equal-sign injected case at tt,
one run of offset_injected. The planted circuit fault dac_length_transposed
(two digits of both DAC resistors' lengths transposed, so that Rdac is 17.5%
high) moves the ones-density that the loop's DC balance gives, and the model
reads Rdac from the DAC itself. It is caught by model_ones_density, which
reads 0.79297. The transistors would move alike, so ones_density would miss
it too, but that was reasoned and not run. The planted logic fault
decimator_short_register (the third integrator a bit short) is caught by
decimator_bench. signoff reported all three caught in run C2, and
mim_tab_detached caught by lvs. The model reads every loop passive on both
sides and combines them by current balance at both summing nodes, so a
one-sided slip moves the model as it moves the transistors.

The model's sndr is the model's figure with every block taken from its
testbench at the corner, osota extracted. Rz is 1.3 times the value of the
coefficient fit, which put the model's worst corner 2 dB higher and cut the
second integrator's swing (doc/failures.rst, 1.10). The lock carries the
row's three recorded attempts as out of reach, and signoff reads each entry
as the path of a record file, so the item reads as an error while it stays
on the pending list. handover_kick reads 30.5 uV (-0.45 V), 16.6 uV (0 V)
and 12.1 uV (+0.45 V), and its 100 us window spreads by as much as its mean
(doc/failures.rst, 3.13).

The noise figure is an estimate from .noise plus the auto-zero folding term,
because ngspice has no periodic noise analysis. The drift row runs without
mismatch, so its bench puts 4 mV in series with the main and nulling pairs in
place of a mismatch draw. The comparator's 1 uV decisions are taken at +/-1 uV
about the threshold that a coarse and a fine ramp find, the fine one in steps
of 0.1 mV.

The DC density rows carry the modulator bench's solver error and the loop's
own scatter. The 512-clock window reads in steps of 0.00195, and a reltol of
1.9e-3 in place of 2e-3 moved the density at tt and +0.45 V by one decision
(doc/sweeps.rst, section 8), so ones_density, function_typical and agreement
each carry about one decision of scatter, well inside their limits. The peak
second-integrator swing scatters by up to 67 mV between such runs.

The long runs outside CI (make mismatch, make crossings and make sine) are
recorded in doc/sweeps.rst. Over 100 mismatch samples at tt on the schematic
the offset is 4.21 uV worst (mean 1.45 uV, sigma 1.03 uV), and
offset_modulator 15.3 uV worst. On a coherent sine at reltol 2e-3 the
transistor modulator, before Rz was raised, gives 67.4 dB of SNDR at -6 dBFS
against 73.4 dB for the ideal loop with the same coefficients, and 71.5 dB at
reltol 2e-4, and 66.9 dB at -12 dBFS (an earlier circuit) against 68.8 dB. At
reltol 2e-4 the -12 dBFS record gives 69.8 dB, so the 2e-3 figures carry 3 to
4 dB of solver error and the linearity is not yet shown converged. None of
these was repeated on the extracted core.

## 3. Commands

Every command does the set-up that a fresh machine needs. `bash .ci/setup`
installs make, patch, Icarus Verilog and Python's venv module from Debian
where they are missing, and NumPy, pytest, Matplotlib and the klayout module
into a virtual environment, build/venv, because Debian's own python3 refuses
pip outside one. make runs every Python step from build/venv and puts it
first on PATH, so signoff's command benches take its python3 too. Where make
itself is missing, run `bash .ci/setup` first.

```
make test          # unit tests, the layout, then signoff run on each configuration in signoff/
make layout        # GDS of osota and its blocks, and their LVS netlists, in build/layout/
make modulator     # the whole modulator at tt, +0.45 V DC: ones-density and power
make mismatch      # offset at tt over 100 mismatch samples, with its histogram
make crossings     # each block's shortest bench at the crossings of the ranges
make sine          # the transistor modulator on a coherent sine, -6 and -12 dBFS
make sine_model    # the -6 dBFS record at reltol 2e-3 against the model
make plots         # the datasheet's loop-gain, model-spectrum and density plots
make merged        # Magic's netlist of osota with its fingers merged, which make layout also writes
make merged_check  # offset, offset_injected, ota_ac and modulator at tt on both netlists of osota
make copies        # mismatch spread of m copies with mult against separate fingers, 30 samples
make model_pair    # the model bench at tt, then its loop again clock by clock in sub-steps
PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/mote_nuller.toml model --corner tt   # the model's SNDR at one corner
make decimator     # the sinc3 decimator's self-checking testbench in Icarus
make decimator_flow  # the decimator through the stock OpenROAD flow on sky130hd
```

The layout picture doc/plots/osota_layout.png is drawn by
`$PYTHON_EXE layout/osota.py --cell osota --png doc/plots/osota_layout.png`.

The project needs `signoff`, its sign-off command, on PATH, with ngspice,
Magic, Netgen, KLayout, OpenROAD, Yosys, the sky130A kit under PDK_ROOT and
OpenROAD-flow-scripts under FLOW_HOME. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list (signoff/pending), which CI prints.

## 4. Run times

`bash .ci/run` on a clean clone of commit 297e21a, with an empty HOME and
only the system's folders on PATH (run C2), took 35.1 minutes of wall time
on 8 cores and 194.5 CPU minutes (user and system time of the whole run
under `/usr/bin/time`, set-up, tests and layout included), and exited with
code 0: SIGNOFF PASS for osota and SIGNOFF OPEN for the whole modulator,
with sndr and handover_kick failing and both on the pending list. Nothing
else ran on the machine. After it, make test started the drawn core's
configuration beside the whole modulator's rather than before it, and the
same command on a clean clone of commit f27b9f8 (run C3) took 30.8 minutes
of wall time and 191.5 CPU minutes, exited with code 0 and gave the same
figures to the last digit. The same command on a clean clone of commit
0df6c27 (run C4, whose changes after f27b9f8 are documents only) took 29.1
minutes of wall time and 183.8 CPU minutes, exited with code 0 and gave the
same figures again. The same command on a clean clone of commit 7d66acf
(run C5, whose changes after 0df6c27 are documents only), with nothing else
running, took 35.6 minutes of wall time and 223.5 CPU minutes (user 13306 s
and system 102 s), exited with code 0 and gave the same verdicts and the
same figures as the tables of section 2. Every bench ran longer than in run
C2 (agreement 10.99 minutes a run against 8.9, modulator 9.4 against 8.1),
from the same code. A clean clone of commit d8aca4a (run C6, documents
only after 7d66acf), also alone on the machine, took 35.6 minutes of wall
time and 219.0 CPU minutes (user 13042 s and system 99 s), exited with code
0, ended SIGNOFF OPEN mote_nuller and gave the same figures again. The
sign-off was therefore within the 30 minutes and 200 CPU minutes of its
budget in run C4 but not in runs C5 and C6, and the item stands on the
pending list as signoff_cost.

The time of each bench in run C2 is listed in the following table, from
`python3 sweeps/run_times.py build/signoff/osota build/signoff/mote_nuller`.
A run's time is its log's last write less the start of its command line, so
it includes any time the run waited for a core, and the column adds up to
184 minutes against the 194.5 CPU minutes of the whole run. Outside the
table, signoff/osota.toml spent 13 s in DRC and 76 s in LVS and extraction,
and the decimator's flow and Magic's extraction of osota ran once each.

| bench            | osota as  | runs                  | minutes in all | each     |
|------------------|-----------|-----------------------|----------------|----------|
| agreement        | extracted | 9                     | 79.9           | 8.9      |
| modulator        | extracted | 5                     | 40.2           | 8.1      |
| offset           | extracted | 24                    | 11.3           | 0.47     |
| gating           | extracted | 8                     | 11.0           | 1.4      |
| comparator       | none      | 27                    | 8.2            | 0.30     |
| offset_injected  | extracted | 24, and 1 for a fault | 7.9            | 0.32     |
| subpath_pulse    | extracted | 3                     | 7.5            | 2.5      |
| model            | extracted | 3, and 3 for a fault  | 8.8            | 1.5      |
| ota_ac           | extracted | 6, and 6 for osota    | 2.8            | 0.23     |
| drift            | extracted | 3                     | 2.8            | 0.95     |
| decimator_flow   | none      | 1                     | 1.7            | 1.7      |
| noise            | schematic | 3                     | 0.9            | 0.32     |
| subpath_ac       | extracted | 6                     | 0.4            | 0.07     |
| dac_dc           | none      | 24                    | 0.1            | 0.01     |
| int2_ac          | none      | 6                     | 0.1            | 0.01     |
| null_ac          | schematic | 6                     | 0.1            | 0.01     |
| op_check         | schematic | 3                     | 0.1            | 0.04     |
| decimator_sim    | none      | 1, and 1 for a fault  | 0.0            | 0.01     |

The 14 whole-modulator runs of modulator and agreement take two thirds of
the time. Each is 576 clocks of the whole loop on the extracted core, about
75,000 time points, and neither its 512-clock window nor its time grid could
be shortened within a tenth of its rows' margins, because the chaotic loop
moves the density by one decision under any perturbation (doc/sweeps.rst,
section 8). The agreement runs add the block testbenches that the model
reads to each. The measurements behind the shorter benches, with their long
and short pairs, are in doc/sweeps.rst, sections 5 to 8.

Before this round of work the same sign-off took 114.9 minutes of wall time
and about 540 CPU minutes (the clean-clone run of commit 4ea1948, on a
loaded machine). The largest savings came from the planted fault that reran
agreement's nine whole-modulator runs, now a model slip caught on the model
bench, from merging osota's extracted fingers (a modulator run 2.4 times
faster than on Magic's own netlist), from the comparator's coarse and fine
ramps (77 s to 21 s a run), and from the model's loop, which now steps a
whole clock at a time (about 190 s to 23 s at tt).

## 5. Open items

Every item that is not met or not built stands in signoff/pending with its
reason and best figure, and CI prints that list. These are listed below.

- sndr: the model gives 72.63 dB at tt, 71.39 dB at ss_cold and 70.74 dB at
  ff_hot against 74 dB. The loop of the coefficient fit gives 72.40 dB, and
  three loops tried in the model reach at best 73.55 dB at tt
  (doc/failures.rst, 1.10). The first of them, a larger Rz, is carried into
  the transistors. The lock carries the three attempts as out of reach.
- handover_kick: the mean current that osota draws from the summing nodes in
  the running modulator reads 30.5 uV at the input at tt and -0.45 V on the
  extracted core against the budget's 4 uV. A nulling input pair of a
  quarter the area cut it at +/-0.45 V but not at 0 V, and moved
  offset_modulator over its limit, so it was not kept (doc/failures.rst,
  3.13).
- The sub-path corrects about +/-12 mV at ss_cold against the +/-20 mV of the
  plan (correction_range).
- The sine figures are not shown converged: -6 dBFS gives 67.4 dB at reltol
  2e-3 and 71.5 dB at 2e-4, and -12 dBFS moves by 2.9 dB between them
  (sine_convergence). On the same -6 dBFS record the model gives 69.7 to
  74.4 dB over 8 noise seeds (doc/sweeps.rst, section 3).
- The whole sign-off took 35.6 minutes of wall time and 223.5 CPU minutes
  in run C5 and 35.6 and 219.0 in run C6, over the 30 and 200 of its
  budget, against 29.1 and 183.8 in run C4 on the same code (signoff_cost,
  section 4).
- The merged extracted osota agrees with Magic's netlist at tt only
  (merged_corners), and Magic's netlist spreads the offset about twice as
  wide as the merged one and the schematic for reasons not found
  (extracted_mismatch).

The datasheet, doc/datasheet.rst, carries the same figures as the tables of
section 2, with each row's margin and source. Design failures met while
building, with their causes and fixes, are kept in
doc/failures.rst. The budgets are in doc/error_budget.rst, the design review's
findings with their coverage in doc/design_review.rst, and the long runs in
doc/sweeps.rst.
