* ------------------------------------------------------------------
* tia_stage2.spice    degenerated second pair, tail set by the CM loop
* ------------------------------------------------------------------
.subckt tia_stage2 inp inn outp outn cmctl vdd vss

* pair
xm1a outn inp  sa   vss  sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=21.75 pd=158.7  ps=158.7   $ 2.3 to 7.7 mA a side from ss_cold to ff_cold
xm1b outp inn  sb   vss  sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=21.75 pd=158.7  ps=158.7

* degeneration, 24 ohm between the sources, bypassed near 8 GHz
xrs1 sa sb vss sky130_fd_pr__res_high_po w=5.73 l=1.18                                             $ gain near RL2/(12 ohm + 1/gm). Six of l=1.18 replace four of l=0.36, too short for Magic's DRC
xrs2 sb sa vss sky130_fd_pr__res_high_po w=5.73 l=1.18
xrs3 sa sb vss sky130_fd_pr__res_high_po w=5.73 l=1.18
xrs4 sb sa vss sky130_fd_pr__res_high_po w=5.73 l=1.18
xrs5 sa sb vss sky130_fd_pr__res_high_po w=5.73 l=1.18
xrs6 sb sa vss sky130_fd_pr__res_high_po w=5.73 l=1.18
xcs  sa sb sky130_fd_pr__cap_mim_m3_1 w=20.0 l=20.0                                                    $ 0.8 pF, zero near 8 GHz; at 3.2 pF it lifted the forward gain over 2 GHz and codes 1 to 5 peaked slow and cold

* tails, set by the common-mode loop, one a side so the degeneration carries no DC
xm2a sa   cmctl vss vss  sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=40 ad=29    as=29    pd=211.6  ps=211.6   $ short and narrow: their Cgd into cmctl closes a positive CM path through stage 1
xm2b sb   cmctl vss vss  sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=40 ad=29    as=29    pd=211.6  ps=211.6

* loads to vdd
xrla vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=0.51                                         $ 100 ohm, not 120, for the stage-2 pole; the drop is set by the headroom. l=0.51, not 0.5, for Magic's DRC
xrlb vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* escape from the high common-mode state
* Off in operation (gate at cmctl, source at the pair source, under 10 uA slow
* and hot). With stage 2 off they hold the outputs near vcm at a gate voltage
* below the tail threshold, so the tails stay saturated and the pair takes
* over without a common-mode oscillation. Standard-threshold devices here let
* the tails fall into triode, and the loop through stage 1 then rang at
* about 38 MHz until cmctl recovered.
xm3a outn cmctl sa  vss  sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2  as=23.2  pd=169.28 ps=169.28
xm3b outp cmctl sb  vss  sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2  as=23.2  pd=169.28 ps=169.28

.ends
