* ------------------------------------------------------------------
* tia_bias.spice    reference mirror and stage-1 replica
* ------------------------------------------------------------------
.subckt tia_bias iref nbias vcm vdd vss

* reference diode, one 100 uA unit
xm1  iref  iref  vss  vss  sky130_fd_pr__nfet_01v8 w=2  l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58
xrg  iref  nbias vss sky130_fd_pr__res_high_po w=0.69 l=9.49                                     $ 5 kohm, with the mirror gates it filters reference noise

* PMOS mirror for the replica
xm2  pd    nbias vss  vss  sky130_fd_pr__nfet_01v8 w=2  l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58
xm3  pd    pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=8  l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xm4  vcm   pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=5  l=0.5 ad=1.45 as=1.45 pd=5.58 ps=5.58     $ 62.5 uA, one 64th of the stage-1 tail

* replica of one stage-1 side at 1/32 width
xm5  vcm   vcm   rs   rs   sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.2
cwell rs vdd 21f   $ p-well to deep n-well junction, estimate from 40 um2

* replica tail, the stage-1 leg in series eight times
xr1  rs  r1  vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr2  r1  r2  vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr3  r2  r3  vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr4  r3  r4  vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr5  r4  r5  vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr6  r5  r6  vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr7  r6  r7  vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr8  r7  vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97

* reference filter
xc1  vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire load estimate, removed once drawn
cw1 nbias vss 20f

.ends
