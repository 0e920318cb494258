SQUEF core supply off

* Fuse states. Every fuse is intact (100 Ohm). No fuse blows.
.param fuse_r0c0=100 fuse_r0c1=100 fuse_r0c2=100 fuse_r0c3=100 fuse_r0c4=100 fuse_r0c5=100 fuse_r0c6=100 fuse_r0c7=100
.param fuse_r1c0=100 fuse_r1c1=100 fuse_r1c2=100 fuse_r1c3=100 fuse_r1c4=100 fuse_r1c5=100 fuse_r1c6=100 fuse_r1c7=100
.param fuse_r2c0=100 fuse_r2c1=100 fuse_r2c2=100 fuse_r2c3=100 fuse_r2c4=100 fuse_r2c5=100 fuse_r2c6=100 fuse_r2c7=100
.param fuse_r3c0=100 fuse_r3c1=100 fuse_r3c2=100 fuse_r3c3=100 fuse_r3c4=100 fuse_r3c5=100 fuse_r3c6=100 fuse_r3c7=100
.include include/no_blow.inc

.include include/macro_rig.inc
.include ../ip/squef_top.sp
.include include/dq_seen.inc
.include include/inputs.inc

* Shifter latches, every one set at the start: WWL, SL, header and RWL on, loads and VREF string
* on, precharge, SAEN and CMPEN up. PGMOK must force each one off.
.ic v(xdut.xls_rwlen0.x)={vdd} v(xdut.xls_rwlen0.xb)=0 v(xdut.xls_rwlen1.x)={vdd} v(xdut.xls_rwlen1.xb)=0 v(xdut.xls_rwlen2.x)={vdd} v(xdut.xls_rwlen2.xb)=0 v(xdut.xls_rwlen3.x)={vdd} v(xdut.xls_rwlen3.xb)=0
.ic v(xdut.xls_wwlen0.x)={vdd} v(xdut.xls_wwlen0.xb)=0 v(xdut.xls_wwlen1.x)={vdd} v(xdut.xls_wwlen1.xb)=0 v(xdut.xls_wwlen2.x)={vdd} v(xdut.xls_wwlen2.xb)=0 v(xdut.xls_wwlen3.x)={vdd} v(xdut.xls_wwlen3.xb)=0
.ic v(xdut.xls_slen0.x)={vdd} v(xdut.xls_slen0.xb)=0 v(xdut.xls_slen1.x)={vdd} v(xdut.xls_slen1.xb)=0 v(xdut.xls_slen2.x)={vdd} v(xdut.xls_slen2.xb)=0 v(xdut.xls_slen3.x)={vdd} v(xdut.xls_slen3.xb)=0
.ic v(xdut.xls_slen4.x)={vdd} v(xdut.xls_slen4.xb)=0 v(xdut.xls_slen5.x)={vdd} v(xdut.xls_slen5.xb)=0 v(xdut.xls_slen6.x)={vdd} v(xdut.xls_slen6.xb)=0 v(xdut.xls_slen7.x)={vdd} v(xdut.xls_slen7.xb)=0
.ic v(xdut.xls_slrel0.x)={vdd} v(xdut.xls_slrel0.xb)=0 v(xdut.xls_slrel1.x)={vdd} v(xdut.xls_slrel1.xb)=0 v(xdut.xls_slrel2.x)={vdd} v(xdut.xls_slrel2.xb)=0 v(xdut.xls_slrel3.x)={vdd} v(xdut.xls_slrel3.xb)=0
.ic v(xdut.xls_slrel4.x)={vdd} v(xdut.xls_slrel4.xb)=0 v(xdut.xls_slrel5.x)={vdd} v(xdut.xls_slrel5.xb)=0 v(xdut.xls_slrel6.x)={vdd} v(xdut.xls_slrel6.xb)=0 v(xdut.xls_slrel7.x)={vdd} v(xdut.xls_slrel7.xb)=0
.ic v(xdut.xls_pgmen.x)={vdd} v(xdut.xls_pgmen.xb)=0 v(xdut.xls_bl_pcg.x)={vdd} v(xdut.xls_bl_pcg.xb)=0 v(xdut.xls_bl_loadb.x)={vdd} v(xdut.xls_bl_loadb.xb)=0 v(xdut.xls_saen.x)={vdd} v(xdut.xls_saen.xb)=0
.ic v(xdut.xls_vsel.x)={vdd} v(xdut.xls_vsel.xb)=0 v(xdut.xls_cmpen.x)={vdd} v(xdut.xls_cmpen.xb)=0 v(xdut.xls_pd0.x)={vdd} v(xdut.xls_pd0.xb)=0 v(xdut.xls_pd1.x)={vdd} v(xdut.xls_pd1.xb)=0
.ic v(xdut.xls_pd2.x)={vdd} v(xdut.xls_pd2.xb)=0 v(xdut.xls_pd3.x)={vdd} v(xdut.xls_pd3.xb)=0 v(xdut.xls_pd4.x)={vdd} v(xdut.xls_pd4.xb)=0 v(xdut.xls_pd5.x)={vdd} v(xdut.xls_pd5.xb)=0
.ic v(xdut.xls_pd6.x)={vdd} v(xdut.xls_pd6.xb)=0 v(xdut.xls_pd7.x)={vdd} v(xdut.xls_pd7.xb)=0

* VDD at the corner and VDDC off throughout, with RSTn low and the clock stopped
vvdd vdd 0 {vdd}
vvddc vddc 0 0
vclk clk_source 0 0
vrstn rstn_source 0 0
vrd rd_source 0 0
vpgm pgm_source 0 0
vtm_en tm_en_source 0 0
vdin din_source 0 0
va0 a0_source 0 0
va1 a1_source 0 0
va2 a2_source 0 0
va3 a3_source 0 0
va4 a4_source 0 0

.tran 10n 10u 0 200n

* The average runs over the last 2 us, once every forced latch and the power-on detector have
* settled.
.control
set num_threads=1
save i(vvdd)
run
meas tran ivdd avg i(vvdd) from=8u to=10u
let ivdd_ua = -ivdd*1e6
print ivdd_ua
.endc
.end
