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
handover shares no charge with them. A resonator T-network from the second integrator back to the
first summing node places the noise-transfer zeros in the band.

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

The figures below come from the whole `signoff run signoff/mote_nuller.toml`
that `bash .ci/run` makes on a clean clone, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, high R and C) and
ff_hot (ff, 1.9 V, 85 C, low R and C), with 8 fixed-seed mismatch samples where
a row asks for them. Every figure is from the schematic with estimated wire
loads. No block is drawn yet, so no figure comes from an extracted layout or
from the model. The runs at the crossings of the ranges (slow and cold, fast
and hot at low supply) have not been made. Each figure is the worst over the
row's runs, at the corner given.

The specification's rows are listed in the following table.

| row                | limit             | worst figure        | at                       | bench            | status  |
|--------------------|-------------------|---------------------|--------------------------|------------------|---------|
| offset             | <= 50 uV          | 13.8 uV             | tt, sample 4 (24 runs)   | offset           | met     |
| offset_injected    | <= 50 uV          | 35.0 uV             | ss_cold, -10 mV, -10 mV  | offset_injected  | met     |
| ugf                | >= 15 MHz         | 22.8 MHz            | ss_cold, 85 C            | ota_ac           | met     |
| noise (estimate)   | <= 25 uVrms       | 26.7 uVrms          | ff_hot                   | noise            | pending |
| drift (stretch)    | <= 0.1 uV/C       | 0.019 uV/C          | ff_hot                   | drift            | met     |
| main_pm            | >= 60 deg         | 64.3 deg            | ff_hot, 85 C             | ota_ac           | met     |
| main_cm_pm         | >= 45 deg         | 57.5 deg            | ff_hot, -20 C            | ota_ac           | met     |
| null_pm            | >= 45 deg         | 89.7 deg            | ff_hot, 85 C             | null_ac          | met     |
| null_cm_pm         | >= 45 deg         | 69.3 deg            | ff_hot, -20 C            | null_ac          | met     |
| int2_pm            | >= 60 deg         | 61.9 deg            | ff_hot, -20 C            | int2_ac          | met     |
| int2_cm_pm         | >= 45 deg         | 79.8 deg            | ff_hot, 85 C             | int2_ac          | met     |
| subpath_stability  | <= 50 uV          | 1.5e-6 uV           | ss_cold                  | subpath_pulse    | met     |
| ones_density       | 0.73 to 0.77      | 0.7519              | tt (0.7490 ss, 0.7500 ff)| modulator        | met     |
| function_typical   | <= 0.02           | 0.0019              | tt, +0.45 V              | modulator        | met     |
| startup            | <= 20 us          | 0.73 us             | ss_cold                  | modulator        | met     |
| power              | <= 2.7 mW         | 2.12 mW             | tt                       | modulator        | met     |
| sndr, sndr_stretch | >= 74 dB, 76 dB   | none                |                          | model            | pending |
| agreement          | <= 0.01           | none                |                          | agreement        | pending |
| decimator_*        | 0 errors, slack 0 | none                |                          | decimator        | pending |

At tt the whole modulator gives ones-densities of 0.2499, 0.5000 and 0.7519 for
-0.45, 0 and +0.45 V DC, against 0.25, 0.5 and 0.75.

The project's own rows, which cover the design review's findings, are listed in
the following table.

| row               | limit        | worst figure | at                          | bench       | status  |
|-------------------|--------------|--------------|-----------------------------|-------------|---------|
| offset_modulator  | <= 32 uV     | 32.96 uV     | tt, sample 4 (24 runs)      | offset      | pending |
| gating_0p45       | <= 25 uV     | 23.0 uV      | tt, fourth alignment        | modulator   | met (*) |
| gating_0p5625     | <= 25 uV     | 24.9 uV      | tt                          | modulator   | met (*) |
| comparator_offset | <= 1.0 mV    | 0.9 mV       | tt, sample 7 (24 runs)      | comparator  | met     |
| comparator_delay  | <= 31.25 ns  | 22.5 ns      | ss_cold                     | comparator  | met     |
| comparator_resolve| <= 10 ns     | 1.1 ns       | ss_cold                     | comparator  | met     |
| dac_offset        | <= 5 uV      | 4.85 uV      | ss_cold, sample 8 (24 runs) | dac_dc      | met     |
| int2_gbw          | >= 30 MHz    | 32.6 MHz     | ss_cold, 85 C               | int2_ac     | met     |
| int2_swing        | <= 600 mV    | 553 mV       | ff_hot                      | modulator   | met     |
| null_gain         | >= 90 dB     | 96.4 dB      | ff_hot, 85 C                | null_ac     | met     |
| retiming_conflict | <= 50 ns     | 0 ns         | every corner, +0.45 V       | modulator   | met     |

The noise figure is an estimate from .noise plus the auto-zero folding term
from the measured auto-zero bandwidth, because ngspice has no periodic noise
analysis. (*) The gating rows' figure vx_mean_uv moves with the solver
tolerance by more than its limit (doc/failures.rst, 1.6), so these rows are
printed but their resolution stays on the pending list. The drift row runs
without mismatch, so its bench puts 4 mV in series with the main and nulling
pairs in place of a mismatch draw. The comparator's 1 uV decisions are taken at
+/-1 uV about the threshold that a ramp of 0.1 mV steps finds, so the slower of
the two runs at an overdrive of 0.1 mV or less, not exactly 1 uV.

## 3. Commands

Both commands do all the set-up that a fresh machine needs (`bash .ci/setup`
installs patch, NumPy and pytest). Where make itself is missing, run
`bash .ci/setup` first.

```
make modulator     # the whole modulator at tt, +0.45 V DC: ones-density and power
make test          # unit tests, then signoff run on each configuration in signoff/
```

The project needs `signoff`, its sign-off command, on PATH, with ngspice and
the sky130A kit under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list
(signoff/pending), which CI prints.

## 4. Run times

One run of each bench at tt, single-threaded, took the CPU time below
(`/usr/bin/time`, six runs in parallel on 8 cores; the modulator figure is the
wall time of its runs within the whole sign-off run, 8 in parallel).

| bench           | CPU time at tt | runs in a whole sign-off |
|-----------------|----------------|--------------------------|
| ota_ac          | 0.7 s          | 6                        |
| null_ac         | 0.5 s          | 6                        |
| int2_ac         | 1.0 s          | 6                        |
| dac_dc          | 0.5 s          | 24                       |
| noise           | 23 s           | 3                        |
| offset          | 27 s           | 24                       |
| offset_injected | 22 s           | 12                       |
| subpath_pulse   | 82 s           | 3                        |
| drift           | 48 s           | 3                        |
| comparator      | 76 s           | 27                       |
| modulator       | 4.8 to 5.4 min | 10                       |

`bash .ci/run` on a clean clone took 13.0 minutes of wall time and 100 CPU
minutes on 8 cores. It was not run on 2 cores, where the CPU time alone gives
about 50 minutes, over the 30 minutes that CI aims at. A modulator run is over
the 4 CPU minutes planned for it.

## 5. Open items

Every item that is not met or not built stands in signoff/pending with its
reason and best figure, and CI prints that list. These are the noise estimate at
ff_hot, the project row offset_modulator, the resolution of the gating rows,
the model with its SNDR and agreement rows, the decimator and its flow, the
layout of the offset-stabilized OTA with its extracted rows, the corner
crossings, the four planted faults and the datasheet.

Design failures met while building, with their causes and fixes, are kept in
doc/failures.rst. The budgets are in doc/error_budget.rst and the design
review's findings with their coverage in doc/design_review.rst.
