sine: whole mote_nuller on a coherent sine
* ------------------------------------------------------------------------------
* sine.sp    whole modulator on transistors, coherent sine record
* ------------------------------------------------------------------------------

.include spice/osota.spice
.include spice/mote_nuller.spice

.param level_dbfs=-6 rtol=1e-3 signal_bin=7 count=4096 settle=512
.param tclk=390.625n tramp=2u
.param level={level_dbfs}
.param amp={0.9*pwr(10, level/20)} fin={signal_bin/(count*tclk)}
.param tstart={settle*tclk} tstop={(settle+count+1)*tclk}
.csparam rtol={rtol} tstart={tstart} tstop={tstop}

* ---- Supplies and references -----------------------------------------------------
vsup    vdd_src 0    pwl(0 0 {tramp} {vdd})
rsup    vdd_src vdd  1
vcm_src vcm_s   0    pwl(0 0 {tramp} 0.9)
rcm     vcm_s   vcm  100
vrp_src vrp_s   0    pwl(0 0 {tramp} 1.35)
rrp     vrp_s   vrefp 20
vrn_src vrn_s   0    pwl(0 0 {tramp} 0.45)
rrn     vrn_s   vrefn 20
iref    0       iref  pwl(0 0 {tramp} 10u)

* ---- Input ---------------------------------------------------------------------------
* The tone completes signal_bin whole periods in count clocks
vinp_c  inp_c  0      pwl(0 0 {tramp} 0.9)
vinp_s  inp_s  inp_c  sin(0 {amp/2} {fin} {tramp})
vinn_c  inn_c  0      pwl(0 0 {tramp} 0.9)
vinn_s  inn_s  inn_c  sin(0 {-amp/2} {fin} {tramp})
rinp    inp_s  inp  100
rinn    inn_s  inn  100

* ---- Clock and auto-zero phases --------------------------------------------------------
vclk_s  clk_s  0  pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk    clk_s  clk  1k
vph1_s  ph1_s  0  pulse(0 {vdd} {tclk/2+20n} 1n 1n {8*tclk-41n} {16*tclk})
rph1    ph1_s  ph1  1k
vph2_s  ph2_s  0  pulse(0 {vdd} {8.5*tclk+20n} 1n 1n {8*tclk-41n} {16*tclk})
rph2    ph2_s  ph2  1k

* ---- Time grid -----------------------------------------------------------------------------
* Short steps across the delayed-clock edge, as in the modulator bench
vgrid   grid   0  pwl(0n 0 9n 0 12n 0 15n 0 18n 0 21n 0 24n 0 27n 0 30n 0 {tclk/2} 0) r=0
rgrid   grid   0  1meg

* ---- Modulator and its loads -------------------------------------------------------------
xdut    vdd 0 inp inn vcm vrefp vrefn iref clk ph1 ph2 dout doutb  mote_nuller
cdout   dout  0  20f
cdoutb  doutb 0  20f

.options klu abstol=1e-10

.control
option reltol=$&rtol
save v(dout) v(doutb) v(vdd)
tran 1n $&tstop 0 20n uic
let conflict = abs(v(dout) + v(doutb) - v(vdd)) gt 0.5 * v(vdd)
meas tran conflict_s integ conflict from=$&tstart to=$&tstop
let conflict_ns = conflict_s * 1e9
echo "conflict_ns = $&conflict_ns"
write sine.raw v(dout) v(vdd)
.endc
.end
