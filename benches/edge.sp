lestia gate edge order, code pins stepped as in the tran bench with short holds

.include $ROOT/cells/tia.spice
.param b0=0 b1=0 b2=0 n0=0 n1=0 n2=0 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0={vdd} tramp=1n chold=1e-18 iref_dc=100u
.include $ROOT/benches/frontend.inc

* amplifier and the tran bench's 100 MHz photocurrent
xdut inp inn outp outn c0 c1 c2 iref vdd 0 tia
ipd  pdk 0 dc 0 sin(0 38u 100meg)

.control
set num_threads=1
save v(vdd) v(xdut.fb0) v(xdut.fb1) v(xdut.fb2) v(xdut.ld0) v(xdut.ld1) v(xdut.ld2)

* code pins, one code every 3 ns with 100 ps edges: 0 1 2 3 4 5 6 7 0 4 3
let supply = @vdd[dc]
alter @vc0[pwl] = [ 0 0 3n 0 3.1n $&supply 6n $&supply 6.1n 0 9n 0 9.1n $&supply 12n $&supply 12.1n 0 15n 0 15.1n $&supply 18n $&supply 18.1n 0 21n 0 21.1n $&supply 24n $&supply 24.1n 0 30n 0 30.1n $&supply ]
alter @vc1[pwl] = [ 0 0 6n 0 6.1n $&supply 12n $&supply 12.1n 0 18n 0 18.1n $&supply 24n $&supply 24.1n 0 30n 0 30.1n $&supply ]
alter @vc2[pwl] = [ 0 0 12n 0 12.1n $&supply 24n $&supply 24.1n 0 27n 0 27.1n $&supply 30n $&supply 30.1n 0 ]

tran 100p 33n 0 100p
write edge.raw
.endc
.end
