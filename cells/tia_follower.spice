* ------------------------------------------------------------------
* tia_follower.spice    output source followers
* ------------------------------------------------------------------
.subckt tia_follower inp inn outp outn nbias pbias vdd vss

* followers, each in its own isolated p-well
xm1a vdd  inp  outp wp   sky130_fd_pr__nfet_01v8_lvt w=800  l=0.15 nf=160 ad=116   as=116   pd=846.4  ps=846.4   $ 4.5 mA at 5.6 uA/um; wide for a low VGS, as the stage-2 pole allows
xm1b vdd  inn  outn wn   sky130_fd_pr__nfet_01v8_lvt w=800  l=0.15 nf=160 ad=116   as=116   pd=846.4  ps=846.4
cwella wp vdd 350f   $ p-well to deep n-well junction, estimate from 1050 um2
cwellb wn vdd 350f   $ p-well to deep n-well junction, estimate from 1050 um2

* well bias, 50 uA into 10 kohm a side
xm3a wp   pbias vdd  vdd  sky130_fd_pr__pfet_01v8     w=80  l=1   nf=8  ad=11.6  as=11.6  pd=82.32  ps=82.32
xm3b wn   pbias vdd  vdd  sky130_fd_pr__pfet_01v8     w=80  l=1   nf=8  ad=11.6  as=11.6  pd=82.32  ps=82.32
xrwa wp   outp vss sky130_fd_pr__res_high_po w=0.69 l=19.5                                     $ 0.5 V gives the stage-2 loads about 60 mV more drop slow and cold
xrwb wn   outn vss sky130_fd_pr__res_high_po w=0.69 l=19.5
xcwa wp   outp sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                           $ the well follows the source at RF, so the body stays bootstrapped
xcwb wn   outn sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* sinks, 4.5 mA from 45 bias units
xm2a outp nbias vss vss  sky130_fd_pr__nfet_01v8 w=360 l=0.5  nf=90 ad=52.2  as=52.2  pd=386.1  ps=386.1   $ the photodiode side also sinks the photocurrent, 1.9 mA peak for two rated tones at code 4, and at 3 mA its follower fell to 0.3 mA at the crest
xm2b outn nbias vss vss  sky130_fd_pr__nfet_01v8 w=360 l=0.5  nf=90 ad=52.2  as=52.2  pd=386.1  ps=386.1

* wire load estimate, removed once drawn
cwa outp vss 15f
cwb outn vss 15f

.ends
