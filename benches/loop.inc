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

xbias  iref nbias pbias vcm vdd 0                      tia_bias
xdrv   c0 c1 c2 fb0 fb1 fb2 ld0 ld1 ld2 vdd 0          tia_driver
xs1    inp inn o1p o1n ld0 ld1 ld2 vdd 0               tia_stage1
xs2    o1p o1n o2p o2n cmctl vdd 0                     tia_stage2
xfol   o2p o2n fop fon nbias vdd 0                     tia_follower
xfbp   inp outn fb0 fb1 fb2 vdd 0                      tia_feedback
xfbn   inn outp fb0 fb1 fb2 vdd 0                      tia_feedback
xcmfb  outp outn vcm cmctl pbias vdd 0                 tia_cmfb

* probes, + on the follower side
vprp   fop  outp  dc 0 ac {acp}
vprn   fon  outn  dc 0 ac {acn}
iinp   0    fop   dc 0 ac {aip}
iinn   0    fon   dc 0 ac {ain}
