lestia stab loop gain by Tian probe, differential and common mode, every code

.param b0=1 b1=1 b2=1 n0=1 n1=1 n2=1 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0={vdd} tramp=1n chold=1e-18 iref_dc=100u
.param acp=0 acn=0 aip=0 ain=0
.include $ROOT/benches/frontend.inc
.include $ROOT/benches/loop.inc

* photodiode at rest
ipd  pdk 0 dc 0

* saved by a netlist line, which outlasts every reset in the control block
.save v(fop) v(fon) i(vprp) i(vprn)

.control
set num_threads=1
set appendwrite

* four runs a code: DM voltage, DM current, CM voltage, CM current;
* each sweeps densely from 2 GHz, where the input bond wire makes |T| peak.
* The probe sources are switched by alter, so a code needs one reset.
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

  alter @vprp[acmag] = 1
  alter @vprn[acmag] = -1
  alter @iinp[acmag] = 0
  alter @iinn[acmag] = 0
  ac dec 20 10k 2g
  write stab.raw
  ac dec 200 2g 15g
  write stab.raw

  alter @vprp[acmag] = 0
  alter @vprn[acmag] = 0
  alter @iinp[acmag] = 1
  alter @iinn[acmag] = -1
  ac dec 20 10k 2g
  write stab.raw
  ac dec 200 2g 15g
  write stab.raw

  alter @vprp[acmag] = 1
  alter @vprn[acmag] = 1
  alter @iinp[acmag] = 0
  alter @iinn[acmag] = 0
  ac dec 20 10k 2g
  write stab.raw
  ac dec 200 2g 15g
  write stab.raw

  alter @vprp[acmag] = 0
  alter @vprn[acmag] = 0
  alter @iinp[acmag] = 1
  alter @iinn[acmag] = 1
  ac dec 20 10k 2g
  write stab.raw
  ac dec 200 2g 15g
  write stab.raw

  let code = code + 1
end
.endc
.end
