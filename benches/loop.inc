* ------------------------------------------------------------------
* loop.inc    lestia amplifier with Tian probes at the follower outputs
* ------------------------------------------------------------------
* Mirrors cells/tia.spice block for block and net for net, at the top
* level so v(xcmfb.dd) and the like still work; change the two together.
* The only difference: the followers drive fop and fon, and a zero-volt
* probe joins each to its output. After lestia.measure.tian_loop_gain the
* probe's + terminal faces the driving side (the follower) and the
* injection current flows from ground into that node. The deck sets
* acp, acn, aip, ain.

xbias  iref nbias pbias ntail pwell vcm vdd 0                      tia_bias
xdrv   c0 c1 c2 fb0 fb1 fb2 ld0 ld1 ld2 vdd 0          tia_driver
xcore  inp inn o2p o2n outp outn ld0 ld1 ld2 fb0 fb1 fb2 cmctl ntail pwell vdd 0 tia_core
xfol   o2p o2n fop fon nbias pbias vdd 0                     tia_follower
xcmfb  outp outn vcm cmctl pbias vdd 0                 tia_cmfb

* probes, + on the follower side
vprp   fop  outp  dc 0 ac {acp}
vprn   fon  outn  dc 0 ac {acn}
iinp   0    fop   dc 0 ac {aip}
iinn   0    fon   dc 0 ac {ain}
