lestia ac response at every code

.include $ROOT/cells/tia.spice
.param b0=1 b1=1 b2=1 n0=1 n1=1 n2=1 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0={vdd} tramp=1n chold=1e-18 iref_dc=100u
.include $ROOT/benches/frontend.inc

* amplifier and photocurrent
xdut inp inn outp outn c0 c1 c2 iref vdd 0 tia
ipd  pdk 0 dc 0 ac 1

* saved by a netlist line, which outlasts every reset in the control block
.save v(outp) v(outn) v(inp) i(vinp)

.control
set num_threads=1
set appendwrite

* response, codes 0 to 7
let code = 0
while code < 8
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
  ac dec 40 10meg 6.5g
  write ac.raw
  let code = code + 1
end

* input capacitance, code 7, outputs at AC ground
alterparam chold = 1
reset
ac lin 3 400meg 600meg
write ac.raw
.endc
.end
