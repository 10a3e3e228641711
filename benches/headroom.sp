lestia headroom 10 MHz differential loop gain as the supply falls, code 7

.param b0=1 b1=1 b2=1 n0=1 n1=1 n2=1 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0={vdd} tramp=1n chold=1e-18 iref_dc=100u
.param acp=0 acn=0 aip=0 ain=0
.include $ROOT/benches/frontend.inc
.include $ROOT/benches/loop.inc

* photodiode at rest
ipd  pdk 0 dc 0

* saved by a netlist line, which outlasts every reset in the control block
.save v(vdd) v(fop) v(fon) i(vprp) i(vprn) v(outp) v(outn) v(vcm) v(cmctl)

.control
set num_threads=1
set appendwrite

* corner supply, from the deck's own operating point
op
let vcorner = v(vdd)
set vnom = "$&vcorner"
echo "headroom: corner supply $vnom V"

* 41 steps of 10 mV; each an operating point and the two DM Tian runs
* (the counter lives in the const plot, which outlasts every analysis)
setplot const
let k = 0
while k < 41
  let vstep = $vnom - 0.01 * k
  alterparam vdd = $&vstep
  alterparam acp = 0
  alterparam acn = 0
  alterparam aip = 0
  alterparam ain = 0
  reset
  op
  echo "headroom: step $&k supply $&v(vdd) V"
  write headroom.raw

  alterparam acp = 1
  alterparam acn = -1
  reset
  ac dec 20 5meg 20meg
  write headroom.raw

  alterparam acp = 0
  alterparam acn = 0
  alterparam aip = 1
  alterparam ain = -1
  reset
  ac dec 20 5meg 20meg
  write headroom.raw

  let k = k + 1
end
.endc
.end
