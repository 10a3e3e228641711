lestia model blocks, two-port parameters of the forward amplifier and feedback at every code

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param b0=1 b1=1 b2=1 aip=0 ain=0 aop=0 aon=0

* blocks, wired as in cells/tia.spice
xbias  iref nbias pbias ntail pwell vcm vdd 0                      tia_bias
xdrv   c0 c1 c2 fb0 fb1 fb2 ld0 ld1 ld2 vdd 0          tia_driver
xcore  inp inn o2p o2n outp outn ld0 ld1 ld2 fb0 fb1 fb2 cmctl ntail pwell vdd 0 tia_core
xfol   o2p o2n outp outn nbias pbias vdd 0                   tia_follower
xcmfb  outp outn vcm cmctl pbias vdd 0                 tia_cmfb

* supply, reference and code pins
vdd   vdd  0    {vdd}
iiref 0    iref 100u
riref iref 0    10meg
vc0   c0   0    {vdd*b0}
vc1   c1   0    {vdd*b1}
vc2   c2   0    {vdd*b2}

* test ports, each an AC source through 1 F so that the operating point is the amplifier's own
vip   tip  0    dc 0 ac {aip}
cip   tip  inp  1
vin   tin  0    dc 0 ac {ain}
cin   tin  inn  1
vop   top  0    dc 0 ac {aop}
cop   top  outp 1
von   ton  0    dc 0 ac {aon}
con   ton  outn 1

.save i(vip) i(vin) i(vop) i(von)

.control
set num_threads=1
set appendwrite

* two runs a code: differential drive at the inputs, then at the outputs
setplot const
let code = 0
while code < 8
  let bit2 = floor(code / 4)
  let bit1 = floor(code / 2) - 2 * bit2
  let bit0 = code - 2 * floor(code / 2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2

  alterparam aip = 0.5
  alterparam ain = -0.5
  alterparam aop = 0
  alterparam aon = 0
  reset
  ac dec 20 10meg 3g
  write blocks.raw

  alterparam aip = 0
  alterparam ain = 0
  alterparam aop = 0.5
  alterparam aon = -0.5
  reset
  ac dec 20 10meg 3g
  write blocks.raw
  let code = code + 1
end
.endc
.end
