* ------------------------------------------------------------------------------
* az_switch.spice    complementary switch with charge-injection dummies
* ------------------------------------------------------------------------------

.subckt az_switch A B PH PHB VDD VSS

* ---- Pass devices ------------------------------------------------------------
* Low-threshold devices are used because standard ones leave a 76 kohm gap near
* mid-rail at ss_cold (1.7 V, -20 C). These sizes give 3.6 kohm worst case there.
xmn     A      PH     B      VSS    sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmp     A      PHB    B      VDD    sky130_fd_pr__pfet_01v8_lvt  w=5    l=0.35  nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58

* ---- Dummies on side A -------------------------------------------------------
* Each dummy is half a pass device, so it absorbs the half of the channel charge
* that reaches its side.
xmdna   A      PHB    A      VSS    sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmdpa   A      PH     A      VDD    sky130_fd_pr__pfet_01v8_lvt  w=2.5  l=0.35  nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58

* ---- Dummies on side B -------------------------------------------------------
xmdnb   B      PHB    B      VSS    sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmdpb   B      PH     B      VDD    sky130_fd_pr__pfet_01v8_lvt  w=2.5  l=0.35  nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58

.ends az_switch
