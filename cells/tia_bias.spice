* ------------------------------------------------------------------
* tia_bias.spice    reference mirrors and stage-1 replica
* ------------------------------------------------------------------
.subckt tia_bias iref nbias pbias ntail pw vcm vdd vss

* reference diode, one 100 uA unit
xm1  iref  iref  vss  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.5  nf=4 ad=1.16  as=1.16  pd=9.16   ps=9.16    $ wide, so every mirror keeps its saturation voltage near 0.15 V
xrg  iref  nbias vss sky130_fd_pr__res_high_po w=0.69 l=9.49                                              $ 5 kohm, with the mirror gates it filters reference noise

* PMOS bias, 100 uA
xm2  pbias nbias vss  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.5  nf=4 ad=1.16  as=1.16  pd=9.16   ps=9.16
xm3  pbias pbias vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=1   nf=16 ad=23.2  as=23.2  pd=164.64 ps=164.64  $ long and wide: low gate drive for xm2, and xm4 barely follows the supply

* replica current, 62.5 uA
xm4  cd    pbias vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=1   nf=10 ad=14.5  as=14.5  pd=102.9  ps=102.9

* replica of one stage-1 side at 1/32 width, with its cascode
xm6  cd    vdd   rd   vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ gate on vdd like the stage-1 cascode, so xm5 sees the input pair's drain voltage
xm5  rd    vcm   rs   rw   sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
cwell rw vdd 21f   $ p-well to deep n-well junction, estimate from 40 um2

* level shift from the cascode drain to the replica gate, 25 uA
xm7  vdd   cd    vcm  vcm  sky130_fd_pr__nfet_01v8     w=40 l=0.5  nf=8 ad=5.8   as=5.8   pd=42.32  ps=42.32   $ standard threshold keeps the replica cascode saturated fast and cold; wide, so xm4 keeps 50 mV slow and cold
xm8  vcm   nbias vss  vss  sky130_fd_pr__nfet_01v8     w=2  l=0.5       ad=0.58 as=0.58 pd=2.58 ps=2.58
cwell2 vcm vdd 40f  $ p-well to deep n-well junction, estimate from 80 um2

* replica tail, carries the replica and its well bias current and sets the stage-1 tail at 0.17 to 0.21 V
xr1   rs   r1   vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr2   r1   r2   vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr3   r2   r3   vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr4   r3   r4   vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr5   r4   r5   vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr6   r5   r6   vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr7   r6   r7   vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr8   r7   r8   vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr9   r8   r9   vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr10  r9   r10  vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr11  r10  r11  vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr12  r11  r12  vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr13  r12  r13  vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr14  r13  r14  vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xr15  r14  vss  vss sky130_fd_pr__res_high_po w=5.73 l=0.97

* replica well bias, as the stage-1 pair, so vcm falls with the pair threshold
xm9  rw    pbias vdd  vdd  sky130_fd_pr__pfet_01v8     w=80  l=1   nf=8  ad=11.6  as=11.6  pd=82.32  ps=82.32
xrw  rw    rs    vss sky130_fd_pr__res_high_po w=0.69 l=19.5

* stage-1 well bias, 50 uA
xm10 pw    pbias vdd  vdd  sky130_fd_pr__pfet_01v8     w=80  l=1   nf=8  ad=11.6  as=11.6  pd=82.32  ps=82.32

* stage-1 tail reference, 6 fingers against the tail's 320, with its degeneration
xm11 nref  pbias vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=1   nf=16 ad=23.2  as=23.2  pd=164.64 ps=164.64
xm12 nref  nref  sref vss  sky130_fd_pr__nfet_01v8     w=24  l=0.5 nf=6  ad=3.48  as=3.48  pd=25.74  ps=25.74   $ 1:53, for 4.2 mA, since the tail runs at 0.17 V against the diode's 0.7 V and reads about 12% under the ratio
xrd1 sref  rd1   vss sky130_fd_pr__res_high_po w=5.73 l=0.97                                           $ 256 ohm, not the 341 ohm of the ratio, which raises the stage-1 current about 9%
xrd2 rd1   vss   vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrn  nref  ntail vss sky130_fd_pr__res_high_po w=0.69 l=9.49                                           $ 5 kohm, with the tail gate capacitance it filters the reference noise

* loop compensation on the high-impedance cascode drain
xc1  cd  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire load estimate, removed once drawn
cw1 nbias vss 20f
cw2 vcm   vss 10f

.ends
