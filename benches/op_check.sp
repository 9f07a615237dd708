op_check: saturation margins with the bias block in place
* ------------------------------------------------------------------------------
* op_check.sp    saturation margins with the bias block in place
* ------------------------------------------------------------------------------

.include benches/osota_injected.spice

.param vcm=0.9

* ---- Supply, reference and bias ------------------------------------------------
vdd     vdd    0      {vdd}
vcm0    vcmr   0      {vcm}
rvcm    vcmr   vcm    100
iref    0      iref   10u
xbias   iref ib_main ib_nulla ib_nullb ib_int2 vdd 0  bias

* ---- First integrator's OTA in the gain-100 loop -------------------------------
* PH1 high holds amplifier A in auto-zero and B correcting
vph1    ph1s   0      {vdd}
vph2    ph2s   0      0
rph1    ph1s   ph1    1k
rph2    ph2s   ph2    1k
xrip    vcm    inp    0  sky130_fd_pr__res_high_po w=1 l=28.6
xrin    vcm    inn    0  sky130_fd_pr__res_high_po w=1 l=28.6
xrfp    o1n    inp    0  sky130_fd_pr__res_high_po w=1 l=3075
xrfn    o1p    inn    0  sky130_fd_pr__res_high_po w=1 l=3075
xosota  inp inn o1p o1n ph1 ph2 vcm ib_main ib_nulla ib_nullb vdd 0  osota_named

* ---- Second integrator's OTA with a resistive loop, and the comparator ----------
xr2p    o1p    tp     0  sky130_fd_pr__res_high_po w=1 l=306.6
xr2n    o1n    tn     0  sky130_fd_pr__res_high_po w=1 l=306.6
xrzp    o2n    tp     0  sky130_fd_pr__res_high_po w=1 l=306.6
xrzn    o2p    tn     0  sky130_fd_pr__res_high_po w=1 l=306.6
xint2   tp tn o2p o2n vcm ib_int2 vdd 0  int2_ota
vclk    clk    0      0
xcomp   o2p o2n clk q qb vdd 0  comparator

.control
op

* ---- Margins ------------------------------------------------------------------
* VDS less VDSAT of each device that must stay saturated, in mV
let worst = 10
set worst_device = none
foreach dev m.xbias.xmb1.msky130_fd_pr__nfet_01v8 m.xbias.xmc1.msky130_fd_pr__nfet_01v8 m.xbias.xmb2.msky130_fd_pr__nfet_01v8 m.xbias.xmb3.msky130_fd_pr__nfet_01v8 m.xbias.xmb4.msky130_fd_pr__nfet_01v8 m.xbias.xmc4.msky130_fd_pr__nfet_01v8 m.xosota.xmain.xntl1.msky130_fd_pr__nfet_01v8 m.xosota.xmain.xnip.msky130_fd_pr__nfet_01v8_lvt m.xosota.xmain.xnin.msky130_fd_pr__nfet_01v8_lvt m.xosota.xmain.xpfa1.msky130_fd_pr__pfet_01v8 m.xosota.xmain.xpka.msky130_fd_pr__pfet_01v8 m.xosota.xmain.xnka.msky130_fd_pr__nfet_01v8_lvt m.xosota.xmain.xnsa1.msky130_fd_pr__nfet_01v8 m.xosota.xmain.xntap.msky130_fd_pr__nfet_01v8 m.xosota.xnulla.xmt1.msky130_fd_pr__nfet_01v8 m.xosota.xnulla.xmat1.msky130_fd_pr__nfet_01v8 m.xosota.xnulla.xmbptp.msky130_fd_pr__nfet_01v8 m.xosota.xnulla.xmbptn.msky130_fd_pr__nfet_01v8 m.xosota.xnullb.xmt1.msky130_fd_pr__nfet_01v8 m.xosota.xnullb.xmbptp.msky130_fd_pr__nfet_01v8 m.xosota.xnullb.xmbptn.msky130_fd_pr__nfet_01v8 m.xosota.xpre.xmtp.msky130_fd_pr__nfet_01v8 m.xosota.xpre.xmip.msky130_fd_pr__nfet_01v8_lvt m.xint2.xmt1.msky130_fd_pr__nfet_01v8 m.xint2.xm1.msky130_fd_pr__nfet_01v8_lvt m.xint2.xm3.msky130_fd_pr__pfet_01v8_lvt m.xint2.xm4.msky130_fd_pr__pfet_01v8_lvt m.xint2.xm7.msky130_fd_pr__nfet_01v8 m.xint2.xm8.msky130_fd_pr__nfet_01v8 m.xcomp.xmt1.msky130_fd_pr__nfet_01v8
  let margin = abs(@{$dev}[vds]) - abs(@{$dev}[vdsat])
  if margin < worst
    let worst = margin
    set worst_device = $dev
  end
end
let margin_mv = worst*1e3
echo "margin_mv = $&margin_mv"
echo "smallest margin at $worst_device"
.endc

.end
