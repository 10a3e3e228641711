lestia power-up, photodiode bias sequencing and recovery at code 7

.include $ROOT/cells/tia.spice
.param b0=1 b1=1 b2=1 n0=1 n1=1 n2=1 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0=0 tramp=1u chold=1e-18 iref_dc=100u
.include $ROOT/benches/frontend.inc

* amplifier, no light
xdut inp inn outp outn c0 c1 c2 iref vdd 0 tia
ipd  pdk 0 dc 0

* clamps that set the high common-mode state, released linearly over tlatch:
* outputs and inputs at vlatch, stage-2 drains at the supply
.param glatch=0 tlatch=1u vlatch=1.2
bcop outp     0 i={glatch}*(v(outp)-{vlatch})*max(0,1-time/{tlatch})
bcon outn     0 i={glatch}*(v(outn)-{vlatch})*max(0,1-time/{tlatch})
bcip inp      0 i={glatch}*(v(inp)-{vlatch})*max(0,1-time/{tlatch})
bcin inn      0 i={glatch}*(v(inn)-{vlatch})*max(0,1-time/{tlatch})
bcdp xdut.o2p 0 i={glatch}*(v(xdut.o2p)-v(vdd))*max(0,1-time/{tlatch})
bcdn xdut.o2n 0 i={glatch}*(v(xdut.o2n)-v(vdd))*max(0,1-time/{tlatch})

* saved by a netlist line, which outlasts every reset in the control block;
* the core's stage-1 nets go by their extracted names
.save v(vdd) v(inp) v(inn) v(outp) v(outn) v(xdut.xcore.xs1_tail) v(xdut.xcore.xs1_dn) v(xdut.xcore.xs1_dp) v(xdut.o2p) v(xdut.o2n) v(xdut.pwell)

.control
set num_threads=1
set appendwrite

* operating point at the full supply
op
write startup.raw
let vcorner = v(vdd)
set vnom = "$&vcorner"

* supply ramp from 0 V in 1 us, bias present
tran 250n 300u 0 250n
write startup.raw

* supply first, bias ramp at 300 us once the supply has settled, then recovery
alterparam vpd0 = 0
alterparam tpd = 300u
reset
tran 250n 500u 0 250n
write startup.raw

* bias ramp at 1 us, supply held at 0 V, iiref still driving 100 uA into iref
alterparam tramp = 1k
alterparam tpd = 1u
reset
tran 20n 30u 0 20n
write startup.raw

* bias at the datasheet's slowest edge, 1 V/ms, supply held at 0 V and iiref on
alterparam tbias = 3.3m
reset
tran 5u 3.4m 0 5u
write startup.raw

* the same edge after the supply has settled
alterparam tramp = 1u
alterparam tpd = 300u
reset
tran 5u 3.7m 0 5u
write startup.raw

* start from the high common-mode state: stage 2 off, outputs and inputs held at 1.2 V
alterparam vdd0 = $vnom
alterparam tramp = 1n
alterparam vpd0 = 3.3
alterparam tpd = 1n
alterparam tbias = 1u
alterparam glatch = 1
reset
tran 250n 200u 0 250n
write startup.raw

* supply dip to 0 V for 10 us at 5 us
alterparam glatch = 0
alterparam tdip = 5u
reset
tran 250n 220u 0 250n
write startup.raw
.endc
.end
