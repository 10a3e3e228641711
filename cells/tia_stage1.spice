* ------------------------------------------------------------------
* tia_stage1.spice    input pair, cascodes and switched loads
* ------------------------------------------------------------------
.subckt tia_stage1 inp inn outp outn ld0 ld1 ld2 vdd vss

* input pair, isolated p-well, body on the common source
xm1a dn   inp  tail tail sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=64 ad=46.4 as=47.8 pd=18.6 ps=29.1   $ 2 mA at 6 uA/um keeps VGS low slow and cold
xm1b dp   inn  tail tail sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=64 ad=46.4 as=47.8 pd=18.6 ps=29.1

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
xrla vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.15                                         $ forward gain near 10 at code 7. Was w=2.85 l=0.45, too short for Magic's DRC
xrlb vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.15

* switched loads, on while ld[k] is low, 2 um fingers 16:25:38
xp0a outn ld0 vdd vdd sky130_fd_pr__pfet_01v8 w=32  l=0.15 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22     $ bit 2 heaviest for code-3 flatness slow; the sum is held so code 0 keeps loop gain at ff_cold
xp0b outp ld0 vdd vdd sky130_fd_pr__pfet_01v8 w=32  l=0.15 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xp1a outn ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=50  l=0.15 nf=25 ad=6.96 as=7.54 pd=6.96 ps=11.5
xp1b outp ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=50  l=0.15 nf=25 ad=6.96 as=7.54 pd=6.96 ps=11.5
xp2a outn ld2 vdd vdd sky130_fd_pr__pfet_01v8 w=76  l=0.15 nf=38 ad=11 as=11.6 pd=11 ps=15.6
xp2b outp ld2 vdd vdd sky130_fd_pr__pfet_01v8 w=76  l=0.15 nf=38 ad=11 as=11.6 pd=11 ps=15.6

.ends
