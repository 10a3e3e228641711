* ------------------------------------------------------------------
* tia_cmfb.spice    output common-mode amplifier
* ------------------------------------------------------------------
.subckt tia_cmfb outp outn vcm cmctl pbias vdd vss

* sense, 5 kohm each
xr1  outp sense vss sky130_fd_pr__res_high_po w=0.69 l=9.49
xr2  outn sense vss sky130_fd_pr__res_high_po w=0.69 l=9.49

* tail, a quarter PMOS unit
xm3  tail  pbias vdd  vdd  sky130_fd_pr__pfet_01v8     w=40 l=1    nf=4 ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 25 uA, a low pair gm keeps the loop crossover under the input-network pole at code 7

* pair, body on the tail in its own n-well
xm1  dd    sense tail tail sky130_fd_pr__pfet_01v8_lvt w=112 l=1   nf=16 ad=16.24 as=16.24 pd=116.64 ps=116.64  $ PMOS for a tail well above the common mode; wide and without body effect, so the tail keeps 50 mV slow and cold
xm2  cmctl vcm   tail tail sky130_fd_pr__pfet_01v8_lvt w=112 l=1   nf=16 ad=16.24 as=16.24 pd=116.64 ps=116.64

* mirror load, its gate near the working cmctl so the pair drains match
xm4  dd    dd    vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=1         ad=0.29 as=0.29 pd=1.58 ps=1.58
xm5  cmctl dd    vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=1         ad=0.29 as=0.29 pd=1.58 ps=1.58

* loop compensation
xcc  cmctl vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60                                              $ 7 pF, large so the tail Cgd cannot move cmctl during recovery from the high state

* wire load estimate, removed once drawn
cw1 cmctl vss 20f
cw2 sense vss 10f

.ends
