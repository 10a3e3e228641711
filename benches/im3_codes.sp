lestia two-tone intermodulation at codes 4 to 6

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

* the codes that carry the rated output from -6 to +2 dBm, each at
* 0.125 V peak differential a tone, with the step and record of the im3 bench
let code = 4
while code < 7
  let bit2 = floor(code / 4)
  let bit1 = floor(code / 2) - 2 * bit2
  let bit0 = code - 2 * floor(code / 2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam n0 = $&bit0
  alterparam n1 = $&bit1
  alterparam n2 = $&bit2
  reset

  ac lin 11 400meg 410meg
  write im3_codes.raw
  let zt = mag(v(outp) - v(outn))
  let current1 = 0.125 / zt[0]
  let current2 = 0.125 / zt[10]
  alterparam amp1 = $&current1
  alterparam amp2 = $&current2
  reset

  tran 10p 120n 0 10p
  write im3_codes.raw
  let code = code + 1
end
.endc
.end
