null_ac: nulling amplifier in its auto-zero loop
* ------------------------------------------------------------------------------
* null_ac.sp    auto-zero loop and CMFB loop of null_amp
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vcm=0.9

* ---- Supplies and references -------------------------------------------------
vdd     vdd        0          {vdd}
vdds    vdd_sw     0          {vdd}
vcm     vcm_ref    0          {vcm}      ac 0
rvcm    vcm_ref    vcm        100
vicm    in_cm      0          {vcm}
ib      ibias      0          10u

* ---- Main inputs -------------------------------------------------------------
vinp    in_cm      inp_src    dc 0       ac 0
rinp    inp_src    inp        100
rinn    in_cm      inn        100

* ---- Amplifier ---------------------------------------------------------------
xamp    inp inn auxp auxn outp outn vcm ibias vdd 0 null_amp

* ---- Auto-zero switches and hold capacitors ----------------------------------
vph     ph_src     0          {vdd}
vphb    phb_src    0          0
rph     ph_src     ph         1k
rphb    phb_src    phb        1k
xswp    outp       hold_p     ph   phb  vdd_sw  0  az_switch
xswn    outn       hold_n     ph   phb  vdd_sw  0  az_switch
xchp    hold_p     0          sky130_fd_pr__cap_mim_m3_1  w=63  l=63
xchn    hold_n     0          sky130_fd_pr__cap_mim_m3_1  w=63  l=63

* ---- Loop break at the auxiliary input ---------------------------------------
* The inductors close the loop at DC only. Above a few microhertz the
* auxiliary gates follow the test sources alone.
lbrp    hold_p     auxp       1g
lbrn    hold_n     auxn       1g
cbrp    aux_src_p  auxp       1
cbrn    aux_src_n  auxn       1
vaxp    aux_src_p  0          dc 0       ac 0
vaxn    aux_src_n  0          dc 0       ac 0    180

.control
set noaskquit

* ---- Operating point ---------------------------------------------------------
op
let idd_ma = -i(vdd)*1e3
let vout_cm = (v(outp) + v(outn))/2
echo "idd_ma = $&idd_ma"
echo "vout_cm = $&vout_cm"

* ---- Input pair and booster tails --------------------------------------------
let gm2_us = @m.xamp.xmip.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let margin_p = @m.xamp.xmbptp.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xmbptp.msky130_fd_pr__nfet_01v8[vdsat]
let margin_n = @m.xamp.xmbptn.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xmbptn.msky130_fd_pr__nfet_01v8[vdsat]
let boost_tail_mv = 1e3*(margin_p + margin_n - abs(margin_p - margin_n))/2
echo "gm2_us = $&gm2_us"
echo "boost_tail_mv = $&boost_tail_mv"

* ---- Main-input gain ---------------------------------------------------------
alter @vinp[acmag] = 1
ac dec 20 0.1 1g
let amain = v(outp) - v(outn)
let amain_dc = abs(amain[0])
let a2_db = db(amain_dc)
echo "a2_db = $&a2_db"


* ---- Auto-zero loop ----------------------------------------------------------
alter @vinp[acmag] = 0
alter @vaxp[acmag] = 0.5
alter @vaxn[acmag] = 0.5
ac dec 50 0.1 1g
let loop = -(v(hold_p) - v(hold_n))/(v(auxp) - v(auxn))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_az when loop_db=0 fall=1
meas ac ph_az find loop_ph at=f_az
let pm_deg = 180 + ph_az
while pm_deg > 180
  let pm_deg = pm_deg - 360
end
while pm_deg <= -180
  let pm_deg = pm_deg + 360
end
let f_az_mhz = f_az/1e6
let aaux_dc = abs(v(outp)[0] - v(outn)[0])
let alpha2 = aaux_dc/ac1.amain_dc
echo "pm_deg = $&pm_deg"
echo "f_az_mhz = $&f_az_mhz"
echo "alpha2 = $&alpha2"

* ---- Common-mode loop --------------------------------------------------------
* T = H/(1 - H) holds because the CMFB pairs weigh VCM and each output alike.
alter @vaxp[acmag] = 0
alter @vaxn[acmag] = 0
alter @vcm[acmag] = 1
ac dec 50 0.1 1g
let hcm = (v(outp) + v(outn))/2/v(vcm_ref)
let tcm = hcm/(1 - hcm)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac f_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=f_cm
let cm_pm_deg = 180 + ph_cm
while cm_pm_deg > 180
  let cm_pm_deg = cm_pm_deg - 360
end
while cm_pm_deg <= -180
  let cm_pm_deg = cm_pm_deg + 360
end
let f_cm_mhz = f_cm/1e6
echo "cm_pm_deg = $&cm_pm_deg"
echo "f_cm_mhz = $&f_cm_mhz"

* ---- Input noise -------------------------------------------------------------
* The density is read at 3 MHz, above the flicker corner and below the output pole.
alter @vcm[acmag] = 0
alter @vinp[acmag] = 1
noise v(outp,outn) vinp lin 1 3meg 3meg
let vn_nv = inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"
noise v(outp,outn) vinp lin 1 1meg 1meg
let vn_1m_nv = inoise_spectrum*1e9
echo "vn_1m_nv = $&vn_1m_nv"
.endc

.end
