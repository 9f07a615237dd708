* ------------------------------------------------------------------------------
* comparator.spice    preamplified StrongARM comparator with retimed output
* ------------------------------------------------------------------------------

.subckt comparator INP INN CLK Q QB VDD VSS

* ---- Preamplifier bias ---------------------------------------------------------

* The reference is a kit resistor into a diode, which has no second stable
* state. Loads and reference are the same resistor type, so the gain follows
* (VDD - VGS) / (n UT) and stays near 10 across the corners.
xrb1   VDD   rb    VSS      sky130_fd_pr__res_high_po w=1 l=450
xrb2   rb    pbias VSS      sky130_fd_pr__res_high_po w=1 l=450
xmbd   pbias pbias VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, six units of the reference
xmt1   ptail pbias VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2   ptail pbias VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3   ptail pbias VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4   ptail pbias VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5   ptail pbias VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6   ptail pbias VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Preamplifier --------------------------------------------------------------

* 360 um2 a side for 0.25 mV sigma, in weak inversion for gm/ID near 22
xmpp1  pon   INP   ptail VSS sky130_fd_pr__nfet_01v8 w=36  l=2.5  nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
xmpp2  pon   INP   ptail VSS sky130_fd_pr__nfet_01v8 w=36  l=2.5  nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
xmpp3  pon   INP   ptail VSS sky130_fd_pr__nfet_01v8 w=36  l=2.5  nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
xmpp4  pon   INP   ptail VSS sky130_fd_pr__nfet_01v8 w=36  l=2.5  nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
xmpn1  pop   INN   ptail VSS sky130_fd_pr__nfet_01v8 w=36  l=2.5  nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
xmpn2  pop   INN   ptail VSS sky130_fd_pr__nfet_01v8 w=36  l=2.5  nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
xmpn3  pop   INN   ptail VSS sky130_fd_pr__nfet_01v8 w=36  l=2.5  nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
xmpn4  pop   INN   ptail VSS sky130_fd_pr__nfet_01v8 w=36  l=2.5  nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7

* loads of 400 um2 each, so their mismatch adds under 0.06 mV
xrlp   VDD   pon   VSS      sky130_fd_pr__res_high_po w=2 l=250
xrln   VDD   pop   VSS      sky130_fd_pr__res_high_po w=2 l=250

cw_pop  pop   VSS 5f
cw_pon  pon   VSS 5f
cw_ptl  ptail VSS 5f

* ---- Clock buffer -------------------------------------------------------------

xmcb1n clkb  CLK   VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb1p clkb  CLK   VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcb2n clki  clkb  VSS VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 nf=2 ad=0.44 as=0.87 pd=3.87 ps=6.58
xmcb2p clki  clkb  VDD VDD sky130_fd_pr__pfet_01v8 w=6   l=0.15 nf=2 ad=0.87 as=1.74 pd=6.87 ps=12.58
* Two more stages hold the StrongARM's reset back from the falling edge, so the
* retiming gate, which CLK closes from the pin, shuts first with margin. The
* same delay at the rising edge is small against the 13 to 22 ns of cd.
xmcb3n clkm  clki  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmcb3p clkm  clki  VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcb4n clkl  clkm  VSS VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 nf=2 ad=0.44 as=0.87 pd=3.87 ps=6.58
xmcb4p clkl  clkm  VDD VDD sky130_fd_pr__pfet_01v8 w=6   l=0.15 nf=2 ad=0.87 as=1.74 pd=6.87 ps=12.58

* ---- StrongARM latch ----------------------------------------------------------

* tail sized for a fast start of the integration phase
xmtail tail  clkl  VSS VSS sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58

* input pair, four units a side of 16 um2 in all
* The latch offset reaches the input divided only by the preamplifier gain of
* about 10. This pair is sized for 1.3 mV sigma and the cross-coupled pair,
* which counts about a quarter as much, for 2.7 mV, so the latch adds some
* 0.17 mV sigma to the 0.25 mV of the preamplifier.
xmip1  xp    pop   tail VSS sky130_fd_pr__nfet_01v8 w=8   l=0.5  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 4 um2 unit, own mismatch draw
xmip2  xp    pop   tail VSS sky130_fd_pr__nfet_01v8 w=8   l=0.5  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 4 um2 unit, own mismatch draw
xmip3  xp    pop   tail VSS sky130_fd_pr__nfet_01v8 w=8   l=0.5  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 4 um2 unit, own mismatch draw
xmip4  xp    pop   tail VSS sky130_fd_pr__nfet_01v8 w=8   l=0.5  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 4 um2 unit, own mismatch draw
xmin1  xn    pon   tail VSS sky130_fd_pr__nfet_01v8 w=8   l=0.5  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 4 um2 unit, own mismatch draw
xmin2  xn    pon   tail VSS sky130_fd_pr__nfet_01v8 w=8   l=0.5  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 4 um2 unit, own mismatch draw
xmin3  xn    pon   tail VSS sky130_fd_pr__nfet_01v8 w=8   l=0.5  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 4 um2 unit, own mismatch draw
xmin4  xn    pon   tail VSS sky130_fd_pr__nfet_01v8 w=8   l=0.5  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 4 um2 unit, own mismatch draw

* cross-coupled pair
xmln1  outn  outp  xp   VSS sky130_fd_pr__nfet_01v8 w=8   l=0.5  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ l=0.5 for matching, 9.8 mV sigma at l=0.15
xmln2  outp  outn  xn   VSS sky130_fd_pr__nfet_01v8 w=8   l=0.5  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ as xmln1
xmlp1  outn  outp  VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58
xmlp2  outp  outn  VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58

* reset while CLK is low, internal nodes too so no decision is remembered
xmrs1  outn  clkl  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrs2  outp  clkl  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrs3  xp    clkl  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrs4  xn    clkl  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_outp outp VSS 3f
cw_outn outn VSS 3f
cw_xp   xp   VSS 4f
cw_xn   xn   VSS 4f

* ---- Output buffers -----------------------------------------------------------

* Buffer the latch outputs so that both see the same load whatever the SR latch
* holds. Driving the NAND gates directly gave over 1 mV of hysteresis.
xmba1n bpn   outn  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmba1p bpn   outn  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmba2n sn    bpn   VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmba2p sn    bpn   VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbb1n bpp   outp  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmbb1p bpp   outp  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbb2n sp    bpp   VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbb2p sp    bpp   VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- NAND SR latch ------------------------------------------------------------

* sn falls when INP wins and sets qs
xmsa1p qs    sn    VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa2p qs    qsb   VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa1n qs    sn    sa   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa2n sa    qsb   VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb1p qsb   sp    VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb2p qsb   qs    VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb1n qsb   sp    sb   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb2n sb    qs    VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_qs   qs   VSS 2f
cw_qsb  qsb  VSS 2f

* ---- Delay line ---------------------------------------------------------------

* RC of about 27 ns from kit parts, so the delay tracks the passives and not the logic
xmdl0n dl0   clkb  VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdl0p dl0   clkb  VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdl   dl0   dlrc  VSS      sky130_fd_pr__res_high_po w=1 l=200
xcdl   dlrc  VSS            sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* long channel to limit crowbar current on the slow RC edge
xmdl1n dl1   dlrc  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmdl1p dl1   dlrc  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three more stages sharpen the edge, so the gated latch opens and closes cleanly
xmdl2n dl2   dl1   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmdl2p dl2   dl1   VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdl3n dl3   dl2   VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdl3p dl3   dl2   VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdl4n cd    dl3   VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=4.58
xmdl4p cd    dl3   VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58

* ---- Retiming latch -----------------------------------------------------------

* One NAND SR latch gated by the delayed clock gives Q and QB together, so the
* two DAC inputs can never disagree for longer than one gate. qs settles about
* 1 ns after CLK rises, and the gate is open only while both cd and CLK are
* high, from 17 ns after CLK rises until CLK falls. CLK closes it straight
* from the pin, about three gates before the StrongARM reset reaches the first
* SR latch, so a decision still pending at the reset can no longer move Q half
* a clock late. A transmission-gate master-slave pair here flipped at the delayed
* edge in transient runs with the kit's compatibility mode, and two of them
* let Q and QB disagree.
xmgs1p gs    qs    VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate set, low while qs, cd and CLK are high
xmgs2p gs    cd    VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs3p gs    CLK   VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs1n gs    qs    ga   VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ series three, three times the unit width of 0.5
xmgs2n ga    cd    gc   VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmgs3n gc    CLK   VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmgr1p gr    qsb   VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate reset, the mirror image of gate set
xmgr2p gr    cd    VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgr3p gr    CLK   VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgr1n gr    qsb   gb   VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmgr2n gb    cd    gd   VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmgr3n gd    CLK   VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* held state, the same NAND pair as the first SR latch
xmya1p y     gs    VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ y rises when gs falls
xmya2p y     yb    VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmya1n y     gs    ya   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmya2n ya    yb    VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyb1p yb    gr    VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyb2p yb    y     VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyb1n yb    gr    yc   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyb2n yc    y     VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_y    y    VSS 2f
cw_yb   yb   VSS 2f

* ---- Output drivers -----------------------------------------------------------

* two inverters a side, equal on both, into the DAC's first inverters and the pin
xmqa_n qi    y     VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ small load on the latch
xmqa_p qi    y     VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqo_n Q     qi    VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 0.3 ns into 40 fF
xmqo_p Q     qi    VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmba_n bi    yb    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmba_p bi    yb    VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbo_n QB    bi    VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbo_p QB    bi    VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends comparator
