lestia bias_loop replica loop gain by Tian probe at the level-shift gate

.param b0=1 b1=1 b2=1 n0=1 n1=1 n2=1 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0={vdd} tramp=1n chold=1e-18 iref_dc=100u
.param acb=0 aib=0
.include $ROOT/benches/frontend.inc
.include $ROOT/benches/bias_loop.inc

* amplifier as in cells/tia.spice, the bias block opened at cd
xbias  iref nbias pbias ntail pwell vcm vdd 0 cd cdg   tia_bias_probe
xdrv   c0 c1 c2 fb0 fb1 fb2 ld0 ld1 ld2 vdd 0          tia_driver
xcore  inp inn o2p o2n outp outn ld0 ld1 ld2 fb0 fb1 fb2 cmctl ntail pwell vdd 0 tia_core
xfol   o2p o2n outp outn nbias pbias vdd 0             tia_follower
xcmfb  outp outn vcm cmctl pbias vdd 0                 tia_cmfb

* probe, + on the cascode drain
vprb   cd   cdg   dc 0 ac {acb}
iprb   0    cd    dc 0 ac {aib}

* photodiode at rest
ipd  pdk 0 dc 0

* saved by a netlist line, which outlasts every reset in the control block
.save v(cd) i(vprb)

.control
set num_threads=1
set appendwrite

* code 7: probe voltage, then probe current; the sweep runs to 50 GHz,
* because the phase comes within a few degrees of -180 only above 15 GHz
alterparam acb = 1
alterparam aib = 0
reset
ac dec 20 10k 50g
write bias_loop.raw

alterparam acb = 0
alterparam aib = 1
reset
ac dec 20 10k 50g
write bias_loop.raw
.endc
.end
