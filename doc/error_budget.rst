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

The offset terms are listed in the following table. The column "measured by"
names the bench whose figure bounds the term, where one does.

=====================================================  ========  ========  ==========================
term                                                   node      input     measured by
=====================================================  ========  ========  ==========================
main OTA offset Vos1/(alpha1 A2), Vos1 <= 4 mV,        4 uV      8 uV      offset, offset_injected
alpha1 A2 >= 1000
nulling offset Vos2/(alpha2 A2), Vos2 <= 4 mV          1 uV      2 uV      offset, offset_injected
charge injection on Chn times alpha2, and the          3 uV      6 uV      offset (mismatch samples)
difference between the two amplifiers' residuals
charge sharing of each nulling output node at its      3 uV      6 uV      offset_injected, opposite
phase change                                                               signs
gating residual of the ping-pong pair                  2 uV      4 uV      gating rows, not yet
                                                                           resolved by the bench
hold droop by junction leakage at 85 C                 0.5 uV    1 uV      drift
switch-kick current into the summing node times Rin    n/a       5 uV      offset (ikick_na)
comparator offset times Rin/Rres, 1 mV at most         n/a       8 uV      comparator (vos_mv)
DAC switch mismatch, 0.45 V/(2 Rdac) (dRn + dRp)       n/a       5 uV      dac_dc (vos_dac_uv)
total                                                  13.5 uV   45 uV
=====================================================  ========  ========  ==========================

The osota terms and the kick current together must stay within 32 uV at the
input. The project's row offset_modulator holds the offset bench's figure
vos_mod_uv = abs(2 vos + Rin ikick) to that value at every corner and sample.

Rres is 13.1 Mohm, so Rin/Rres is 0.0077 and 1 mV of comparator offset gives
7.7 uV. The comparator's input pair is sized for that, and its offset is a
project row with mismatch samples.

2. Noise
========

The specification's limit is 25 uVrms from 100 Hz to 20 kHz, input-referred.
Terms add in power, with resistors at 85 C. The design aims at 16 uVrms, because
thermal noise comes straight off the SNDR ceiling.

The noise terms are listed in the following table.

=========================================================  ===========  =====================
term                                                       budget       measured by
=========================================================  ===========  =====================
Rin and Rdac, two sides each, 100 kohm                     12.5 uVrms   noise (direct part)
nulling amplifier white noise folded by auto-zero,         7 uVrms      noise (folded part)
doubled by the noise gain 1 + Rin/Rdac
kT/C on Chn times alpha2, doubled                          4 uVrms      noise (folded part)
main OTA thermal and 1/f                                   4 uVrms      noise (direct part)
gating residual of the ping-pong pair                      3 uVrms      not measured yet
resonator T-network, second integrator and comparator      3 uVrms      noise (T-network only)
total                                                      16 uVrms
=========================================================  ===========  =====================

The T-network arms are 1 Mohm, so the network's noise resistance at the summing
node is about 1.1 Mohm, which adds 9% to the power of the four 100 kohm resistors.

3. Bandwidth
============

The bandwidth terms are listed in the following table.

=============================================  =================================  ================
quantity                                       budget                             measured by
=============================================  =================================  ================
main path UGF, 3 pF between the outputs        22 MHz at tt, 15 MHz every corner  ota_ac
nulling auto-zero loop alpha2 gm2/(2 pi Chn)   about 0.4 MHz, settles in 3.1 us   null_ac
sub-path crossover alpha1 gm2/(2 pi Chm)       below 50 kHz                       offset (settling)
second integrator GBW                          30 MHz or more                     int2_ac
comparator fixed delay to the DAC              8% of T (31 ns) or less            comparator
=============================================  =================================  ================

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
ota_main            0.50 mA     ota_ac (idd_ma)
null_amp, two       0.36 mA     null_ac (idd_ma, one amplifier)
int2_ota            0.40 mA     int2_ac (idd_ma)
comparator          0.04 mA     comparator (i_avg_ua)
bias                0.06 mA     not measured alone
phase_drv, dac      0.02 mA     not measured alone
total               1.38 mA     modulator (power_mw)
==================  ==========  ==================================

The total, 2.48 mW at 1.8 V, leaves 8% margin. The modulator bench measures
2.12 mW at tt in the sign-off run that CI makes.
