SQUEF program-verify bench

* Fuse states. Rows 2 and 3 hold 0xA5 as 9 kOhm fuses (1) and 100 Ohm (0), except r3c2 at
* 3 kOhm, a fuse that is not blown far enough. Rows 0 and 1 are intact. No fuse blows.
.param fuse_r0c0=100 fuse_r0c1=100 fuse_r0c2=100 fuse_r0c3=100 fuse_r0c4=100 fuse_r0c5=100 fuse_r0c6=100 fuse_r0c7=100
.param fuse_r1c0=100 fuse_r1c1=100 fuse_r1c2=100 fuse_r1c3=100 fuse_r1c4=100 fuse_r1c5=100 fuse_r1c6=100 fuse_r1c7=100
.param fuse_r2c0=9k  fuse_r2c1=100 fuse_r2c2=9k  fuse_r2c3=100 fuse_r2c4=100 fuse_r2c5=9k  fuse_r2c6=100 fuse_r2c7=9k
.param fuse_r3c0=9k  fuse_r3c1=100 fuse_r3c2=3k  fuse_r3c3=100 fuse_r3c4=100 fuse_r3c5=9k  fuse_r3c6=100 fuse_r3c7=9k
.include include/no_blow.inc

.include include/macro_rig.inc
.include include/latch_start.inc
.include include/inputs.inc

* Commands, each set 2 ns after a clock edge and held for one clock. A program command of a 0 to
* bit 0 of row 2 pulses nothing but loads PD by a read (0xA5), then row 2 is verified and must
* pass. A program command of a 0 to bit 2 of row 3 loads PD by a read, in which the 3 kOhm fuse
* must read 1 (0xA5), then row 3 is verified and must fail on that fuse. Both commands go to a
* new row, so both load PD, and no program current flows.
.param t0={tclk/2+2n}
.param tp1={t0+4*tclk} tv1={t0+9*tclk} tp2={t0+14*tclk} tv2={t0+19*tclk} tend={t0+26*tclk}

* supplies at the corner, and the 50 MHz bench clock
vvdd vdd 0 {vdd}
vvddc vddc 0 {vddc}
vclk clk_source 0 pulse(0 {vddc} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})

vrstn rstn_source 0 pwl(0 0 {t0+tclk} 0 {t0+tclk+0.5n} {vddc})
vpgm pgm_source 0 pwl(0 0 {tp1} 0 {tp1+0.5n} {vddc} {tp1+tclk} {vddc} {tp1+tclk+0.5n} 0
+ {tp2} 0 {tp2+0.5n} {vddc} {tp2+tclk} {vddc} {tp2+tclk+0.5n} 0)
vrd rd_source 0 pwl(0 0 {tv1} 0 {tv1+0.5n} {vddc} {tv1+tclk} {vddc} {tv1+tclk+0.5n} 0
+ {tv2} 0 {tv2+0.5n} {vddc} {tv2+tclk} {vddc} {tv2+tclk+0.5n} 0)
vtm_en tm_en_source 0 pwl(0 0 {tv1} 0 {tv1+0.5n} {vddc} {tv1+tclk} {vddc} {tv1+tclk+0.5n} 0
+ {tv2} 0 {tv2+0.5n} {vddc} {tv2+tclk} {vddc} {tv2+tclk+0.5n} 0)
vdin din_source 0 0
va0 a0_source 0 0
va1 a1_source 0 pwl(0 0 {tp2} 0 {tp2+0.5n} {vddc} {tp2+tclk} {vddc} {tp2+tclk+0.5n} 0)
va2 a2_source 0 0
va3 a3_source 0 pwl(0 0 {tp2} 0 {tp2+0.5n} {vddc} {tv2+tclk} {vddc} {tv2+tclk+0.5n} 0)
va4 a4_source 0 pwl(0 0 {tp1} 0 {tp1+0.5n} {vddc} {tv2+tclk} {vddc} {tv2+tclk+0.5n} 0)

.tran 0.5n {tend}

.control
set num_threads=1
save v(vddc) v(rd) v(saen) v(vsel) v(pfb) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vddc) v(rd) v(saen) v(vsel) v(pfb) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
echo expect dout 0xA5
echo expect pfb 1
echo expect dout 0xA5
echo expect pfb 0
.endc
.end
