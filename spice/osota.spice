* ------------------------------------------------------------------------------
* osota.spice    offset-stabilized OTA with ping-pong nulling
* ------------------------------------------------------------------------------

.subckt osota INP INN OUTP OUTN PH1 PH2 VCM IB_MAIN IB_NULLA IB_NULLB VDD VSS

* ---- Main path ----------------------------------------------------------------

xmain   INP   INN   HMP   HMN   OUTP  OUTN  VCM  IB_MAIN  VDD VSS  ota_main

* ---- Nulling amplifiers -------------------------------------------------------

xnulla  AIP   AIN   AHP   AHN   AOP   AON   VCM  IB_NULLA VDD VSS  null_amp
xnullb  BIP   BIN   BHP   BHN   BOP   BON   VCM  IB_NULLB VDD VSS  null_amp

* ---- Phase drivers ------------------------------------------------------------

xphase  PH1 PH2 AZA AZAB AZB AZBB CRA CRAB CRB CRBB PCA PCAB PCB PCBB VDD VSS  phase_drv

* ---- Output precharge ---------------------------------------------------------

* The incoming amplifier's outputs are brought to the Chm level in the gap
* before they join Chm. Without this each handover shares the output nodes'
* charge with Chm, which the loop can only cancel through a standing input error.
xpre    HMP   HMN   PRP   PRN   IB_MAIN  VDD VSS  pre_buf

xsapp   AOP   PRP   PCA   PCAB  VDD VSS  az_switch
xsapn   AON   PRN   PCA   PCAB  VDD VSS  az_switch
xsbpp   BOP   PRP   PCB   PCBB  VDD VSS  az_switch
xsbpn   BON   PRN   PCB   PCBB  VDD VSS  az_switch

* ---- Amplifier A switches -----------------------------------------------------

xsaiz   AIP   VCM   AZA   AZAB  VDD VSS  az_switch
xsanz   AIN   VCM   AZA   AZAB  VDD VSS  az_switch
xsaoz   AOP   AHP   AZA   AZAB  VDD VSS  az_switch
xsamz   AON   AHN   AZA   AZAB  VDD VSS  az_switch
xsaic   AIP   INP   CRA   CRAB  VDD VSS  az_switch
xsanc   AIN   INN   CRA   CRAB  VDD VSS  az_switch
xsaoc   AOP   HMP   CRA   CRAB  VDD VSS  az_switch
xsamc   AON   HMN   CRA   CRAB  VDD VSS  az_switch

* ---- Amplifier B switches -----------------------------------------------------

xsbiz   BIP   VCM   AZB   AZBB  VDD VSS  az_switch
xsbnz   BIN   VCM   AZB   AZBB  VDD VSS  az_switch
xsboz   BOP   BHP   AZB   AZBB  VDD VSS  az_switch
xsbmz   BON   BHN   AZB   AZBB  VDD VSS  az_switch
xsbic   BIP   INP   CRB   CRBB  VDD VSS  az_switch
xsbnc   BIN   INN   CRB   CRBB  VDD VSS  az_switch
xsboc   BOP   HMP   CRB   CRBB  VDD VSS  az_switch
xsbmc   BON   HMN   CRB   CRBB  VDD VSS  az_switch

* ---- Hold capacitors ----------------------------------------------------------

* Bottom plates sit on VSS, so their substrate capacitance needs no model
xchap   AHP   VSS   sky130_fd_pr__cap_mim_m3_1 w=63  l=63   $ 8 pF, 0.4 MHz auto-zero loop
xchan   AHN   VSS   sky130_fd_pr__cap_mim_m3_1 w=63  l=63
xchbp   BHP   VSS   sky130_fd_pr__cap_mim_m3_1 w=63  l=63
xchbn   BHN   VSS   sky130_fd_pr__cap_mim_m3_1 w=63  l=63
xchmp   HMP   VSS   sky130_fd_pr__cap_mim_m3_1 w=112 l=112  $ 25 pF, sub-path crossover 54 to 86 kHz, 75 deg margin
xchmn   HMN   VSS   sky130_fd_pr__cap_mim_m3_1 w=112 l=112

* ---- Wire loads ---------------------------------------------------------------

* The nulling outputs swap between the Chn and Chm levels at every phase
* change, so their wiring is kept short.
cw_aop  AOP   VSS  6f
cw_aon  AON   VSS  6f
cw_bop  BOP   VSS  6f
cw_bon  BON   VSS  6f
cw_aip  AIP   VSS  4f
cw_ain  AIN   VSS  4f
cw_bip  BIP   VSS  4f
cw_bin  BIN   VSS  4f
cw_ahp  AHP   VSS  8f
cw_ahn  AHN   VSS  8f
cw_bhp  BHP   VSS  8f
cw_bhn  BHN   VSS  8f
cw_hmp  HMP   VSS  15f
cw_hmn  HMN   VSS  15f
cw_prp  PRP   VSS  6f
cw_prn  PRN   VSS  6f
cw_inp  INP   VSS  20f
cw_inn  INN   VSS  20f

.ends osota
