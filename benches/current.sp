SQUEF read current bench

* Fuse states. Every fuse is intact (100 Ohm), the case that draws the most read current.
* No fuse blows.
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

* Reads of row 0 every 100 ns, back to back. The average runs over reads 2 and 3, two whole
* periods.
.param t0={tclk/2+2n}
.param tr1={t0+3*tclk} tr2={t0+8*tclk} tr3={t0+13*tclk} tr4={t0+18*tclk}
.param tend={tr4+1n}

* supplies at the corner, and the 50 MHz bench clock
vvdd vdd 0 {vdd}
vvddc vddc 0 {vddc}
vclk clk_source 0 pulse(0 {vddc} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})

vrstn rstn_source 0 pwl(0 0 {t0} 0 {t0+0.5n} {vddc})
vrd rd_source 0 pwl(0 0 {tr1} 0 {tr1+0.5n} {vddc} {tr1+tclk} {vddc} {tr1+tclk+0.5n} 0
+ {tr2} 0 {tr2+0.5n} {vddc} {tr2+tclk} {vddc} {tr2+tclk+0.5n} 0
+ {tr3} 0 {tr3+0.5n} {vddc} {tr3+tclk} {vddc} {tr3+tclk+0.5n} 0)
vpgm pgm_source 0 0
vtm_en tm_en_source 0 0
vdin din_source 0 0
va0 a0_source 0 0
va1 a1_source 0 0
va2 a2_source 0 0
va3 a3_source 0 0
va4 a4_source 0 0

.tran 0.5n {tend} 0 2n

* The average runs from tr2 to tr4 (172 ns to 372 ns), written out because the control block
* cannot read parameters.
.control
set num_threads=1
* Keep the truncation tolerance at 3, because ngspice lowers it to 1 once XSPICE devices are present
* and so doubles the time points. At 5 some reads stopped a few ns after SAEN.
set xtrtol=3
save i(vvdd)
run
meas tran iavg avg i(vvdd) from=172n to=372n
let iavg_ma = -iavg*1e3
print iavg_ma
.endc
.end
