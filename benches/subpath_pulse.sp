subpath_pulse: osota offset after pulses at the sub-path nodes
* ------------------------------------------------------------------------------
* subpath_pulse.sp    sub-path recovery from charge pulses
* ------------------------------------------------------------------------------

.include benches/osota_injected.spice

.param vdd=1.8 vcm=0.9

* The injected offsets hold Chm about 0.33 V and Chn about 0.1 V from VCM, so
* the pulses land on a standing correction and not on a balanced circuit.
.param vos_main=0.01 vos_null=-0.01

* Steps of up to 100 ns left every figure within 0.002 uV of 20 ns steps
* (mote-nuller long runs, section 6).
.param tclk=390.625n tper={16*tclk} tedge=1n tgap=20n tstep=20n tmax=100n
.param npre=5 nrec=6 twidth=200n band=5u
.param tfirst={3.5*tclk-tgap}
.param tstart={11.5*tclk+npre*tper}
.param tlast={tstart+19.27*tper+twidth+2*tedge}
.param tavg={tstart+(20+nrec)*tper} tstop={tavg+2*tper}
.csparam tstep={tstep} tmax={tmax} tper={tper} tavg={tavg} tstop={tstop} tlast={tlast}
.csparam tpre={tstart-2*tper} tstart={tstart} nrec={nrec} band={band}
.param ihold=3u ihn=1.5u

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

xdut    inp inn outp outn ph1 ph2 vcm ibm iba ibb vdd 0
+       hmp hmn ahp ahn bhp bhn aop aon bop bon  osota_pulsed

* ---- Charge pulses ----------------------------------------------------------

* One pulse a cycle, each node once of each sign, at phase positions that
* land in both phases of both amplifiers. 600 fC moves Chm by 24 mV and
* 300 fC moves Chn by 37 mV.
ip1    0  hmp  pulse(0 {ihold} {tstart+ 0.05*tper} {tedge} {tedge} {twidth} 1)
ip2    0  hmn  pulse(0 {-ihold} {tstart+ 1.61*tper} {tedge} {tedge} {twidth} 1)
ip3    0  ahp  pulse(0 {ihn} {tstart+ 2.27*tper} {tedge} {tedge} {twidth} 1)
ip4    0  ahn  pulse(0 {-ihn} {tstart+ 3.83*tper} {tedge} {tedge} {twidth} 1)
ip5    0  bhp  pulse(0 {ihn} {tstart+ 4.44*tper} {tedge} {tedge} {twidth} 1)
ip6    0  bhn  pulse(0 {-ihn} {tstart+ 5.12*tper} {tedge} {tedge} {twidth} 1)
ip7    0  aop  pulse(0 {ihold} {tstart+ 6.70*tper} {tedge} {tedge} {twidth} 1)
ip8    0  aon  pulse(0 {-ihold} {tstart+ 7.36*tper} {tedge} {tedge} {twidth} 1)
ip9    0  bop  pulse(0 {ihold} {tstart+ 8.93*tper} {tedge} {tedge} {twidth} 1)
ip10   0  bon  pulse(0 {-ihold} {tstart+ 9.52*tper} {tedge} {tedge} {twidth} 1)
ip11   0  hmp  pulse(0 {-ihold} {tstart+10.83*tper} {tedge} {tedge} {twidth} 1)
ip12   0  hmn  pulse(0 {ihold} {tstart+11.44*tper} {tedge} {tedge} {twidth} 1)
ip13   0  ahp  pulse(0 {-ihn} {tstart+12.12*tper} {tedge} {tedge} {twidth} 1)
ip14   0  ahn  pulse(0 {ihn} {tstart+13.70*tper} {tedge} {tedge} {twidth} 1)
ip15   0  bhp  pulse(0 {-ihn} {tstart+14.36*tper} {tedge} {tedge} {twidth} 1)
ip16   0  bhn  pulse(0 {ihn} {tstart+15.93*tper} {tedge} {tedge} {twidth} 1)
ip17   0  aop  pulse(0 {-ihold} {tstart+16.52*tper} {tedge} {tedge} {twidth} 1)
ip18   0  aon  pulse(0 {ihold} {tstart+17.05*tper} {tedge} {tedge} {twidth} 1)
ip19   0  bop  pulse(0 {-ihold} {tstart+18.61*tper} {tedge} {tedge} {twidth} 1)
ip20   0  bon  pulse(0 {ihold} {tstart+19.27*tper} {tedge} {tedge} {twidth} 1)

* ---- Next-stage load ----------------------------------------------------------

xrlp    outp   vcm    0  sky130_fd_pr__res_high_po w=1 l=307
xrln    outn   vcm    0  sky130_fd_pr__res_high_po w=1 l=307
cload   outp   outn   3p

.ic v(bhp)={vcm} v(bhn)={vcm}

.control
save outp outn hmp hmn bhp bhn
tran $&tstep $&tstop 0 $&tmax
let vod = v(outp)-v(outn)
let vhm = v(hmp)-v(hmn)
let vbh = v(bhp)-v(bhn)
meas tran vout_mean avg vod from=$&tavg to=$&tstop
meas tran vpre_mean avg vod from=$&tpre to=$&tstart
meas tran hm_mean   avg vhm from=$&tavg to=$&tstop
meas tran bh_mean   avg vbh from=$&tavg to=$&tstop

* ---- Recovery after the last pulse --------------------------------------------

* The peak is taken from zero, not from the final mean, so that a loop that
* has latched to a rail reads large here as well.
let error_uv = abs(vod)/101*1e6
meas tran error_peak max error_uv from=$&tlast to=$&tavg

* One-period windows from the last pulse, stepped by a quarter period, each
* averaged so that the handover steps drop out. The figure is the start of the
* first window from which every later one stays within the band of the final
* mean. It reads nrec when even the last window is outside.
let settle_periods = 0
let shift = 0
while shift <= 4*(nrec - 1)
  let t1 = tlast + shift*tper/4
  let t2 = t1 + tper
  meas tran window_mean avg vod from=$&t1 to=$&t2
  if abs(window_mean - vout_mean)/101 > band
    let settle_periods = shift/4 + 0.25
  end
  let shift = shift + 1
end
if settle_periods > nrec - 1
  let settle_periods = nrec
end

* ---- Figures ------------------------------------------------------------------

let vos_uv  = abs(vout_mean/101)*1e6
let vpre_uv = abs(vpre_mean/101)*1e6
let chm_mv  = hm_mean*1e3
let chn_mv  = bh_mean*1e3
echo "vos_uv = $&vos_uv"
echo "vpre_uv = $&vpre_uv"
echo "chm_mv = $&chm_mv"
echo "chn_mv = $&chn_mv"
let peak_uv = error_peak
echo "peak_uv = $&peak_uv"
echo "settle_periods = $&settle_periods"
rusage all
.endc

.end
