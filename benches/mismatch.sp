lestia offset, transimpedance of every code and second harmonic of one mismatch sample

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

* output offset
op
write mismatch.raw

* transimpedance at 100 MHz, codes 0 to 6
setplot const
let code = 0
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
  ac lin 1 100meg 100meg
  write mismatch.raw
  let code = code + 1
end

* code 7, at 100 MHz and at the tone
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam n0 = 1
alterparam n1 = 1
alterparam n2 = 1
reset
ac lin 4 100meg 400meg
write mismatch.raw
let zt = mag(v(outp) - v(outn))

* one 400 MHz tone at 0.125 V peak differential
let current = 0.125 / zt[3]
alterparam amp = $&current
reset

* the record of the hd2 bench: 30 ns to settle, then four periods at a 20 ps step
tran 20p 40n 0 20p
write mismatch.raw
.endc
.end
