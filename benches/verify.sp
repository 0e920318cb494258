SQUEF program-verify bench

* Fuse states. Row 2 holds 0xA4 as 9 kOhm fuses (1) and 100 Ohm (0). Row 1 holds the same 9 kOhm
* fuses and r1c0 at 3 kOhm, a fuse that is not blown far enough, so it reads 0xA5 at the read tap
* and 0xA4 at the verify tap. Rows 0 and 3 are intact. No fuse blows.
.param fuse_r0c0=100 fuse_r0c1=100 fuse_r0c2=100 fuse_r0c3=100 fuse_r0c4=100 fuse_r0c5=100 fuse_r0c6=100 fuse_r0c7=100
.param fuse_r1c0=3k  fuse_r1c1=100 fuse_r1c2=9k  fuse_r1c3=100 fuse_r1c4=100 fuse_r1c5=9k  fuse_r1c6=100 fuse_r1c7=9k
.param fuse_r2c0=100 fuse_r2c1=100 fuse_r2c2=9k  fuse_r2c3=100 fuse_r2c4=100 fuse_r2c5=9k  fuse_r2c6=100 fuse_r2c7=9k
.param fuse_r3c0=100 fuse_r3c1=100 fuse_r3c2=100 fuse_r3c3=100 fuse_r3c4=100 fuse_r3c5=100 fuse_r3c6=100 fuse_r3c7=100
.include include/no_blow.inc

.include include/macro_rig.inc
.include include/top_banked.inc
.include include/bank_lsread.inc
.include include/bank_lscmp.inc
.include include/held_lsprog.inc
.include include/dq_seen.inc
.include include/inputs.inc

* Latch starts. Every SFF starts opposite to the first read (0xA4), and the compare starts at a
* fail, because the first verify must pass.
.param start_q0=1 start_q1=1 start_q2=0 start_q3=1 start_q4=1 start_q5=0 start_q6=1 start_q7=0
.param start_pfb=0
.include include/latch_set.inc

* Commands, each set 2 ns after a clock edge and held for one clock. Row 2 is verified first with
* PD empty after reset, so the sequencer reads it into PD (0xA4) and then verifies it, which must
* pass. Row 1 is verified next while PD holds row 2. The sequencer must read row 1 into PD (0xA5)
* and fail the verify on r1c0. Against the stale PD of row 2 the verify would pass.
.param t0={tclk/2+2n}
.param tv1={t0+3*tclk} tv2={t0+11*tclk} tend={t0+19.5*tclk}

* supplies at the corner, and the 50 MHz bench clock
vvdd vdd 0 {vdd}
vvddc vddc 0 {vddc}
vclk clk_source 0 pulse(0 {vddc} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})

vrstn rstn_source 0 pwl(0 0 {t0} 0 {t0+0.5n} {vddc})
vpgm pgm_source 0 0
vrd rd_source 0 pwl(0 0 {tv1} 0 {tv1+0.5n} {vddc} {tv1+tclk} {vddc} {tv1+tclk+0.5n} 0
+ {tv2} 0 {tv2+0.5n} {vddc} {tv2+tclk} {vddc} {tv2+tclk+0.5n} 0)
vtm_en tm_en_source 0 pwl(0 0 {tv1} 0 {tv1+0.5n} {vddc} {tv1+tclk} {vddc} {tv1+tclk+0.5n} 0
+ {tv2} 0 {tv2+0.5n} {vddc} {tv2+tclk} {vddc} {tv2+tclk+0.5n} 0)
vdin din_source 0 0
va0 a0_source 0 0
va1 a1_source 0 0
va2 a2_source 0 0
va3 a3_source 0 pwl(0 0 {tv2} 0 {tv2+0.5n} {vddc})
va4 a4_source 0 pwl(0 0 {tv1} 0 {tv1+0.5n} {vddc} {tv2} {vddc} {tv2+0.5n} 0)

.tran 0.5n {tend} 0 2n

.control
set num_threads=1
* Set the truncation tolerance to ngspice's usual 7, because ngspice lowers it to 1 once XSPICE
* devices are present. With the former netlists, 5 stopped some reads a few ns after SAEN; with
* every block's extraction and gmin stepping first, every read and verify of a CI run finished.
set xtrtol=7
save v(vddc) v(rd) v(saen) v(vsel) v(pfb) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vddc) v(rd) v(saen) v(vsel) v(pfb) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
echo expect dout_start 0x5B
echo expect pfb_start 0
echo expect dout 0xA4
echo expect pfb 1
echo expect dout 0xA5
echo expect pfb 0
.endc
.end
