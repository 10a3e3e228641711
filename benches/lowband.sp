lestia low-band compression, harmonics and intermodulation at code 7

.include $ROOT/cells/tia.spice
.param b0=1 b1=1 b2=1 n0=1 n1=1 n2=1 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0={vdd} tramp=1n chold=1e-18 iref_dc=100u
.include $ROOT/benches/frontend.inc

* amplifier and photocurrent, two sources retuned between the runs
xdut inp inn outp outn c0 c1 c2 iref vdd 0 tia
ipda pdk 0 dc 0 ac 1 sin(0 1u 62.5meg)
ipdb pdk 0 dc 0 ac 0 sin(0 0 65meg)

.save v(inp) v(inn) v(outp) v(outn) @ipda[current] @ipdb[current]

.control
set num_threads=1
set appendwrite

* transimpedance at 55, 57.5, 60, 62.5 and 65 MHz
ac lin 5 55meg 65meg
write lowband1.raw
let zt = mag(v(outp) - v(outn))

* 0.125 V peak differential for each tone
* Kept as variables, because the vectors stay behind with the AC plot.
let current0 = 0.125 / zt[3]
let current1 = 0.125 / zt[0]
let current2 = 0.125 / zt[4]
set single = $&current0
set lower = $&current1
set upper = $&current2

* The windows start where tone levels and HD3 are within 0.01 dB, and IM3 within 0.05 dB, of runs to 400 and 800 ns.
* Steps of 100 ps read the figures of 20 ps steps within 0.02 dB, and HD2 near -61 dBc within 0.2 dB.
* Steps of 200 ps read those of 100 ps steps within 0.01 dB at tt.

* one tone, 80 ns to settle, then two periods
alter @ipda[sin] = [ 0 $single 62.5meg ]
tran 200p 112n 0 200p
write lowband1.raw

* two tones, 60 ns to settle, then 11 and 13 periods
alter @ipda[sin] = [ 0 $lower 55meg ]
alter @ipdb[sin] = [ 0 $upper 65meg ]
tran 200p 260n 0 200p
write lowband2.raw
.endc
.end
