offset: osota input offset in a gain-100 loop
* ------------------------------------------------------------------------------
* offset.sp    osota input offset in a gain-100 loop
* ------------------------------------------------------------------------------

.include spice/osota.spice

.param vdd=1.8 vcm=0.9
* The hold nodes settle within three auto-zero periods, and steps of up to
* 200 ns move the two-period mean by under 0.1 uV against 20 ns steps
* (mote-nuller long runs, section 6).
.param tclk=390.625n tper={16*tclk} tedge=1n tgap=20n tstep=20n tmax=200n
.param nsettle=3
.param tfirst={3.5*tclk-tgap}
.param tavg={11.5*tclk+nsettle*tper} tstop={tavg+2*tper}
.csparam tstep={tstep} tmax={tmax} tavg={tavg} tstop={tstop}

* The default reltol leaves about 1 mV of error at the outputs, which is
* 10 uV at the input, so the tolerance is tightened.
.options reltol=1e-4

* ---- Supply, bias and references ---------------------------------------------

vdd     vdd    0      {vdd}
vcm0    vcmr   0      {vcm}
rvcm    vcmr   vcm    100
ibm     ibm    0      10u
iba     iba    0      10u
ibb     ibb    0      10u

* ---- Auto-zero phases ---------------------------------------------------------

* PH1 starts high so that the operating point finds amplifier A auto-zeroing
* and amplifier B correcting, with every hold node driven but one pair.
vph1    ph1s   0      pulse({vdd} 0 {tfirst} {tedge} {tedge} {8*tclk+2*tgap-tedge} {tper})
vph2    ph2s   0      pulse(0 {vdd} {tfirst+2*tgap} {tedge} {tedge} {8*tclk-2*tgap-tedge} {tper})
rph1    ph1s   ph1    1k
rph2    ph2s   ph2    1k

* ---- Gain-100 loop ------------------------------------------------------------

xrip    vcm    sump   0  sky130_fd_pr__res_high_po w=1 l=28.6
xrin    vcm    sumn   0  sky130_fd_pr__res_high_po w=1 l=28.6
xrfp    outn   sump   0  sky130_fd_pr__res_high_po w=1 l=3075
xrfn    outp   sumn   0  sky130_fd_pr__res_high_po w=1 l=3075
vkp     sump   inp    0
vkn     sumn   inn    0

* ---- Device under test --------------------------------------------------------

xdut    inp inn outp outn ph1 ph2 vcm ibm iba ibb vdd 0  osota

* ---- Next-stage load ----------------------------------------------------------

xrlp    outp   vcm    0  sky130_fd_pr__res_high_po w=1 l=307
xrln    outn   vcm    0  sky130_fd_pr__res_high_po w=1 l=307
cload   outp   outn   3p

.ic v(xdut.bhp)={vcm} v(xdut.bhn)={vcm}

.control
save outp outn inp inn vkp#branch vkn#branch vdd#branch
tran $&tstep $&tstop 0 $&tmax
let vod  = v(outp)-v(outn)
let vid  = v(inp)-v(inn)
let ikd  = i(vkp)-i(vkn)
meas tran vout_mean avg vod from=$&tavg to=$&tstop
meas tran vx_mean   avg vid from=$&tavg to=$&tstop
meas tran ik_mean   avg ikd from=$&tavg to=$&tstop
meas tran idd_mean  avg i(vdd) from=$&tavg to=$&tstop

* ---- Figures ------------------------------------------------------------------

* A current into INP acts as a negative input at the modulator, whose
* Rin = Rdac = 100 kohm also doubles the summing-node term.
let vos_signed = vout_mean/101
let vos_uv     = abs(vos_signed)*1e6
let vx_uv      = vx_mean*1e6
let ikick_na   = ik_mean*1e9
let vos_mod_uv = abs(2*vos_signed - 100e3*ik_mean)*1e6
echo "vos_uv = $&vos_uv"
echo "vx_uv = $&vx_uv"
echo "ikick_na = $&ikick_na"
echo "vos_mod_uv = $&vos_mod_uv"
let idd_ma = -idd_mean*1e3
echo "idd_ma = $&idd_ma"
rusage all
.endc

.end
