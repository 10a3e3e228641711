* ------------------------------------------------------------------
* tia.spice    lestia top level
* ------------------------------------------------------------------
.subckt tia inp inn outp outn c0 c1 c2 iref vdd vss

xbias  iref nbias pbias vcm vdd vss                    tia_bias
xdrv   c0 c1 c2 fb0 fb1 fb2 ld0 ld1 ld2 vdd vss        tia_driver
xs1    inp inn o1p o1n ld0 ld1 ld2 vdd vss             tia_stage1
xs2    o1p o1n o2p o2n cmctl vdd vss                   tia_stage2
xfol   o2p o2n outp outn nbias vdd vss                 tia_follower
xfbp   inp outn fb0 fb1 fb2 vdd vss                    tia_feedback
xfbn   inn outp fb0 fb1 fb2 vdd vss                    tia_feedback
xcmfb  outp outn vcm cmctl pbias vdd vss               tia_cmfb

.ends
