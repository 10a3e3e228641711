* ------------------------------------------------------------------
* tia_follower.spice    output source followers
* ------------------------------------------------------------------
.subckt tia_follower inp inn outp outn nbias vdd vss

* followers, each in its own isolated p-well
xm1a vdd  inp  outp outp sky130_fd_pr__nfet_01v8_lvt w=800  l=0.15 nf=160 ad=116  as=117  pd=46.4 ps=57.3  $ 3 mA at 3.8 uA/um, the lowest VGS the stage-2 pole allows
xm1b vdd  inn  outn outn sky130_fd_pr__nfet_01v8_lvt w=800  l=0.15 nf=160 ad=116  as=117  pd=46.4 ps=57.3
cwella outp vdd 350f   $ p-well to deep n-well junction, estimate from 1050 um2
cwellb outn vdd 350f   $ p-well to deep n-well junction, estimate from 1050 um2

* sinks, 3 mA from 30 bias units
xm2a outp nbias vss vss  sky130_fd_pr__nfet_01v8 w=240 l=0.5  nf=60 ad=34.8 as=35.4 pd=17.4 ps=26.4
xm2b outn nbias vss vss  sky130_fd_pr__nfet_01v8 w=240 l=0.5  nf=60 ad=34.8 as=35.4 pd=17.4 ps=26.4

* wire load estimate, removed once drawn
cwa outp vss 15f
cwb outn vss 15f

.ends
