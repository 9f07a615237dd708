int2_ac: second integrator OTA loop gain with its feedback network
* ------------------------------------------------------------------------------
* int2_ac.sp    second integrator OTA stability and gain
* ------------------------------------------------------------------------------

.param vdd = 1.8

* ---- Supplies and bias --------------------------------------------------------

vddo  vddo  0     {vdd}
vddc  vddc  0     {vdd}
vss   vss   0     0
ib    ibias 0     10u
vcm   vcm   0     dc 0.9 ac 0

* ---- Feedback network ---------------------------------------------------------

* The first integrator output is a low-impedance source at VCM. Ci2 has its
* bottom plate on the Rz side, with about 70 fF from met3 to substrate (12.4 aF/um2).
vfirst first 0    0.9
xr2p  first jp    vss  sky130_fd_pr__res_high_po w=1 l=306.6
xr2n  first jn    vss  sky130_fd_pr__res_high_po w=1 l=306.6
xrzp  outn  mzp   vss  sky130_fd_pr__res_high_po w=1 l=215.8
xrzn  outp  mzn   vss  sky130_fd_pr__res_high_po w=1 l=215.8
xcip  jp    mzp        sky130_fd_pr__cap_mim_m3_1 w=74.57 l=74.57
xcin  jn    mzn        sky130_fd_pr__cap_mim_m3_1 w=74.57 l=74.57
cbp   mzp   0     70f
cbn   mzn   0     70f

* DC path around Ci2. A resistor rather than an inductor keeps the input
* common mode on the first integrator, because a DC short from the outputs
* to the inputs gives the operating point a second, dead solution.
rdcp  outn  jp    10meg
rdcn  outp  jn    10meg

* ---- Loop injection -----------------------------------------------------------

* Voltage and current are injected in turn at the OTA inputs, and the two
* runs give the loop gain without the input loading error of a plain break.
vinjp jp    inp   dc 0 ac 0.5
vinjn jn    inn   dc 0 ac 0.5 180
iinjp 0     inp   dc 0 ac 0
iinjn 0     inn   dc 0 ac 0

* ---- Device and load ----------------------------------------------------------

xota  inp inn outp outn vcm ibias vddo vss int2_ota

vclk  clks  0     0
rclk  clks  clk   1k
xcmp  outp outn clk q qb vddc vss comparator
cq    q     0     20f
cqb   qb    0     20f

.control
save v(inp) v(inn) v(jp) v(jn) v(outp) v(outn) i(vinjp) i(vinjn) i(vddo)

* ---- Supply current -----------------------------------------------------------

op
let idd_ma = -i(vddo) * 1e3
set idd_text = "$&idd_ma"

* ---- Voltage injection --------------------------------------------------------

ac dec 40 10 2g
let vy = v(inp) - v(inn)
let vx = v(jp) - v(jn)
let tv = -vx / vy
let gain = (v(outp) - v(outn)) / vy
set plot_v = $curplot

* ---- Current injection --------------------------------------------------------

alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
alter iinjn acphase = 180
ac dec 40 10 2g
let ir = -(i(vinjp) - i(vinjn))
let q = ir / (1 - ir)

* Forward and return impedances are solved from the two runs, then the loop
* gain is that of the closed loop with the OTA input in place.
let tvx = {$plot_v}.tv
let z = (1 + tvx) / (1 + q)
let t = (tvx - z) / (1 + z)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let adb = db({$plot_v}.gain)

meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
meas ac a_db find adb at=100
meas ac a_1mhz find adb at=1e6
let pm_deg = 180 + phc
let pm_deg = pm_deg - 360 * floor((pm_deg + 180) / 360)
let gbw_mhz = 10^(a_1mhz / 20)
set pm_text = "$&pm_deg"
set gbw_text = "$&gbw_mhz"
set a_text = "$&a_db"

* ---- Common-mode loop ---------------------------------------------------------

* H is the response from VCM to the output common mode and T = H / (1 - H).
* This holds because the CMFB pair weighs VCM and the sensed common mode with
* equal gain, so VCM enters the loop exactly where the error is formed.
alter iinjp acmag = 0
alter iinjn acmag = 0
alter vcm acmag = 1
ac dec 40 10 2g
let h = (v(outp) + v(outn)) / 2
let tcm = h / (1 - h)
let tcmdb = db(tcm)
let tcmph = 180 / pi * cph(tcm)
meas ac fccm when tcmdb=0 fall=1
meas ac phcm find tcmph at=fccm
* A VCM gain a little above the sensed one puts T near 180 degrees at low
* frequency, so the margin is taken modulo 360.
let cm_pm_deg = 180 + phcm
let cm_pm_deg = cm_pm_deg - 360 * floor((cm_pm_deg + 180) / 360)

echo "pm_deg = $pm_text"
echo "cm_pm_deg = $&cm_pm_deg"
echo "gbw_mhz = $gbw_text"
echo "a_db = $a_text"
echo "idd_ma = $idd_text"
.endc

.end
