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
| DOUT, DOUTB | out       | bitstream and its complement, retimed            |

## 2. Results

The figures below come from the whole sign-off that `bash .ci/run` made on a
clean clone of commit 9156b60, with an empty HOME and only the system's
folders on PATH (run C1), at the corners tt (1.8 V, 27 C), ss_cold (ss,
1.7 V, -20 C, high R and C) and ff_hot (ff, 1.9 V, 85 C, low R and C), with
8 fixed-seed mismatch samples a corner where a row asks for them. Each
figure is the worst over the row's runs. Rows that a later run moved name
that run (C2, the clean-clone run of commit 297e21a). The model's figures
are marked as such.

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
| ugf                     | >= 15 MHz                     | 23.54 MHz (ss_cold, 85 C), C2   | extracted | met    |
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

| row                       | limit        | worst figure    | at                                   | bench           | source    | status  |
|---------------------------|--------------|-----------------|--------------------------------------|-----------------|-----------|---------|
| offset_modulator          | <= 32 uV     | 10.32 uV        | ff_hot, sample 3                     | offset          | extracted | met     |
| offset_injected_modulator | <= 50 uV     | 16.92 uV        | ss_cold, -10 mV and +10 mV           | offset_injected | extracted | met     |
| offset_injected_budget    | <= 50 uV     | 10.54 uV        | ff_hot, -4 mV and -4 mV              | offset_injected | extracted | met     |
| handover_precharge        | <= 50 uV     | 0.640 uV        | tt, +10 mV and +10 mV                | offset_injected | extracted | met     |
| gating_0p45               | <= 25 uV     | GATING45        | tt, first alignment                  | gating          | extracted | met     |
| gating_0p5625             | <= 25 uV     | GATING56        | tt, third alignment                  | gating          | extracted | met     |
| comparator_offset         | <= 1.0 mV    | 0.7 mV          | tt, sample 8                         | comparator      |           | met     |
| comparator_delay          | <= 31.25 ns  | 22.47 ns        | ss_cold                              | comparator      |           | met     |
| comparator_resolve        | <= 10 ns     | 1.756 ns        | ss_cold                              | comparator      |           | met     |
| dac_offset                | <= 5 uV      | 4.85 uV         | ss_cold, sample 8                    | dac_dc          |           | met     |
| int2_gbw                  | >= 30 MHz    | 32.77 MHz       | ss_cold, 85 C                        | int2_ac         |           | met     |
| int2_swing                | <= 600 mV    | 407.9 mV        | ff_hot, +0.45 V                      | modulator       | extracted | met     |
| null_gain                 | >= 90 dB     | 95.63 dB        | ff_hot, 85 C                         | null_ac         | schematic | met     |
| null_headroom             | >= 50 mV     | 65.45 mV        | ss_cold, -20 C                       | null_ac         | schematic | met     |
| noise_unlisted            | <= 1 uVrms   | 0.0859 uVrms    | tt                                   | noise           | schematic | met     |
| op_margin                 | >= 50 mV     | 65.47 mV        | ss_cold                              | op_check        | schematic | met     |
| subpath_pm                | >= 60 deg    | 77.12 deg       | ff_hot, 85 C                         | subpath_ac      | extracted | met     |
| subpath_peak              | <= 1000 uV   | 671.2 uV        | ff_hot                               | subpath_pulse   | extracted | met     |
| subpath_settle            | <= 4 periods | 2.75 periods    | ss_cold                              | subpath_pulse   | extracted | met     |
| retiming_conflict         | <= 50 ns     | 0 ns            | every corner, +0.45 V                | modulator       | extracted | met     |
| handover_kick             | <= 4 uV      | 30.5 uV         | tt, -0.45 V                          | modulator       | extracted | pending |
| model_ones_density        | 0.73 to 0.77 | 0.75000         | every corner, +0.45 V                | model           | extracted | met     |

Every figure above is static but handover_kick and the gating rows, which
are read in operation. The offset rows hold the first integrator's OTA in a
gain-100 loop with its auto-zero running, and handover_kick reads the mean
current that osota draws from the summing nodes while the whole modulator
converts. No row yet holds static offset and kick together.

The offset figures moved when osota's netlist changed to the merged one.
offset_modulator reads 10.32 uV worst against 27.49 uV on Magic's own
netlist in the sign-off of 4ea1948, and offset 4.40 uV against 9.34 uV. One
seed draws other values on the two netlists, and `make copies` shows that m
copies with mult spread like separate fingers, so the merged draws are
sound, but why Magic's netlist spread about twice as wide as the schematic
is not found (open item extracted_mismatch, doc/sweeps.rst, section 7.2.1).

The planted circuit fault precharge_swapped (the precharge followers' inputs
swapped) is caught by handover_precharge, the equal-sign injected case at tt,
one run of offset_injected. The planted circuit fault dac_length_transposed
(two digits of both DAC resistors' lengths transposed, so that Rdac is 17.5%
high) moves the ones-density that the loop's DC balance gives, and the model
reads Rdac from the DAC itself. It is caught by model_ones_density, which
reads 0.79297. The transistors would move alike, so ones_density would miss
it too, but that was reasoned and not run. The planted logic fault
decimator_short_register (the third integrator a bit short) is caught by
decimator_bench. signoff reported all three caught in run C1, and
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

One run of each bench at tt, single-threaded, took about the CPU time below.
The schematic figures come from single runs at tt on an idle machine, before
the resistors were redrawn at 0.69 um. The extracted figures come from single
runs at tt of the present circuit, timed with `/usr/bin/time` around
`signoff sim` while other simulations shared the machine, so they run high.
All are rounded.
The comparator, offset and offset_injected rows are ngspice's own analysis
times of the shortened benches (mote-nuller long runs, section 6), without the
minute of extraction that each `signoff sim` of an extracted bench adds.

| bench            | osota as  | CPU time at tt | runs in a whole sign-off |
|------------------|-----------|----------------|--------------------------|
| ota_ac           | extracted | seconds        | 6, and 6 in signoff/osota.toml |
| null_ac          | schematic | about 1 s      | 6                        |
| int2_ac          | none      | about 1 s      | 6                        |
| dac_dc           | none      | about 1 s      | 24                       |
| subpath_ac       | extracted | about 80 s     | 6                        |
| op_check         | schematic | not timed      | 3                        |
| noise            | schematic | 15 to 40 s     | 3                        |
| offset           | extracted | about 1 min    | 24                       |
| offset_injected  | extracted | about 35 s     | 24, and 12 for the fault |
| drift            | extracted | about 4.5 min  | 3                        |
| comparator       | none      | about 20 s     | 27                       |
| gating           | schematic | about 95 s     | 8                        |
| subpath_pulse    | extracted | about 8.7 min  | 3                        |
| modulator        | schematic | about 7.7 min  | 5                        |
| model            | extracted | about 3.5 min  | 3, and 3 for the fault   |
| agreement        | both      | about 11 min   | 9                        |

The model row is the model bench's own model_cpu_s at tt (doc/sweeps.rst,
section 5), of which the comparator and offset benches that it runs take
about 2.5 minutes and its own loop about 20 s. The agreement row was not
timed; it is estimated as one modulator run plus the block benches that the
model reads.
| decimator_sim    | none      | about 1 s      | 1                        |
| decimator_flow   | none      | about 2 min    | 1, and 1 for the fault   |

The offset, offset_injected, gating and modulator rows are ngspice's own
time on the merged extracted core, from single runs at tt beside other
simulations. On Magic's own netlist the same runs took 132 s, 98 s, 356 s
and 1370 s, and gating and modulator took 133 s and 464 s on the schematic
copy that they ran on before (doc/sweeps.rst, section 7). subpath_ac,
subpath_pulse and drift were timed on Magic's netlist and run faster now. The model row is the model bench's own
model_cpu_s in the sign-off of 4ea1948 (354 s at tt). The agreement row is
the CPU time of `signoff sim signoff/mote_nuller.toml agreement --corner tt
--at vin=0.45` under `/usr/bin/time`, the extraction of osota included, on
the merged core, where it read a density gap of 0.00199.

Extraction of the drawn osota by Magic takes about a minute, and its DRC 15 s.

`bash .ci/run` on a clean clone of the commit that returned the nulling
input pair to W = 32, L = 1, with an empty HOME, took 114.9 minutes of wall
time on 8 cores and exited with code 0, SIGNOFF PASS for osota and
SIGNOFF OPEN for the whole modulator. The machine also carried make plots,
one make sine run and make modulator_drawn during that run, so the figure
runs high. The modulator's rows took 62.9 minutes and its three planted
faults 48.4 minutes, because signoff gives each fault two cores and the
fault of that time reran agreement's nine whole-modulator runs. This is
far over the 30 minutes that CI aims at. The extracted core also makes the
offset, offset_injected, subpath_pulse and drift runs 2 to 5 times longer.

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
- The whole sign-off is over its budget of 200 CPU minutes (signoff_cost).
  The 14 whole-modulator runs on the extracted core take about three
  quarters of it (section 4).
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
