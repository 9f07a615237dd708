drift: osota offset at -20 C and 85 C
* ------------------------------------------------------------------------------
* drift.sp    osota offset drift over temperature
* ------------------------------------------------------------------------------

.include benches/osota_injected.spice

.param vdd=1.8 vcm=0.9

* The drift row runs without mismatch samples, where the symmetric circuit
* reads zero. 4 mV in series with the main and nulling pairs, the budget's
* Vos1 and Vos2, stands in for a mismatch draw.
.param vos_main=4m vos_null=4m

* Three settle periods and 200 ns steps, as in the offset bench, moved the
* drift by under 0.001 uV/C against five periods at 20 ns (mote-nuller long
* runs, section 6).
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

xdut    inp inn outp outn ph1 ph2 vcm ibm iba ibb vdd 0  osota_injected

* ---- Next-stage load ----------------------------------------------------------

xrlp    outp   vcm    0  sky130_fd_pr__res_high_po w=1 l=307
xrln    outn   vcm    0  sky130_fd_pr__res_high_po w=1 l=307
cload   outp   outn   3p

.ic v(xdut.bhp)={vcm} v(xdut.bhn)={vcm}

.control
save outp outn

* ---- Cold ---------------------------------------------------------------------

* The deck carries no .temp, so both temperatures are set here and share
* one mismatch draw.
option temp=-20
tran $&tstep $&tstop 0 $&tmax
let vod = v(outp)-v(outn)
meas tran vout_cold avg vod from=$&tavg to=$&tstop
let vos_cold = vout_cold/101
set vos_cold_value = "$&vos_cold"

* ---- Hot ----------------------------------------------------------------------

option temp=85
tran $&tstep $&tstop 0 $&tmax
let vod = v(outp)-v(outn)
meas tran vout_hot avg vod from=$&tavg to=$&tstop
let vos_hot  = vout_hot/101
let vos_cold = $vos_cold_value

* ---- Figures ------------------------------------------------------------------

let uv_per_c    = abs(vos_hot - vos_cold)/105*1e6
let vos_cold_uv = vos_cold*1e6
let vos_hot_uv  = vos_hot*1e6
echo "uv_per_c = $&uv_per_c"
echo "vos_cold_uv = $&vos_cold_uv"
echo "vos_hot_uv = $&vos_hot_uv"
rusage all
.endc

.end
