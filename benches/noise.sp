noise: input noise of the first integrator
* ------------------------------------------------------------------------------
* noise.sp    input noise of the first integrator, from .noise
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vcm=0.9

.include spice/osota.spice

* ---- Supplies and references -------------------------------------------------
vdd     vdd        0          {vdd}
vcm     vcm_ref    0          {vcm}
rvcm    vcm_ref    vcm        100
ibm     ib_main    0          10u
iba     ib_nulla   0          10u
ibb     ib_nullb   0          10u

* ---- Static phases -----------------------------------------------------------
vph1    ph1_src    0          {vdd}
vph2    ph2_src    0          0
rph1    ph1_src    ph1        1k
rph2    ph2_src    ph2        1k

* ---- First integrator --------------------------------------------------------
* The DAC ends are held at VCM, so Rdac only adds its noise and the noise gain.
vin     vin_p      vcm        dc 0       ac 1
xrinp   vin_p      sum_p      0          sky130_fd_pr__res_high_po  w=1  l=308
xrinn   vcm        sum_n      0          sky130_fd_pr__res_high_po  w=1  l=308
xrdacp  vcm        sum_p      0          sky130_fd_pr__res_high_po  w=1  l=308
xrdacn  vcm        sum_n      0          sky130_fd_pr__res_high_po  w=1  l=308
xcip    out_n      sum_p      sky130_fd_pr__cap_mim_m3_1  w=80  l=81
xcin    out_p      sum_n      sky130_fd_pr__cap_mim_m3_1  w=80  l=81
* Large resistors across Ci1 define the DC level and sit far below the band.
rdcp    out_n      sum_p      1g
rdcn    out_p      sum_n      1g
xr2p    out_p      vcm        0          sky130_fd_pr__res_high_po  w=1  l=308
xr2n    out_n      vcm        0          sky130_fd_pr__res_high_po  w=1  l=308
xdut    sum_p sum_n out_p out_n ph1 ph2 vcm ib_main ib_nulla ib_nullb vdd 0 osota

* ---- Auto-zero replica -------------------------------------------------------
* A second nulling amplifier in its auto-zero loop gives the loop bandwidth and
* the white noise density that set the folded term. Its loop is broken for AC
* at the auxiliary input, and the inductors close it at DC.
vrdd    vdd_rep    0          {vdd}
ibr     ib_rep     0          10u
xrep    rep_ip rep_in rep_auxp rep_auxn rep_op rep_on vcm ib_rep vdd_rep 0 null_amp
vrin    rep_src    vcm        dc 0       ac 0
xsrip   rep_ip     rep_src    ph1  ph1_bar  vdd_rep  0  az_switch
xsrin   rep_in     vcm        ph1  ph1_bar  vdd_rep  0  az_switch
xsrop   rep_op     rep_hp     ph1  ph1_bar  vdd_rep  0  az_switch
xsron   rep_on     rep_hn     ph1  ph1_bar  vdd_rep  0  az_switch
vph1b   ph1_bar_src 0         0
rph1b   ph1_bar_src ph1_bar   1k
xchp    rep_hp     0          sky130_fd_pr__cap_mim_m3_1  w=63  l=63
xchn    rep_hn     0          sky130_fd_pr__cap_mim_m3_1  w=63  l=63
lbrp    rep_hp     rep_auxp   1g
lbrn    rep_hn     rep_auxn   1g
cbrp    rep_axp    rep_auxp   1
cbrn    rep_axn    rep_auxn   1
vaxp    rep_axp    0          dc 0       ac 0
vaxn    rep_axn    0          dc 0       ac 0    180

.control
set noaskquit
op

* ---- Replica loop bandwidth --------------------------------------------------
alter @vin[acmag] = 0
alter @vrin[acmag] = 1
ac dec 20 0.1 100meg
let amain_dc = abs(v(rep_op)[0] - v(rep_on)[0])
alter @vrin[acmag] = 0
alter @vaxp[acmag] = 0.5
alter @vaxn[acmag] = 0.5
ac dec 50 0.1 100meg
let loop = -(v(rep_hp) - v(rep_hn))/(v(rep_auxp) - v(rep_auxn))
let loop_db = db(loop)
meas ac f_az when loop_db=0 fall=1
let alpha2 = abs(v(rep_op)[0] - v(rep_on)[0])/ac1.amain_dc
let f_az_mhz = f_az/1e6
echo "f_az_mhz = $&f_az_mhz"
echo "alpha2 = $&alpha2"
set f_az_text = "$&f_az"
set alpha2_text = "$&alpha2"

* ---- Replica white noise -----------------------------------------------------
* Read at 3 MHz, above the flicker corner. The input switches are included,
* because their noise is sampled on Chn with the amplifier's own.
alter @vaxp[acmag] = 0
alter @vaxn[acmag] = 0
alter @vrin[acmag] = 1
noise v(rep_op,rep_on) vrin lin 1 3meg 3meg
let sn_nv = inoise_spectrum*1e9
echo "sn_nv = $&sn_nv"
set sn_text = "$&sn_nv"

* ---- Direct noise ------------------------------------------------------------
* An estimate from .noise with the phases held static (PH1 high): amplifier B
* corrects and amplifier A auto-zeroes. B is never auto-zeroed here, so its
* flicker noise is counted in full. It integrates 100 Hz to 20 kHz.
alter @vrin[acmag] = 0
alter @vin[acmag] = 1
noise v(out_p,out_n) vin dec 20 100 20k
let vn_direct_uvrms = inoise_total*1e6
echo "vn_direct_uvrms = $&vn_direct_uvrms"
set direct_text = "$&vn_direct_uvrms"

* ---- Resistor noise check ----------------------------------------------------
* Rin and Rdac are read at 10 kHz, where they are white, and compared with
* 4kTR for the four 100 kohm resistors.
noise v(out_p,out_n) vin lin 1 10k 10k 1
let gain = onoise_spectrum/inoise_spectrum
let res_out = onoise_r.xrinp.rbody^2 + onoise_r.xrinn.rbody^2 + onoise_r.xrdacp.rbody^2 + onoise_r.xrdacn.rbody^2
let vn_res_nv = sqrt(res_out)/gain*1e9
let vn_res_ideal_nv = sqrt(4*4*1.380649e-23*300.15*100e3)*1e9
echo "vn_res_nv = $&vn_res_nv"
echo "vn_res_ideal_nv = $&vn_res_ideal_nv"

* ---- Folded auto-zero noise --------------------------------------------------
* Each auto-zero samples the white noise of its loop, Sn*(pi/2)*f_az, and the
* differential kT/C of the Chn pair, 2kT/Chn, which reaches the input scaled
* by alpha2. Held at the auto-zero rate fs, the samples spread as 2*var/fs over
* the band, and the noise gain 1 + Rin/Rdac = 2 doubles the result:
*   vn_fold = 2*sqrt((Sn*pi/2*f_az + alpha2^2*2kT/Chn) * 2*(20k - 100)/fs)
let sn = ($sn_text*1e-9)^2
let f_az = $f_az_text
let alpha2 = $alpha2_text
let chn = 8e-12
let rate = 160e3
let kt = 1.380649e-23*300.15
let sampled = sn*pi/2*f_az + alpha2^2*2*kt/chn
let vn_fold_uvrms = 2*sqrt(sampled*2*(20e3 - 100)/rate)*1e6
echo "vn_fold_uvrms = $&vn_fold_uvrms"

let vn_uvrms = sqrt($direct_text^2 + vn_fold_uvrms^2)
echo "vn_uvrms = $&vn_uvrms"
.endc

.end
