* ------------------------------------------------------------------
* tia_driver.spice    gain-code gate drivers
* ------------------------------------------------------------------
.subckt tia_driver c0 c1 c2 fb0 fb1 fb2 ld0 ld1 ld2 vdd vss

* bit 0
xn0a fb0 c0  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xp0a fb0 c0  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xn0b ld0 fb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xp0b ld0 fb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* bit 1
xn1a fb1 c1  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xp1a fb1 c1  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xn1b ld1 fb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xp1b ld1 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58

* bit 2
xn2a fb2 c2  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xp2a fb2 c2  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xn2b ld2 fb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58          $ drives 128 um of PMOS gate
xp2b ld2 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=8.58 ps=8.58

* wire load estimate, removed once drawn
cw0 ld0 vss 10f
cw1 ld1 vss 10f
cw2 ld2 vss 10f

.ends
