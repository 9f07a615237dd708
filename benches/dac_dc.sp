dac_dc: DAC levels, switch resistance and reference current
* ------------------------------------------------------------------------------
* dac_dc.sp    DC levels of the feedback DAC in both states
* ------------------------------------------------------------------------------

.param vdd = 1.8
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* ---- Supplies and references --------------------------------------------------

vdd   vdd   0     {vdd}
vss   vss   0     0
vrp   rp    0     1.35
vrn   rn    0     0.45
rrp   rp    vrefp 100
rrn   rn    vrefn 100

* ---- Virtual grounds ----------------------------------------------------------

vop   outp  0     0.9
von   outn  0     0.9

* ---- Data input ---------------------------------------------------------------

* D = 1 for the first 3 us, then D = 0
vd    dsrc  0     pulse(1.8 0 3u 1n 1n 3u 10u)
vdb   dbsrc 0     pulse(0 1.8 3u 1n 1n 3u 10u)
rd    dsrc  d     1k
rdb   dbsrc db    1k

xdac  d db vrefp vrefn outp outn vdd vss dac

.control
save i(vop) i(von) i(vrp) v(vrefp) v(vrefn) v(xdac.ap) v(xdac.an)
tran 2n 6u

* ---- Levels -------------------------------------------------------------------

meas tran ip1   avg i(vop)  from=2u to=3u
meas tran in1   avg i(von)  from=2u to=3u
meas tran ip0   avg i(vop)  from=5u to=6u
meas tran in0   avg i(von)  from=5u to=6u
meas tran iref  avg i(vrp)  from=2u to=3u

* ---- Switch resistance --------------------------------------------------------

meas tran vrp1  avg v(vrefp) from=2u to=3u
meas tran vrn1  avg v(vrefn) from=2u to=3u
meas tran vap1  avg v(xdac.ap) from=2u to=3u
meas tran van1  avg v(xdac.an) from=2u to=3u
meas tran vrp0  avg v(vrefp) from=5u to=6u
meas tran vrn0  avg v(vrefn) from=5u to=6u
meas tran vap0  avg v(xdac.ap) from=5u to=6u
meas tran van0  avg v(xdac.an) from=5u to=6u

* a level under 1 uA means a switch never closed
if abs(ip1) < 1u or abs(in1) < 1u or abs(ip0) < 1u or abs(in0) < 1u
  echo "dac_dc: a DAC level is missing"
  quit 1
end

let rin = 100e3
let id1 = ip1 - in1
let id0 = ip0 - in0
let vos_dac = abs(rin * (id1 + id0) / 2)

let ron_p_outp = (vrp1 - vap1) / ip1
let ron_n_outn = (van1 - vrn1) / (-in1)
let ron_n_outp = (vap0 - vrn0) / (-ip0)
let ron_p_outn = (vrp0 - van0) / in0
let ron = max(ron_p_outp, ron_n_outn)
let ron = max(ron, ron_n_outp)
let ron = max(ron, ron_p_outn)

let vos_dac_uv = vos_dac * 1e6
let i_ref_ua = -iref * 1e6
echo "vos_dac_uv = $&vos_dac_uv"
echo "ron_ohm = $&ron"
echo "i_ref_ua = $&i_ref_ua"
.endc

.end
