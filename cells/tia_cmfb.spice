* ------------------------------------------------------------------
* tia_cmfb.spice    output common-mode amplifier
* ------------------------------------------------------------------
.subckt tia_cmfb outp outn vcm cmctl nbias vdd vss

* sense, 5 kohm each
xr1  outp sense vss sky130_fd_pr__res_high_po w=0.69 l=9.49
xr2  outn sense vss sky130_fd_pr__res_high_po w=0.69 l=9.49

* pair, isolated p-well
xm1  dd    sense tail tail sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.7
xm2  cmctl vcm   tail tail sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.7
cwell tail vdd 60f   $ p-well to deep n-well junction, estimate from 150 um2

* tail, one bias unit
xm3  tail  nbias vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58       $ may leave saturation slow and cold, which only lowers the loop gain

* mirror load
xm4  dd    dd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=32 l=1   nf=8 ad=4.64 as=5.8  pd=2.32 ps=10.8  $ long loads give the gain that holds the output common mode within 5 mV
xm5  cmctl dd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=32 l=1   nf=8 ad=4.64 as=5.8  pd=2.32 ps=10.8

* wire load estimate, removed once drawn
cw1 cmctl vss 20f
cw2 sense vss 10f

.ends
