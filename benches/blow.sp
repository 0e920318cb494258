SQUEF blow bench

* Fuse states. Every fuse is intact (100 Ohm) and the selected cell r3c6 blows to 3 kOhm once it has
* carried its program current for 100 ns. Row 3 is the farthest from the SL driver, so the cells of
* rows 0 to 2 sit between the driver and the selected cell and see the whole jump of SL, and column 6
* carries a little more current than column 7, being one rail segment nearer the VSS tap. A 3 kOhm
* blow (one that reads 1 but fails verify) jumps within 3% of a 9 kOhm blow at ss, 125 C, and when
* the pulse ends its load takes SL down faster once the pull-up lets go, which is the worst edge of
* the run at -40 C (59.5 uA against 44.7 uA at ff, -40 C with the pull-up gate's former slew).
.param fuse_r0c0=100 fuse_r0c1=100 fuse_r0c2=100 fuse_r0c3=100 fuse_r0c4=100 fuse_r0c5=100 fuse_r0c6=100 fuse_r0c7=100
.param fuse_r1c0=100 fuse_r1c1=100 fuse_r1c2=100 fuse_r1c3=100 fuse_r1c4=100 fuse_r1c5=100 fuse_r1c6=100 fuse_r1c7=100
.param fuse_r2c0=100 fuse_r2c1=100 fuse_r2c2=100 fuse_r2c3=100 fuse_r2c4=100 fuse_r2c5=100 fuse_r2c6=100 fuse_r2c7=100
.param fuse_r3c0=100 fuse_r3c1=100 fuse_r3c2=100 fuse_r3c3=100 fuse_r3c4=100 fuse_r3c5=100 fuse_r3c6=100 fuse_r3c7=100
.param rblow=3k
.param blow_r0c0=100 blow_r0c1=100 blow_r0c2=100 blow_r0c3=100 blow_r0c4=100 blow_r0c5=100 blow_r0c6=100 blow_r0c7=100
.param blow_r1c0=100 blow_r1c1=100 blow_r1c2=100 blow_r1c3=100 blow_r1c4=100 blow_r1c5=100 blow_r1c6=100 blow_r1c7=100
.param blow_r2c0=100 blow_r2c1=100 blow_r2c2=100 blow_r2c3=100 blow_r2c4=100 blow_r2c5=100 blow_r2c6=100 blow_r2c7=100
.param blow_r3c0=100 blow_r3c1=100 blow_r3c2=100 blow_r3c3=100 blow_r3c4=100 blow_r3c5=100 blow_r3c6={rblow} blow_r3c7=100

.include include/macro_rig.inc
.include ../ip/squef_top.sp
.include include/dq_seen.inc
.include include/latch_start.inc
.include include/inputs.inc

* Commands. RSTn rises after the first edge, and PGM of r3c6 comes at the first clock that the
* released sequencer takes. The first program after reset loads PD by a read of row 3, then WWL3
* rises, SL6 is on for the 20 clocks of the pulse and WWL3 falls five clocks after it. The run ends
* four clocks later, once the window of the check (50 ns after WWL falls) has passed.
.param t0={tclk/2+2n}
.param tp={t0+3*tclk} tend={t0+37*tclk}

* supplies at the corner, and the 50 MHz bench clock
vvdd vdd 0 {vdd}
vvddc vddc 0 {vddc}
vclk clk_source 0 pulse(0 {vddc} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})

vrstn rstn_source 0 pwl(0 0 {t0} 0 {t0+0.5n} {vddc})
vpgm pgm_source 0 pwl(0 0 {tp} 0 {tp+0.5n} {vddc} {tp+tclk} {vddc} {tp+tclk+0.5n} 0)
vrd rd_source 0 0
vtm_en tm_en_source 0 0
vdin din_source 0 pwl(0 0 {tp} 0 {tp+0.5n} {vddc} {tp+tclk} {vddc} {tp+tclk+0.5n} 0)
va0 a0_source 0 0
va1 a1_source 0 pwl(0 0 {tp} 0 {tp+0.5n} {vddc} {tp+tclk} {vddc} {tp+tclk+0.5n} 0)
va2 a2_source 0 pwl(0 0 {tp} 0 {tp+0.5n} {vddc} {tp+tclk} {vddc} {tp+tclk+0.5n} 0)
va3 a3_source 0 pwl(0 0 {tp} 0 {tp+0.5n} {vddc} {tp+tclk} {vddc} {tp+tclk+0.5n} 0)
va4 a4_source 0 pwl(0 0 {tp} 0 {tp+0.5n} {vddc} {tp+tclk} {vddc} {tp+tclk+0.5n} 0)

.tran 0.5n {tend}

.control
set num_threads=1
* Set the truncation tolerance to 3, as in the program bench.
set xtrtol=3
save v(xdut.xarray.wwl3) @b.xdut.xarray.xf_r0c0.bstate[i] @b.xdut.xarray.xf_r0c1.bstate[i] @b.xdut.xarray.xf_r0c2.bstate[i] @b.xdut.xarray.xf_r0c3.bstate[i] @b.xdut.xarray.xf_r0c4.bstate[i] @b.xdut.xarray.xf_r0c5.bstate[i] @b.xdut.xarray.xf_r0c6.bstate[i] @b.xdut.xarray.xf_r0c7.bstate[i] @b.xdut.xarray.xf_r1c0.bstate[i] @b.xdut.xarray.xf_r1c1.bstate[i] @b.xdut.xarray.xf_r1c2.bstate[i] @b.xdut.xarray.xf_r1c3.bstate[i] @b.xdut.xarray.xf_r1c4.bstate[i] @b.xdut.xarray.xf_r1c5.bstate[i] @b.xdut.xarray.xf_r1c6.bstate[i] @b.xdut.xarray.xf_r1c7.bstate[i] @b.xdut.xarray.xf_r2c0.bstate[i] @b.xdut.xarray.xf_r2c1.bstate[i] @b.xdut.xarray.xf_r2c2.bstate[i] @b.xdut.xarray.xf_r2c3.bstate[i] @b.xdut.xarray.xf_r2c4.bstate[i] @b.xdut.xarray.xf_r2c5.bstate[i] @b.xdut.xarray.xf_r2c6.bstate[i] @b.xdut.xarray.xf_r2c7.bstate[i] @b.xdut.xarray.xf_r3c0.bstate[i] @b.xdut.xarray.xf_r3c1.bstate[i] @b.xdut.xarray.xf_r3c2.bstate[i] @b.xdut.xarray.xf_r3c3.bstate[i] @b.xdut.xarray.xf_r3c4.bstate[i] @b.xdut.xarray.xf_r3c5.bstate[i] @b.xdut.xarray.xf_r3c6.bstate[i] @b.xdut.xarray.xf_r3c7.bstate[i] v(xdut.xarray.sld6)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.xarray.wwl3) @b.xdut.xarray.xf_r0c0.bstate[i] @b.xdut.xarray.xf_r0c1.bstate[i] @b.xdut.xarray.xf_r0c2.bstate[i] @b.xdut.xarray.xf_r0c3.bstate[i] @b.xdut.xarray.xf_r0c4.bstate[i] @b.xdut.xarray.xf_r0c5.bstate[i] @b.xdut.xarray.xf_r0c6.bstate[i] @b.xdut.xarray.xf_r0c7.bstate[i] @b.xdut.xarray.xf_r1c0.bstate[i] @b.xdut.xarray.xf_r1c1.bstate[i] @b.xdut.xarray.xf_r1c2.bstate[i] @b.xdut.xarray.xf_r1c3.bstate[i] @b.xdut.xarray.xf_r1c4.bstate[i] @b.xdut.xarray.xf_r1c5.bstate[i] @b.xdut.xarray.xf_r1c6.bstate[i] @b.xdut.xarray.xf_r1c7.bstate[i] @b.xdut.xarray.xf_r2c0.bstate[i] @b.xdut.xarray.xf_r2c1.bstate[i] @b.xdut.xarray.xf_r2c2.bstate[i] @b.xdut.xarray.xf_r2c3.bstate[i] @b.xdut.xarray.xf_r2c4.bstate[i] @b.xdut.xarray.xf_r2c5.bstate[i] @b.xdut.xarray.xf_r2c6.bstate[i] @b.xdut.xarray.xf_r2c7.bstate[i] @b.xdut.xarray.xf_r3c0.bstate[i] @b.xdut.xarray.xf_r3c1.bstate[i] @b.xdut.xarray.xf_r3c2.bstate[i] @b.xdut.xarray.xf_r3c3.bstate[i] @b.xdut.xarray.xf_r3c4.bstate[i] @b.xdut.xarray.xf_r3c5.bstate[i] @b.xdut.xarray.xf_r3c6.bstate[i] @b.xdut.xarray.xf_r3c7.bstate[i] v(xdut.xarray.sld6)
echo expect selected r3c6
.endc
.end
