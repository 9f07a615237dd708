* fingers_osota.spice    an extracted osota in Magic's form, with parallel fingers
.subckt osota INP INN OUTP OUTN PH1 PH2 VCM IB_MAIN IB_NULLA IB_NULLB VDD VSS
X0 xmain_fa INP xmain_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=4 l=1
X1 xmain_tail INP xmain_fa VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=4 l=1
X2 xmain_fb INN xmain_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=4 l=1
X3 xmain_fa INP xmain_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=4 l=1
X4 xmain_fb INN xmain_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=4 l=1
X5 xmain_fb INN xmain_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=4 l=2
X6 VDD IB_MAIN OUTP VDD sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X7 VDD IB_MAIN OUTP VDD sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=2.5 l=0.3
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=226.3566 ps=1.69274k w=5 l=1
X9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0 ps=0 w=5 l=1
X10 xmain_sa VSS VSS sky130_fd_pr__res_high_po_0p69 l=81.83
X11 OUTP VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 INP INN 9.5e-17
C1 INP VSS 5.1e-14
C2 PH1 INP 3.2e-18
C3 OUTP OUTN 0.21f
.ends osota
