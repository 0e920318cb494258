SQUEF programming bench

* Fuse states. Every fuse is intact (100 Ohm) and none blows, so the current of a fresh fuse is
* seen for the whole pulse. The cell r3c7 is programmed: it is the farthest from its SL driver
* and from the VSS tap.
.param fuse_r0c0=100 fuse_r0c1=100 fuse_r0c2=100 fuse_r0c3=100 fuse_r0c4=100 fuse_r0c5=100 fuse_r0c6=100 fuse_r0c7=100
.param fuse_r1c0=100 fuse_r1c1=100 fuse_r1c2=100 fuse_r1c3=100 fuse_r1c4=100 fuse_r1c5=100 fuse_r1c6=100 fuse_r1c7=100
.param fuse_r2c0=100 fuse_r2c1=100 fuse_r2c2=100 fuse_r2c3=100 fuse_r2c4=100 fuse_r2c5=100 fuse_r2c6=100 fuse_r2c7=100
.param fuse_r3c0=100 fuse_r3c1=100 fuse_r3c2=100 fuse_r3c3=100 fuse_r3c4=100 fuse_r3c5=100 fuse_r3c6=100 fuse_r3c7=100
.include include/no_blow.inc

.include include/macro_rig.inc
.include ../ip/squef_top.sp
.include include/dq_seen.inc
.include include/latch_start.inc
.include include/inputs.inc

.param t0={tclk/2+2n}
.param tp={t0+6*tclk} tend={t0+42*tclk}

* Abort. With abort=1, RSTn falls in the middle of the pulse (its eleventh clock), which clears every
* control of the pulse at once, and the fuse currents of that shutdown are judged.
.param abort=0
.param tabort={tp+16*tclk+7n}

* supplies at the corner, and the 50 MHz bench clock
vvdd vdd 0 {vdd}
vvddc vddc 0 {vddc}
vclk clk_source 0 pulse(0 {vddc} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})

vrstn rstn_source 0 pwl(0 0 {t0+3*tclk} 0 {t0+3*tclk+0.5n} {vddc} {tabort} {vddc} {tabort+0.5n} {vddc*(1-abort)})
vpgm pgm_source 0 pwl(0 0 {tp} 0 {tp+0.5n} {vddc} {tp+tclk} {vddc} {tp+tclk+0.5n} 0)
vrd rd_source 0 0
vtm_en tm_en_source 0 0
vdin din_source 0 pwl(0 0 {tp} 0 {tp+0.5n} {vddc} {tp+tclk} {vddc} {tp+tclk+0.5n} 0)
va0 a0_source 0 pwl(0 0 {tp} 0 {tp+0.5n} {vddc} {tp+tclk} {vddc} {tp+tclk+0.5n} 0)
va1 a1_source 0 pwl(0 0 {tp} 0 {tp+0.5n} {vddc} {tp+tclk} {vddc} {tp+tclk+0.5n} 0)
va2 a2_source 0 pwl(0 0 {tp} 0 {tp+0.5n} {vddc} {tp+tclk} {vddc} {tp+tclk+0.5n} 0)
va3 a3_source 0 pwl(0 0 {tp} 0 {tp+0.5n} {vddc} {tp+tclk} {vddc} {tp+tclk+0.5n} 0)
va4 a4_source 0 pwl(0 0 {tp} 0 {tp+0.5n} {vddc} {tp+tclk} {vddc} {tp+tclk+0.5n} 0)

.tran 0.5n {tend}

.control
set num_threads=1
* Set the truncation tolerance to 3, as in the read benches, instead of the 1 that ngspice takes once
* XSPICE devices are present.
set xtrtol=3
save v(xdut.xarray.wwl3) @b.xdut.xarray.xf_r0c0.bstate[i] @b.xdut.xarray.xf_r0c1.bstate[i] @b.xdut.xarray.xf_r0c2.bstate[i] @b.xdut.xarray.xf_r0c3.bstate[i] @b.xdut.xarray.xf_r0c4.bstate[i] @b.xdut.xarray.xf_r0c5.bstate[i] @b.xdut.xarray.xf_r0c6.bstate[i] @b.xdut.xarray.xf_r0c7.bstate[i] @b.xdut.xarray.xf_r1c0.bstate[i] @b.xdut.xarray.xf_r1c1.bstate[i] @b.xdut.xarray.xf_r1c2.bstate[i] @b.xdut.xarray.xf_r1c3.bstate[i] @b.xdut.xarray.xf_r1c4.bstate[i] @b.xdut.xarray.xf_r1c5.bstate[i] @b.xdut.xarray.xf_r1c6.bstate[i] @b.xdut.xarray.xf_r1c7.bstate[i] @b.xdut.xarray.xf_r2c0.bstate[i] @b.xdut.xarray.xf_r2c1.bstate[i] @b.xdut.xarray.xf_r2c2.bstate[i] @b.xdut.xarray.xf_r2c3.bstate[i] @b.xdut.xarray.xf_r2c4.bstate[i] @b.xdut.xarray.xf_r2c5.bstate[i] @b.xdut.xarray.xf_r2c6.bstate[i] @b.xdut.xarray.xf_r2c7.bstate[i] @b.xdut.xarray.xf_r3c0.bstate[i] @b.xdut.xarray.xf_r3c1.bstate[i] @b.xdut.xarray.xf_r3c2.bstate[i] @b.xdut.xarray.xf_r3c3.bstate[i] @b.xdut.xarray.xf_r3c4.bstate[i] @b.xdut.xarray.xf_r3c5.bstate[i] @b.xdut.xarray.xf_r3c6.bstate[i] @b.xdut.xarray.xf_r3c7.bstate[i]
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.xarray.wwl3) @b.xdut.xarray.xf_r0c0.bstate[i] @b.xdut.xarray.xf_r0c1.bstate[i] @b.xdut.xarray.xf_r0c2.bstate[i] @b.xdut.xarray.xf_r0c3.bstate[i] @b.xdut.xarray.xf_r0c4.bstate[i] @b.xdut.xarray.xf_r0c5.bstate[i] @b.xdut.xarray.xf_r0c6.bstate[i] @b.xdut.xarray.xf_r0c7.bstate[i] @b.xdut.xarray.xf_r1c0.bstate[i] @b.xdut.xarray.xf_r1c1.bstate[i] @b.xdut.xarray.xf_r1c2.bstate[i] @b.xdut.xarray.xf_r1c3.bstate[i] @b.xdut.xarray.xf_r1c4.bstate[i] @b.xdut.xarray.xf_r1c5.bstate[i] @b.xdut.xarray.xf_r1c6.bstate[i] @b.xdut.xarray.xf_r1c7.bstate[i] @b.xdut.xarray.xf_r2c0.bstate[i] @b.xdut.xarray.xf_r2c1.bstate[i] @b.xdut.xarray.xf_r2c2.bstate[i] @b.xdut.xarray.xf_r2c3.bstate[i] @b.xdut.xarray.xf_r2c4.bstate[i] @b.xdut.xarray.xf_r2c5.bstate[i] @b.xdut.xarray.xf_r2c6.bstate[i] @b.xdut.xarray.xf_r2c7.bstate[i] @b.xdut.xarray.xf_r3c0.bstate[i] @b.xdut.xarray.xf_r3c1.bstate[i] @b.xdut.xarray.xf_r3c2.bstate[i] @b.xdut.xarray.xf_r3c3.bstate[i] @b.xdut.xarray.xf_r3c4.bstate[i] @b.xdut.xarray.xf_r3c5.bstate[i] @b.xdut.xarray.xf_r3c6.bstate[i] @b.xdut.xarray.xf_r3c7.bstate[i]
echo expect selected r3c7
.endc
.end
