SQUEF whole-macro sequence

* Fuse states. Every fuse is intact (100 Ohm). Once programmed, r1c0 blows to 9 kOhm and r1c5 only
* to 3 kOhm, which reads 1 but must fail the verify.
.param fuse_r0c0=100 fuse_r0c1=100 fuse_r0c2=100 fuse_r0c3=100 fuse_r0c4=100 fuse_r0c5=100 fuse_r0c6=100 fuse_r0c7=100
.param fuse_r1c0=100 fuse_r1c1=100 fuse_r1c2=100 fuse_r1c3=100 fuse_r1c4=100 fuse_r1c5=100 fuse_r1c6=100 fuse_r1c7=100
.param fuse_r2c0=100 fuse_r2c1=100 fuse_r2c2=100 fuse_r2c3=100 fuse_r2c4=100 fuse_r2c5=100 fuse_r2c6=100 fuse_r2c7=100
.param fuse_r3c0=100 fuse_r3c1=100 fuse_r3c2=100 fuse_r3c3=100 fuse_r3c4=100 fuse_r3c5=100 fuse_r3c6=100 fuse_r3c7=100
.param blow_r0c0=100 blow_r0c1=100 blow_r0c2=100 blow_r0c3=100 blow_r0c4=100 blow_r0c5=100 blow_r0c6=100 blow_r0c7=100
.param blow_r1c0=9k  blow_r1c1=9k  blow_r1c2=9k  blow_r1c3=9k  blow_r1c4=9k  blow_r1c5=3k  blow_r1c6=9k  blow_r1c7=9k
.param blow_r2c0=100 blow_r2c1=100 blow_r2c2=100 blow_r2c3=100 blow_r2c4=100 blow_r2c5=100 blow_r2c6=100 blow_r2c7=100
.param blow_r3c0=100 blow_r3c1=100 blow_r3c2=100 blow_r3c3=100 blow_r3c4=100 blow_r3c5=100 blow_r3c6=100 blow_r3c7=100

.include include/macro_rig.inc
.include ../ip/squef_top.sp
.include include/dq_seen.inc
.include include/inputs.inc

* Latch starts. Every SFF starts at 1, opposite to the read of the intact row that loads PD, and the
* compare starts at a pass, because the verify must fail.
.param start_q0=1 start_q1=1 start_q2=1 start_q3=1 start_q4=1 start_q5=1 start_q6=1 start_q7=1
.param start_pfb=1
.include include/latch_set.inc

* Commands, each set 2 ns after a clock edge and held for one clock. Bits 0 and 5 of row 1 are
* programmed (0x21), the first command loading PD by a read of the intact row. The row is then
* verified, which fails on r1c5, and read.
.param t0={tclk/2+2n}
.param tp1={t0+3*tclk} tp2={t0+41*tclk} tv={t0+78*tclk} tr={t0+83*tclk} tend={t0+86.5*tclk}

* Supply: programming at 3.6 V, verify and read at the corner's supply
vvdd vdd 0 pwl(0 {vdd} {t0+tclk} {vdd} {t0+2*tclk} 3.6 {t0+76*tclk} 3.6 {t0+77*tclk} {vdd})
vvddc vddc 0 {vddc}
vclk clk_source 0 pulse(0 {vddc} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})

vrstn rstn_source 0 pwl(0 0 {t0} 0 {t0+0.5n} {vddc})
vpgm pgm_source 0 pwl(0 0 {tp1} 0 {tp1+0.5n} {vddc} {tp1+tclk} {vddc} {tp1+tclk+0.5n} 0
+ {tp2} 0 {tp2+0.5n} {vddc} {tp2+tclk} {vddc} {tp2+tclk+0.5n} 0)
vrd rd_source 0 pwl(0 0 {tv} 0 {tv+0.5n} {vddc} {tv+tclk} {vddc} {tv+tclk+0.5n} 0
+ {tr} 0 {tr+0.5n} {vddc} {tr+tclk} {vddc} {tr+tclk+0.5n} 0)
vtm_en tm_en_source 0 pwl(0 0 {tv} 0 {tv+0.5n} {vddc} {tv+tclk} {vddc} {tv+tclk+0.5n} 0)
vdin din_source 0 pwl(0 0 {tp1} 0 {tp1+0.5n} {vddc} {tp2+tclk} {vddc} {tp2+tclk+0.5n} 0)
va0 a0_source 0 pwl(0 0 {tp2} 0 {tp2+0.5n} {vddc} {tp2+tclk} {vddc} {tp2+tclk+0.5n} 0)
va1 a1_source 0 0
va2 a2_source 0 pwl(0 0 {tp2} 0 {tp2+0.5n} {vddc} {tp2+tclk} {vddc} {tp2+tclk+0.5n} 0)
va3 a3_source 0 pwl(0 0 {tp1} 0 {tp1+0.5n} {vddc} {tr+tclk} {vddc} {tr+tclk+0.5n} 0)
va4 a4_source 0 0

.tran 0.5n {tend} 0 2n

.control
set num_threads=1
* Set the truncation tolerance to ngspice's usual 7, because ngspice lowers it to 1 once XSPICE
* devices are present. With the former netlists, 5 stopped this bench at fs during a blow; with every
* block's extraction and gmin stepping first, it finished at every corner.
set xtrtol=7
save v(vddc) v(rd) v(saen) v(vsel) v(pfb) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) @b.xdut.xarray.xf_r1c0.bstate[i] @b.xdut.xarray.xf_r1c5.bstate[i]
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vddc) v(rd) v(saen) v(vsel) v(pfb) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) @b.xdut.xarray.xf_r1c0.bstate[i] @b.xdut.xarray.xf_r1c5.bstate[i]
echo expect dout_start 0xFF
echo expect pfb_start 1
echo expect dout 0x00
echo expect pfb 0
echo expect dout 0x21
.endc
.end
