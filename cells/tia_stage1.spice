* ------------------------------------------------------------------
* tia_stage1.spice    input pair, cascodes and switched loads
* ------------------------------------------------------------------
.subckt tia_stage1 inp inn outp outn ld0 ld1 ld2 vdd vss

* input pair, isolated p-well, body on the common source
xm1a dn   inp  tail tail sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=64 ad=46.4 as=47.8 pd=18.6 ps=29.1   $ 2 mA at 6 uA/um keeps VGS low slow and cold
xm1b dp   inn  tail tail sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=64 ad=46.4 as=47.8 pd=18.6 ps=29.1
xwell tail vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=900 perim=130                         $ p-well to deep n-well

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

* loads, 190 ohm
xrla vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=0.4                                         $ sets the stage-1 pole near 2.5 GHz
xrlb vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=0.4

* switched loads, on while ld[k] is low
xp0a outn ld0 vdd vdd sky130_fd_pr__pfet_01v8 w=28  l=0.15 nf=8  ad=4.06 as=5.08 pd=2.32 ps=11.2     $ weights set for code-0 damping at ff_cold
xp0b outp ld0 vdd vdd sky130_fd_pr__pfet_01v8 w=28  l=0.15 nf=8  ad=4.06 as=5.08 pd=2.32 ps=11.2
xp1a outn ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=56  l=0.15 nf=16 ad=8.12 as=9.14 pd=4.64 ps=13.5
xp1b outp ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=56  l=0.15 nf=16 ad=8.12 as=9.14 pd=4.64 ps=13.5
xp2a outn ld2 vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.15 nf=32 ad=16.2 as=17.3 pd=9.28 ps=18.4
xp2b outp ld2 vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.15 nf=32 ad=16.2 as=17.3 pd=9.28 ps=18.4

* wire load estimate, removed once drawn
cwa outn vss 20f
cwb outp vss 20f
cwi inp  vss 15f
cwj inn  vss 15f

.ends
