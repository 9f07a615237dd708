* ------------------------------------------------------------------------------
* pre_buf.spice    unity-gain buffers that precharge the nulling outputs
* ------------------------------------------------------------------------------

.subckt pre_buf INP INN OUTP OUTN PB VDD VSS

* ---- Bias --------------------------------------------------------------------
* PB is the gate of the main OTA's PMOS bias diode, so this unit carries 10 uA
xmpb    nbias   PB      VDD     VDD  sky130_fd_pr__pfet_01v8      w=16  l=2  nf=2  ad=2.32  as=4.64  pd=16.6  ps=33.2
xmnd    nbias   nbias   VSS     VSS  sky130_fd_pr__nfet_01v8      w=8   l=2  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2

* ---- Follower for the P side -------------------------------------------------
* A five-transistor OTA in unity gain. Long input devices keep the follower
* offset near 1 mV, small against the few hundred millivolts it removes.
* 40 uA, four times the reference, slews the 0.3 pF of a drawn nulling output
* and its precharge line by 0.5 V in under 4 ns of the gap
xmtp    tail_p  nbias   VSS     VSS  sky130_fd_pr__nfet_01v8      w=32  l=2  nf=8  ad=4.64  as=5.8   pd=34.3  ps=42.9
xmip    dp      INP     tail_p  VSS  sky130_fd_pr__nfet_01v8_lvt  w=8   l=2  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
xmfp    OUTP    OUTP    tail_p  VSS  sky130_fd_pr__nfet_01v8_lvt  w=8   l=2  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
xmlp    dp      dp      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=2  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
xmop    OUTP    dp      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=2  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2

* ---- Follower for the N side -------------------------------------------------
xmtn    tail_n  nbias   VSS     VSS  sky130_fd_pr__nfet_01v8      w=32  l=2  nf=8  ad=4.64  as=5.8   pd=34.3  ps=42.9
xmin    dn      INN     tail_n  VSS  sky130_fd_pr__nfet_01v8_lvt  w=8   l=2  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
xmfn    OUTN    OUTN    tail_n  VSS  sky130_fd_pr__nfet_01v8_lvt  w=8   l=2  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
xmln    dn      dn      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=2  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
xmon    OUTN    dn      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=2  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2

* ---- Wire loads --------------------------------------------------------------
cwop    OUTP    VSS     5f
cwon    OUTN    VSS     5f

.ends pre_buf
