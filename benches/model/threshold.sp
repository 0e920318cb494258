SQUEF model bench, eight columns on one VREF

* One read at the read tap (row 0 of every column), then one verify-tap read (row 1), in the
* sequencer's phases: PCG and RWL rise together, the loads come on 10 ns later, SAEN rises after
* 10 ns of develop at the read tap and 30 ns at the verify tap, the loads turn off 10 ns into SAEN,
* and SAEN and RWL fall 20 ns after SAEN rose.

* Go straight to gmin stepping for the operating point, as the block benches do, and tighten reltol
* to 1e-4. With the drawn column bench's looser abstol and vntol the run at fs, -40 C and 3.6 V
* stopped with 'timestep too small' on PCG 2.5 ns after SAEN rose.
.option noopiter reltol=1e-4

* supplies
vvdd vdd 0 {vdd}
vvddc vddc 0 {vddc}

* Driver inputs, inverted, with 0.5 ns edges
vpcg pcg_in 0 pwl(0 {vdd} 5n {vdd} 5.5n 0 15n 0 15.5n {vdd} 60n {vdd} 60.5n 0 70n 0 70.5n {vdd})
vloadb loadb_in 0 pwl(0 0 15n 0 15.5n {vdd} 35n {vdd} 35.5n 0 70n 0 70.5n {vdd} 110n {vdd} 110.5n 0)
vsaen saen_in 0 pwl(0 {vdd} 25n {vdd} 25.5n 0 45n 0 45.5n {vdd} 100n {vdd} 100.5n 0 120n 0 120.5n {vdd})
vvsel vsel_in 0 pwl(0 {vdd} 52n {vdd} 52.5n 0)
vrwl0 rwl0_in 0 pwl(0 {vdd} 5n {vdd} 5.5n 0 45n 0 45.5n {vdd})
vrwl1 rwl1_in 0 pwl(0 {vdd} 60n {vdd} 60.5n 0 120n 0 120.5n {vdd})

* drivers as in the macro
xpcg pcg_in pcg vdd 0 shifter_out
xloadb loadb_in loadb vdd 0 shifter_out
xsaen saen_in saen vdd 0 shifter_out
xvsel vsel_in vsel vdd 0 shifter_out
xvselb vsel vselb vdd 0 shifter_out
xrwl0 rwl0_in rwl0 vdd 0 row_out
xrwl1 rwl1_in rwl1 vdd 0 row_out

* word-line wire and VREF wire
xrwlwire0 rwl0 0 cap_cmim w=8u l=8u ; 0.1 pF, estimated wire of the row
xrwlwire1 rwl1 0 cap_cmim w=8u l=8u ; 0.1 pF, estimated wire of the row
xvrefwire vref 0 cap_cmim w=4.5u l=4.5u ; 30 fF

* reference and the eight columns, each with its own read and verify states
xvref loadb pcg vsel vselb vref vdd 0 squef_vref
xcol0 bl0 vref rwl0 rwl1 pcg loadb saen q0 dout0 vdd vddc 0 model_column rread={rread0} rverify={rverify0}
xcol1 bl1 vref rwl0 rwl1 pcg loadb saen q1 dout1 vdd vddc 0 model_column rread={rread1} rverify={rverify1}
xcol2 bl2 vref rwl0 rwl1 pcg loadb saen q2 dout2 vdd vddc 0 model_column rread={rread2} rverify={rverify2}
xcol3 bl3 vref rwl0 rwl1 pcg loadb saen q3 dout3 vdd vddc 0 model_column rread={rread3} rverify={rverify3}
xcol4 bl4 vref rwl0 rwl1 pcg loadb saen q4 dout4 vdd vddc 0 model_column rread={rread4} rverify={rverify4}
xcol5 bl5 vref rwl0 rwl1 pcg loadb saen q5 dout5 vdd vddc 0 model_column rread={rread5} rverify={rverify5}
xcol6 bl6 vref rwl0 rwl1 pcg loadb saen q6 dout6 vdd vddc 0 model_column rread={rread6} rverify={rverify6}
xcol7 bl7 vref rwl0 rwl1 pcg loadb saen q7 dout7 vdd vddc 0 model_column rread={rread7} rverify={rverify7}

* every latch starts at 0
.ic v(q0)=0 v(xcol0.xsff.qb)={vdd} v(q1)=0 v(xcol1.xsff.qb)={vdd}
.ic v(q2)=0 v(xcol2.xsff.qb)={vdd} v(q3)=0 v(xcol3.xsff.qb)={vdd}
.ic v(q4)=0 v(xcol4.xsff.qb)={vdd} v(q5)=0 v(xcol5.xsff.qb)={vdd}
.ic v(q6)=0 v(xcol6.xsff.qb)={vdd} v(q7)=0 v(xcol7.xsff.qb)={vdd}

.control
set num_threads=1
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(vddc) v(saen) v(vref)
tran 0.2n 126n

* DOUT of the read-tap read 5 ns after SAEN falls, and of the verify-tap read likewise
set columns = ( 0 1 2 3 4 5 6 7 )
foreach column $columns
  let level = -1
  meas tran level find v(dout$column) at=50n
  echo "read_dout$column = $&level"
  let level = -1
  meas tran level find v(dout$column) at=125n
  echo "verify_dout$column = $&level"
end
let core = v(vddc)[0]
echo "vddc_v = $&core"
.endc
.end
