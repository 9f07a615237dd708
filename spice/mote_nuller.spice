* ------------------------------------------------------------------------------
* mote_nuller.spice    second-order continuous-time delta-sigma modulator
* ------------------------------------------------------------------------------
* Component values come from model/coefficients.py with model/loop.toml
* (a = 0.3, b = 0.35, c = 0.543, (w0 T)^2 = 8.0e-4). res_high_po is about
* 322 ohm a square at w = 1 um, cap_mim_m3_1 about 2.0 fF/um2.

.subckt mote_nuller VDD VSS INP INN VCM VREFP VREFN IREF CLK PH1 PH2 DOUT DOUTB

* ---- Bias ---------------------------------------------------------------------
xbias   IREF ib_main ib_nulla ib_nullb ib_int2 VDD VSS  bias

* ---- First integrator ----------------------------------------------------------
* Rin and Rdac share one geometry, so their ratio tracks over corners
xrinp   INP  sp  VSS  sky130_fd_pr__res_high_po  w=1     l=306.6   $ 100 kohm, a = T/(Rin Ci1)
xrinn   INN  sn  VSS  sky130_fd_pr__res_high_po  w=1     l=306.6   $ 100 kohm
xci1p   sp   o1n      sky130_fd_pr__cap_mim_m3_1 w=80.55 l=80.55   $ 13.0 pF, a = 0.3
xci1n   sn   o1p      sky130_fd_pr__cap_mim_m3_1 w=80.55 l=80.55   $ 13.0 pF
xosota  sp sn o1p o1n PH1 PH2 VCM ib_main ib_nulla ib_nullb VDD VSS  osota

* ---- Feedback DAC ----------------------------------------------------------------
* DOUT = 1 puts VREFP on the DAC's OUTP end, which lands on sn to subtract
xdac    DOUT DOUTB VREFP VREFN sn sp VDD VSS  dac

* ---- Resonator T-network ----------------------------------------------------------
* 13.1 Mohm effective; the 1 Mohm arms keep its noise resistance near 1.1 Mohm
xrrap   o2p  rtp  VSS  sky130_fd_pr__res_high_po  w=0.35  l=1004    $ 1.0 Mohm arm
xrrbp   rtp  sn   VSS  sky130_fd_pr__res_high_po  w=0.35  l=1004    $ 1.0 Mohm arm
xrrcp   rtp  VCM  VSS  sky130_fd_pr__res_high_po  w=1     l=277     $ 90 kohm shunt
xrran   o2n  rtn  VSS  sky130_fd_pr__res_high_po  w=0.35  l=1004    $ 1.0 Mohm arm
xrrbn   rtn  sp   VSS  sky130_fd_pr__res_high_po  w=0.35  l=1004    $ 1.0 Mohm arm
xrrcn   rtn  VCM  VSS  sky130_fd_pr__res_high_po  w=1     l=277     $ 90 kohm shunt

* ---- Second integrator -------------------------------------------------------------
xr2p    o1p  tp   VSS  sky130_fd_pr__res_high_po  w=1     l=306.6   $ 100 kohm, b = T/(R2 Ci2)
xr2n    o1n  tn   VSS  sky130_fd_pr__res_high_po  w=1     l=306.6   $ 100 kohm
* Rz is 1.3 times the 54.3 kohm that the coefficient fit gives, because the
* two OTAs' finite GBW adds phase that the fit leaves out. The model puts the
* worst corner (ff_hot) 2 dB higher and the second integrator's swing lower.
xrzp    o2n  zp   VSS  sky130_fd_pr__res_high_po  w=1     l=215.8   $ 70.6 kohm, c = Rz/R2
xrzn    o2p  zn   VSS  sky130_fd_pr__res_high_po  w=1     l=215.8   $ 70.6 kohm
xci2p   tp   zp        sky130_fd_pr__cap_mim_m3_1 w=74.57 l=74.57   $ 11.2 pF, b = 0.35
xci2n   tn   zn        sky130_fd_pr__cap_mim_m3_1 w=74.57 l=74.57   $ 11.2 pF
xint2   tp tn o2p o2n VCM ib_int2 VDD VSS  int2_ota

* ---- Quantizer ----------------------------------------------------------------------
xcomp   o2p o2n CLK DOUT DOUTB VDD VSS  comparator

* ---- Estimated wire loads -------------------------------------------------------------
cw_sp   sp   VSS  60f
cw_sn   sn   VSS  60f
cw_o1p  o1p  VSS  40f
cw_o1n  o1n  VSS  40f
cw_tp   tp   VSS  30f
cw_tn   tn   VSS  30f
cw_o2p  o2p  VSS  40f
cw_o2n  o2n  VSS  40f
cw_dq   DOUT  VSS  20f
cw_dqb  DOUTB VSS  20f
* MIM bottom plates sit on the driven side, 12.4 aF/um2 of met3 to substrate
cw_ci1p o1n  VSS  80f
cw_ci1n o1p  VSS  80f
cw_ci2p zp   VSS  70f
cw_ci2n zn   VSS  70f

.ends mote_nuller
