* ------------------------------------------------------------------
* tia_stage1.spice    input pair, cascodes and switched loads
* ------------------------------------------------------------------
.subckt tia_stage1 inp inn outp outn ld0 ld1 ld2 ntail pw vdd vss

* input pair, isolated p-well 0.5 V above the tail
xm1a dn   ga   tail pw   sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=64 ad=46.4  as=46.4  pd=338.56 ps=338.56  $ 2 mA at 6 uA/um keeps VGS low slow and cold
xm1b dp   gb   tail pw   sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=64 ad=46.4  as=46.4  pd=338.56 ps=338.56

* gate resistors, 25 ohm a side
xrga0 inp ga vss sky130_fd_pr__res_high_po w=5.73 l=0.51                                       $ damp the bond wire with the photodiode and input capacitance near 8.7 GHz, where the pair over a capacitive tail shows a negative input resistance in common mode
xrga1 inp ga vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrga2 inp ga vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrga3 inp ga vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrgb0 inn gb vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrgb1 inn gb vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrgb2 inn gb vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrgb3 inn gb vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* cascodes
xm2a outn vdd  dn   vss  sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=64 ad=46.4  as=46.4  pd=338.56 ps=338.56  $ removes the Miller multiplication of the input Cgd
xm2b outp vdd  dp   vss  sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=64 ad=46.4  as=46.4  pd=338.56 ps=338.56

* tail source, 53 reference units, 4 um fingers as the bias block's unit
xmt  tail ntail ts   vss  sky130_fd_pr__nfet_01v8     w=1280 l=0.5 nf=320 ad=185.6 as=185.6 pd=1372.8 ps=1372.8  $ wide for a low saturation voltage; the tail sits only 0.2 V up slow and cold
xcnt ntail vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                            $ holds the gate against the drain-gate coupling, which sets the tail impedance

* degeneration, 6.4 ohm
xrt1 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt2 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt3 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt4 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt5 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt6 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt7 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt8 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt9 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt10 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt11 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt12 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt13 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt14 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt15 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt16 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt17 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt18 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt19 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97
xrt20 ts vss vss sky130_fd_pr__res_high_po w=5.73 l=0.97

* well bias, 50 uA from the bias block into 10 kohm
xrw  pw   tail vss sky130_fd_pr__res_high_po w=0.69 l=19.5                                       $ 0.5 V lowers the pair threshold by about 60 mV slow and cold; low, so junction current hot takes little of it
xcw  pw   tail sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                              $ the well follows the tail at RF, or the body transconductance would load the tail

* loads, 194 ohm
xrla vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.15                                         $ forward gain near 10 at code 7. Was w=2.85 l=0.45, too short for Magic's DRC
xrlb vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.15

* switched loads, on while ld[k] is low, 2 um fingers 16:25:39
xp0a outn ld0 vdd vdd sky130_fd_pr__pfet_01v8 w=32  l=0.15 nf=16 ad=4.64  as=4.64  pd=36.64  ps=36.64   $ bit 2 heaviest for code-3 flatness slow; the sum is held so code 0 keeps loop gain at ff_cold
xp0b outp ld0 vdd vdd sky130_fd_pr__pfet_01v8 w=32  l=0.15 nf=16 ad=4.64  as=4.64  pd=36.64  ps=36.64
xp1a outn ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=50  l=0.15 nf=25 ad=7.25  as=7.25  pd=57.25  ps=57.25
xp1b outp ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=50  l=0.15 nf=25 ad=7.25  as=7.25  pd=57.25  ps=57.25
xp2a outn ld2 vdd vdd sky130_fd_pr__pfet_01v8 w=78  l=0.15 nf=39 ad=11.31 as=11.31 pd=89.31  ps=89.31
xp2b outp ld2 vdd vdd sky130_fd_pr__pfet_01v8 w=78  l=0.15 nf=39 ad=11.31 as=11.31 pd=89.31  ps=89.31

.ends
