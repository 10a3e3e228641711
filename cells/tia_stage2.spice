* ------------------------------------------------------------------
* tia_stage2.spice    degenerated second pair, tail set by the CM loop
* ------------------------------------------------------------------
.subckt tia_stage2 inp inn outp outn cmctl vdd vss

* pair
xm1a outn inp  sa   vss  sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.8 as=23.2 pd=8.7  ps=19.3
xm1b outp inn  sb   vss  sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.8 as=23.2 pd=8.7  ps=19.3

* degeneration, 24 ohm between the sources, bypassed above 3 GHz
xrs1 sa sb vss sky130_fd_pr__res_high_po w=5.73 l=0.36                                             $ gain near RL2/(12 ohm + 1/gm), a resistor ratio
xrs2 sa sb vss sky130_fd_pr__res_high_po w=5.73 l=0.36
xrs3 sa sb vss sky130_fd_pr__res_high_po w=5.73 l=0.36
xrs4 sa sb vss sky130_fd_pr__res_high_po w=5.73 l=0.36
xcs  sa sb sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                                    $ zero near 3 GHz, phase lead for the low codes

* tails, one a side so the degeneration carries no DC; the CM loop sets their current
xm2a sa   cmctl vss vss  sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=40 ad=29   as=30.5 pd=11.6 ps=22.2
xm2b sb   cmctl vss vss  sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=40 ad=29   as=30.5 pd=11.6 ps=22.2

* loads, 100 ohm to vdd
xrla vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=0.5                                          $ 100 ohm, not 120, so the stage-2 pole keeps code 6 flat
xrlb vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=0.5 

* escape from the high common-mode state
xm3a outn cmctl sa  vss  sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.6 pd=9.28 ps=19.9  $ off in operation; pulls the drains down when the pair is off and cmctl is high
xm3b outp cmctl sb  vss  sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.6 pd=9.28 ps=19.9

* wire load estimate, removed once drawn
cwa outn vss 10f
cwb outp vss 10f
cws sa   vss 10f
cwt sb   vss 10f

.ends
