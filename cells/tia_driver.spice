* ------------------------------------------------------------------
* tia_driver.spice    gain-code gate drivers, break before make
* ------------------------------------------------------------------
.subckt tia_driver c0 c1 c2 fb0 fb1 fb2 ld0 ld1 ld2 vdd vss

* Each switch gate rises only after its load gate has fallen, and each
* load gate rises only after its switch gate has fallen, because a switch
* that is on while its load is off leaves the loop unstable.

* bit 0, inverted pin
xn0a  cb0     c0      vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xp0a  cb0     c0      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=1.58  ps=1.58

* bit 0, switch gate
xn0b  fbnor0  c0      vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xn0c  fbnor0  ld0     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08   $ waits for the load gate
xp0b  fbs0    c0      vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58
xp0c  fbnor0  ld0     fbs0  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58
xn0d  fbbuf0  fbnor0  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xp0d  fbbuf0  fbnor0  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=1.58  ps=1.58
xn0e  fb0     fbbuf0  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=1.58  ps=1.58
xp0e  fb0     fbbuf0  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58

* bit 0, load gate
xn0f  ldnor0  cb0     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xn0g  ldnor0  fb0     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08   $ waits for the switch gate
xp0f  lds0    cb0     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58
xp0g  ldnor0  fb0     lds0  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58
xn0h  ldbuf0  ldnor0  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xp0h  ldbuf0  ldnor0  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=1.58  ps=1.58
xn0i  ld0     ldbuf0  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=1.58  ps=1.58
xp0i  ld0     ldbuf0  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58

* bit 1, inverted pin
xn1a  cb1     c1      vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xp1a  cb1     c1      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=1.58  ps=1.58

* bit 1, switch gate
xn1b  fbnor1  c1      vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xn1c  fbnor1  ld1     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xp1b  fbs1    c1      vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58
xp1c  fbnor1  ld1     fbs1  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58
xn1d  fbbuf1  fbnor1  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xp1d  fbbuf1  fbnor1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=1.58  ps=1.58
xn1e  fb1     fbbuf1  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=1.58  ps=1.58
xp1e  fb1     fbbuf1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58

* bit 1, load gate
xn1f  ldnor1  cb1     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xn1g  ldnor1  fb1     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xp1f  lds1    cb1     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58
xp1g  ldnor1  fb1     lds1  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58
xn1h  ldbuf1  ldnor1  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xp1h  ldbuf1  ldnor1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=1.58  ps=1.58
xn1i  ld1     ldbuf1  vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58
xp1i  ld1     ldbuf1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=4.58  ps=4.58

* bit 2, inverted pin
xn2a  cb2     c2      vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xp2a  cb2     c2      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=1.58  ps=1.58

* bit 2, switch gate
xn2b  fbnor2  c2      vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xn2c  fbnor2  ld2     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xp2b  fbs2    c2      vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58
xp2c  fbnor2  ld2     fbs2  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58
xn2d  fbbuf2  fbnor2  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xp2d  fbbuf2  fbnor2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=1.58  ps=1.58
xn2e  fb2     fbbuf2  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=1.58  ps=1.58
xp2e  fb2     fbbuf2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58

* bit 2, load gate
xn2f  ldnor2  cb2     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xn2g  ldnor2  fb2     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.08  ps=1.08
xp2f  lds2    cb2     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58
xp2g  ldnor2  fb2     lds2  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58
xn2h  ldbuf2  ldnor2  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=1.58  ps=1.58
xp2h  ldbuf2  ldnor2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=2.58  ps=2.58
xn2i  ld2     ldbuf2  vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=4.58  ps=4.58   $ drives 128 um of PMOS gate
xp2i  ld2     ldbuf2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=8.58  ps=8.58

* wire load estimate, removed once drawn
cw0 ld0 vss 10f
cw1 ld1 vss 10f
cw2 ld2 vss 10f

.ends
