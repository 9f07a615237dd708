* ------------------------------------------------------------------------------
* dac.spice    NRZ resistor feedback DAC
* ------------------------------------------------------------------------------

.subckt dac D DB VREFP VREFN OUTP OUTN VDD VSS

* ---- Switch drivers -----------------------------------------------------------

* OUTP side follows DB and OUTN side follows D, so Q and QB see equal loads
xmdp1n dp1   DB    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ small load on QB
xmdp1p dp1   DB    VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp2n gp    dp1   VSS   VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=4.58  $ sub-ns edges into 0.2 pF of switch gates
xmdp2p gp    dp1   VDD   VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58

xmdn1n dn1   D     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ small load on Q
xmdn1p dn1   D     VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn2n gn    dn1   VSS   VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=4.58
xmdn2p gn    dn1   VDD   VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58

cw_gp gp VSS 3f
cw_gn gn VSS 3f

* ---- Reference switches -------------------------------------------------------

* VREFP is switched by PMOS and VREFN by NMOS, each near 95 ohm. The area
* keeps the side-to-side Ron difference well under 1 ohm, so the DAC's own
* offset stays under 1 uV.
xmspp  ap    gp    VREFP VDD sky130_fd_pr__pfet_01v8 w=80  l=0.15 nf=10 ad=11.6 as=13.9 pd=91.8 ps=110.2
xmspn  ap    gp    VREFN VSS sky130_fd_pr__nfet_01v8 w=20  l=0.25 nf=4 ad=2.9  as=4.35 pd=22.9 ps=34.4
xmsnp  an    gn    VREFP VDD sky130_fd_pr__pfet_01v8 w=80  l=0.15 nf=10 ad=11.6 as=13.9 pd=91.8 ps=110.2
xmsnn  an    gn    VREFN VSS sky130_fd_pr__nfet_01v8 w=20  l=0.25 nf=4 ad=2.9  as=4.35 pd=22.9 ps=34.4

cw_ap ap VSS 5f
cw_an an VSS 5f

* ---- DAC resistors ------------------------------------------------------------

* same geometry as the input resistors, 100 kohm at tt
xrdp   ap    OUTP  VSS       sky130_fd_pr__res_high_po w=1 l=306.6
xrdn   an    OUTN  VSS       sky130_fd_pr__res_high_po w=1 l=306.6

.ends dac
