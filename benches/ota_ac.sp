ota_ac: main path of osota, loop gain with the phases held
* ------------------------------------------------------------------------------
* ota_ac.sp    main-path loop gain, UGF and CMFB margin of osota
* ------------------------------------------------------------------------------

.include spice/osota.spice

.param vdd=1.8 vcm=0.9 lbig=1e6 cbig=1

* ---- Supply, bias and references ---------------------------------------------

vdd   vdd   0     {vdd}
ib    ibias 0     10u
iba   iba   0     10u
ibb   ibb   0     10u
vcm0  vcmr  0     dc {vcm} ac 0
rvcm  vcmr  vcm   100
vcmh  vcmhr 0     {vcm}

* ---- Device under test --------------------------------------------------------

* PH1 high holds amplifier A in auto-zero and B correcting. The sub-path
* crosses over below 100 kHz, far under the main path's UGF.
vph1  ph1s  0     {vdd}
vph2  ph2s  0     0
rph1  ph1s  ph1   1k
rph2  ph2s  ph2   1k
xdut inp inn outp outn ph1 ph2 vcm ibias iba ibb vdd 0 osota

* B's hold capacitors are cut off while it corrects, so they get a DC path
rbhp  xdut.bhp vcm  1g
rbhn  xdut.bhn vcm  1g

* ---- Unity feedback broken for AC ---------------------------------------------

* The inductors close the loop at DC and the capacitors take over the
* inputs above a few hertz. Only the differential output is fed back, with
* the input common mode held at VCM, because a buffer whose inputs follow its
* outputs also rests with every node at 0 V.
bfbp  fbp   0     v = {vcm} + 0.5*(v(outn)-v(outp))
bfbn  fbn   0     v = {vcm} + 0.5*(v(outp)-v(outn))
lfbp  fbp   inp   {lbig}
lfbn  fbn   inn   {lbig}
vinp  ipd   0     dc {vcm} ac 0.5
vinn  ind   0     dc {vcm} ac -0.5
cinp  ipd   inp   {cbig}
cinn  ind   inn   {cbig}

* ---- Auxiliary drive ----------------------------------------------------------

* Differential current into the hold nodes moves the main auxiliary pair.
* alpha1 is read at 1 MHz, above the sub-path's crossover, where the
* correcting amplifier no longer holds those nodes.
iauxp 0     xdut.hmp  dc 0 ac 0
iauxn 0     xdut.hmn  dc 0 ac 0

* ---- Load ---------------------------------------------------------------------

cload outp  outn  3p

.control
save outp outn inp inn xdut.hmp xdut.hmn vcm vdd#branch

* ---- Supply current -----------------------------------------------------------

op
let idd_ma = -i(vdd)*1e3
echo "idd_ma = $&idd_ma"

* ---- Differential loop gain ---------------------------------------------------

ac dec 40 1 1e10
let gain   = (v(outp)-v(outn))/(v(inp)-v(inn))
let gdb    = db(gain)
let gph    = 180/pi*cph(gain)
wrdata loop_gain.txt gdb gph
meas ac a1_db find gdb at=10
meas ac ugf_hz when gdb=0 fall=1
if ugf_hz > 0
  meas ac ph_ugf find gph at=ugf_hz
  let ugf_mhz = ugf_hz/1e6
  let pm_deg  = 180 + ph_ugf
  while pm_deg > 180
    let pm_deg = pm_deg - 360
  end
  while pm_deg <= -180
    let pm_deg = pm_deg + 360
  end
  echo "a1_db = $&a1_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
end

* ---- Auxiliary gain -----------------------------------------------------------

alter vinp acmag=0
alter vinn acmag=0
alter iauxp acmag=1e-6
alter iauxn acmag=-1e-6
ac dec 40 1 1e10
let aux = (v(outp)-v(outn))/(v(xdut.hmp)-v(xdut.hmn))
let ratio = aux/ac1.gain
let alpha_vec = real(ratio)
meas ac alpha1 find alpha_vec at=1e6
echo "alpha1 = $&alpha1"

* ---- Common-mode loop ---------------------------------------------------------

* T = H/(1 - H) holds because the CMFB pair compares VCM and the sensed
* output common mode with equal gain, so the reference enters the loop
* exactly where the sensed value does.
alter iauxp acmag=0
alter iauxn acmag=0
alter vcm0 acmag=1
ac dec 40 1 1e10
let hcm   = 0.5*(v(outp)+v(outn))/v(vcm)
let tcm   = hcm/(1-hcm)
let tdb   = db(tcm)
let tph   = 180/pi*cph(tcm)
meas ac cm_ugf_hz when tdb=0 fall=1
if cm_ugf_hz > 0
  meas ac cm_ph find tph at=cm_ugf_hz
  let cm_pm_deg = 180 + cm_ph
  * ngspice unwraps the phase from its low-frequency value, which the
  * sub-path can put a whole turn away
  while cm_pm_deg > 180
    let cm_pm_deg = cm_pm_deg - 360
  end
  while cm_pm_deg <= -180
    let cm_pm_deg = cm_pm_deg + 360
  end
  let cm_ugf_mhz = cm_ugf_hz/1e6
  echo "cm_ugf_mhz = $&cm_ugf_mhz"
  echo "cm_pm_deg = $&cm_pm_deg"
end
.endc

.end
