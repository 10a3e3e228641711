* ------------------------------------------------------------------
* tia_stage2.spice    second pair with common-mode top device
* ------------------------------------------------------------------
.subckt tia_stage2 inp inn outp outn nbias cmctl vdd vss

* pair
xm1a outn inp  src  vss  sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.8 pd=6.96 ps=17.5
xm1b outp inn  src  vss  sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.8 pd=6.96 ps=17.5

* tail, 3.8 mA from 38 bias units
xm2  src  nbias vss vss  sky130_fd_pr__nfet_01v8 w=76  l=0.5  nf=38 ad=11   as=11.6 pd=11   ps=15.6   $ RL2 drop as large as the slow-cold stack allows, for the IM3 swing

* loads, 100 ohm to the common-mode node
xrla top outn vss sky130_fd_pr__res_high_po w=5.73 l=0.5                                         $ small, so the stage-2 pole sits near 7 GHz
xrlb top outp vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* common-mode top device
xm3  top  cmctl vdd vdd  sky130_fd_pr__pfet_01v8 w=1200 l=0.15 nf=240 ad=174 as=175 pd=69.6 ps=80.2 $ 60 mV slow and cold, where the stack is tightest

* common-mode loop compensation
xcc  cmctl top sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                               $ Miller across the top device, so the top node is no second pole

* wire load estimate, removed once drawn
cwa outn vss 10f
cwb outp vss 10f
cwt top  vss 20f

.ends
