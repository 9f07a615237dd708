subpath_ac: nulling sub-path loop gain inside the gain-100 loop
* ------------------------------------------------------------------------------
* subpath_ac.sp    sub-path crossover and phase margin
* ------------------------------------------------------------------------------

.include benches/osota_injected.spice

.param vdd=1.8 vcm=0.9 lbig=1g cbig=1

* ---- Supply, bias and references ---------------------------------------------

vdd     vdd    0      {vdd}
vcm0    vcmr   0      {vcm}
rvcm    vcmr   vcm    100
ibm     ibm    0      10u
iba     iba    0      10u
ibb     ibb    0      10u

* ---- Phases held --------------------------------------------------------------

* PH1 high and PH2 low: amplifier A auto-zeroes, amplifier B corrects.
vph1    ph1s   0      {vdd}
vph2    ph2s   0      0
rph1    ph1s   ph1    1k
rph2    ph2s   ph2    1k

* ---- Gain-100 loop ------------------------------------------------------------

xrip    vcm    inp    0  sky130_fd_pr__res_high_po w=1 l=28.6
xrin    vcm    inn    0  sky130_fd_pr__res_high_po w=1 l=28.6
xrfp    outn   inp    0  sky130_fd_pr__res_high_po w=1 l=3075
xrfn    outp   inn    0  sky130_fd_pr__res_high_po w=1 l=3075

* ---- Device under test --------------------------------------------------------

xdut    inp inn outp outn ph1 ph2 vcm ibm iba ibb vdd 0  mauxp mauxn
+       hmp hmn ahp ahn bhp bhn aop aon bop bon  osota_probed

* B's hold nodes float while it corrects, so they get a DC path for the
* operating point. At 1 Gohm and 8 pF it is gone above 20 Hz.
rbhp    bhp    vcm    1g
rbhn    bhn    vcm    1g

* ---- Sub-path broken at the main auxiliary pair -------------------------------

* The inductors close the sub-path at DC only. Above a few microhertz the
* auxiliary gates follow the test sources, and Chm sees no gate load.
lbrp    hmp    mauxp  {lbig}
lbrn    hmn    mauxn  {lbig}
cbrp    tstp   mauxp  {cbig}
cbrn    tstn   mauxn  {cbig}
vtstp   tstp   0      dc 0  ac 0.5
vtstn   tstn   0      dc 0  ac 0.5 180

* ---- Next-stage load ----------------------------------------------------------

xrlp    outp   vcm    0  sky130_fd_pr__res_high_po w=1 l=307
xrln    outn   vcm    0  sky130_fd_pr__res_high_po w=1 l=307
cload   outp   outn   3p

.control
save hmp hmn mauxp mauxn outp outn inp inn

* ---- Operating point ----------------------------------------------------------

op
let hm_mv  = (v(hmp)-v(hmn))*1e3
let vx_uv  = (v(inp)-v(inn))*1e6
echo "hm_mv = $&hm_mv"
echo "vx_uv = $&vx_uv"

* ---- Sub-path loop gain -------------------------------------------------------

ac dec 40 0.1 1g
let loop    = -(v(hmp)-v(hmn))/(v(mauxp)-v(mauxn))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=1
meas ac f_c when loop_db=0 fall=1
meas ac ph_c find loop_ph at=f_c

* The margin is brought into (-180, 180] so that a loop of the wrong sign,
* whose phase starts at 180 deg, reads as a failing margin.
let pm_deg = 180 + ph_c
while pm_deg > 180
  let pm_deg = pm_deg - 360
end
while pm_deg <= -180
  let pm_deg = pm_deg + 360
end
let f_c_khz = f_c/1e3
echo "loop_dc_db = $&loop_dc_db"
echo "f_c_khz = $&f_c_khz"
echo "pm_deg = $&pm_deg"
.endc

.end
