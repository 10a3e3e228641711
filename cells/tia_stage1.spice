* ------------------------------------------------------------------
* tia_stage1.spice    input pair, cascodes and switched loads
* ------------------------------------------------------------------
.subckt tia_stage1 inp inn outp outn ld0 ld1 ld2 vdd vss

* input pair, isolated p-well, body on the common source
xm1a dn   inp  tail tail sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=64 ad=46.4 as=47.8 pd=18.6 ps=29.1   $ 2 mA at 6 uA/um keeps VGS low slow and cold
xm1b dp   inn  tail tail sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=64 ad=46.4 as=47.8 pd=18.6 ps=29.1
cwell tail vdd 290f   $ p-well to deep n-well junction, estimate from 900 um2

* cascodes
xm2a outn vdd  dn   vss  sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=64 ad=46.4 as=47.8 pd=18.6 ps=29.1   $ removes the Miller multiplication of the input Cgd
xm2b outp vdd  dp   vss  sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=64 ad=46.4 as=47.8 pd=18.6 ps=29.1

* tail, 16 ohm
xrt1 tail vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt2 tail vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt3 tail vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt4 tail vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt5 tail vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt6 tail vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt7 tail vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt8 tail vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97

* loads, 194 ohm
xrla vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=0.45                                         $ forward gain near 10 at code 7
xrlb vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=0.45

* switched loads, on while ld[k] is low, weights 8:10:16
xp0a outn ld0 vdd vdd sky130_fd_pr__pfet_01v8 w=24  l=0.15 nf=8  ad=3.48 as=4.35 pd=2.32 ps=8.9     $ 3 um fingers; bit 0 is heavy for code-6 flatness, the sum stays low so code 0 keeps a loop gain above 1
xp0b outp ld0 vdd vdd sky130_fd_pr__pfet_01v8 w=24  l=0.15 nf=8  ad=3.48 as=4.35 pd=2.32 ps=8.9
xp1a outn ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=30  l=0.15 nf=10 ad=4.35 as=5.22 pd=2.9  ps=9.48
xp1b outp ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=30  l=0.15 nf=10 ad=4.35 as=5.22 pd=2.9  ps=9.48
xp2a outn ld2 vdd vdd sky130_fd_pr__pfet_01v8 w=48  l=0.15 nf=16 ad=6.96 as=7.83 pd=4.64 ps=11.2
xp2b outp ld2 vdd vdd sky130_fd_pr__pfet_01v8 w=48  l=0.15 nf=16 ad=6.96 as=7.83 pd=4.64 ps=11.2

* wire load estimate, removed once drawn
cwa outn vss 20f
cwb outp vss 20f
cwi inp  vss 15f
cwj inn  vss 15f

.ends
