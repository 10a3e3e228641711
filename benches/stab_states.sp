lestia stab with the load and switch gates driven apart, every gate state

.param b0=1 b1=1 b2=1 n0=1 n1=1 n2=1 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0={vdd} tramp=1n chold=1e-18 iref_dc=100u
.param acp=0 acn=0 aip=0 ain=0
.param l0=1 l1=1 l2=1 s0=1 s1=1 s2=1
.include $ROOT/benches/frontend.inc

* amplifier as in benches/loop.inc, without the driver; change the two together
xbias  iref nbias pbias ntail pwell vcm vdd 0                      tia_bias
xcore  inp inn o2p o2n outp outn ld0 ld1 ld2 fb0 fb1 fb2 cmctl ntail pwell vdd 0 tia_core
xfol   o2p o2n fop fon nbias pbias vdd 0                     tia_follower
xcmfb  outp outn vcm cmctl pbias vdd 0                 tia_cmfb

* probes, + on the follower side
vprp   fop  outp  dc 0 ac {acp}
vprn   fon  outn  dc 0 ac {acn}
iinp   0    fop   dc 0 ac {aip}
iinn   0    fon   dc 0 ac {ain}

* gates, load off while l is 1, switch off while s is 1
vld0   ld0  0     {vdd*l0}
vld1   ld1  0     {vdd*l1}
vld2   ld2  0     {vdd*l2}
vfb0   fb0  0     {vdd*(1-s0)}
vfb1   fb1  0     {vdd*(1-s1)}
vfb2   fb2  0     {vdd*(1-s2)}

* photodiode at rest
ipd  pdk 0 dc 0

* saved by a netlist line, which outlasts every reset in the control block
.save v(vdd) v(fop) v(fon) i(vprp) i(vprn) v(ld0) v(ld1) v(ld2) v(fb0) v(fb1) v(fb2)

.control
set num_threads=1
set appendwrite

* gate states as load code and switch code: the eight codes, every state
* the break-before-make driver allows, then switches on over loads at 7
compose loads    values 0 1 2 3 4 5 6 7 0 0 0 1 2 0 0 1 4 0 2 4 0 1 2 3 4 5 6 7 7 7
compose switches values 0 1 2 3 4 5 6 7 1 2 3 3 3 4 5 5 5 6 6 6 7 7 7 7 7 7 7 6 3 0

* one operating point and four runs a state: DM voltage, DM current, CM voltage, CM current
let state = 0
while state < length(loads)
  let loadcode = loads[state]
  let switchcode = switches[state]
  let lbit2 = floor(loadcode / 4)
  let lbit1 = floor(loadcode / 2) - 2 * lbit2
  let lbit0 = loadcode - 2 * floor(loadcode / 2)
  let sbit2 = floor(switchcode / 4)
  let sbit1 = floor(switchcode / 2) - 2 * sbit2
  let sbit0 = switchcode - 2 * floor(switchcode / 2)
  alterparam l0 = $&lbit0
  alterparam l1 = $&lbit1
  alterparam l2 = $&lbit2
  alterparam s0 = $&sbit0
  alterparam s1 = $&sbit1
  alterparam s2 = $&sbit2

  alterparam acp = 0
  alterparam acn = 0
  alterparam aip = 0
  alterparam ain = 0
  reset
  op
  write stab_states.raw

  alterparam acp = 1
  alterparam acn = -1
  reset
  ac dec 20 10k 20g
  write stab_states.raw

  alterparam acp = 0
  alterparam acn = 0
  alterparam aip = 1
  alterparam ain = -1
  reset
  ac dec 20 10k 20g
  write stab_states.raw

  alterparam acp = 1
  alterparam acn = 1
  alterparam aip = 0
  alterparam ain = 0
  reset
  ac dec 20 10k 20g
  write stab_states.raw

  alterparam acp = 0
  alterparam acn = 0
  alterparam aip = 1
  alterparam ain = 1
  reset
  ac dec 20 10k 20g
  write stab_states.raw

  let state = state + 1
end
.endc
.end
