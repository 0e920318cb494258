SQUEF read bench

* Fuse states. Rows 1 and 2 hold 0xA5 and 0x5A as 5 kOhm (1) and 100 Ohm (0) fuses, rows 0 and 3
* are intact. No fuse blows.
.param fuse_r0c0=100 fuse_r0c1=100 fuse_r0c2=100 fuse_r0c3=100 fuse_r0c4=100 fuse_r0c5=100 fuse_r0c6=100 fuse_r0c7=100
.param fuse_r1c0=5k  fuse_r1c1=100 fuse_r1c2=5k  fuse_r1c3=100 fuse_r1c4=100 fuse_r1c5=5k  fuse_r1c6=100 fuse_r1c7=5k
.param fuse_r2c0=100 fuse_r2c1=5k  fuse_r2c2=100 fuse_r2c3=5k  fuse_r2c4=5k  fuse_r2c5=100 fuse_r2c6=5k  fuse_r2c7=100
.param fuse_r3c0=100 fuse_r3c1=100 fuse_r3c2=100 fuse_r3c3=100 fuse_r3c4=100 fuse_r3c5=100 fuse_r3c6=100 fuse_r3c7=100
.include include/no_blow.inc

.include include/macro_rig.inc
.include include/top_banked.inc
.include include/bank_lsread.inc
.include include/held_lsprog.inc
.include include/held_lscmp.inc
.include include/dq_low.inc

* Latch starts. Every SFF starts opposite to the first read (0xA5), so each bit is read after its
* opposite in both reads.
.param start_q0=0 start_q1=1 start_q2=0 start_q3=1 start_q4=1 start_q5=0 start_q6=1 start_q7=0
.param start_pfb=0
.include include/latch_set.inc

* supplies at the corner, and the 50 MHz bench clock
vvdd vdd 0 {vdd}
vvddc vddc 0 {vddc}
vclk clk_source 0 pulse(0 {vddc} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})

* Commands, each set 2 ns after a clock edge and held for one clock: reads of rows 1 and 2, back
* to back. RSTn rises after the first edge, and the first command comes as soon as the released
* sequencer takes one.
.param t0={tclk/2+2n}
.param tr1={t0+3*tclk} tr2={t0+7*tclk} tend={t0+10.5*tclk}
vrstn rstn_source 0 pwl(0 0 {t0} 0 {t0+0.5n} {vddc})
vrd rd_source 0 pwl(0 0 {tr1} 0 {tr1+0.5n} {vddc} {tr1+tclk} {vddc} {tr1+tclk+0.5n} 0
+ {tr2} 0 {tr2+0.5n} {vddc} {tr2+tclk} {vddc} {tr2+tclk+0.5n} 0)
va3 a3_source 0 pwl(0 0 {tr1} 0 {tr1+0.5n} {vddc} {tr2} {vddc} {tr2+0.5n} 0)
va4 a4_source 0 pwl(0 0 {tr2} 0 {tr2+0.5n} {vddc})
vpgm pgm_source 0 0
vtm_en tm_en_source 0 0
va0 a0_source 0 0
va1 a1_source 0 0
va2 a2_source 0 0
vdin din_source 0 0
.include include/inputs.inc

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
echo expect dout_start 0x5A
echo expect dout 0xA5
echo expect dout 0x5A
.endc
.end
