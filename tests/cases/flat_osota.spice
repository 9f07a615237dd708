* flat_osota.spice    a small flat osota in the extracted netlist's form
.subckt osota INP INN OUTP OUTN PH1 PH2 VCM IB_MAIN IB_NULLA IB_NULLB VDD VSS
X0 xmain_fa INP xmain_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=1
X1 xmain_tail INP xmain_fa VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=1
X2 xmain_fb INN xmain_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=1
X3 xmain_tail INN xmain_fb VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=1
X4 xmain_fa hmp xmain_sa VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X5 xmain_fb hmn xmain_sb VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X6 xpre_dp hmp xpre_tail_p VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=2
X7 xpre_dn hmn xpre_tail_n VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=2
X8 xnulla_fold_n aip xnulla_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X9 xnulla_fold_p ain xnulla_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X10 xnullb_fold_n bip xnullb_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X11 xnullb_fold_p bin xnullb_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X12 aip cra INP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X13 ain cra INN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X14 xmain_sa VSS VSS sky130_fd_pr__res_high_po_0p69 l=81.83
C0 INP INN 9.5e-14
C1 INP VSS 5.1e-14
.ends
