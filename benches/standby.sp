SQUEF standby bench

* Fuse states. Every fuse is intact (100 Ohm). No fuse blows.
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

* The macro is idle after reset with the clock running. The transient starts from the operating
* point in reset, so every leakage path has settled before the average.
.param t0={tclk/2+2n}
.param tstart={t0+10*tclk} tend={t0+30*tclk}

* supplies at the corner, and the 50 MHz bench clock
vvdd vdd 0 {vdd}
vvddc vddc 0 {vddc}
vclk clk_source 0 pulse(0 {vddc} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})

vrstn rstn_source 0 pwl(0 0 {t0+3*tclk} 0 {t0+3*tclk+0.5n} {vddc})
vrd rd_source 0 0
vpgm pgm_source 0 0
vtm_en tm_en_source 0 0
vdin din_source 0 0
va0 a0_source 0 0
va1 a1_source 0 0
va2 a2_source 0 0
va3 a3_source 0 0
va4 a4_source 0 0

.tran 0.5n {tend}

* The average runs from tstart to tend (212 ns to 612 ns), written out because the control block
* cannot read parameters.
.control
set num_threads=1
save i(vvdd)
run
meas tran istby avg i(vvdd) from=212n to=612n
let istby_ua = -istby*1e6
print istby_ua
.endc
.end
