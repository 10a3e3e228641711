lestia operating point of every tail, mirror and stacked device, code 7

.include $ROOT/cells/tia.spice
.param b0=1 b1=1 b2=1 n0=1 n1=1 n2=1 tcode=1n vpd0=3.3 tpd=1n tbias=1u vdd0={vdd} tramp=1n chold=1e-18 iref_dc=100u
.include $ROOT/benches/frontend.inc

* amplifier, no light
xdut inp inn outp outn c0 c1 c2 iref vdd 0 tia
ipd  pdk 0 dc 0

* Device names hold only with signoff sim --schematic, so this bench
* stays in benches/design.toml and out of the sign-off configuration.
.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(inp) v(xdut.vcm) v(xdut.cmctl) v(xdut.o2p) v(xdut.o2n) v(xdut.o1p)
save v(xdut.xcore.xs1.tail) v(xdut.xcore.xs1.ts) v(xdut.pwell) v(xdut.xbias.rs) v(xdut.xbias.rw) v(xdut.ntail) v(xdut.xfol.wp)
save @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm4.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xm4.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xbias.xm6.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbias.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbias.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xm8.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm8.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm8.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xm9.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm9.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xm9.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xm10.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm10.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xm10.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xm11.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm11.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xm11.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xm12.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm12.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm12.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xs1.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xs1.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xs1.xmt.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xs1.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xs1.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xs1.xm1a.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xs1.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xs1.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xs1.xm2a.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xs2.xm1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xs2.xm1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xs2.xm1a.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xs2.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xs2.xm2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xs2.xm2a.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xs2.xm2b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xs2.xm2b.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xs2.xm2b.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xfol.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xfol.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xfol.xm1a.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xfol.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfol.xm2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xfol.xm2a.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xfol.xm2b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfol.xm2b.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xfol.xm2b.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcmfb.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcmfb.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcmfb.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcmfb.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcmfb.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcmfb.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcmfb.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcmfb.xm3.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcmfb.xm3.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcmfb.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcmfb.xm4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcmfb.xm4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcmfb.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcmfb.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcmfb.xm5.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xfol.xm3a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xfol.xm3a.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xfol.xm3a.msky130_fd_pr__pfet_01v8[id]
save @r.xdut.xcore.xs1.xrw.rbody[i] @r.xdut.xfol.xrwa.rbody[i] @r.xdut.xbias.xrw.rbody[i]
op
write oppoint.raw
.endc
.end
