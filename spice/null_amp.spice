* ------------------------------------------------------------------------------
* null_amp.spice    gain-boosted nulling amplifier with auxiliary pair
* ------------------------------------------------------------------------------

.subckt null_amp INP INN AUXP AUXN OUTP OUTN VCM IBIAS VDD VSS

* ---- Bias --------------------------------------------------------------------
* The PMOS unit (W=32 L=2 over 40 kohm) and the quiet NMOS unit (W=4 L=2 over
* 30 kohm) carry 5 uA each. Source resistors cut the noise current of the
* sources that feed the folding nodes and the output branch.
xmpd1   IBIAS      IBIAS      ps_pd1     VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrpd1   VDD        ps_pd1     VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmpd2   IBIAS      IBIAS      ps_pd2     VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrpd2   VDD        ps_pd2     VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmpn1   nbias      IBIAS      ps_pn1     VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrpn1   VDD        ps_pn1     VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmpn2   nbias      IBIAS      ps_pn2     VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrpn2   VDD        ps_pn2     VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmnd1   nbias      nbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmnd2   nbias      nbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpq    qbias      IBIAS      ps_pq      VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrpq    VDD        ps_pq      VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmnq    qbias      qbias      ns_nq      VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xrnq    ns_nq      VSS        VSS             sky130_fd_pr__res_high_po    w=0.69 l=62.45
* The auxiliary and booster tails mirror a diode four times wider at the same
* 5 uA. Their VDSAT falls to about 70 mV, which keeps them saturated at ss_cold.
xmpt    tbias      IBIAS      ps_pt      VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrpt    VDD        ps_pt      VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmtd    tbias      tbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=16  l=2    nf=2  ad=2.32  as=4.64  pd=1.16  ps=17.16

* ---- Booster references ------------------------------------------------------
* fold_ref sits 0.38 V below VDD and sets the drain voltage of the top sources.
xrfold1 VDD        rfold_1    VSS             sky130_fd_pr__res_high_po    w=0.69 l=79.97
xrfold2 rfold_1    fold_ref   VSS             sky130_fd_pr__res_high_po    w=0.69 l=79.97
xmfr    fold_ref   nbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmfrf   VDD        fold_ref   shift_ref  VSS  sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.5  nf=2  ad=2.32  as=4.64  pd=1.16  ps=17.16
xmfrs   shift_ref  nbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
* sink_ref sits 0.4 V above VSS and sets the drain voltage of the bottom sinks.
xmsr    sink_ref   IBIAS      ps_sr      VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrsr    VDD        ps_sr      VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xrsink1 sink_ref   rsink_1    VSS             sky130_fd_pr__res_high_po    w=0.69 l=84.11
xrsink2 rsink_1    VSS        VSS             sky130_fd_pr__res_high_po    w=0.69 l=84.11

* ---- Input pair --------------------------------------------------------------
* Weak inversion at 17.5 uA a side gives gm near 0.38 mS. The pair's gate
* capacitance takes C Vx from the summing node at every handover, so the pair
* is no wider than the noise needs. A pair three times wider cut the noise
* estimate by only 0.8 uVrms and tripled that charge. Low-threshold devices
* keep the tail above 0.3 V at ss_cold.
xmip    fold_n     INP        tail       VSS  sky130_fd_pr__nfet_01v8_lvt  w=32  l=1    nf=8  ad=4.64  as=5.80  pd=2.32  ps=12.64
xmin    fold_p     INN        tail       VSS  sky130_fd_pr__nfet_01v8_lvt  w=32  l=1    nf=8  ad=4.64  as=5.80  pd=2.32  ps=12.64
xmt1    tail       nbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmt2    tail       nbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmt3    tail       nbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmt4    tail       nbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmt5    tail       nbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmt6    tail       nbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmt7    tail       nbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---- Auxiliary pair ----------------------------------------------------------
* One tail feeds the two halves of the degeneration resistor, so its noise is
* common mode. Split tails would put their noise straight onto the folding
* nodes. The resistor sets alpha2 near 0.1, and 20 mV at the input steers 60%
* of the tail at ss_cold.
xmap    fold_p     AUXP       aux_p      VSS  sky130_fd_pr__nfet_01v8_lvt  w=32  l=1    nf=8  ad=4.64  as=5.80  pd=2.32  ps=12.64
xman    fold_n     AUXN       aux_n      VSS  sky130_fd_pr__nfet_01v8_lvt  w=32  l=1    nf=8  ad=4.64  as=5.80  pd=2.32  ps=12.64
xrdgp   aux_p      aux_t      VSS             sky130_fd_pr__res_high_po    w=0.69 l=36.93
xrdgn   aux_n      aux_t      VSS             sky130_fd_pr__res_high_po    w=0.69 l=36.93
xmat1   aux_t      tbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=16  l=2    nf=2  ad=2.32  as=4.64  pd=1.16  ps=17.16
xmat2   aux_t      tbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=16  l=2    nf=2  ad=2.32  as=4.64  pd=1.16  ps=17.16
xmat3   aux_t      tbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=16  l=2    nf=2  ad=2.32  as=4.64  pd=1.16  ps=17.16

* ---- Top sources -------------------------------------------------------------
xmtp1   fold_p     IBIAS      ps_tp1     VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrtp1   VDD        ps_tp1     VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmtp2   fold_p     IBIAS      ps_tp2     VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrtp2   VDD        ps_tp2     VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmtp3   fold_p     IBIAS      ps_tp3     VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrtp3   VDD        ps_tp3     VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmtp4   fold_p     IBIAS      ps_tp4     VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrtp4   VDD        ps_tp4     VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmtpc1  fold_p     cmfb       ps_tpc1    VDD  sky130_fd_pr__pfet_01v8_lvt  w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrtpc1  VDD        ps_tpc1    VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmtpc2  fold_p     cmfb       ps_tpc2    VDD  sky130_fd_pr__pfet_01v8_lvt  w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrtpc2  VDD        ps_tpc2    VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83

xmtn1   fold_n     IBIAS      ps_tn1     VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrtn1   VDD        ps_tn1     VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmtn2   fold_n     IBIAS      ps_tn2     VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrtn2   VDD        ps_tn2     VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmtn3   fold_n     IBIAS      ps_tn3     VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrtn3   VDD        ps_tn3     VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmtn4   fold_n     IBIAS      ps_tn4     VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrtn4   VDD        ps_tn4     VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmtnc1  fold_n     cmfb       ps_tnc1    VDD  sky130_fd_pr__pfet_01v8_lvt  w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrtnc1  VDD        ps_tnc1    VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmtnc2  fold_n     cmfb       ps_tnc2    VDD  sky130_fd_pr__pfet_01v8_lvt  w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrtnc2  VDD        ps_tnc2    VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83

* ---- Output branch -----------------------------------------------------------
* Low-threshold cascodes keep both booster outputs inside their range at ss_cold.
xmcpp   OUTP       gate_pp    fold_p     VDD  sky130_fd_pr__pfet_01v8_lvt  w=32  l=1    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xmcpn   OUTN       gate_pn    fold_n     VDD  sky130_fd_pr__pfet_01v8_lvt  w=32  l=1    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xmcnp   OUTP       gate_np    sink_p     VSS  sky130_fd_pr__nfet_01v8_lvt  w=16  l=1    nf=2  ad=2.32  as=4.64  pd=1.16  ps=17.16
xmcnn   OUTN       gate_nn    sink_n     VSS  sky130_fd_pr__nfet_01v8_lvt  w=16  l=1    nf=2  ad=2.32  as=4.64  pd=1.16  ps=17.16
xmskp   sink_p     qbias      ns_skp     VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xrskp   ns_skp     VSS        VSS             sky130_fd_pr__res_high_po    w=0.69 l=62.45
xmskn   sink_n     qbias      ns_skn     VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xrskn   ns_skn     VSS        VSS             sky130_fd_pr__res_high_po    w=0.69 l=62.45

* ---- PMOS cascode boosters ---------------------------------------------------
* An NMOS follower shifts the folding node down so that an NMOS pair can
* sense it and still drive the cascode gate low enough. The follower is
* low-threshold and wide, so the booster tail keeps about 60 mV over VDSAT at
* ss_cold. It keeps the full 5 uA, because at 1 uA the shift node slewed after
* every handover and offset_injected read 240 uV.
xmfsp   VDD        fold_p     shift_p    VSS  sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.5  nf=2  ad=2.32  as=4.64  pd=1.16  ps=17.16
xmfcp   shift_p    nbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmbp1p  bpd_p      shift_ref  bpt_p      VSS  sky130_fd_pr__nfet_01v8_lvt  w=32  l=1    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xmbp2p  gate_pp    shift_p    bpt_p      VSS  sky130_fd_pr__nfet_01v8_lvt  w=32  l=1    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xmbptp  bpt_p      tbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=16  l=2    nf=2  ad=2.32  as=4.64  pd=1.16  ps=17.16
xmbl1p  bpd_p      bpd_p      VDD        VDD  sky130_fd_pr__pfet_01v8      w=2   l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmbl2p  gate_pp    bpd_p      VDD        VDD  sky130_fd_pr__pfet_01v8      w=2   l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58

xmfsn   VDD        fold_n     shift_n    VSS  sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.5  nf=2  ad=2.32  as=4.64  pd=1.16  ps=17.16
xmfcn   shift_n    nbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmbp1n  bpd_n      shift_ref  bpt_n      VSS  sky130_fd_pr__nfet_01v8_lvt  w=32  l=1    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xmbp2n  gate_pn    shift_n    bpt_n      VSS  sky130_fd_pr__nfet_01v8_lvt  w=32  l=1    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xmbptn  bpt_n      tbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=16  l=2    nf=2  ad=2.32  as=4.64  pd=1.16  ps=17.16
xmbl1n  bpd_n      bpd_n      VDD        VDD  sky130_fd_pr__pfet_01v8      w=2   l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmbl2n  gate_pn    bpd_n      VDD        VDD  sky130_fd_pr__pfet_01v8      w=2   l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
* 0.2 pF on each booster output keeps the booster's crossover below the
* folding-node pole. Without it the booster rang after every handover, and the
* offset_injected runs took four times as long at tt.
xcbp    gate_pp    VDD        sky130_fd_pr__cap_mim_m3_1  w=10  l=10
xcbn    gate_pn    VDD        sky130_fd_pr__cap_mim_m3_1  w=10  l=10

* ---- NMOS cascode boosters ---------------------------------------------------
* A low-threshold PMOS pair senses the sink drain near 0.4 V. Long loads and
* inputs give each booster about 40 dB, which holds A2 above 90 dB at ff_hot.
xmbn1p  bnd_p      sink_ref   bnt_p      VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xmbn2p  gate_np    sink_p     bnt_p      VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xmbntp  bnt_p      IBIAS      ps_bntp    VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrbntp  VDD        ps_bntp    VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmbk1p  bnd_p      bnd_p      VSS        VSS  sky130_fd_pr__nfet_01v8      w=1   l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbk2p  gate_np    bnd_p      VSS        VSS  sky130_fd_pr__nfet_01v8      w=1   l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58

xmbn1n  bnd_n      sink_ref   bnt_n      VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xmbn2n  gate_nn    sink_n     bnt_n      VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xmbntn  bnt_n      IBIAS      ps_bntn    VDD  sky130_fd_pr__pfet_01v8      w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrbntn  VDD        ps_bntn    VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmbk1n  bnd_n      bnd_n      VSS        VSS  sky130_fd_pr__nfet_01v8      w=1   l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbk2n  gate_nn    bnd_n      VSS        VSS  sky130_fd_pr__nfet_01v8      w=1   l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- Common-mode feedback ----------------------------------------------------
* Two pairs compare each output with VCM. The VCM halves feed the diode that
* sets the extra top current, so a high common mode lowers that current. The
* diodes and the sources they drive are low-threshold, because standard PMOS
* diodes leave the pairs in triode at ss_cold.
xmcm1   cm_x       OUTP       cm_ta      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmcm2   cmfb       VCM        cm_ta      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmcm3   cm_x       OUTN       cm_tb      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmcm4   cmfb       VCM        cm_tb      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmcta   cm_ta      nbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmctb   cm_tb      nbias      VSS        VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmcdx   cm_x       cm_x       ps_cdx     VDD  sky130_fd_pr__pfet_01v8_lvt  w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrcdx   VDD        ps_cdx     VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83
xmcdy   cmfb       cmfb       ps_cdy     VDD  sky130_fd_pr__pfet_01v8_lvt  w=32  l=2    nf=4  ad=4.64  as=6.96  pd=2.32  ps=19.48
xrcdy   VDD        ps_cdy     VSS             sky130_fd_pr__res_high_po    w=0.69 l=83.83

* ---- Wire loads --------------------------------------------------------------
cwop    OUTP       VSS        10f
cwon    OUTN       VSS        10f
cwfp    fold_p     VSS        10f
cwfn    fold_n     VSS        10f

.ends null_amp
