* ------------------------------------------------------------------
* tia_follower.spice    output source followers
* ------------------------------------------------------------------
.subckt tia_follower inp inn outp outn nbias vdd vss

* followers, each in its own isolated p-well
xm1a vdd  inp  outp outp sky130_fd_pr__nfet_01v8_lvt w=540 l=0.15 nf=108 ad=78.3 as=79.8 pd=31.3 ps=41.9 $ 4 mA at 7 uA/um, the lowest VGS that keeps Cgd near 0.25 pF
xm1b vdd  inn  outn outn sky130_fd_pr__nfet_01v8_lvt w=540 l=0.15 nf=108 ad=78.3 as=79.8 pd=31.3 ps=41.9
cwella outp vdd 230f   $ p-well to deep n-well junction, estimate from 700 um2
cwellb outn vdd 230f   $ p-well to deep n-well junction, estimate from 700 um2

* sinks, 4 mA from 40 bias units
xm2a outp nbias vss vss  sky130_fd_pr__nfet_01v8 w=80  l=0.5  nf=40 ad=11.6 as=12.2 pd=11.6 ps=16.2
xm2b outn nbias vss vss  sky130_fd_pr__nfet_01v8 w=80  l=0.5  nf=40 ad=11.6 as=12.2 pd=11.6 ps=16.2

* wire load estimate, removed once drawn
cwa outp vss 15f
cwb outn vss 15f

.ends
