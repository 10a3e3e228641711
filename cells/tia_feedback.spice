* ------------------------------------------------------------------
* tia_feedback.spice    switched feedback units with their own zeros
* ------------------------------------------------------------------
.subckt tia_feedback a b fb0 fb1 fb2 vdd vss

* feedback resistor, 1.43 kohm
xrf  a b vss sky130_fd_pr__res_high_po w=1.41 l=5.08

* feedback capacitor, about 10 fF
xcf  a b sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2                                                   $ the off units and their wiring add about 30 fF when drawn; 3.4 um left code 7 1.14 dB down at 870 MHz slow and hot, 2.0 um 0.75 dB up slow and cold

* units, 670 ohm each at tt, one instance each for matching
* Poly carries 70 % of a unit, so a unit's resistance moves little with the
* transistor corner. Its time constant, poly times MIM, rises with both at the
* high passive corner, so the capacitors are centred between the in-band droop
* fast and hot with high-value passives and the rise slow with low-value
* ones. The capacitor bypasses the poly only, and the switch stays in
* series above the zero to keep the bond-wire resonance damped at code 0.
* The switch sits on the input side, where the swing is small: with its
* source on the poly side, IM3 at code 5 was 3 dB worse.
xru0  x0   b    vss sky130_fd_pr__res_high_po w=2.85 l=2.84   $ 467 ohm
xcu0  x0   b    sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25                                        $ 83 fF, zero near 4.1 GHz; bit 0 alone damps code 6, which rises first slow and cold
xsu0  x0   fb0  a    b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.74 as=1.16 pd=13.74 ps=9.16   $ 200 ohm at tt; the p-well sits on the output side as before
xru1a x1a  b    vss sky130_fd_pr__res_high_po w=2.85 l=2.84
xcu1a x1a  b    sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75                                        $ 96 fF, zero near 3.5 GHz; code 5 rises first slow with low-value passives
xsu1a x1a  fb1  a    b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.74 as=1.16 pd=13.74 ps=9.16
xru1b x1b  b    vss sky130_fd_pr__res_high_po w=2.85 l=2.84
xcu1b x1b  b    sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xsu1b x1b  fb1  a    b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.74 as=1.16 pd=13.74 ps=9.16

xru2a x2a  b    vss sky130_fd_pr__res_high_po w=2.85 l=2.84
xcu2a x2a  b    sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5                                          $ 118 fF, zero near 2.9 GHz; 150 fF drooped 1.1 dB fast and hot with high-value passives
xsu2a x2a  fb2  a    b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.74 as=1.16 pd=13.74 ps=9.16
xru2b x2b  b    vss sky130_fd_pr__res_high_po w=2.85 l=2.84
xcu2b x2b  b    sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xsu2b x2b  fb2  a    b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.74 as=1.16 pd=13.74 ps=9.16
xru2c x2c  b    vss sky130_fd_pr__res_high_po w=2.85 l=2.84
xcu2c x2c  b    sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xsu2c x2c  fb2  a    b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.74 as=1.16 pd=13.74 ps=9.16
xru2d x2d  b    vss sky130_fd_pr__res_high_po w=2.85 l=2.84
xcu2d x2d  b    sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xsu2d x2d  fb2  a    b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.74 as=1.16 pd=13.74 ps=9.16

.ends
