comparator: decision time, fixed delay, current and offset
* ------------------------------------------------------------------------------
* comparator.sp    comparator timing, current and offset
* ------------------------------------------------------------------------------

.param vdd    = 1.8
.param period = 390.625n
.param tfirst = 50n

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
* edge before it. The first run ramps the input from -4 mV to +4 mV over 80
* cycles. The second run works about the threshold found by the first. Each
* small input follows a large one of the other sign, so that it moves Q, and
* the last cycle makes sure that every measure of the second run finds an edge.
.param tc = {tfirst - period/2}
vramp vramp 0     pwl(
+ 0                    -10m
+ {tc+1*period}        -10m  {tc+1*period+1n}    -4m
+ {tc+81*period+1n}    4m )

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
* balanced latch and move the ramp's threshold by some 0.4 mV.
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

* ---- Offset from the ramp -----------------------------------------------------

tran 1n 32u

meas tran vsup avg v(vddc) from=10n to=40n
let vh = vsup / 2
let per = 390.625e-9
meas tran tclk0 when v(clk)=$&vh rise=1

* The ramp moves 0.1 mV a cycle, so the threshold lies within 0.1 mV below
* the input of the first cycle that sets Q.
let tr0 = tclk0 + 0.5 * per
let tramp = 80 * per
let tq = 1
meas tran tq when v(q)=$&vh rise=1 td=$&tr0
if tq > tr0 + tramp
  echo "comparator: offset outside the ramp"
  quit 1
end
let tdecide = tclk0 + floor((tq - tclk0) / per) * per
let vth = -4e-3 + 8e-3 * (tdecide - tr0) / tramp - 0.05e-3
let vos_mv = floor(abs(vth) * 1e6 + 0.5) / 1e3

let ts = tclk0 + 2 * per
let te = tclk0 + 78 * per
meas tran iavg avg i(vddc) from=$&ts to=$&te
let i_avg_ua = -iavg * 1e6

* ---- Decisions about the threshold --------------------------------------------

* Hold the step to 50 ps. With longer steps the trapezoidal rule stalls the
* regeneration of a metastable latch and the 1 uV decision comes out far late.
* Scalars are carried as variables, because the new run opens a new plot.
set vh_text = "$&vh"
set tclk0_text = "$&tclk0"
set vth_text = "$&vth"
set vos_text = "$&vos_mv"
set iavg_text = "$&i_avg_ua"
alter vsel dc = 1
alter voff dc = $vth_text

* A 1 uV input leaves under 10 uV between the latch inputs, below the node
* tolerance at the default reltol, where the latch then repeats its last
* decision. The timing run is solved to 1e-6.
option reltol=1e-6 vntol=1e-9
tran 10p 3.25u 0 50p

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
.endc

.end
