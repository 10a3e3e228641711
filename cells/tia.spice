* ------------------------------------------------------------------
* tia.spice    lestia top level
* ------------------------------------------------------------------
.subckt tia inp inn outp outn c0 c1 c2 iref vdd vss

xbias  iref nbias pbias ntail pwell vcm vdd vss                                      tia_bias
xdrv   c0 c1 c2 fb0 fb1 fb2 ld0 ld1 ld2 vdd vss                                      tia_driver
xcore  inp inn o2p o2n outp outn ld0 ld1 ld2 fb0 fb1 fb2 cmctl ntail pwell vdd vss   tia_core
xfol   o2p o2n outp outn nbias pbias vdd vss                                         tia_follower
xcmfb  outp outn vcm cmctl pbias vdd vss                                             tia_cmfb

.ends
