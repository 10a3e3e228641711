lestia core open-loop gain at code 7

.include $ROOT/cells/tia_bias.spice
.include $ROOT/cells/tia_follower.spice

* supply and reference
vdd   vdd  0    {vdd}
iref  0    iref 100u

* device under test at code 7, loads and switches off
xbias iref nbias pbias ntail pwell vcm vdd 0                                tia_bias
xdut  inp inn o2p o2n outp outn ld0 ld1 ld2 fb0 fb1 fb2 cmctl ntail pwell vdd 0 tia_core
xfol  o2p o2n fop fon nbias pbias vdd 0                               tia_follower
vld0  ld0  0    {vdd}
vld1  ld1  0    {vdd}
vld2  ld2  0    {vdd}
vfb0  fb0  0    0
vfb1  fb1  0    0
vfb2  fb2  0    0

* inputs and feedback ends at the common-mode reference, differential drive
einp  inp  inq  vcm 0 1
vinp  inq  0    dc 0 ac 0.5
einn  inn  inr  vcm 0 1
vinn  inr  0    dc 0 ac -0.5
eoutp outp 0    vcm 0 1
eoutn outn 0    vcm 0 1

* slow common-mode servo in place of tia_cmfb, follower outputs held at vcm
bcm   0    cmctl i = 1m * ((v(fop) + v(fon)) / 2 - v(vcm))
rcm   cmctl 0   1g
ccm   cmctl 0   1u
.nodeset v(cmctl)=0.9

.control
set num_threads=1
save v(o2p) v(o2n) v(inp) v(inn)
ac dec 20 10meg 10g
let gain = db((v(o2p) - v(o2n)) / (v(inp) - v(inn)))
meas ac gain_db find gain at=100meg
meas ac gain_low_db find gain at=10meg
let edge = gain_low_db - 3
meas ac bw_hz when gain=edge fall=1
let bw_ghz = bw_hz / 1e9
print bw_ghz
.endc
.end
