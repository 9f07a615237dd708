copies: mismatch of split, copied and multi-finger transistors
* ------------------------------------------------------------------------------
* copies.sp    mismatch spread of one transistor drawn five ways
* ------------------------------------------------------------------------------

* Each form holds 20 um by 1 um of nfet_01v8 in saturation. Their drain
* currents over many mismatch samples show whether m copies with mult spread
* like separate fingers, as the merged extracted netlist assumes.

.param vdd=1.8
vg  g  0  0.75
vd  d  0  0.9
va  sa 0  0
xa  d g sa 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
vb  sb 0  0
xb1 d g sb 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xb2 d g sb 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xb3 d g sb 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xb4 d g sb 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
vc  sc 0  0
xc  d g sc 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=4 mult=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
vd0 sd 0  0
xd  d g sd 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
ve  se 0  0
xe  d g se 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=22 ps=22
.control
op
let ia_ua = i(va)*1e6
let ib_ua = i(vb)*1e6
let ic_ua = i(vc)*1e6
let id_ua = i(vd0)*1e6
let ie_ua = i(ve)*1e6
echo "ia_ua = $&ia_ua"
echo "ib_ua = $&ib_ua"
echo "ic_ua = $&ic_ua"
echo "id_ua = $&id_ua"
echo "ie_ua = $&ie_ua"
.endc
.end
