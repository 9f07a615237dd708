gating: first integrator under a fixed DAC pattern
* ------------------------------------------------------------------------------
* gating.sp    gating residual of the ping-pong nulling pair
* ------------------------------------------------------------------------------

.param vdd=1.8 vcm=0.9 vin=0.45 ph_shift=0
.param tclk=390.625n tper={16*tclk} tedge=1n tgap=20n tdac=17n
.param rtol=1e-4 tmax=5n hold_l=277
* Three settle periods in place of six moved vx_mean_uv by under 0.1 uV
* (mote-nuller long runs, section 6)
.param nsettle=3 navg=2
.param tavg={nsettle*tper} tstop={tavg+navg*tper}
.csparam tavg={tavg} tstop={tstop} tper={tper} tmax={tmax}

* The summing-node ripple is millivolts and the figure a mean of microvolts,
* so the absolute floors sit far under a microvolt. Runs at rtol 1e-4 and
* 1e-5 agreed within 0.1 uV.
.options klu reltol={rtol} abstol=1e-13 vntol=1e-7 chgtol=1e-16

* ---- Supplies and references -------------------------------------------------

vsup    vdd_s   0      {vdd}
rsup    vdd_s   vdd    1
vcm_s   vcm_r   0      {vcm}
rcm     vcm_r   vcm    100
vrp_s   vrp_r   0      1.35
rrp     vrp_r   vrefp  20
vrn_s   vrn_r   0      0.45
rrn     vrn_r   vrefn  20
iref    0       iref   10u

xbias   iref ib_main ib_nulla ib_nullb ib_int2 vdd 0  bias
* stands for the second integrator's bias pin
xmint2  ib_int2 ib_int2 vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- DAC pattern -------------------------------------------------------------

* Bits come from a first-order modulator at the input's density, phase 1/32,
* so 0.75 gives 0111 and 0.8125 spreads three zeros over 16 clocks.
.param dens={(1+vin/0.9)/2} ph0=0.03125
.param b0={floor(1*dens+ph0)-floor(0*dens+ph0)}
.param b1={floor(2*dens+ph0)-floor(1*dens+ph0)}
.param b2={floor(3*dens+ph0)-floor(2*dens+ph0)}
.param b3={floor(4*dens+ph0)-floor(3*dens+ph0)}
.param b4={floor(5*dens+ph0)-floor(4*dens+ph0)}
.param b5={floor(6*dens+ph0)-floor(5*dens+ph0)}
.param b6={floor(7*dens+ph0)-floor(6*dens+ph0)}
.param b7={floor(8*dens+ph0)-floor(7*dens+ph0)}
.param b8={floor(9*dens+ph0)-floor(8*dens+ph0)}
.param b9={floor(10*dens+ph0)-floor(9*dens+ph0)}
.param b10={floor(11*dens+ph0)-floor(10*dens+ph0)}
.param b11={floor(12*dens+ph0)-floor(11*dens+ph0)}
.param b12={floor(13*dens+ph0)-floor(12*dens+ph0)}
.param b13={floor(14*dens+ph0)-floor(13*dens+ph0)}
.param b14={floor(15*dens+ph0)-floor(14*dens+ph0)}
.param b15={floor(16*dens+ph0)-floor(15*dens+ph0)}
.param nones={b0+b1+b2+b3+b4+b5+b6+b7+b8+b9+b10+b11+b12+b13+b14+b15}
.csparam nones={nones} dens={dens}

* Each bit is held from tdac after its clock's rising edge, where the
* comparator's retiming latch moves DOUT.
vbit_s  bit_s   0  pwl(0 {b15*vdd}
+   {0*tclk+tdac} {b15*vdd}  {0*tclk+tdac+tedge} {b0*vdd}
+   {1*tclk+tdac} {b0*vdd}   {1*tclk+tdac+tedge} {b1*vdd}
+   {2*tclk+tdac} {b1*vdd}   {2*tclk+tdac+tedge} {b2*vdd}
+   {3*tclk+tdac} {b2*vdd}   {3*tclk+tdac+tedge} {b3*vdd}
+   {4*tclk+tdac} {b3*vdd}   {4*tclk+tdac+tedge} {b4*vdd}
+   {5*tclk+tdac} {b4*vdd}   {5*tclk+tdac+tedge} {b5*vdd}
+   {6*tclk+tdac} {b5*vdd}   {6*tclk+tdac+tedge} {b6*vdd}
+   {7*tclk+tdac} {b6*vdd}   {7*tclk+tdac+tedge} {b7*vdd}
+   {8*tclk+tdac} {b7*vdd}   {8*tclk+tdac+tedge} {b8*vdd}
+   {9*tclk+tdac} {b8*vdd}   {9*tclk+tdac+tedge} {b9*vdd}
+   {10*tclk+tdac} {b9*vdd}  {10*tclk+tdac+tedge} {b10*vdd}
+   {11*tclk+tdac} {b10*vdd} {11*tclk+tdac+tedge} {b11*vdd}
+   {12*tclk+tdac} {b11*vdd} {12*tclk+tdac+tedge} {b12*vdd}
+   {13*tclk+tdac} {b12*vdd} {13*tclk+tdac+tedge} {b13*vdd}
+   {14*tclk+tdac} {b13*vdd} {14*tclk+tdac+tedge} {b14*vdd}
+   {15*tclk+tdac} {b14*vdd} {15*tclk+tdac+tedge} {b15*vdd}
+   {16*tclk} {b15*vdd}) r=0
vbitb_s bitb_s  0  pwl(0 {(1-b15)*vdd}
+   {0*tclk+tdac} {(1-b15)*vdd}  {0*tclk+tdac+tedge} {(1-b0)*vdd}
+   {1*tclk+tdac} {(1-b0)*vdd}   {1*tclk+tdac+tedge} {(1-b1)*vdd}
+   {2*tclk+tdac} {(1-b1)*vdd}   {2*tclk+tdac+tedge} {(1-b2)*vdd}
+   {3*tclk+tdac} {(1-b2)*vdd}   {3*tclk+tdac+tedge} {(1-b3)*vdd}
+   {4*tclk+tdac} {(1-b3)*vdd}   {4*tclk+tdac+tedge} {(1-b4)*vdd}
+   {5*tclk+tdac} {(1-b4)*vdd}   {5*tclk+tdac+tedge} {(1-b5)*vdd}
+   {6*tclk+tdac} {(1-b5)*vdd}   {6*tclk+tdac+tedge} {(1-b6)*vdd}
+   {7*tclk+tdac} {(1-b6)*vdd}   {7*tclk+tdac+tedge} {(1-b7)*vdd}
+   {8*tclk+tdac} {(1-b7)*vdd}   {8*tclk+tdac+tedge} {(1-b8)*vdd}
+   {9*tclk+tdac} {(1-b8)*vdd}   {9*tclk+tdac+tedge} {(1-b9)*vdd}
+   {10*tclk+tdac} {(1-b9)*vdd}  {10*tclk+tdac+tedge} {(1-b10)*vdd}
+   {11*tclk+tdac} {(1-b10)*vdd} {11*tclk+tdac+tedge} {(1-b11)*vdd}
+   {12*tclk+tdac} {(1-b11)*vdd} {12*tclk+tdac+tedge} {(1-b12)*vdd}
+   {13*tclk+tdac} {(1-b12)*vdd} {13*tclk+tdac+tedge} {(1-b13)*vdd}
+   {14*tclk+tdac} {(1-b13)*vdd} {14*tclk+tdac+tedge} {(1-b14)*vdd}
+   {15*tclk+tdac} {(1-b14)*vdd} {15*tclk+tdac+tedge} {(1-b15)*vdd}
+   {16*tclk} {(1-b15)*vdd}) r=0
rbit    bit_s   bit    1k
rbitb   bitb_s  bitb   1k

* ---- Bit drivers -------------------------------------------------------------

* the comparator's two output inverters, one chain a side
xmda_n  dq_i    bit     0    0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmda_p  dq_i    bit     vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdo_n  dq_b    dq_i    0    0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdo_p  dq_b    dq_i    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmba_n  dqb_i   bitb    0    0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmba_p  dqb_i   bitb    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbo_n  dqb_b   dqb_i   0    0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbo_p  dqb_b   dqb_i   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdq     dq_b    0  40f
cdqb    dqb_b   0  40f

* ---- Input -------------------------------------------------------------------

* The operating point holds the first bit against a full-scale input, so the
* integrator starts balanced, and the input steps to vin at the first DAC edge.
.param vstart={(2*b15-1)*0.9}
vinp_s  inp_s   0  pwl(0 {vcm+vstart/2} {tdac} {vcm+vstart/2} {tdac+tedge} {vcm+vin/2})
vinn_s  inn_s   0  pwl(0 {vcm-vstart/2} {tdac} {vcm-vstart/2} {tdac+tedge} {vcm-vin/2})
rinp_s  inp_s   inp  100
rinn_s  inn_s   inn  100

* ---- Auto-zero phases --------------------------------------------------------

* PH1 starts high so that the operating point finds amplifier A auto-zeroing.
* Edges sit 20 ns either side of a falling clock edge, ph_shift whole clocks
* later than in the pattern's own frame.
.param tfirst={(8.5+ph_shift)*tclk-tgap}
vph1_s  ph1_s   0  pulse({vdd} 0 {tfirst} {tedge} {tedge} {8*tclk+2*tgap-tedge} {tper})
vph2_s  ph2_s   0  pulse(0 {vdd} {tfirst+2*tgap} {tedge} {tedge} {8*tclk-2*tgap-tedge} {tper})
rph1    ph1_s   ph1  1k
rph2    ph2_s   ph2  1k

* ---- Time grid ---------------------------------------------------------------

* phase_drv moves AZ and CR some nanoseconds after the PH edges, and no source
* marks those edges. Breakpoints every 2 ns cover each handover, from 10 ns
* before the falling PH edge to 30 ns after the rising one.
vgrid   grid    0  pwl(0 0 2n 0 4n 0 6n 0 8n 0 10n 0 12n 0 14n 0 16n 0 18n 0
+   20n 0 22n 0 24n 0 26n 0 28n 0 30n 0 32n 0 34n 0 36n 0 38n 0 40n 0 42n 0
+   44n 0 46n 0 48n 0 50n 0 52n 0 54n 0 56n 0 58n 0 60n 0 62n 0 64n 0 66n 0
+   68n 0 70n 0 72n 0 74n 0 76n 0 78n 0 80n 0 {8*tclk} 0) r=0 td={tfirst-10n}
rgrid   grid    0  1meg

* ---- First integrator --------------------------------------------------------

xrinp   inp  sp  0  sky130_fd_pr__res_high_po  w=1     l=306.6
xrinn   inn  sn  0  sky130_fd_pr__res_high_po  w=1     l=306.6
xci1p   sp   o1n    sky130_fd_pr__cap_mim_m3_1 w=80.55 l=80.55
xci1n   sn   o1p    sky130_fd_pr__cap_mim_m3_1 w=80.55 l=80.55
xosota  sp sn o1p o1n ph1 ph2 vcm ib_main ib_nulla ib_nullb vdd 0  osota
xdac    dq_b dqb_b vrefp vrefn sn sp vdd 0  dac

cw_sp   sp   0  60f
cw_sn   sn   0  60f
cw_o1p  o1p  0  40f
cw_o1n  o1n  0  40f
cw_ci1p o1n  0  80f
cw_ci1n o1p  0  80f

* ---- Second integrator input -------------------------------------------------

xr2p    o1p  vcm  0  sky130_fd_pr__res_high_po  w=1  l=306.6
xr2n    o1n  vcm  0  sky130_fd_pr__res_high_po  w=1  l=306.6

* ---- DC hold -----------------------------------------------------------------

* The resonator's T-network, fed from o1 in place of o2, closes a 13 Mohm DC
* path across Ci1 (about 1 kHz) and loads the summing node as the resonator does.
xhap    o1p  htp  0  sky130_fd_pr__res_high_po  w=0.35  l=1004
xhbp    htp  sn   0  sky130_fd_pr__res_high_po  w=0.35  l=1004
xhcp    htp  vcm  0  sky130_fd_pr__res_high_po  w=1     l={hold_l}
xhan    o1n  htn  0  sky130_fd_pr__res_high_po  w=0.35  l=1004
xhbn    htn  sp   0  sky130_fd_pr__res_high_po  w=0.35  l=1004
xhcn    htn  vcm  0  sky130_fd_pr__res_high_po  w=1     l={hold_l}

.ic v(xosota.bhp)={vcm} v(xosota.bhn)={vcm}

.control
save sp sn o1p o1n
tran 1n $&tstop 0 $&tmax

* ---- Mean main-OTA input -----------------------------------------------------

* Means come from integ, because meas avg strayed by up to 0.1 uV from the
* trapezoid sum of the same points on this waveform.
let vx = v(sp) - v(sn)
let vo = v(o1p) - v(o1n)
let tprev = tstop - 2*tper
let tlast = tstop - tper
meas tran vx_int   integ vx from=$&tavg  to=$&tstop
meas tran vo_int   integ vo from=$&tavg  to=$&tstop
meas tran vx_int_1 integ vx from=$&tprev to=$&tlast
meas tran vx_int_2 integ vx from=$&tlast to=$&tstop

* ---- Figures -----------------------------------------------------------------

* Rin = Rdac, so the modulator input sees twice the summing-node mean
let vx_mean      = vx_int/(tstop - tavg)
let vx_mean_uv   = abs(vx_mean)*1e6
let vx_signed_uv = vx_mean*1e6
let vx_input_uv  = 2*vx_mean_uv
let settle_uv    = abs(vx_int_2 - vx_int_1)/tper*1e6
let o1_mean_mv   = vo_int/(tstop - tavg)*1e3
let pattern_ones = nones

* A vin whose density is not a whole number of ones in 16 clocks leaves a
* standing current that rails the integrator, so no figure is printed then.
if abs(nones - 16*dens) > 1e-6
  echo "pattern of $&pattern_ones ones does not match vin"
else
  echo "vx_mean_uv = $&vx_mean_uv"
  echo "vx_signed_uv = $&vx_signed_uv"
  echo "vx_input_uv = $&vx_input_uv"
  echo "settle_uv = $&settle_uv"
  echo "o1_mean_mv = $&o1_mean_mv"
  echo "pattern_ones = $&pattern_ones"
end
rusage all
.endc

.end
