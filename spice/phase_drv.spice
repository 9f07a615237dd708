* ------------------------------------------------------------------------------
* phase_drv.spice    auto-zero and correction phase drivers
* ------------------------------------------------------------------------------

.subckt phase_drv PH1 PH2 AZA AZAB AZB AZBB CRA CRAB CRB CRBB PCA PCAB PCB PCBB VDD VSS

* ---- Input buffers -----------------------------------------------------------
xm1n    ph1_bar     PH1         VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm1p    ph1_bar     PH1         VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm2n    ph1_buf     ph1_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm2p    ph1_buf     ph1_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm3n    ph2_bar     PH2         VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm3p    ph2_bar     PH2         VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm4n    ph2_buf     ph2_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm4p    ph2_buf     ph2_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98

* ---- Handover latch ----------------------------------------------------------
* NOR latch, set by PH2 and reset by PH1: latch_a is high while A corrects.
xm5pa   latch_a_mid ph1_buf     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xm5pb   latch_a     latch_b     latch_a_mid  VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xm5na   latch_a     ph1_buf     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm5nb   latch_a     latch_b     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm6pa   latch_b_mid ph2_buf     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xm6pb   latch_b     latch_a     latch_b_mid  VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xm6na   latch_b     ph2_buf     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm6nb   latch_b     latch_a     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ---- Break-before-make for CRA and CRB ----------------------------------------
* Each side waits for the other side's output to fall. The long-channel delay
* stages set the gap in which both are low.
xm7pa   cra_mid     latch_b     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xm7pb   cra_gate    CRB         cra_mid  VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xm7na   cra_gate    latch_b     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm7nb   cra_gate    CRB         VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm8pa   crb_mid     latch_a     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xm8pb   crb_gate    CRA         crb_mid  VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xm8na   crb_gate    latch_a     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm8nb   crb_gate    CRA         VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

xm9n    cra_slow    cra_gate    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.6   ad=0.122  as=0.122  pd=1.42  ps=1.42
xm9p    cra_slow    cra_gate    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.6   ad=0.29   as=0.29   pd=2.58  ps=2.58
xm10n   cra_int     cra_slow    VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm10p   cra_int     cra_slow    VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
xm11n   crb_slow    crb_gate    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.6   ad=0.122  as=0.122  pd=1.42  ps=1.42
xm11p   crb_slow    crb_gate    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.6   ad=0.29   as=0.29   pd=2.58  ps=2.58
xm12n   crb_int     crb_slow    VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm12p   crb_int     crb_slow    VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58

* ---- Auto-zero gating --------------------------------------------------------
* AZA rises only once CRA has fallen, so the inputs and the output of an
* amplifier are never connected to both of their destinations at once.
xm13pa  aza_mid     ph1_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xm13pb  aza_gate    CRA         aza_mid  VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xm13na  aza_gate    ph1_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm13nb  aza_gate    CRA         VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm14pa  azb_mid     ph2_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xm14pb  azb_gate    CRB         azb_mid  VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xm14na  azb_gate    ph2_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm14nb  azb_gate    CRB         VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

xm15n   aza_slow    aza_gate    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm15p   aza_slow    aza_gate    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm16n   aza_int     aza_slow    VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm16p   aza_int     aza_slow    VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
xm17n   azb_slow    azb_gate    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm17p   azb_slow    azb_gate    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm18n   azb_int     azb_slow    VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm18p   azb_int     azb_slow    VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58

* ---- Output pairs ------------------------------------------------------------
* The complement goes through an always-on pass gate in place of an inverter,
* so that both outputs see two stages of equal delay. Small cross-coupled
* inverters pull the two middle nodes into step.
xm20n   aza_bar     aza_int     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm20p   aza_bar     aza_int     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm21n   aza_int     VDD         aza_pass  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm21p   aza_int     VSS         aza_pass  VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm21kn  aza_pass    aza_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
xm21kp  aza_pass    aza_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm22kn  aza_bar     aza_pass    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
xm22kp  aza_bar     aza_pass    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm22n   AZA         aza_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm22p   AZA         aza_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
xm23n   AZAB        aza_pass    VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm23p   AZAB        aza_pass    VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58

xm24n   azb_bar     azb_int     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm24p   azb_bar     azb_int     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm25n   azb_int     VDD         azb_pass  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm25p   azb_int     VSS         azb_pass  VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm25kn  azb_pass    azb_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
xm25kp  azb_pass    azb_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm26kn  azb_bar     azb_pass    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
xm26kp  azb_bar     azb_pass    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm26n   AZB         azb_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm26p   AZB         azb_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
xm27n   AZBB        azb_pass    VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm27p   AZBB        azb_pass    VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58

xm28n   cra_bar     cra_int     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm28p   cra_bar     cra_int     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm29n   cra_int     VDD         cra_pass  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm29p   cra_int     VSS         cra_pass  VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm29kn  cra_pass    cra_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
xm29kp  cra_pass    cra_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm30kn  cra_bar     cra_pass    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
xm30kp  cra_bar     cra_pass    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm30n   CRA         cra_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm30p   CRA         cra_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
xm31n   CRAB        cra_pass    VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm31p   CRAB        cra_pass    VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58

xm32n   crb_bar     crb_int     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm32p   crb_bar     crb_int     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm33n   crb_int     VDD         crb_pass  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm33p   crb_int     VSS         crb_pass  VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm33kn  crb_pass    crb_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
xm33kp  crb_pass    crb_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm34kn  crb_bar     crb_pass    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
xm34kp  crb_bar     crb_pass    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm34n   CRB         crb_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm34p   CRB         crb_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
xm35n   CRBB        crb_pass    VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm35p   CRBB        crb_pass    VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58

* ---- Precharge windows -------------------------------------------------------
* PCA is high only while both phases are low and amplifier A is connected to
* neither its hold capacitors nor Chm. Taking AZA and CRA themselves keeps
* the window inside the gap whatever the driver delays are. The phase pins
* are taken before their buffers, so that PCA falls well before CRA rises.
xm40p1  pca_m1      PH1         VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.4  l=0.15  ad=0.696  as=0.696  pd=5.38  ps=5.38
xm40p2  pca_m2      PH2         pca_m1  VDD  sky130_fd_pr__pfet_01v8  w=2.4  l=0.15  ad=0.696  as=0.696  pd=5.38  ps=5.38
xm40p3  pca_m3      AZA         pca_m2  VDD  sky130_fd_pr__pfet_01v8  w=2.4  l=0.15  ad=0.696  as=0.696  pd=5.38  ps=5.38
xm40p4  pca_nor     CRA         pca_m3  VDD  sky130_fd_pr__pfet_01v8  w=2.4  l=0.15  ad=0.696  as=0.696  pd=5.38  ps=5.38
xm40n1  pca_nor     PH1         VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm40n2  pca_nor     PH2         VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm40n3  pca_nor     AZA         VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm40n4  pca_nor     CRA         VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

xm41p1  pcb_m1      PH1         VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.4  l=0.15  ad=0.696  as=0.696  pd=5.38  ps=5.38
xm41p2  pcb_m2      PH2         pcb_m1  VDD  sky130_fd_pr__pfet_01v8  w=2.4  l=0.15  ad=0.696  as=0.696  pd=5.38  ps=5.38
xm41p3  pcb_m3      AZB         pcb_m2  VDD  sky130_fd_pr__pfet_01v8  w=2.4  l=0.15  ad=0.696  as=0.696  pd=5.38  ps=5.38
xm41p4  pcb_nor     CRB         pcb_m3  VDD  sky130_fd_pr__pfet_01v8  w=2.4  l=0.15  ad=0.696  as=0.696  pd=5.38  ps=5.38
xm41n1  pcb_nor     PH1         VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm41n2  pcb_nor     PH2         VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm41n3  pcb_nor     AZB         VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm41n4  pcb_nor     CRB         VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* The four-high stack is weak, so two inverters drive the output pair
xm39n   pca_inv     pca_nor     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm39p   pca_inv     pca_nor     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm39bn  pca_int     pca_inv     VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm39bp  pca_int     pca_inv     VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
xm42n   pca_bar     pca_int     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm42p   pca_bar     pca_int     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm43n   pca_int     VDD         pca_pass  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm43p   pca_int     VSS         pca_pass  VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm43kn  pca_pass    pca_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
xm43kp  pca_pass    pca_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm44kn  pca_bar     pca_pass    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
xm44kp  pca_bar     pca_pass    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm44n   PCA         pca_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm44p   PCA         pca_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
xm45n   PCAB        pca_pass    VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm45p   PCAB        pca_pass    VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58

xm38n   pcb_inv     pcb_nor     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm38p   pcb_inv     pcb_nor     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm38bn  pcb_int     pcb_inv     VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm38bp  pcb_int     pcb_inv     VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
xm46n   pcb_bar     pcb_int     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm46p   pcb_bar     pcb_int     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm47n   pcb_int     VDD         pcb_pass  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xm47p   pcb_int     VSS         pcb_pass  VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm47kn  pcb_pass    pcb_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
xm47kp  pcb_pass    pcb_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm48kn  pcb_bar     pcb_pass    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
xm48kp  pcb_bar     pcb_pass    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98
xm48n   PCB         pcb_bar     VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm48p   PCB         pcb_bar     VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
xm49n   PCBB        pcb_pass    VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm49p   PCBB        pcb_pass    VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58

.ends phase_drv
