* ------------------------------------------------------------------------------
* int2_ota.spice    second integrator two-stage Miller OTA
* ------------------------------------------------------------------------------

.subckt int2_ota INP INN OUTP OUTN VCM IBIAS VDD VSS

* ---- Bias --------------------------------------------------------------------

xmpb   IBIAS IBIAS VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=1    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode at the pin, 10 uA near VDD - 0.75 V
xmpm   nb    IBIAS VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=1    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy of the pin current
xmnb   nb    nb    VSS   VSS sky130_fd_pr__nfet_01v8     w=4    l=2    nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16  $ NMOS reference, long for output resistance

* ---- First stage -------------------------------------------------------------

xmt1   tail1 nb    VSS   VSS sky130_fd_pr__nfet_01v8     w=16   l=2    nf=8  ad=2.32  as=2.9   pd=18.32 ps=22.9  $ 4 units, 40 uA
* Low-threshold pairs keep the tails in saturation at 0.9 V input common mode
* at ss_cold. The PMOS are low-threshold too, because the standard PMOS needs
* 1.2 V or more at -20 C and leaves no headroom at 1.7 V.
xm1    o1n   INP   tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16  $ gm near 0.3 mS sets GBW with Cc
xm2    o1p   INN   tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16  $ as xm1
xm3    o1n   cmfb  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=16   l=2    nf=4  ad=2.32  as=3.48  pd=18.32 ps=27.48  $ 2 units of the CMFB diode, 20 uA; wide so VDSAT stays under the second stage's VSG at ff_hot
xm4    o1p   cmfb  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=16   l=2    nf=4  ad=2.32  as=3.48  pd=18.32 ps=27.48  $ as xm3

* ---- Second stage ------------------------------------------------------------

xm5    OUTP  o1n   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=60   l=1    nf=15 ad=8.7   as=10.44 pd=64.35 ps=77.22  $ 150 uA, gm near 1.4 mS puts the second pole past the comparator preamplifier load
xm6    OUTN  o1p   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=60   l=1    nf=15 ad=8.7   as=10.44 pd=64.35 ps=77.22  $ as xm5
xm7    OUTP  nb    VSS   VSS sky130_fd_pr__nfet_01v8     w=60   l=2    nf=30 ad=8.7   as=9.28  pd=68.7  ps=73.28  $ 15 units, 150 uA down to 0.3 V
xm8    OUTN  nb    VSS   VSS sky130_fd_pr__nfet_01v8     w=60   l=2    nf=30 ad=8.7   as=9.28  pd=68.7  ps=73.28  $ as xm7

* ---- Common-mode feedback ----------------------------------------------------

xmtc   tailc nb    VSS   VSS sky130_fd_pr__nfet_01v8     w=8    l=2    nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74  $ 2 units, 20 uA
xmc1   cmfb  vcms  tailc VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16  $ sensed common mode
xmc2   cmref VCM   tailc VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16  $ same size as xmc1 so VCM and the sense weigh equally
xmc3   cmfb  cmfb  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=2  ad=1.16  as=2.32  pd=9.16  ps=18.32  $ diode that drives the first-stage loads
xmc4   cmref cmref VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=2  ad=1.16  as=2.32  pd=9.16  ps=18.32  $ balances xmc3

* ---- Common-mode sense --------------------------------------------------------

xrs1   OUTP  vcms  VSS      sky130_fd_pr__res_high_po w=0.5 l=629  $ about 400 kohm, light load on the outputs
xrs2   OUTN  vcms  VSS      sky130_fd_pr__res_high_po w=0.5 l=629
xcs1   OUTP  vcms           sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 0.1 pF, no sense pole in the CM loop
xcs2   OUTN  vcms           sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cw_vcms vcms VSS  5f

* ---- Miller compensation ------------------------------------------------------

* Rc well above 1/gm2 puts the zero in the left half plane near the loop
* crossover, where it offsets the pole of the feedback network at the input.
xrc1   o1n   ncp   VSS      sky130_fd_pr__res_high_po w=1 l=20  $ about 6.7 kohm
xrc2   o1p   ncn   VSS      sky130_fd_pr__res_high_po w=1 l=20
xcc1   ncp   OUTP           sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7  $ 1.2 pF, 62 deg at ff -20 C and 32 MHz at ss 85 C
xcc2   ncn   OUTN           sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
* bottom plates of Cc on the outputs, met3 to substrate
cb_cc1 OUTP  VSS  20f
cb_cc2 OUTN  VSS  20f

* ---- Wire loads ---------------------------------------------------------------

cw_o1n  o1n  VSS  5f
cw_o1p  o1p  VSS  5f
cw_outp OUTP VSS  10f
cw_outn OUTN VSS  10f

.ends int2_ota
