lestia second harmonic at code 7

.include $ROOT/cells/tia.spice
.param b0=1 b1=1 b2=1 n0=1 n1=1 n2=1 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0={vdd} tramp=1n chold=1e-18 iref_dc=100u
.param amp=1u
.include $ROOT/benches/frontend.inc

* amplifier and photocurrent
xdut inp inn outp outn c0 c1 c2 iref vdd 0 tia
ipd  pdk 0 dc 0 ac 1 sin(0 {amp} 400meg)

* saved by a netlist line, which outlasts every reset in the control block
.save v(outp) v(outn)

.control
set num_threads=1
set appendwrite

* transimpedance at the tone
ac lin 1 400meg 400meg
write hd2.raw
let zt = mag(v(outp) - v(outn))

* 0.125 V peak differential
let current = 0.125 / zt
alterparam amp = $&current
reset

* 30 ns to settle, then four periods. A 20 ps step reads the first two
* mismatch samples within 0.02 dB of a 5 ps step.
tran 20p 40n 0 20p
write hd2.raw
.endc
.end
