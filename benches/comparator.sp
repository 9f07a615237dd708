comparator: decision time, fixed delay, current and offset
* ------------------------------------------------------------------------------
* comparator.sp    comparator timing, current and offset
* ------------------------------------------------------------------------------

.param vdd    = 1.8
.param period = 390.625n
.param tfirst = 50n
.csparam tcoarse = {tfirst + 8.5 * period}
.csparam tfine = {tfirst + 18.5 * period}

* Gear integration, because trapezoidal ringing on the small latch nodes
* flipped an earlier retiming flip-flop at a clock edge now and then.
.options method=gear

* ---- Supplies -----------------------------------------------------------------

* the comparator has its own supply source so that its current is seen alone
vddc  vddc  0     {vdd}
vdda  vdda  0     {vdd}
vss   vss   0     0

* ---- Clock --------------------------------------------------------------------

vclk  clks  0     pulse(0 {vdd} {tfirst} 1n 1n {period/2-1n} {period})
rclk  clks  clk   1k

* ---- Differential input -------------------------------------------------------

* Cycle k decides at tfirst + k T and its input changes on the falling clock
* edge before it. The ramp holds -10 mV for the first cycle and then rises by
* VRATE a cycle from VSTART. The offset runs use it twice, first at 1 mV a
* cycle from -4 mV and then at 0.1 mV a cycle over the bracket that the first
* found. The timing run works about the threshold found by the ramps. Each
* small input follows a large one of the other sign, so that it moves Q, and
* the last cycle makes sure that every measure of the timing run finds an edge.
.param tc = {tfirst - period/2}
vlead vlead 0     pwl(0 1  {tc+1*period} 1  {tc+1*period+1n} 0)
vcount vcount 0   pwl(0 0  {tc+1*period+1n} 0  {tc+81*period+1n} 80)
vstart vstart 0   dc -4m
vrate vrate 0     dc 1m
bramp vramp 0     v = -10m * v(vlead) + (1 - v(vlead)) * (v(vstart) + v(vrate) * v(vcount))

voff  voff  0     dc 0
vstep vstep voff  pwl(
+ 0                    -10m
+ {tc+1*period}        -10m  {tc+1*period+1n}    1m
+ {tc+2*period}        1m    {tc+2*period+1n}    10m
+ {tc+3*period}        10m   {tc+3*period+1n}    -1m
+ {tc+4*period}        -1m   {tc+4*period+1n}    -10m
+ {tc+5*period}        -10m  {tc+5*period+1n}    1u
+ {tc+6*period}        1u    {tc+6*period+1n}    10m
+ {tc+7*period}        10m   {tc+7*period+1n}    -1u
+ {tc+8*period}        -1u   {tc+8*period+1n}    -10m )

vsel  vsel  0     dc 0
binp  inps  0     v = 0.9 + (v(vramp) * (1 - v(vsel)) + v(vstep) * v(vsel)) / 2
binn  inns  0     v = 0.9 - (v(vramp) * (1 - v(vsel)) + v(vstep) * v(vsel)) / 2
rinp  inps  inp   1k
rinn  inns  inn   1k

* ---- Time grid ----------------------------------------------------------------

* Breakpoints every 0.1 ns for 3 ns after each rising clock edge keep the
* steps short while the latch regenerates. Longer steps stall a nearly
* balanced latch and move the ramp's threshold by some 0.4 mV. Between the
* windows the ramps let the step grow to 10 ns.
vgrid grid  0     pwl(
+ 0n 0  0.1n 0  0.2n 0  0.3n 0  0.4n 0  0.5n 0  0.6n 0  0.7n 0
+ 0.8n 0  0.9n 0  1n 0  1.1n 0  1.2n 0  1.3n 0  1.4n 0  1.5n 0
+ 1.6n 0  1.7n 0  1.8n 0  1.9n 0  2n 0  2.1n 0  2.2n 0  2.3n 0
+ 2.4n 0  2.5n 0  2.6n 0  2.7n 0  2.8n 0  2.9n 0  3n 0
+ {period} 0 ) r=0 td={tfirst}
rgrid grid  0     1meg

* ---- Device and load ----------------------------------------------------------

xcmp  inp inn clk q qb vddc vss comparator
cq    q     0     20f
cqb   qb    0     20f

vrp   rp    0     1.35
vrn   rn    0     0.45
rrp   rp    vrefp 100
rrn   rn    vrefn 100
vop   outp  0     0.9
von   outn  0     0.9
xdac  q qb vrefp vrefn outp outn vdda vss dac

.control
save v(clk) v(q) v(xcmp.qs) v(xcmp.qsb) i(vddc) v(vddc)

* ---- Offset from the ramps ----------------------------------------------------

* The coarse ramp's cycle k decides at -4 mV + (k - 0.5) mV, so the threshold
* lies between the inputs of the cycle that first sets Q and the one before.
tran 1n $&tcoarse 0 10n

meas tran vsup avg v(vddc) from=10n to=40n
let vh = vsup / 2
let per = 390.625e-9
meas tran tclk0 when v(clk)=$&vh rise=1
let tr0 = tclk0 + 0.5 * per
let tq = 1
meas tran tq when v(q)=$&vh rise=1 td=$&tr0
let kc = 9
if tq < tr0 + 8 * per
  let kc = floor((tq - tclk0) / per)
end

* The fine ramp lies on the grid of an 80-cycle ramp from -4 mV to +4 mV at
* 0.1 mV a cycle, whose cycle k decides at -4 mV + (k - 0.5) 0.1 mV. Its 18
* cycles reach 0.35 mV past the bracket on either side, so the cycles before
* the threshold see the same slow ramp as the long one.
let kfirst = max(1, 10 * kc - 18)
let vstart_fine = -4e-3 + 0.1e-3 * (kfirst - 1)
set vh_text = "$&vh"
set tclk0_text = "$&tclk0"
set kfirst_text = "$&kfirst"
alter vstart dc = $&vstart_fine
alter vrate dc = 0.1m
tran 1n $&tfine 0 10n

let vh = $vh_text
let per = 390.625e-9
let tclk0 = $tclk0_text
let kfirst = $kfirst_text
let tr0 = tclk0 + 0.5 * per
let tq = 1
meas tran tq when v(q)=$&vh rise=1 td=$&tr0
let j = floor((tq - tclk0) / per)
let k = kfirst + j - 1
if tq > tr0 + 18 * per or k > 80
  if kfirst + 17 < 80
    echo "comparator: threshold above the fine ramp"
    quit 1
  end
  echo "comparator: offset outside the ramp"
  quit 1
end
if j < 2 and kfirst > 1
  echo "comparator: threshold below the fine ramp"
  quit 1
end

* The threshold lies within 0.1 mV below the input of cycle k.
let vth = -4e-3 + 0.1e-3 * (k - 0.5) - 0.05e-3
let vos_mv = floor(abs(vth) * 1e6 + 0.5) / 1e3

let ts = tclk0 + 2 * per
let te = tclk0 + 18 * per
meas tran iavg avg i(vddc) from=$&ts to=$&te
let i_avg_ua = -iavg * 1e6

* ---- Decisions about the threshold --------------------------------------------

* Scalars are carried as variables, because the new run opens a new plot.
set vth_text = "$&vth"
set vos_text = "$&vos_mv"
set iavg_text = "$&i_avg_ua"
alter vsel dc = 1
alter voff dc = $vth_text

* A 1 uV input leaves under 10 uV between the latch inputs, below the node
* tolerance at the default reltol, where the latch then repeats its last
* decision. The timing run is solved to 1e-6.
* Outside the 0.1 ns grid the step may grow to 1 ns. Against a 50 ps limit
* this moves no time by more than 0.01 ns (mote-nuller long runs, section 6).
option reltol=1e-6 vntol=1e-9
tran 10p 3.25u 0 1n

let vh = $vh_text
let per = 390.625e-9
let t1 = $tclk0_text + 1 * per
let t3 = $tclk0_text + 3 * per
let t5 = $tclk0_text + 5 * per
let t7 = $tclk0_text + 7 * per
* A decision is complete when the output that was high falls, because a
* metastable latch can hold both NAND outputs high for a while.
let r1 = 1
let r3 = 1
let r5 = 1
let r7 = 1
let f1 = 1
let f3 = 1
let f5 = 1
let f7 = 1
meas tran r1 when v(xcmp.qsb)=$&vh fall=1 td=$&t1
meas tran r3 when v(xcmp.qs)=$&vh  fall=1 td=$&t3
meas tran r5 when v(xcmp.qsb)=$&vh fall=1 td=$&t5
meas tran r7 when v(xcmp.qs)=$&vh  fall=1 td=$&t7
meas tran f1 when v(q)=$&vh        rise=1 td=$&t1
meas tran f3 when v(q)=$&vh        fall=1 td=$&t3
meas tran f5 when v(q)=$&vh        rise=1 td=$&t5
meas tran f7 when v(q)=$&vh        fall=1 td=$&t7

if r1 > t1 + per / 2 or r3 > t3 + per / 2 or f1 > t1 + per / 2 or f3 > t3 + per / 2
  echo "comparator: no decision at 1 mV"
  quit 1
end
let t_dec_1mv = max(r1 - t1, r3 - t3)
let t_fixed_1mv = max(f1 - t1, f3 - t3)

* The threshold is known to 0.1 mV, so one of the two 1 uV cycles moves Q.
let t_dec_1uv = 0
let t_fixed_1uv = 0
if r5 < t5 + per / 2
  let t_dec_1uv = r5 - t5
  let t_fixed_1uv = f5 - t5
end
if r7 < t7 + per / 2
  let t_dec_1uv = max(t_dec_1uv, r7 - t7)
  let t_fixed_1uv = max(t_fixed_1uv, f7 - t7)
end
if t_dec_1uv = 0
  echo "comparator: no decision at 1 uV"
  quit 1
end

* ---- Figures ------------------------------------------------------------------

let tau_ns = (t_dec_1uv - t_dec_1mv) / ln(1000) * 1e9
let t_dec_1mv_ns = t_dec_1mv * 1e9
let t_dec_1uv_ns = t_dec_1uv * 1e9
let t_fixed_1mv_ns = t_fixed_1mv * 1e9
let t_fixed_1uv_ns = t_fixed_1uv * 1e9

echo "t_dec_1mv_ns = $&t_dec_1mv_ns"
echo "t_dec_1uv_ns = $&t_dec_1uv_ns"
echo "t_fixed_1mv_ns = $&t_fixed_1mv_ns"
echo "t_fixed_1uv_ns = $&t_fixed_1uv_ns"
echo "tau_ns = $&tau_ns"
echo "i_avg_ua = $iavg_text"
echo "vos_mv = $vos_text"
rusage all
.endc

.end
