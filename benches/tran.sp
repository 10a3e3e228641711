lestia transient transimpedance, code pins stepped 0 to 7, then 7 to 0 and 4 to 3

.include $ROOT/cells/tia.spice
.param b0=0 b1=0 b2=0 n0=0 n1=0 n2=0 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0={vdd} tramp=1n chold=1e-18 iref_dc=100u
.include $ROOT/benches/frontend.inc

* amplifier and 100 MHz photocurrent, about 0.1 Vpp at code 7
xdut inp inn outp outn c0 c1 c2 iref vdd 0 tia
ipd  pdk 0 dc 0 sin(0 38u 100meg)

.control
set num_threads=1
save v(outp) v(outn) v(vdd) @ipd[current]
save v(xdut.fb0) v(xdut.fb1) v(xdut.fb2) v(xdut.ld0) v(xdut.ld1) v(xdut.ld2)

* code pins, one code every 80 ns with 100 ps edges: 0 1 2 3 4 5 6 7 0 4 3
let supply = @vdd[dc]
alter @vc0[pwl] = [ 0 0 80n 0 80.1n $&supply 160n $&supply 160.1n 0 240n 0 240.1n $&supply 320n $&supply 320.1n 0 400n 0 400.1n $&supply 480n $&supply 480.1n 0 560n 0 560.1n $&supply 640n $&supply 640.1n 0 800n 0 800.1n $&supply ]
alter @vc1[pwl] = [ 0 0 160n 0 160.1n $&supply 320n $&supply 320.1n 0 480n 0 480.1n $&supply 640n $&supply 640.1n 0 800n 0 800.1n $&supply ]
alter @vc2[pwl] = [ 0 0 320n 0 320.1n $&supply 640n $&supply 640.1n 0 720n 0 720.1n $&supply 800n $&supply 800.1n 0 ]

tran 50p 880n 0 50p
write tran.raw
.endc
.end
