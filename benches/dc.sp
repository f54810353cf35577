dc: operating points of the LNA in high-gain and low-power mode, schematic of lna_core
.include ../cells/lna.spice
.include board.spice
.include dc_circuit.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata ports.dat v(xdut.g1) v(xdut.g2) v(xdut.s) v(xdut.d) v(xdut.cg1) v(xdut.cg2) v(xdut.vb1) v(xdut.vb2) v(xdut.vbf) vdd#branch

* RF currents and their replicas
* M3's slices and its twin carry M1's current, and M4, a single instance, carries M2's.
let i_m1 = @n.xdut.xcore.xpair.xm3k.nsg13_lv_nmos[ids] + @n.xdut.xcore.xpair.xm3a.nsg13_lv_nmos[ids] + @n.xdut.xcore.xpair.xm3t.nsg13_lv_nmos[ids]
let i_m1r = @n.xdut.xcore.xpair.xm1r.nsg13_lv_nmos[ids]
let i_m2 = @n.xdut.xcore.xpair.xm4.nsg13_lv_nmos[ids]
let i_m2r = @n.xdut.xcore.xpair.xm2r.nsg13_lv_nmos[ids]
let i_m6 = @n.xdut.xbuf.xm6.nsg13_lv_nmos[ids] + @n.xdut.xbuf.xm6s.nsg13_lv_nmos[ids]
let i_m6r = @n.xdut.xbuf.xm6r.nsg13_lv_nmos[ids]

* Stack, follower and sink
let vds_m1 = v(xdut.xcore.xpair.a1) - v(xdut.s)
let vdsat_m1 = @n.xdut.xcore.xpair.xm1_1.nsg13_lv_nmos[vdss]
let vds_m2 = v(xdut.xcore.xpair.a2) - v(xdut.s)
let vdsat_m2 = @n.xdut.xcore.xpair.xm2_1.nsg13_lv_nmos[vdss]
let vds_m3 = v(xdut.d) - v(xdut.xcore.xpair.a1)
let vdsat_m3 = @n.xdut.xcore.xpair.xm3k.nsg13_lv_nmos[vdss]
let vds_m4 = v(xdut.d) - v(xdut.xcore.xpair.a2)
let vdsat_m4 = @n.xdut.xcore.xpair.xm4.nsg13_lv_nmos[vdss]
let vds_m5 = v(vdd) - v(xdut.outb)
let vdsat_m5 = @n.xdut.xbuf.xm5.nsg13_lv_nmos[vdss]
* M6 stands on its footer, whose drop the headroom must cover
let vds_m6 = v(xdut.outb) - v(xdut.xbuf.foot)
let vdsat_m6 = @n.xdut.xbuf.xm6.nsg13_lv_nmos[vdss]

wrdata dc.dat i_m1 i_m1r i_m2 i_m2r i_m6 i_m6r vds_m1 vdsat_m1 vds_m2 vdsat_m2 vds_m3 vdsat_m3 vds_m4 vdsat_m4 vds_m5 vdsat_m5 vds_m6 vdsat_m6

* Low-power mode
alter vmode dc = 0
op
let i_m1 = @n.xdut.xcore.xpair.xm3k.nsg13_lv_nmos[ids] + @n.xdut.xcore.xpair.xm3a.nsg13_lv_nmos[ids] + @n.xdut.xcore.xpair.xm3t.nsg13_lv_nmos[ids]
let i_m1r = @n.xdut.xcore.xpair.xm1r.nsg13_lv_nmos[ids]
let i_m2 = @n.xdut.xcore.xpair.xm4.nsg13_lv_nmos[ids]
wrdata dc_lp.dat i_m1 i_m1r i_m2
.endc
.end
