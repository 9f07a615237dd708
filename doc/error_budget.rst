.. ------------------------------------------------------------------------------
.. error_budget.rst    offset, noise, bandwidth and power budgets
.. ------------------------------------------------------------------------------

========================
mote-nuller error budget
========================

1. Offset
=========

The specification's limit is 50 uV of input offset at every corner and every
mismatch sample, untrimmed. Terms are added linearly and are referred to the
modulator's differential input. Rin and Rdac are equal, so a mean error at the
first summing node needs twice that voltage at the input, and every summing-node
term below is doubled. The comparator and the DAC add terms that the first
integrator's gain does not divide, because they act at the summing node through
resistors.

The offset terms are listed in the following table, with the worst figure of
the bench that bounds each term where one does. Figures are from the whole
sign-off run of signoff/mote_nuller.toml at tt, ss_cold and ff_hot on the
schematic, 8 mismatch samples a corner where the row has them.

=====================================================  ========  ========  ===============================
term                                                   node      input     measured by, worst
=====================================================  ========  ========  ===============================
main OTA offset Vos1/(alpha1 A2), Vos1 <= 4 mV,        4 uV      8 uV      offset, offset_injected
alpha1 A2 >= 1000
nulling offset Vos2/(alpha2 A2), Vos2 <= 4 mV          1 uV      2 uV      offset, offset_injected
charge injection on Chn times alpha2, and the          3 uV      6 uV      offset (mismatch samples)
difference between the two amplifiers' residuals
charge sharing of each nulling output node at its      3 uV      6 uV      offset_injected_budget, 4.9 uV
phase change, after the precharge                                          at the input with every osota
                                                                           term at 4 mV offsets
gating residual of the ping-pong pair                  2 uV      4 uV      gating, 5.6 uV at the node
                                                                           (tt, +0.45 V), over budget
hold droop by junction leakage at 85 C                 0.5 uV    1 uV      drift
switch-kick current into the summing node times Rin    n/a       5 uV      offset (ikick_na)
comparator offset times Rin/Rres, 1 mV at most         n/a       8 uV      comparator, 0.9 mV
DAC switch mismatch, 0.45 V/(2 Rdac) (dRn + dRp)       n/a       5 uV      dac_dc, 4.85 uV
total                                                  13.5 uV   45 uV
=====================================================  ========  ========  ===============================

The osota terms and the kick current together must stay within 32 uV at the
input. The project's row offset_modulator holds the offset bench's figure
vos_mod_uv = abs(2 vos + Rin ikick) to that value at every corner and sample,
and reads 13.2 uV worst (ff_hot, sample 7). The 100-sample run at tt reads
14.3 uV worst, 4.6 uV mean and 3.4 uV sigma (make mismatch, doc/sweeps.rst).

The gating bench reads 5.6 uV at the node, 11.1 uV at the input, at +0.45 V
and the first alignment at tt, against the 4 uV of the budget. The mean main-OTA
input under a DAC pattern also holds the osota offset of the nominal devices,
and reads 2.0 uV at 0 V input, so the pattern adds about 3.6 uV at the node.
With the measured worst figures in place of the budget, the sum at the input
is 13.2 + 11.1 + 7.7 + 4.85 = 37 uV (offset_modulator, gating, comparator
offset times Rin/Rres, dac_offset), inside 50 uV. The gating term has not been
run with mismatch samples, nor at ss_cold and ff_hot on the present circuit.

Rres is 13.1 Mohm, so Rin/Rres is 0.0077 and 1 mV of comparator offset gives
7.7 uV. The comparator's input pair is sized for that, and its offset is a
project row with mismatch samples.

2. Noise
========

The specification's limit is 25 uVrms from 100 Hz to 20 kHz, input-referred.
Terms add in power, with resistors at 85 C. The design aims at 16 uVrms, because
thermal noise comes straight off the SNDR ceiling.

The noise terms are listed in the following table. The measured column is the
noise bench at ff_hot, 85 C, the worst corner, each term read from the .noise
contributions of its devices and referred to the input. The bench runs .noise
with PH1 high and again with PH2 high and counts each amplifier for half.

=========================================================  ===========  =============
term                                                       budget       ff_hot
=========================================================  ===========  =============
Rin and Rdac, two sides each, 100 kohm                     12.5 uVrms   11.8 uVrms
nulling amplifier white noise folded by auto-zero,         7 uVrms      13.7 uVrms
with kT/C on Chn times alpha2, doubled by the noise
gain 1 + Rin/Rdac
nulling amplifiers' direct noise, A and B                  4 uVrms      5.4 uVrms each
main OTA thermal and 1/f                                   4 uVrms      2.6 uVrms
gating residual of the ping-pong pair                      3 uVrms      not measured
resonator T-network                                        3 uVrms      2.5 uVrms
total                                                      16 uVrms     19.0 uVrms
=========================================================  ===========  =============

The folded term takes kT at the corner's temperature. The two amplifiers hold
independent samples alternately for half an auto-zero period each, so the
held sequence has a density of var/(160 kHz) near DC. The auto-zero removes
each amplifier's noise below its sampling rate through the high-pass
((1 - sin x/x)^2 + ((1 - cos x)/x)^2)/4, x = 2 pi f Th, and the bench prints
the removed part (6.0 uVrms at ff_hot). The estimate is 16.6, 15.7 and
19.0 uVrms at tt, ss_cold and ff_hot against the specification's 25 uVrms. It
is an estimate from .noise, because ngspice has no periodic noise analysis.

The T-network arms are 1 Mohm, so the network's noise resistance at the summing
node is about 1.1 Mohm.

3. Bandwidth
============

The bandwidth terms are listed in the following table.

=============================================  =================================  ================
quantity                                       budget                             measured by
=============================================  =================================  ================
main path UGF, 3 pF between the outputs        22 MHz at tt, 15 MHz every corner  ota_ac
nulling auto-zero loop alpha2 gm2/(2 pi Chn)   settles in 3.1 us (0.56 MHz min)   null_ac
sub-path crossover alpha1 gm2/(2 pi Chm)       60 deg margin in gain-100 loop     subpath_ac
second integrator GBW                          30 MHz or more                     int2_ac
comparator fixed delay to the DAC              8% of T (31 ns) or less            comparator
=============================================  =================================  ================

The sub-path crosses over at 54 to 86 kHz, above the plan's 50 kHz, with
75 deg of margin or more, because the gain-100 loop closes at 235 to 361 kHz.
The second integrator's closed-loop pole (R2/(R2 + Rz)) GBW acts as loop delay,
and the coefficients absorb the comparator's fixed delay (model/loop.toml).

4. Power
========

The specification's limit is 2.7 mW at tt, 1.8 V and 27 C, which allows 1.5 mA
from VDD. IREF and the reference currents are excluded.

The supply current is split as in the following table.

==================  ==========  ==================================
block               budget      measured by
==================  ==========  ==================================
ota_main            0.50 mA     ota_ac (idd_ma, with osota)
null_amp, two       0.36 mA     null_ac (0.14 mA each)
pre_buf             0.03 mA     not measured alone
int2_ota            0.40 mA     int2_ac (idd_ma)
comparator          0.04 mA     comparator (i_avg_ua)
bias                0.06 mA     not measured alone
phase_drv, dac      0.02 mA     not measured alone
total               1.41 mA     modulator (power_mw)
==================  ==========  ==================================

The total, 2.54 mW at 1.8 V, leaves 6% margin. The modulator bench measures
2.17 mW at tt and +0.45 V (one run of the modulator bench at tt).
