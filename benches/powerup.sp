SQUEF power-up bench

* Fuse states. Every fuse is intact (100 Ohm) and none blows, so any program current that power-up
* drives is seen in full.
.param fuse_r0c0=100 fuse_r0c1=100 fuse_r0c2=100 fuse_r0c3=100 fuse_r0c4=100 fuse_r0c5=100 fuse_r0c6=100 fuse_r0c7=100
.param fuse_r1c0=100 fuse_r1c1=100 fuse_r1c2=100 fuse_r1c3=100 fuse_r1c4=100 fuse_r1c5=100 fuse_r1c6=100 fuse_r1c7=100
.param fuse_r2c0=100 fuse_r2c1=100 fuse_r2c2=100 fuse_r2c3=100 fuse_r2c4=100 fuse_r2c5=100 fuse_r2c6=100 fuse_r2c7=100
.param fuse_r3c0=100 fuse_r3c1=100 fuse_r3c2=100 fuse_r3c3=100 fuse_r3c4=100 fuse_r3c5=100 fuse_r3c6=100 fuse_r3c7=100
.include include/no_blow.inc

.include ../ip/squef_col.sp
.include ../ip/squef_core.sp
.include ../ip/squef_array.sp
.include ../ip/squef_top.sp

* Sequencer outputs in reset
* RSTn is low and the clock stopped for the whole run, so no logic acts and every sequencer output
* sits at its reset level (BL_LOADB high, the rest low). Each comes from a kit buffer on VDDC, as in
* the other benches, and is unpowered with VDDC. The co-simulated sequencer is left out here because
* its bridges hold their levels whatever VDDC does.
xbuf_rwlen0 rwlen0 0 vddc 0 sg13g2_buf_2
xbuf_rwlen1 rwlen1 0 vddc 0 sg13g2_buf_2
xbuf_rwlen2 rwlen2 0 vddc 0 sg13g2_buf_2
xbuf_rwlen3 rwlen3 0 vddc 0 sg13g2_buf_2
xbuf_wwlen0 wwlen0 0 vddc 0 sg13g2_buf_2
xbuf_wwlen1 wwlen1 0 vddc 0 sg13g2_buf_2
xbuf_wwlen2 wwlen2 0 vddc 0 sg13g2_buf_2
xbuf_wwlen3 wwlen3 0 vddc 0 sg13g2_buf_2
xbuf_slen0 slen0 0 vddc 0 sg13g2_buf_2
xbuf_slen1 slen1 0 vddc 0 sg13g2_buf_2
xbuf_slen2 slen2 0 vddc 0 sg13g2_buf_2
xbuf_slen3 slen3 0 vddc 0 sg13g2_buf_2
xbuf_slen4 slen4 0 vddc 0 sg13g2_buf_2
xbuf_slen5 slen5 0 vddc 0 sg13g2_buf_2
xbuf_slen6 slen6 0 vddc 0 sg13g2_buf_2
xbuf_slen7 slen7 0 vddc 0 sg13g2_buf_2
xbuf_slrel0 slrel0 0 vddc 0 sg13g2_buf_2
xbuf_slrel1 slrel1 0 vddc 0 sg13g2_buf_2
xbuf_slrel2 slrel2 0 vddc 0 sg13g2_buf_2
xbuf_slrel3 slrel3 0 vddc 0 sg13g2_buf_2
xbuf_slrel4 slrel4 0 vddc 0 sg13g2_buf_2
xbuf_slrel5 slrel5 0 vddc 0 sg13g2_buf_2
xbuf_slrel6 slrel6 0 vddc 0 sg13g2_buf_2
xbuf_slrel7 slrel7 0 vddc 0 sg13g2_buf_2
xbuf_pgmen pgmen 0 vddc 0 sg13g2_buf_2
xbuf_bl_pcg bl_pcg 0 vddc 0 sg13g2_buf_2
xbuf_bl_loadb bl_loadb vddc vddc 0 sg13g2_buf_2
xbuf_saen saen 0 vddc 0 sg13g2_buf_2
xbuf_vsel vsel 0 vddc 0 sg13g2_buf_2
xbuf_cmpen cmpen 0 vddc 0 sg13g2_buf_2
xbuf_pd0 pd0 0 vddc 0 sg13g2_buf_2
xbuf_pd1 pd1 0 vddc 0 sg13g2_buf_2
xbuf_pd2 pd2 0 vddc 0 sg13g2_buf_2
xbuf_pd3 pd3 0 vddc 0 sg13g2_buf_2
xbuf_pd4 pd4 0 vddc 0 sg13g2_buf_2
xbuf_pd5 pd5 0 vddc 0 sg13g2_buf_2
xbuf_pd6 pd6 0 vddc 0 sg13g2_buf_2
xbuf_pd7 pd7 0 vddc 0 sg13g2_buf_2

* analog macro
xdut rwlen0 rwlen1 rwlen2 rwlen3 wwlen0 wwlen1 wwlen2 wwlen3 slen0 slen1 slen2 slen3 slen4 slen5
+ slen6 slen7 slrel0 slrel1 slrel2 slrel3 slrel4 slrel5 slrel6 slrel7 pgmen bl_pcg bl_loadb saen
+ vsel cmpen pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 pfb vdd
+ vddc 0 squef_top

* DOUT and PFb each drive one core gate, as the sequencer's inputs would
xdq0 dq0 dout0 vddc 0 sg13g2_buf_1
xdq1 dq1 dout1 vddc 0 sg13g2_buf_1
xdq2 dq2 dout2 vddc 0 sg13g2_buf_1
xdq3 dq3 dout3 vddc 0 sg13g2_buf_1
xdq4 dq4 dout4 vddc 0 sg13g2_buf_1
xdq5 dq5 dout5 vddc 0 sg13g2_buf_1
xdq6 dq6 dout6 vddc 0 sg13g2_buf_1
xdq7 dq7 dout7 vddc 0 sg13g2_buf_1
xpfb pfb_core pfb vddc 0 sg13g2_buf_1

* Shifter latches. Each starts leaning to its unsafe side (X above XB), so that a latch that PGMOK
* did not force would power up set: WWL, SL, header and RWL on, loads and VREF string on, precharge,
* SAEN and CMPEN up.
.ic v(xdut.xls_rwlen0.x)=0.1 v(xdut.xls_rwlen0.xb)=0 v(xdut.xls_rwlen1.x)=0.1 v(xdut.xls_rwlen1.xb)=0 v(xdut.xls_rwlen2.x)=0.1 v(xdut.xls_rwlen2.xb)=0 v(xdut.xls_rwlen3.x)=0.1 v(xdut.xls_rwlen3.xb)=0
.ic v(xdut.xls_wwlen0.x)=0.1 v(xdut.xls_wwlen0.xb)=0 v(xdut.xls_wwlen1.x)=0.1 v(xdut.xls_wwlen1.xb)=0 v(xdut.xls_wwlen2.x)=0.1 v(xdut.xls_wwlen2.xb)=0 v(xdut.xls_wwlen3.x)=0.1 v(xdut.xls_wwlen3.xb)=0
.ic v(xdut.xls_slen0.x)=0.1 v(xdut.xls_slen0.xb)=0 v(xdut.xls_slen1.x)=0.1 v(xdut.xls_slen1.xb)=0 v(xdut.xls_slen2.x)=0.1 v(xdut.xls_slen2.xb)=0 v(xdut.xls_slen3.x)=0.1 v(xdut.xls_slen3.xb)=0
.ic v(xdut.xls_slen4.x)=0.1 v(xdut.xls_slen4.xb)=0 v(xdut.xls_slen5.x)=0.1 v(xdut.xls_slen5.xb)=0 v(xdut.xls_slen6.x)=0.1 v(xdut.xls_slen6.xb)=0 v(xdut.xls_slen7.x)=0.1 v(xdut.xls_slen7.xb)=0
.ic v(xdut.xls_slrel0.x)=0.1 v(xdut.xls_slrel0.xb)=0 v(xdut.xls_slrel1.x)=0.1 v(xdut.xls_slrel1.xb)=0 v(xdut.xls_slrel2.x)=0.1 v(xdut.xls_slrel2.xb)=0 v(xdut.xls_slrel3.x)=0.1 v(xdut.xls_slrel3.xb)=0
.ic v(xdut.xls_slrel4.x)=0.1 v(xdut.xls_slrel4.xb)=0 v(xdut.xls_slrel5.x)=0.1 v(xdut.xls_slrel5.xb)=0 v(xdut.xls_slrel6.x)=0.1 v(xdut.xls_slrel6.xb)=0 v(xdut.xls_slrel7.x)=0.1 v(xdut.xls_slrel7.xb)=0
.ic v(xdut.xls_pgmen.x)=0.1 v(xdut.xls_pgmen.xb)=0 v(xdut.xls_bl_pcg.x)=0.1 v(xdut.xls_bl_pcg.xb)=0 v(xdut.xls_bl_loadb.x)=0.1 v(xdut.xls_bl_loadb.xb)=0 v(xdut.xls_saen.x)=0.1 v(xdut.xls_saen.xb)=0
.ic v(xdut.xls_vsel.x)=0.1 v(xdut.xls_vsel.xb)=0 v(xdut.xls_cmpen.x)=0.1 v(xdut.xls_cmpen.xb)=0 v(xdut.xls_pd0.x)=0.1 v(xdut.xls_pd0.xb)=0 v(xdut.xls_pd1.x)=0.1 v(xdut.xls_pd1.xb)=0
.ic v(xdut.xls_pd2.x)=0.1 v(xdut.xls_pd2.xb)=0 v(xdut.xls_pd3.x)=0.1 v(xdut.xls_pd3.xb)=0 v(xdut.xls_pd4.x)=0.1 v(xdut.xls_pd4.xb)=0 v(xdut.xls_pd5.x)=0.1 v(xdut.xls_pd5.xb)=0
.ic v(xdut.xls_pd6.x)=0.1 v(xdut.xls_pd6.xb)=0 v(xdut.xls_pd7.x)=0.1 v(xdut.xls_pd7.xb)=0

* Supplies. VDD comes up first and VDDC follows at 1 V/ms. Both then go down, and VDDC comes up
* first with VDD after it.
.param ta1=20u ta2={ta1+30u} ta3={ta2+vddc*1m} ta4={ta3+50u} ta5={ta4+20u}
.param tb1={ta5+30u} tb2={tb1+20u} tb3={tb2+30u} tb4={tb3+20u} tend={tb4+50u}
vvdd vdd 0 pwl(0 0 {ta1} {vdd} {ta4} {vdd} {ta5} 0 {tb3} 0 {tb4} {vdd})
vvddc vddc 0 pwl(0 0 {ta2} 0 {ta3} {vddc} {ta4} {vddc} {ta5} 0 {tb1} 0 {tb2} {vddc})

* Step marks. Each pulse train only places time-step breakpoints: every 100 ns while VDD crosses
* its lowest 1.5 V (rising, through the whole fall, and rising again) and every 1 us while VDDC
* passes the detector's release. With steps of up to 1 us there, ngspice stopped with 'timestep too
* small' where many latches regain their gain at once (VDD near 0.3 to 0.7 V) and at the detector's
* snap; each breakpoint restarts the integration with a short step.
vmark1 mark1 0 pulse(0 1m 0 100n 100n 100n 400n 21)
vmark2 mark2 0 pulse(0 1m {ta4} 100n 100n 100n 400n 50)
vmark3 mark3 0 pulse(0 1m {tb3} 100n 100n 100n 400n 21)
vmark4 mark4 0 pulse(0 1m {ta2+0.6m} 1u 1u 1u 4u 120)
rmark1 mark1 0 1k
rmark2 mark2 0 1k
rmark3 mark3 0 1k
rmark4 mark4 0 1k

.tran 100n {tend} 0 1u

.control
set num_threads=1
* A tighter reltol, because the detector's snap at release and the latches at low VDD still
* stopped the run with the marks above.
* A charge tolerance of 0.1 fC instead of ngspice's 10 fC, which is more than the Schmitt
* trigger's minimum devices hold. With the default, the steps grew to 320 ns while S fell through
* the trigger's threshold, and the runs at -40 C stopped with 'timestep too small' at the throw.
* Every supply starts at 0 V, so the plain Newton start finds the operating point at once; with
* the configuration's gmin stepping in its place, the runs at ss and ff, -40 C stopped again.
option reltol=1e-4 chgtol=1e-16 noopiter=0
save @b.xdut.xarray.xf_r0c0.bstate[i] @b.xdut.xarray.xf_r0c1.bstate[i] @b.xdut.xarray.xf_r0c2.bstate[i] @b.xdut.xarray.xf_r0c3.bstate[i] @b.xdut.xarray.xf_r0c4.bstate[i] @b.xdut.xarray.xf_r0c5.bstate[i] @b.xdut.xarray.xf_r0c6.bstate[i] @b.xdut.xarray.xf_r0c7.bstate[i] @b.xdut.xarray.xf_r1c0.bstate[i] @b.xdut.xarray.xf_r1c1.bstate[i] @b.xdut.xarray.xf_r1c2.bstate[i] @b.xdut.xarray.xf_r1c3.bstate[i] @b.xdut.xarray.xf_r1c4.bstate[i] @b.xdut.xarray.xf_r1c5.bstate[i] @b.xdut.xarray.xf_r1c6.bstate[i] @b.xdut.xarray.xf_r1c7.bstate[i] @b.xdut.xarray.xf_r2c0.bstate[i] @b.xdut.xarray.xf_r2c1.bstate[i] @b.xdut.xarray.xf_r2c2.bstate[i] @b.xdut.xarray.xf_r2c3.bstate[i] @b.xdut.xarray.xf_r2c4.bstate[i] @b.xdut.xarray.xf_r2c5.bstate[i] @b.xdut.xarray.xf_r2c6.bstate[i] @b.xdut.xarray.xf_r2c7.bstate[i] @b.xdut.xarray.xf_r3c0.bstate[i] @b.xdut.xarray.xf_r3c1.bstate[i] @b.xdut.xarray.xf_r3c2.bstate[i] @b.xdut.xarray.xf_r3c3.bstate[i] @b.xdut.xarray.xf_r3c4.bstate[i] @b.xdut.xarray.xf_r3c5.bstate[i] @b.xdut.xarray.xf_r3c6.bstate[i] @b.xdut.xarray.xf_r3c7.bstate[i]
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt @b.xdut.xarray.xf_r0c0.bstate[i] @b.xdut.xarray.xf_r0c1.bstate[i] @b.xdut.xarray.xf_r0c2.bstate[i] @b.xdut.xarray.xf_r0c3.bstate[i] @b.xdut.xarray.xf_r0c4.bstate[i] @b.xdut.xarray.xf_r0c5.bstate[i] @b.xdut.xarray.xf_r0c6.bstate[i] @b.xdut.xarray.xf_r0c7.bstate[i] @b.xdut.xarray.xf_r1c0.bstate[i] @b.xdut.xarray.xf_r1c1.bstate[i] @b.xdut.xarray.xf_r1c2.bstate[i] @b.xdut.xarray.xf_r1c3.bstate[i] @b.xdut.xarray.xf_r1c4.bstate[i] @b.xdut.xarray.xf_r1c5.bstate[i] @b.xdut.xarray.xf_r1c6.bstate[i] @b.xdut.xarray.xf_r1c7.bstate[i] @b.xdut.xarray.xf_r2c0.bstate[i] @b.xdut.xarray.xf_r2c1.bstate[i] @b.xdut.xarray.xf_r2c2.bstate[i] @b.xdut.xarray.xf_r2c3.bstate[i] @b.xdut.xarray.xf_r2c4.bstate[i] @b.xdut.xarray.xf_r2c5.bstate[i] @b.xdut.xarray.xf_r2c6.bstate[i] @b.xdut.xarray.xf_r2c7.bstate[i] @b.xdut.xarray.xf_r3c0.bstate[i] @b.xdut.xarray.xf_r3c1.bstate[i] @b.xdut.xarray.xf_r3c2.bstate[i] @b.xdut.xarray.xf_r3c3.bstate[i] @b.xdut.xarray.xf_r3c4.bstate[i] @b.xdut.xarray.xf_r3c5.bstate[i] @b.xdut.xarray.xf_r3c6.bstate[i] @b.xdut.xarray.xf_r3c7.bstate[i]
.endc
.end
