SQUEF brown-out bench

* Fuse states. Every fuse is intact (100 Ohm) and none blows, so the full program current is still
* flowing when PGMOK drops. The cell r3c7 is programmed, as in the program bench.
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

* Commands. RSTn rises after the first edge and PGM of r3c7 comes at the first clock that the
* released sequencer takes. WWL3 rises after the read that loads PD, and SL7 one clock later.
.param t0={tclk/2+2n}
.param tp={t0+3*tclk}

* Brown-out. Ten clocks into the pulse, once SL has settled at every corner, VDDC falls from its
* corner value to 0.4 V in 100 ns and stays there, while RSTn stays high. The detector's release is
* at least 0.655 V at every corner (ff, 125 C, 2.7 V) and lies above the shifters' take-over level,
* so at 0.4 V no shifter follows the sequencer any more and PGMOK alone must end the pulse. With the
* former detector a dip to 0.6 V did not drop PGMOK within 300 ns at ss, 125 C. The 100 ns fall is
* far faster than a core regulator's droop, so the shifters lose their inputs long before the
* detector acts. The detector then drops PGMOK 140 ns (-40 C) to 300 ns (125 C) after VDDC reaches
* 0.4 V at ss, and SL, VPGM and the pull-down settle over some 200 ns more, so the run ends 50 clocks
* after the fall starts.
.param tbrown={tp+15*tclk} vbrown=0.4 tfall=100n
.param tend={tbrown+50*tclk}

* supplies at the corner, and the 50 MHz bench clock
vvdd vdd 0 {vdd}
vvddc vddc 0 pwl(0 {vddc} {tbrown} {vddc} {tbrown+tfall} {vbrown})
vclk clk_source 0 pulse(0 {vddc} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})

vrstn rstn_source 0 pwl(0 0 {t0} 0 {t0+0.5n} {vddc})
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
* Set the truncation tolerance to 3, as in the program bench.
set xtrtol=3
save v(vdd) v(vddc) v(xdut.pgmok) v(xdut.xarray.wwl3) v(xdut.xarray.sld7) v(xdut.xarray.vpgm) v(xdut.xarray.hg) v(xdut.xarray.xsl7.pg) v(xdut.xarray.xsl7.ng) @b.xdut.xarray.xf_r0c0.bstate[i] @b.xdut.xarray.xf_r0c1.bstate[i] @b.xdut.xarray.xf_r0c2.bstate[i] @b.xdut.xarray.xf_r0c3.bstate[i] @b.xdut.xarray.xf_r0c4.bstate[i] @b.xdut.xarray.xf_r0c5.bstate[i] @b.xdut.xarray.xf_r0c6.bstate[i] @b.xdut.xarray.xf_r0c7.bstate[i] @b.xdut.xarray.xf_r1c0.bstate[i] @b.xdut.xarray.xf_r1c1.bstate[i] @b.xdut.xarray.xf_r1c2.bstate[i] @b.xdut.xarray.xf_r1c3.bstate[i] @b.xdut.xarray.xf_r1c4.bstate[i] @b.xdut.xarray.xf_r1c5.bstate[i] @b.xdut.xarray.xf_r1c6.bstate[i] @b.xdut.xarray.xf_r1c7.bstate[i] @b.xdut.xarray.xf_r2c0.bstate[i] @b.xdut.xarray.xf_r2c1.bstate[i] @b.xdut.xarray.xf_r2c2.bstate[i] @b.xdut.xarray.xf_r2c3.bstate[i] @b.xdut.xarray.xf_r2c4.bstate[i] @b.xdut.xarray.xf_r2c5.bstate[i] @b.xdut.xarray.xf_r2c6.bstate[i] @b.xdut.xarray.xf_r2c7.bstate[i] @b.xdut.xarray.xf_r3c0.bstate[i] @b.xdut.xarray.xf_r3c1.bstate[i] @b.xdut.xarray.xf_r3c2.bstate[i] @b.xdut.xarray.xf_r3c3.bstate[i] @b.xdut.xarray.xf_r3c4.bstate[i] @b.xdut.xarray.xf_r3c5.bstate[i] @b.xdut.xarray.xf_r3c6.bstate[i] @b.xdut.xarray.xf_r3c7.bstate[i]
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(vddc) v(xdut.pgmok) v(xdut.xarray.wwl3) v(xdut.xarray.sld7) v(xdut.xarray.vpgm) v(xdut.xarray.hg) v(xdut.xarray.xsl7.pg) v(xdut.xarray.xsl7.ng) @b.xdut.xarray.xf_r0c0.bstate[i] @b.xdut.xarray.xf_r0c1.bstate[i] @b.xdut.xarray.xf_r0c2.bstate[i] @b.xdut.xarray.xf_r0c3.bstate[i] @b.xdut.xarray.xf_r0c4.bstate[i] @b.xdut.xarray.xf_r0c5.bstate[i] @b.xdut.xarray.xf_r0c6.bstate[i] @b.xdut.xarray.xf_r0c7.bstate[i] @b.xdut.xarray.xf_r1c0.bstate[i] @b.xdut.xarray.xf_r1c1.bstate[i] @b.xdut.xarray.xf_r1c2.bstate[i] @b.xdut.xarray.xf_r1c3.bstate[i] @b.xdut.xarray.xf_r1c4.bstate[i] @b.xdut.xarray.xf_r1c5.bstate[i] @b.xdut.xarray.xf_r1c6.bstate[i] @b.xdut.xarray.xf_r1c7.bstate[i] @b.xdut.xarray.xf_r2c0.bstate[i] @b.xdut.xarray.xf_r2c1.bstate[i] @b.xdut.xarray.xf_r2c2.bstate[i] @b.xdut.xarray.xf_r2c3.bstate[i] @b.xdut.xarray.xf_r2c4.bstate[i] @b.xdut.xarray.xf_r2c5.bstate[i] @b.xdut.xarray.xf_r2c6.bstate[i] @b.xdut.xarray.xf_r2c7.bstate[i] @b.xdut.xarray.xf_r3c0.bstate[i] @b.xdut.xarray.xf_r3c1.bstate[i] @b.xdut.xarray.xf_r3c2.bstate[i] @b.xdut.xarray.xf_r3c3.bstate[i] @b.xdut.xarray.xf_r3c4.bstate[i] @b.xdut.xarray.xf_r3c5.bstate[i] @b.xdut.xarray.xf_r3c6.bstate[i] @b.xdut.xarray.xf_r3c7.bstate[i]
echo expect selected r3c7
.endc
.end
