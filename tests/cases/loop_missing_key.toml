# ------------------------------------------------------------------------------
# loop.toml    loop parameters of the modulator
# ------------------------------------------------------------------------------

[clock]
period_ns   = 390.625
osr         = 64

[reference]
vref_diff   = 0.9          # VREFP - VREFN, also the differential full scale

[loop]
a           = 0.3          # T/(Rin Ci1)
b           = 0.35         # T/(R2 Ci2), held low by the x2 swing at RC -24%
resonator   = true         # NTF zeros at wB/sqrt(3)

[resistors]
rin_kohm    = 100.0        # also Rdac
r2_kohm     = 100.0

[corners]
rc_factors  = [1.0, 0.76, 1.25]
