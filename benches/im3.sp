lestia two-tone intermodulation at code 7

.include $ROOT/cells/tia.spice
.param b0=1 b1=1 b2=1 n0=1 n1=1 n2=1 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0={vdd} tramp=1n chold=1e-18 iref_dc=100u
.param amp1=1u amp2=1u
.include $ROOT/benches/frontend.inc

* amplifier and two-tone photocurrent
xdut inp inn outp outn c0 c1 c2 iref vdd 0 tia
ipd1 pdk 0 dc 0 ac 1 sin(0 {amp1} 400meg)
ipd2 pdk 0 dc 0 ac 0 sin(0 {amp2} 410meg)

* saved by a netlist line, which outlasts every reset in the control block
.save v(outp) v(outn)

.control
set num_threads=1
set appendwrite

* transimpedance at both tones
ac lin 11 400meg 410meg
write im3.raw
let zt = mag(v(outp) - v(outn))

* 0.125 V peak differential for each tone
let current1 = 0.125 / zt[0]
let current2 = 0.125 / zt[10]
alterparam amp1 = $&current1
alterparam amp2 = $&current2
reset

* 20 ns to settle, then 40 and 41 periods. A 10 ps step reads IM3 within
* 0.1 dB of a 5 ps step at tt and ss_cold; 20 ps is 0.33 dB off at tt.
tran 10p 120n 0 10p
write im3.raw
.endc
.end
