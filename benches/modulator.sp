modulator: whole mote_nuller from 0 V under a supply ramp
* ------------------------------------------------------------------------------
* modulator.sp    whole modulator on transistors
* ------------------------------------------------------------------------------

* osota as the sign-off netlist gives it, extracted from its layout
.include benches/osota_injected.spice

.param vin=0 ph_shift=0
.param tclk=390.625n tramp=2u
* Windows in .control: 64 clocks of start-up (25 us), 512 clocks of density
* to 225 us, and the last 16 auto-zero periods (from 125 us) for the mean
* main-OTA input

* ---- Supplies and references -----------------------------------------------------
vsup    vdd_src 0    pwl(0 0 {tramp} {vdd})
rsup    vdd_src vdd  1
vcm_src vcm_s   0    pwl(0 0 {tramp} 0.9)
rcm     vcm_s   vcm  100
vrp_src vrp_s   0    pwl(0 0 {tramp} 1.35)
rrp     vrp_s   vrefp 20
vrn_src vrn_s   0    pwl(0 0 {tramp} 0.45)
rrn     vrn_s   vrefn 20
* IREF has a supply of its own, so i(vsup) excludes it
iref    0       iref  pwl(0 0 {tramp} 10u)

* ---- Input ---------------------------------------------------------------------------
vinp_s  inp_s  0  pwl(0 0 {tramp} {0.9+vin/2})
vinn_s  inn_s  0  pwl(0 0 {tramp} {0.9-vin/2})
rinp    inp_s  inp  100
rinn    inn_s  inn  100

* ---- Clock and auto-zero phases --------------------------------------------------------
* Phase edges sit 20 ns after falling clock edges; ph_shift moves them by whole clocks
vclk_s  clk_s  0  pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk    clk_s  clk  1k
vph1_s  ph1_s  0  pulse(0 {vdd} {tclk/2+20n+ph_shift*tclk} 1n 1n {8*tclk-41n} {16*tclk})
rph1    ph1_s  ph1  1k
vph2_s  ph2_s  0  pulse(0 {vdd} {8.5*tclk+20n+ph_shift*tclk} 1n 1n {8*tclk-41n} {16*tclk})
rph2    ph2_s  ph2  1k

* ---- Time grid -----------------------------------------------------------------------------
* The comparator's retiming latch moves on its delayed clock, 13 to 23 ns after
* each clock edge, and no source marks that edge. A 14 ns step across it left
* the latch at its metastable point, both outputs low, for a whole half cycle.
* Breakpoints every 3 ns from 9 to 30 ns after each clock edge keep the steps
* short there. A grid after the rising edges only saved a quarter of the
* run time but moved the peak second-integrator swing by 27 mV, so both edges
* keep it.
vgrid   grid   0  pwl(0n 0 9n 0 12n 0 15n 0 18n 0 21n 0 24n 0 27n 0 30n 0 {tclk/2} 0) r=0
rgrid   grid   0  1meg

* ---- Parameter probes ----------------------------------------------------------------------
vprobe_vin  probe_vin  0  {vin}
rprobe_vin  probe_vin  0  1meg

* ---- Modulator and its loads -------------------------------------------------------------
xdut    vdd 0 inp inn vcm vrefp vrefn iref clk ph1 ph2 dout doutb  mote_nuller_drawn
cdout   dout  0  20f
cdoutb  doutb 0  20f

* ---- Solver ---------------------------------------------------------------------------------
* Tighter tolerances than 2e-3 cost more and move the densities by a few
* thousandths.
.options klu reltol=2e-3 abstol=1e-10

.control
save v(probe_vin) v(dout) v(doutb) v(vdd) i(vsup) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.sp) v(xdut.sn) v(vcm)
save v.xdut.vkickp#branch v.xdut.vkickn#branch
tran 1n 225u 0 20n uic

* ---- Density ---------------------------------------------------------------------------------
meas tran dout_avg avg v(dout) from=25u to=225u
meas tran vdd_avg  avg v(vdd)  from=25u to=225u
let ones_density = dout_avg / vdd_avg
let vin_set = v(probe_vin)[0]
let ideal = (1 + vin_set/0.9) / 2
let density_error = abs(ones_density - ideal)

* ---- Output conflict ------------------------------------------------------------------------
* DOUT and DOUTB are complementary but for a gate delay at each edge, so a long
* time with both high or both low is a fault of the retiming latch.
let conflict = abs(v(dout) + v(doutb) - v(vdd)) gt 0.5 * v(vdd)
meas tran conflict_s integ conflict from=25u to=225u
let conflict_ns = conflict_s * 1e9

* ---- Start-up ------------------------------------------------------------------------------
let cm1 = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(vcm))
let cm2 = abs((v(xdut.o2p) + v(xdut.o2n))/2 - v(vcm))
meas tran settle1 when cm1=0.05 cross=last
meas tran settle2 when cm2=0.05 cross=last
let startup_us = ((settle1 + settle2)/2 + abs(settle1 - settle2)/2 - 2u) * 1e6

* ---- Power, swing and gating residual ---------------------------------------------------------
meas tran idd_avg avg i(vsup) from=25u to=225u
let power_mw = -idd_avg * vdd_avg * 1e3
let dev2p = abs(v(xdut.o2p) - v(vcm))
let dev2n = abs(v(xdut.o2n) - v(vcm))
let v2_side = (dev2p + dev2n)/2 + abs(dev2p - dev2n)/2
meas tran v2_peak max v2_side from=25u to=225u
let v2_peak_mv = v2_peak * 1e3
let vx = v(xdut.sp) - v(xdut.sn)
meas tran vx_avg avg vx from=125u to=225u
let vx_mean_uv = abs(vx_avg) * 1e6

* ---- Kick current ----------------------------------------------------------------------------
* The mean differential current that osota draws from the summing nodes (its
* switches' charge and the nulling inputs' C Vx at each handover) acts as an
* input of -Rin times it.
let ikick = i(v.xdut.vkickp) - i(v.xdut.vkickn)
meas tran ikick_avg avg ikick from=125u to=225u
let kick_uv = abs(ikick_avg) * 100e3 * 1e6

echo "ones_density = $&ones_density"
echo "density_error = $&density_error"
echo "conflict_ns = $&conflict_ns"
echo "startup_us = $&startup_us"
echo "power_mw = $&power_mw"
echo "v2_peak_mv = $&v2_peak_mv"
echo "vx_mean_uv = $&vx_mean_uv"
echo "kick_uv = $&kick_uv"
.endc
.end
