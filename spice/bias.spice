* ------------------------------------------------------------------------------
* bias.spice    cascoded NMOS current mirrors from IREF
* ------------------------------------------------------------------------------

.subckt bias IREF IB_MAIN IB_NULLA IB_NULLB IB_INT2 VDD VSS

* ---- Reference branch --------------------------------------------------------

* IREF sets the gates of every bottom device through its own cascode
xmrc   IREF     ncas  nr    VSS sky130_fd_pr__nfet_01v8     w=8    l=1    nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74  $ cascode, low overdrive
xmrb   nr       IREF  VSS   VSS sky130_fd_pr__nfet_01v8     w=8    l=2    nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74  $ unit mirror device, 10 uA

* ---- Cascode bias ------------------------------------------------------------

xmnm   np       IREF  VSS   VSS sky130_fd_pr__nfet_01v8     w=4    l=2    nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16  $ half a unit, 5 uA for the cascode bias
xmpd   np       np    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmpc   ncas     np    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
* a sixteenth of the cascode W/L at half the current leaves about 0.25 V
* across the bottom devices
xmcd   ncas     ncas  VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=4    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- Outputs -----------------------------------------------------------------

xmb1   n1       IREF  VSS   VSS sky130_fd_pr__nfet_01v8     w=8    l=2    nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74
xmc1   IB_MAIN  ncas  n1    VSS sky130_fd_pr__nfet_01v8     w=8    l=1    nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74
* The nulling amplifiers' bias pins sit as low as 0.25 V at ss_cold, which
* leaves no room for a cascode. Both pins see the same voltage, so the two
* amplifiers still get matched currents, and 0.25 V is the reference's own VDS.
xmb2   IB_NULLA IREF  VSS   VSS sky130_fd_pr__nfet_01v8     w=8    l=2    nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74
xmb3   IB_NULLB IREF  VSS   VSS sky130_fd_pr__nfet_01v8     w=8    l=2    nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74
xmb4   n4       IREF  VSS   VSS sky130_fd_pr__nfet_01v8     w=8    l=2    nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74
xmc4   IB_INT2  ncas  n4    VSS sky130_fd_pr__nfet_01v8     w=8    l=1    nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74

.ends bias
