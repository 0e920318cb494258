SQUEF power-up bench

* Fuse states. Every fuse is intact (100 Ohm) and none blows, so any program current that power-up
* drives is seen in full.
.param fuse_r0c0=100 fuse_r0c1=100 fuse_r0c2=100 fuse_r0c3=100 fuse_r0c4=100 fuse_r0c5=100 fuse_r0c6=100 fuse_r0c7=100
.param fuse_r1c0=100 fuse_r1c1=100 fuse_r1c2=100 fuse_r1c3=100 fuse_r1c4=100 fuse_r1c5=100 fuse_r1c6=100 fuse_r1c7=100
.param fuse_r2c0=100 fuse_r2c1=100 fuse_r2c2=100 fuse_r2c3=100 fuse_r2c4=100 fuse_r2c5=100 fuse_r2c6=100 fuse_r2c7=100
.param fuse_r3c0=100 fuse_r3c1=100 fuse_r3c2=100 fuse_r3c3=100 fuse_r3c4=100 fuse_r3c5=100 fuse_r3c6=100 fuse_r3c7=100
.include include/no_blow.inc

.include include/macro_rig.inc
.include include/inputs.inc

* Supplies. VDD comes up first and VDDC follows at 1 V/ms. Both then go down, and VDDC comes up
* first with VDD after it. RSTn is low and the clock is stopped throughout, so the sequencer holds
* every control off and only the macro's own power-on behaviour is seen.
.param tclk=20n
.param ta1=20u ta2={ta1+30u} ta3={ta2+vddc*1m} ta4={ta3+50u} ta5={ta4+20u}
.param tb1={ta5+30u} tb2={tb1+20u} tb3={tb2+30u} tb4={tb3+20u} tend={tb4+50u}
vvdd vdd 0 pwl(0 0 {ta1} {vdd} {ta4} {vdd} {ta5} 0 {tb3} 0 {tb4} {vdd})
vvddc vddc 0 pwl(0 0 {ta2} 0 {ta3} {vddc} {ta4} {vddc} {ta5} 0 {tb1} 0 {tb2} {vddc})
vclk clk_source 0 0
vrstn rstn_source 0 0
vrd rd_source 0 0
vpgm pgm_source 0 0
vtm_en tm_en_source 0 0
vdin din_source 0 0
va0 a0_source 0 0
va1 a1_source 0 0
va2 a2_source 0 0
va3 a3_source 0 0
va4 a4_source 0 0

.tran 100n {tend} 0 1u

.control
set num_threads=1
save @b.xdut.xarray.xf_r0c0.bstate[i] @b.xdut.xarray.xf_r0c1.bstate[i] @b.xdut.xarray.xf_r0c2.bstate[i] @b.xdut.xarray.xf_r0c3.bstate[i] @b.xdut.xarray.xf_r0c4.bstate[i] @b.xdut.xarray.xf_r0c5.bstate[i] @b.xdut.xarray.xf_r0c6.bstate[i] @b.xdut.xarray.xf_r0c7.bstate[i] @b.xdut.xarray.xf_r1c0.bstate[i] @b.xdut.xarray.xf_r1c1.bstate[i] @b.xdut.xarray.xf_r1c2.bstate[i] @b.xdut.xarray.xf_r1c3.bstate[i] @b.xdut.xarray.xf_r1c4.bstate[i] @b.xdut.xarray.xf_r1c5.bstate[i] @b.xdut.xarray.xf_r1c6.bstate[i] @b.xdut.xarray.xf_r1c7.bstate[i] @b.xdut.xarray.xf_r2c0.bstate[i] @b.xdut.xarray.xf_r2c1.bstate[i] @b.xdut.xarray.xf_r2c2.bstate[i] @b.xdut.xarray.xf_r2c3.bstate[i] @b.xdut.xarray.xf_r2c4.bstate[i] @b.xdut.xarray.xf_r2c5.bstate[i] @b.xdut.xarray.xf_r2c6.bstate[i] @b.xdut.xarray.xf_r2c7.bstate[i] @b.xdut.xarray.xf_r3c0.bstate[i] @b.xdut.xarray.xf_r3c1.bstate[i] @b.xdut.xarray.xf_r3c2.bstate[i] @b.xdut.xarray.xf_r3c3.bstate[i] @b.xdut.xarray.xf_r3c4.bstate[i] @b.xdut.xarray.xf_r3c5.bstate[i] @b.xdut.xarray.xf_r3c6.bstate[i] @b.xdut.xarray.xf_r3c7.bstate[i]
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt @b.xdut.xarray.xf_r0c0.bstate[i] @b.xdut.xarray.xf_r0c1.bstate[i] @b.xdut.xarray.xf_r0c2.bstate[i] @b.xdut.xarray.xf_r0c3.bstate[i] @b.xdut.xarray.xf_r0c4.bstate[i] @b.xdut.xarray.xf_r0c5.bstate[i] @b.xdut.xarray.xf_r0c6.bstate[i] @b.xdut.xarray.xf_r0c7.bstate[i] @b.xdut.xarray.xf_r1c0.bstate[i] @b.xdut.xarray.xf_r1c1.bstate[i] @b.xdut.xarray.xf_r1c2.bstate[i] @b.xdut.xarray.xf_r1c3.bstate[i] @b.xdut.xarray.xf_r1c4.bstate[i] @b.xdut.xarray.xf_r1c5.bstate[i] @b.xdut.xarray.xf_r1c6.bstate[i] @b.xdut.xarray.xf_r1c7.bstate[i] @b.xdut.xarray.xf_r2c0.bstate[i] @b.xdut.xarray.xf_r2c1.bstate[i] @b.xdut.xarray.xf_r2c2.bstate[i] @b.xdut.xarray.xf_r2c3.bstate[i] @b.xdut.xarray.xf_r2c4.bstate[i] @b.xdut.xarray.xf_r2c5.bstate[i] @b.xdut.xarray.xf_r2c6.bstate[i] @b.xdut.xarray.xf_r2c7.bstate[i] @b.xdut.xarray.xf_r3c0.bstate[i] @b.xdut.xarray.xf_r3c1.bstate[i] @b.xdut.xarray.xf_r3c2.bstate[i] @b.xdut.xarray.xf_r3c3.bstate[i] @b.xdut.xarray.xf_r3c4.bstate[i] @b.xdut.xarray.xf_r3c5.bstate[i] @b.xdut.xarray.xf_r3c6.bstate[i] @b.xdut.xarray.xf_r3c7.bstate[i]
.endc
.end
