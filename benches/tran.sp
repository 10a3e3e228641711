lestia transient transimpedance, code pins stepped 0 to 7, then 7 to 0 and 4 to 3

.include $ROOT/cells/tia.spice
.param b0=0 b1=0 b2=0 n0=0 n1=0 n2=0 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0={vdd} tramp=1n chold=1e-18 iref_dc=100u
.include $ROOT/benches/frontend.inc

* amplifier and 100 MHz photocurrent, about 0.1 Vpp at code 7
xdut inp inn outp outn c0 c1 c2 iref vdd 0 tia
ipd  pdk 0 dc 0 sin(0 38u 100meg)

.control
set num_threads=1
save v(outp) v(outn) @ipd[current]

* code pins, one code every 50 ns with 100 ps edges: 0 1 2 3 4 5 6 7 0 4 3
let supply = @vdd[dc]
alter @vc0[pwl] = [ 0 0 50n 0 50.1n $&supply 100n $&supply 100.1n 0 150n 0 150.1n $&supply 200n $&supply 200.1n 0 250n 0 250.1n $&supply 300n $&supply 300.1n 0 350n 0 350.1n $&supply 400n $&supply 400.1n 0 500n 0 500.1n $&supply ]
alter @vc1[pwl] = [ 0 0 100n 0 100.1n $&supply 200n $&supply 200.1n 0 300n 0 300.1n $&supply 400n $&supply 400.1n 0 500n 0 500.1n $&supply ]
alter @vc2[pwl] = [ 0 0 200n 0 200.1n $&supply 400n $&supply 400.1n 0 450n 0 450.1n $&supply 500n $&supply 500.1n 0 ]

* 200 ps cap: the gate edges, which needed a finer step, are read by the edge bench
tran 200p 550n 0 200p
write tran.raw
.endc
.end
