lestia operating point of every tail, mirror and stacked device, code 7

.include $ROOT/cells/tia.spice
.param b0=1 b1=1 b2=1 n0=1 n1=1 n2=1 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0={vdd} tramp=1n chold=1e-18 iref_dc=100u
.include $ROOT/benches/frontend.inc

* amplifier, no light
xdut inp inn outp outn c0 c1 c2 iref vdd 0 tia
ipd  pdk 0 dc 0

.control
set num_threads=1
op
.endc
.end
