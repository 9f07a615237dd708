noise: input noise of the first integrator
* ------------------------------------------------------------------------------
* noise.sp    input noise of the first integrator, from .noise
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vcm=0.9

.include benches/osota_injected.spice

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
xrinp   vin_p      sum_p      0          sky130_fd_pr__res_high_po  w=1  l=306.6
xrinn   vcm        sum_n      0          sky130_fd_pr__res_high_po  w=1  l=306.6
xrdacp  vcm        sum_p      0          sky130_fd_pr__res_high_po  w=1  l=306.6
xrdacn  vcm        sum_n      0          sky130_fd_pr__res_high_po  w=1  l=306.6
xcip    out_n      sum_p      sky130_fd_pr__cap_mim_m3_1  w=80.55  l=80.55
xcin    out_p      sum_n      sky130_fd_pr__cap_mim_m3_1  w=80.55  l=80.55
* Large resistors across Ci1 define the DC level and sit far below the band.
rdcp    out_n      sum_p      1g
rdcn    out_p      sum_n      1g
xr2p    out_p      vcm        0          sky130_fd_pr__res_high_po  w=1  l=306.6
xr2n    out_n      vcm        0          sky130_fd_pr__res_high_po  w=1  l=306.6

* ---- Resonator T-network -----------------------------------------------------
* The second integrator's outputs are held at VCM.
xrrap   vcm        rt_p       0          sky130_fd_pr__res_high_po  w=0.35  l=1004
xrrbp   rt_p       sum_n      0          sky130_fd_pr__res_high_po  w=0.35  l=1004
xrrcp   rt_p       vcm        0          sky130_fd_pr__res_high_po  w=1     l=277
xrran   vcm        rt_n       0          sky130_fd_pr__res_high_po  w=0.35  l=1004
xrrbn   rt_n       sum_p      0          sky130_fd_pr__res_high_po  w=0.35  l=1004
xrrcn   rt_n       vcm        0          sky130_fd_pr__res_high_po  w=1     l=277

xdut    sum_p sum_n out_p out_n ph1 ph2 vcm ib_main ib_nulla ib_nullb vdd 0 osota_named

* ---- Auto-zero replica -------------------------------------------------------
* A third nulling amplifier in its auto-zero loop gives the loop bandwidth and
* the white noise density that set the folded term. Its loop is broken for AC
* at the auxiliary input, and the inductors close it at DC. Its switches have
* their own phase source, so it stays in auto-zero when the phases swap.
vrdd    vdd_rep    0          {vdd}
ibr     ib_rep     0          10u
vrph    rep_ph_src 0          {vdd}
vrphb   rep_phb_src 0         0
rrph    rep_ph_src rep_ph     1k
rrphb   rep_phb_src rep_phb   1k
xrep    rep_ip rep_in rep_auxp rep_auxn rep_op rep_on vcm ib_rep vdd_rep 0 null_amp
vrin    rep_src    vcm        dc 0       ac 0
xsrip   rep_ip     rep_src    rep_ph  rep_phb  vdd_rep  0  az_switch
xsrin   rep_in     vcm        rep_ph  rep_phb  vdd_rep  0  az_switch
xsrop   rep_op     rep_hp     rep_ph  rep_phb  vdd_rep  0  az_switch
xsron   rep_on     rep_hn     rep_ph  rep_phb  vdd_rep  0  az_switch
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

* ---- Corner temperature ------------------------------------------------------
* Read from a bench resistor, which takes the temperature that the run sets.
let temp_c = @rvcm[temp]
let kt = boltz*(temp_c + 273.15)
echo "temp_c = $&temp_c"
set kt_text = "$&kt"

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
let chn_pf = @c.xchp.c1[capacitance]*1e12
echo "f_az_mhz = $&f_az_mhz"
echo "alpha2 = $&alpha2"
echo "chn_pf = $&chn_pf"
set f_az_text = "$&f_az"
set alpha2_text = "$&alpha2"
set chn_text = "$&chn_pf"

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
alter @vrin[acmag] = 0
alter @vin[acmag] = 1

* ---- Device groups -----------------------------------------------------------
* Every device of a group is listed by name. Whatever no list holds (phase
* drivers, precharge switches, bench parts) is printed as vn_other_uvrms.
* Vector names are joined from variables, because ngspice reads a dot after
* $name as part of the variable's name.
set res_in   = ( xrinp xrinn xrdacp xrdacn )
set res_tnet = ( xrrap xrrbp xrrcp xrran xrrbn xrrcn )
set main_pfet = ( xpbias xpnb xpnc xppc xpfa1 xpfa2 xpfa3 xpfa4 xpfa5 xpfb1 xpfb2 xpfb3 xpfb4 xpfb5 xpka xpkb xpoa xpob xpcg xpcr )
set main_nfet = ( xnnb xnnc xnpc xntl1 xntl2 xntl3 xntl4 xntap xntan xnsa1 xnsa2 xnsb1 xnsb2 xnoa xnob xnct )
set main_nlvt = ( xnip xnin xnap xnan xnka xnkb xncs xncr )
set main_res  = ( xrdeg1 xrdeg2 xrdeg3 xrdeg4 xrza xrzb xrsa1 xrsa2 xrsa3 xrsa4 xrsa5 xrsb1 xrsb2 xrsb3 xrsb4 xrsb5 )
set null_pfet = ( xmpd1 xmpd2 xmpn1 xmpn2 xmpq xmpt xmsr xmtp1 xmtp2 xmtp3 xmtp4 xmtn1 xmtn2 xmtn3 xmtn4 xmbl1p xmbl2p xmbl1n xmbl2n xmbntp xmbntn )
set null_plvt = ( xmtpc1 xmtpc2 xmtnc1 xmtnc2 xmcpp xmcpn xmbn1p xmbn2p xmbn1n xmbn2n xmcdx xmcdy )
set null_nfet = ( xmnd1 xmnd2 xmnq xmtd xmfr xmfrs xmt1 xmt2 xmt3 xmt4 xmt5 xmt6 xmt7 xmat1 xmat2 xmat3 xmskp xmskn xmfcp xmbptp xmfcn xmbptn xmbk1p xmbk2p xmbk1n xmbk2n xmcta xmctb )
set null_nlvt = ( xmfrf xmip xmin xmap xman xmcnp xmcnn xmfsp xmbp1p xmbp2p xmfsn xmbp1n xmbp2n xmcm1 xmcm2 xmcm3 xmcm4 )
set null_res  = ( xrpd1 xrpd2 xrpn1 xrpn2 xrpq xrnq xrpt xrfold1 xrfold2 xrsr xrsink1 xrsink2 xrdgp xrdgn xrtp1 xrtp2 xrtp3 xrtp4 xrtpc1 xrtpc2 xrtn1 xrtn2 xrtn3 xrtn4 xrtnc1 xrtnc2 xrskp xrskn xrbntp xrbntn xrcdx xrcdy )
set switch_nlvt = ( xmn xmdna xmdnb )
set switch_plvt = ( xmp xmdpa xmdpb )
set pfet = ".msky130_fd_pr__pfet_01v8"
set plvt = ".msky130_fd_pr__pfet_01v8_lvt"
set nfet = ".msky130_fd_pr__nfet_01v8"
set nlvt = ".msky130_fd_pr__nfet_01v8_lvt"
set body = ".rbody"
set head = ".rhead"
set dot = "."
set flicker = ".1overf"
set body_flicker = ".rbody_1overf"
set head_flicker = ".rhead_1overf"

* ---- Direct noise ------------------------------------------------------------
* .noise holds the phases static, so it runs twice: PH1 high (A zeroes, B
* corrects) and PH2 high (B zeroes, A corrects). Each amplifier corrects for
* half of every period, so every group's power is the mean of the two runs.
* Terms are integrated here by the trapezoid rule on the input-referred
* spectra, and each run adds half of its integral. inoise_total is not used,
* because ngspice refers each interval to one end's gain, and the integrator's
* 1/f gain makes it read 12% high in power. The band is 100 Hz to 20 kHz (the
* last point of dec 20 is 19.95 kHz).
set p_res_text = 0
set p_tnet_text = 0
set p_main_text = 0
set p_null_a_text = 0
set p_null_b_text = 0
set p_total_text = 0
set p_removed_text = 0
set p_fold_text = 0
let vdd_v = @vdd[dc]
let hold = 1/(2*160e3)
let sn = ($sn_text*1e-9)^2
let sampled = sn*pi/2*$f_az_text + $alpha2_text^2*2*$kt_text/($chn_text*1e-12)
set vdd_text = "$&vdd_v"
set hold_text = "$&hold"
set sn2_text = "$&sn"
set sampled_text = "$&sampled"

foreach run 1 2
  if $run = 1
    alter @vph1[dc] = $vdd_text
    alter @vph2[dc] = 0
  else
    alter @vph1[dc] = 0
    alter @vph2[dc] = $vdd_text
  end
  op
  noise v(out_p,out_n) vin dec 20 100 20k 1
  setplot previous
  let n = length(frequency)
  let df = frequency[1,n-1] - frequency[0,n-2]
  let gain2 = (onoise_spectrum/inoise_spectrum)^2

* ---- Resistor groups -----------------------------------------------------------
  let s = 0*frequency
  foreach dev $res_in
    let s = s + onoise_r.$dev$body^2 + onoise_r.$dev$head^2
  end
  let y = s/gain2
  let p_res = $p_res_text + mean((y[1,n-1] + y[0,n-2])*df)*(n - 1)/4
  set p_res_text = "$&p_res"

  let s = 0*frequency
  foreach dev $res_tnet
    let s = s + onoise_r.$dev$body^2 + onoise_r.$dev$head^2
  end
  let y = s/gain2
  let p_tnet = $p_tnet_text + mean((y[1,n-1] + y[0,n-2])*df)*(n - 1)/4
  set p_tnet_text = "$&p_tnet"

* ---- Main OTA ------------------------------------------------------------------
  set path = "xdut.xmain."
  let s = 0*frequency
  foreach dev $main_pfet
    let s = s + onoise.m.$path$dev$pfet^2
  end
  foreach dev $main_nfet
    let s = s + onoise.m.$path$dev$nfet^2
  end
  foreach dev $main_nlvt
    let s = s + onoise.m.$path$dev$nlvt^2
  end
  foreach dev $main_res
    let s = s + onoise_r.$path$dev$body^2 + onoise_r.$path$dev$head^2
  end
  let y = s/gain2
  let p_main = $p_main_text + mean((y[1,n-1] + y[0,n-2])*df)*(n - 1)/4
  set p_main_text = "$&p_main"

* ---- Nulling amplifiers and their switches -----------------------------------
  foreach amp 1 2
    if $amp = 1
      set path = "xdut.xnulla."
      set switch = "xdut.xsa"
    else
      set path = "xdut.xnullb."
      set switch = "xdut.xsb"
    end
    let s = 0*frequency
    let s_flicker = 0*frequency
    foreach dev $null_pfet
      let s = s + onoise.m.$path$dev$pfet^2
      let s_flicker = s_flicker + onoise.m.$path$dev$pfet$flicker^2
    end
    foreach dev $null_plvt
      let s = s + onoise.m.$path$dev$plvt^2
      let s_flicker = s_flicker + onoise.m.$path$dev$plvt$flicker^2
    end
    foreach dev $null_nfet
      let s = s + onoise.m.$path$dev$nfet^2
      let s_flicker = s_flicker + onoise.m.$path$dev$nfet$flicker^2
    end
    foreach dev $null_nlvt
      let s = s + onoise.m.$path$dev$nlvt^2
      let s_flicker = s_flicker + onoise.m.$path$dev$nlvt$flicker^2
    end
    foreach dev $null_res
      let s = s + onoise_r.$path$dev$body^2 + onoise_r.$path$dev$head^2
      let s_flicker = s_flicker + onoise_r.$path$dev$body_flicker^2 + onoise_r.$path$dev$head_flicker^2
    end
    foreach side iz nz oz mz ic nc oc mc
      foreach dev $switch_nlvt
        let s = s + onoise.m.$switch$side$dot$dev$nlvt^2
      end
      foreach dev $switch_plvt
        let s = s + onoise.m.$switch$side$dot$dev$plvt^2
      end
    end
    let y = s/gain2
    let p_amp = mean((y[1,n-1] + y[0,n-2])*df)*(n - 1)/4
    if $amp = 1
      let p_null_a = $p_null_a_text + p_amp
      set p_null_a_text = "$&p_null_a"
    else
      let p_null_b = $p_null_b_text + p_amp
      set p_null_b_text = "$&p_null_b"
    end

* Auto-zero of the correcting amplifier's flicker noise. While an amplifier
* corrects, its error is v(t) - v(tk), with tk the end of its last auto-zero
* and t - tk from 0 to Th = 3.125 us. Over a period (gate 1/2) slow noise
* passes with H0 = (1/2)(1 - (1 - exp(-jx))/(jx)), x = 2 pi f Th, so
* |H0|^2 = ((1 - sin(x)/x)^2 + ((1 - cos(x))/x)^2)/4, about x^2/16. The
* direct part counts the amplifier at 1/2, so 1/2 - |H0|^2 of it is removed.
    let correcting = $amp + $run
    if correcting = 3
      let y = s_flicker/gain2
      let x = 2*pi*frequency*$hold_text
      let h0 = ((1 - sin(x)/x)^2 + ((1 - cos(x))/x)^2)/4
      let y = y*(0.5 - h0)
      let p_removed = $p_removed_text + mean((y[1,n-1] + y[0,n-2])*df)*(n - 1)/2
      set p_removed_text = "$&p_removed"

* Folded samples. Each auto-zero leaves var = Sn (pi/2) f_az + alpha2^2 2kT/Chn
* at the amplifier input. A and B hand over twice a period, so the correction
* is a chain of independent samples, each held for Th = 1/(2 x 160 kHz), with
* a one-sided density of 2 var Th (sin(u)/u)^2, u = pi f Th, which is
* var/160 kHz near DC. The samples reach the input as the correcting
* amplifier's own white noise does, so each run weighs them by that transfer,
* (s - s_flicker)/Sn. kT is taken at the temperature read above.
      let w = (s - s_flicker)/gain2/$sn2_text
      let u = pi*frequency*$hold_text
      let y = 2*$sampled_text*$hold_text*(sin(u)/u)^2*w
      let p_fold = $p_fold_text + mean((y[1,n-1] + y[0,n-2])*df)*(n - 1)/4
      set p_fold_text = "$&p_fold"
    end
  end

  let y = inoise_spectrum^2
  let p_total = $p_total_text + mean((y[1,n-1] + y[0,n-2])*df)*(n - 1)/4
  set p_total_text = "$&p_total"
end

* ---- Terms ---------------------------------------------------------------------
let p_other = $p_total_text - $p_res_text - $p_tnet_text - $p_main_text - $p_null_a_text - $p_null_b_text
let vn_res_uvrms = sqrt($p_res_text)*1e6
let vn_tnet_uvrms = sqrt($p_tnet_text)*1e6
let vn_main_uvrms = sqrt($p_main_text)*1e6
let vn_null_a_uvrms = sqrt($p_null_a_text)*1e6
let vn_null_b_uvrms = sqrt($p_null_b_text)*1e6
let vn_other_uvrms = sqrt(abs(p_other))*1e6
let vn_direct_uvrms = sqrt($p_total_text)*1e6
let vn_removed_uvrms = sqrt($p_removed_text)*1e6
let vn_fold_uvrms = sqrt($p_fold_text)*1e6
let vn_uvrms = sqrt($p_total_text - $p_removed_text + $p_fold_text)*1e6
echo "vn_res_uvrms = $&vn_res_uvrms"
echo "vn_tnet_uvrms = $&vn_tnet_uvrms"
echo "vn_main_uvrms = $&vn_main_uvrms"
echo "vn_null_a_uvrms = $&vn_null_a_uvrms"
echo "vn_null_b_uvrms = $&vn_null_b_uvrms"
echo "vn_other_uvrms = $&vn_other_uvrms"
echo "vn_direct_uvrms = $&vn_direct_uvrms"
echo "vn_removed_uvrms = $&vn_removed_uvrms"
echo "vn_fold_uvrms = $&vn_fold_uvrms"
echo "vn_uvrms = $&vn_uvrms"
.endc

.end
