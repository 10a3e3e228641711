* ------------------------------------------------------------------
* tia_feedback.spice    switched triode feedback network
* ------------------------------------------------------------------
.subckt tia_feedback a b fb0 fb1 fb2 vdd vss

* feedback resistor, 1.43 kohm
xrf  a b vss sky130_fd_pr__res_high_po w=1.41 l=5.08

* feedback capacitor, 24.5 fF
xcf  a b sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5                                                   $ code 7 droops at 870 MHz above this, ff and hot, where its forward gain is lowest

* triode array in an isolated p-well tied to the output side
xs0  b fb0 a b sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38        $ unit sized for 42 dBohm at code 0 slow and cold, where the tail raises vcm and so cuts the gate drive
xs1a b fb1 a b sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xs1b b fb1 a b sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xs2a b fb2 a b sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xs2b b fb2 a b sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xs2c b fb2 a b sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xs2d b fb2 a b sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

.ends
