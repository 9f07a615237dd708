* ------------------------------------------------------------------------------
* ota_main.spice    main OTA of the first integrator
* ------------------------------------------------------------------------------

.subckt ota_main INP INN AUXP AUXN OUTP OUTN VCM IBIAS VDD VSS

* ---- Bias ---------------------------------------------------------------------

* 10 uA leaves through IBIAS
xpbias IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8     w=16  l=2   nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2 $ PMOS unit, long for matching
xpnb   NB    IBIAS VDD VDD sky130_fd_pr__pfet_01v8     w=16  l=2   nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2
xnnb   NB    NB    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=2   nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2 $ NMOS unit, long for matching

* Narrow diodes set the cascode gates about 0.25 V above the stacked sinks
xpnc   NC    IBIAS VDD VDD sky130_fd_pr__pfet_01v8     w=16  l=2   nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2
xnnc   NC    NC    VSS VSS sky130_fd_pr__nfet_01v8     w=1.5 l=1   nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58
xnpc   PC    NB    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=2   nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2
xppc   PC    PC    VDD VDD sky130_fd_pr__pfet_01v8     w=1.5 l=1   nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58 $ narrow, so the folding sources keep 60 mV over VDSAT at ss_cold

* ---- Main input pair ----------------------------------------------------------

xntl1  TAIL  NB    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=2   nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2
xntl2  TAIL  NB    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=2   nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2
xntl3  TAIL  NB    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=2   nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2
xntl4  TAIL  NB    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=2   nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2
* low threshold keeps the tail out of triode at ss_cold
xnip   FA    INP   TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1  nf=8  ad=5.8 as=7.25 pd=42.3 ps=52.9 $ weak inversion, gm near 0.37 mS
xnin   FB    INN   TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1  nf=8  ad=5.8 as=7.25 pd=42.3 ps=52.9

* ---- Auxiliary pair -----------------------------------------------------------

* Separate tails with the degeneration between the sources carry no DC
* current through the resistor, so the pair keeps its headroom.
xntap  SA    NB    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=2   nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2
xntan  SB    NB    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=2   nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2
xnap   FA    AUXP  SA  VSS  sky130_fd_pr__nfet_01v8_lvt w=4  l=1   nf=2  ad=0.58 as=1.16 pd=4.58 ps=9.16
xnan   FB    AUXN  SB  VSS  sky130_fd_pr__nfet_01v8_lvt w=4  l=1   nf=2  ad=0.58 as=1.16 pd=4.58 ps=9.16
xrdeg1 SA     rdeg_1 VSS      sky130_fd_pr__res_high_po  w=0.69 l=81.83 $ 157 kohm in four drawn bars, alpha1 near 0.03
xrdeg2 rdeg_1 rdeg_2 VSS      sky130_fd_pr__res_high_po  w=0.69 l=81.83
xrdeg3 rdeg_2 rdeg_3 VSS      sky130_fd_pr__res_high_po  w=0.69 l=81.83
xrdeg4 rdeg_3 SB     VSS      sky130_fd_pr__res_high_po  w=0.69 l=81.83

* ---- Folding sources ----------------------------------------------------------

xpfa1  FA    IBIAS VDD VDD sky130_fd_pr__pfet_01v8     w=16  l=2   nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2
xpfa2  FA    IBIAS VDD VDD sky130_fd_pr__pfet_01v8     w=16  l=2   nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2
xpfa3  FA    IBIAS VDD VDD sky130_fd_pr__pfet_01v8     w=16  l=2   nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2
xpfa4  FA    IBIAS VDD VDD sky130_fd_pr__pfet_01v8     w=16  l=2   nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2
xpfa5  FA    CMG   VDD VDD sky130_fd_pr__pfet_01v8     w=16  l=2   nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2 $ CMFB share
xpfb1  FB    IBIAS VDD VDD sky130_fd_pr__pfet_01v8     w=16  l=2   nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2
xpfb2  FB    IBIAS VDD VDD sky130_fd_pr__pfet_01v8     w=16  l=2   nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2
xpfb3  FB    IBIAS VDD VDD sky130_fd_pr__pfet_01v8     w=16  l=2   nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2
xpfb4  FB    IBIAS VDD VDD sky130_fd_pr__pfet_01v8     w=16  l=2   nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2
xpfb5  FB    CMG   VDD VDD sky130_fd_pr__pfet_01v8     w=16  l=2   nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2 $ CMFB share

* ---- Cascodes -----------------------------------------------------------------

xpka   XA    PC    FA  VDD  sky130_fd_pr__pfet_01v8     w=16  l=0.5 nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2
xpkb   XB    PC    FB  VDD  sky130_fd_pr__pfet_01v8     w=16  l=0.5 nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2
xnka   XA    NC    KA  VSS  sky130_fd_pr__nfet_01v8_lvt w=16  l=0.5 nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2
xnkb   XB    NC    KB  VSS  sky130_fd_pr__nfet_01v8_lvt w=16  l=0.5 nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2
xnsa1  KA    NB    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=2   nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2
xnsa2  KA    NB    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=2   nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2
xnsb1  KB    NB    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=2   nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2
xnsb2  KB    NB    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=2   nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2

* ---- Output stage -------------------------------------------------------------

xpoa   OUTP  XA    VDD VDD sky130_fd_pr__pfet_01v8     w=150 l=0.3 nf=30 ad=21.8 as=23.2 pd=159 ps=169 $ 150 uA, gm near 2 mS for p2 past 2 UGF
xpob   OUTN  XB    VDD VDD sky130_fd_pr__pfet_01v8     w=150 l=0.3 nf=30 ad=21.8 as=23.2 pd=159 ps=169
xnoa   OUTP  NB    VSS VSS sky130_fd_pr__nfet_01v8     w=120 l=2   nf=24 ad=17.4 as=18.8 pd=127  ps=137
xnob   OUTN  NB    VSS VSS sky130_fd_pr__nfet_01v8     w=120 l=2   nf=24 ad=17.4 as=18.8 pd=127  ps=137

* ---- Miller compensation ------------------------------------------------------

xrza   XA    ZA    VSS      sky130_fd_pr__res_high_po  w=0.69 l=2.44   $ LHP zero near 60 MHz
xrzb   XB    ZB    VSS      sky130_fd_pr__res_high_po  w=0.69 l=2.44
xcca   ZA    OUTP           sky130_fd_pr__cap_mim_m3_1 w=30  l=30
xccb   ZB    OUTN           sky130_fd_pr__cap_mim_m3_1 w=30  l=30

* ---- Common-mode feedback -----------------------------------------------------

xrsa1  OUTP  rsa_1 VSS      sky130_fd_pr__res_high_po  w=0.69 l=81.79
xrsa2  rsa_1 rsa_2 VSS      sky130_fd_pr__res_high_po  w=0.69 l=81.79
xrsa3  rsa_2 rsa_3 VSS      sky130_fd_pr__res_high_po  w=0.69 l=81.79
xrsa4  rsa_3 rsa_4 VSS      sky130_fd_pr__res_high_po  w=0.69 l=81.79
xrsa5  rsa_4 CMS   VSS      sky130_fd_pr__res_high_po  w=0.69 l=81.79
xrsb1  OUTN  rsb_1 VSS      sky130_fd_pr__res_high_po  w=0.69 l=81.79
xrsb2  rsb_1 rsb_2 VSS      sky130_fd_pr__res_high_po  w=0.69 l=81.79
xrsb3  rsb_2 rsb_3 VSS      sky130_fd_pr__res_high_po  w=0.69 l=81.79
xrsb4  rsb_3 rsb_4 VSS      sky130_fd_pr__res_high_po  w=0.69 l=81.79
xrsb5  rsb_4 CMS   VSS      sky130_fd_pr__res_high_po  w=0.69 l=81.79
xcsa   CMS   OUTP           sky130_fd_pr__cap_mim_m3_1 w=10  l=10  $ keeps the sense node wideband
xcsb   CMS   OUTN           sky130_fd_pr__cap_mim_m3_1 w=10  l=10
xnct   CT    NB    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=2   nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2
xncs   CMG   CMS   CT  VSS  sky130_fd_pr__nfet_01v8_lvt w=4  l=1   nf=2  ad=0.58 as=1.16 pd=4.58 ps=9.16
xncr   CMR   VCM   CT  VSS  sky130_fd_pr__nfet_01v8_lvt w=4  l=1   nf=2  ad=0.58 as=1.16 pd=4.58 ps=9.16
xpcg   CMG   CMG   VDD VDD sky130_fd_pr__pfet_01v8     w=8   l=2   nf=1  ad=2.32 as=2.32 pd=16.6 ps=16.6 $ half unit, 2x gain to the folds
xpcr   CMR   CMR   VDD VDD sky130_fd_pr__pfet_01v8     w=8   l=2   nf=1  ad=2.32 as=2.32 pd=16.6 ps=16.6

* ---- Wire and bottom-plate loads ----------------------------------------------

cw_fa   FA    VSS  8f
cw_fb   FB    VSS  8f
cw_xa   XA    VSS  6f
cw_xb   XB    VSS  6f
cw_cms  CMS   VSS  5f
cw_cmg  CMG   VSS  5f
cw_oa   OUTP  VSS  15f
cw_ob   OUTN  VSS  15f
cbp_ca  OUTP  VSS  36f
cbp_cb  OUTN  VSS  36f
cbp_sa  OUTP  VSS  4f
cbp_sb  OUTN  VSS  4f

.ends ota_main
