lestia noise input-referred noise current, code 7, and a poly resistor check

.include $ROOT/cells/tia.spice
.param b0=1 b1=1 b2=1 n0=1 n1=1 n2=1 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0={vdd} tramp=1n chold=1e-18 iref_dc=100u
.include $ROOT/benches/frontend.inc
.option sparse

* amplifier and photocurrent
xdut inp inn outp outn c0 c1 c2 iref vdd 0 tia
ipd  pdk 0 dc 0 ac 1

* lone feedback-size poly resistor, on its own node
xrn  rside 0 0 sky130_fd_pr__res_high_po w=1.41 l=5.08
irn  0 rside dc 0 ac 1

.control
set num_threads=1
set appendwrite

* amplifier: density plot noise1, integrated noise2
noise v(outp,outn) ipd dec 20 10meg 2g
setplot noise1
write noise.raw

* resistor: density plot noise3, integrated noise4
noise v(rside) irn dec 20 10meg 2g
setplot noise3
write noise.raw

* resistor impedance at the same frequencies, 1 A into rside
save v(rside)
ac dec 20 10meg 2g
write noise.raw
.endc
.end
