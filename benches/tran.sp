lestia transient transimpedance, code pins stepped 0 to 7

.include $ROOT/cells/tia.spice
.param b0=0 b1=0 b2=0 n0=0 n1=0 n2=0 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0={vdd} tramp=1n chold=1e-18 iref_dc=100u
.include $ROOT/benches/frontend.inc

* amplifier and 100 MHz photocurrent, about 0.1 Vpp at code 7
xdut inp inn outp outn c0 c1 c2 iref vdd 0 tia
ipd  pdk 0 dc 0 sin(0 38u 100meg)

.control
set num_threads=1
save v(outp) v(outn) @ipd[current]

* code pins, one code every 120 ns with 100 ps edges
let supply = @vdd[dc]
alter @vc0[pwl] = [ 0 0 120n 0 120.1n $&supply 240n $&supply 240.1n 0 360n 0 360.1n $&supply 480n $&supply 480.1n 0 600n 0 600.1n $&supply 720n $&supply 720.1n 0 840n 0 840.1n $&supply ]
alter @vc1[pwl] = [ 0 0 240n 0 240.1n $&supply 480n $&supply 480.1n 0 720n 0 720.1n $&supply ]
alter @vc2[pwl] = [ 0 0 480n 0 480.1n $&supply ]

tran 50p 960n 0 50p
write tran.raw
.endc
.end
