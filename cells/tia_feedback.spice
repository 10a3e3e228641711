* ------------------------------------------------------------------
* tia_feedback.spice    switched feedback units with their own zeros
* ------------------------------------------------------------------
.subckt tia_feedback a b fb0 fb1 fb2 vdd vss

* feedback resistor, 1.43 kohm
xrf  a b vss sky130_fd_pr__res_high_po w=1.41 l=5.08

* feedback capacitor, 23 fF
xcf  a b sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4                                                   $ 32 fF less the 22 fF that the seven off units leave across a and b, so code 7 keeps about 45 fF

* units, 670 ohm each at tt, one instance each for matching
* Poly carries 70 % of a unit, so the zero of each unit follows the code at
* every corner. The capacitor bypasses the poly only, and the switch stays in
* series above the zero to keep the bond-wire resonance damped at code 0.
xru0  a    x0   vss sky130_fd_pr__res_high_po w=2.85 l=2.84   $ 467 ohm
xcu0  a    x0   sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5                                          $ 150 fF, zero near 2.3 GHz
xsu0  b    fb0  x0   b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.74 as=1.16 pd=13.74 ps=9.16   $ 200 ohm at tt; the p-well sits on the output side
xru1a a    x1a  vss sky130_fd_pr__res_high_po w=2.85 l=2.84
xcu1a a    x1a  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xsu1a b    fb1  x1a  b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.74 as=1.16 pd=13.74 ps=9.16
xru1b a    x1b  vss sky130_fd_pr__res_high_po w=2.85 l=2.84
xcu1b a    x1b  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xsu1b b    fb1  x1b  b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.74 as=1.16 pd=13.74 ps=9.16
xru2a a    x2a  vss sky130_fd_pr__res_high_po w=2.85 l=2.84
xcu2a a    x2a  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xsu2a b    fb2  x2a  b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.74 as=1.16 pd=13.74 ps=9.16
xru2b a    x2b  vss sky130_fd_pr__res_high_po w=2.85 l=2.84
xcu2b a    x2b  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xsu2b b    fb2  x2b  b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.74 as=1.16 pd=13.74 ps=9.16
xru2c a    x2c  vss sky130_fd_pr__res_high_po w=2.85 l=2.84
xcu2c a    x2c  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xsu2c b    fb2  x2c  b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.74 as=1.16 pd=13.74 ps=9.16
xru2d a    x2d  vss sky130_fd_pr__res_high_po w=2.85 l=2.84
xcu2d a    x2d  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xsu2d b    fb2  x2d  b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.74 as=1.16 pd=13.74 ps=9.16

.ends
