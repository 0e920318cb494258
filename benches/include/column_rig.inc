* SQUEF column bench rig

.include column_parts.inc


* supplies at the corner
vvdd vdd 0 {vdd}
vvddc vddc 0 {vddc}

* Control inputs of the output stages, inverted, with 0.5 ns edges. Each read k starts at
* t0 + k*tread: RWL rises, PCG holds BL and VREF low for 10 ns, the loads and VREF string are on
* for 20 ns, SAEN rises 10 ns into them and stays 20 ns, and RWL falls with SAEN.
.param r0={t0} r1={t0+tread} r2={t0+2*tread} r3={t0+3*tread}
vpcg pcg_in 0 pwl(0 {vdd} {r0} {vdd} {r0+0.5n} 0 {r0+10n} 0 {r0+10.5n} {vdd}
+ {r1} {vdd} {r1+0.5n} 0 {r1+10n} 0 {r1+10.5n} {vdd} {r2} {vdd} {r2+0.5n} 0 {r2+10n} 0 {r2+10.5n} {vdd}
+ {r3} {vdd} {r3+0.5n} 0 {r3+10n} 0 {r3+10.5n} {vdd})
vloadb loadb_in 0 pwl(0 0 {r0+10n} 0 {r0+10.5n} {vdd} {r0+30n} {vdd} {r0+30.5n} 0
+ {r1+10n} 0 {r1+10.5n} {vdd} {r1+30n} {vdd} {r1+30.5n} 0 {r2+10n} 0 {r2+10.5n} {vdd} {r2+30n} {vdd} {r2+30.5n} 0
+ {r3+10n} 0 {r3+10.5n} {vdd} {r3+30n} {vdd} {r3+30.5n} 0)
vsaen saen_in 0 pwl(0 {vdd} {r0+20n} {vdd} {r0+20.5n} 0 {r0+40n} 0 {r0+40.5n} {vdd}
+ {r1+20n} {vdd} {r1+20.5n} 0 {r1+40n} 0 {r1+40.5n} {vdd} {r2+20n} {vdd} {r2+20.5n} 0 {r2+40n} 0 {r2+40.5n} {vdd}
+ {r3+20n} {vdd} {r3+20.5n} 0 {r3+40n} 0 {r3+40.5n} {vdd})
vvsel vsel_in 0 pwl(0 {vdd} {r2-20n} {vdd} {r2-19.5n} 0)
vrwl0 rwl0_in 0 pwl(0 {vdd} {r0} {vdd} {r0+0.5n} 0 {r0+40n} 0 {r0+40.5n} {vdd})
vrwl1 rwl1_in 0 pwl(0 {vdd} {r1} {vdd} {r1+0.5n} 0 {r1+40n} 0 {r1+40.5n} {vdd})
vrwl2 rwl2_in 0 pwl(0 {vdd} {r2} {vdd} {r2+0.5n} 0 {r2+40n} 0 {r2+40.5n} {vdd})
vrwl3 rwl3_in 0 pwl(0 {vdd} {r3} {vdd} {r3+0.5n} 0 {r3+40n} 0 {r3+40.5n} {vdd})

* drivers as in the macro
xpcg pcg_in pcg vdd 0 shifter_out
xloadb loadb_in loadb vdd 0 shifter_out
xsaen saen_in saen vdd 0 shifter_out
xvsel vsel_in vsel vdd 0 shifter_out
xvselb vsel vselb vdd 0 shifter_out
xrwl0 rwl0_in rwl0 vdd 0 row_out
xrwl1 rwl1_in rwl1 vdd 0 row_out
xrwl2 rwl2_in rwl2 vdd 0 row_out
xrwl3 rwl3_in rwl3 vdd 0 row_out

* read gates of the seven other columns and the word-line wire on each RWL, VREF wire
xrwlload0 rwl0 0 cap_cmim w=14u l=14u ; 0.3 pF
xrwlload1 rwl1 0 cap_cmim w=14u l=14u ; 0.3 pF
xrwlload2 rwl2 0 cap_cmim w=14u l=14u ; 0.3 pF
xrwlload3 rwl3 0 cap_cmim w=14u l=14u ; 0.3 pF
xvrefwire vref 0 cap_cmim w=4.5u l=4.5u ; 30 fF

* Every WWL held low by its driver's pull-down
xwwl0 wwl0 vdd 0 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwwl1 wwl1 vdd 0 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwwl2 wwl2 vdd 0 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwwl3 wwl3 vdd 0 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u


* Seven more flip-flops on VREF, their cells intact and blown by turns
xcol1 vref pcg loadb saen q1 dout1 vdd vddc 0 other_column rfuse=9k
xcol2 vref pcg loadb saen q2 dout2 vdd vddc 0 other_column rfuse=100
xcol3 vref pcg loadb saen q3 dout3 vdd vddc 0 other_column rfuse=9k
xcol4 vref pcg loadb saen q4 dout4 vdd vddc 0 other_column rfuse=100
xcol5 vref pcg loadb saen q5 dout5 vdd vddc 0 other_column rfuse=9k
xcol6 vref pcg loadb saen q6 dout6 vdd vddc 0 other_column rfuse=100
xcol7 vref pcg loadb saen q7 dout7 vdd vddc 0 other_column rfuse=9k

* Latch starts, the drawn column opposite to its first read (1)
.ic v(q)=0 v(xdut.xsense.qb)={vdd}
.ic v(q1)=0 v(xcol1.xsff.qb)={vdd}
.ic v(q2)=0 v(xcol2.xsff.qb)={vdd}
.ic v(q3)=0 v(xcol3.xsff.qb)={vdd}
.ic v(q4)=0 v(xcol4.xsff.qb)={vdd}
.ic v(q5)=0 v(xcol5.xsff.qb)={vdd}
.ic v(q6)=0 v(xcol6.xsff.qb)={vdd}
.ic v(q7)=0 v(xcol7.xsff.qb)={vdd}

.control
set num_threads=1
save v(q) v(dout) v(vdd) v(vddc) v(saen) v(vref) v(xdut.bl)

* Cap the step at 1 ns. An earlier drawn column stopped with 'timestep too small' on PCG a few ns
* after SAEN fired with this cap (ff and fs, -40 C, 3.6 V), so it ran at 0.2 ns. With the present
* layouts, all 60 runs of both columns' configurations in a CI run finished at 1 ns, in about half
* the time and with the same verdicts.
tran 1n 250n

* Check Q and DOUT 35 ns after each SAEN rises, once SAEN has fallen and the latch holds
set expected = ( 1 0 1 0 )
set errors = 0
set checked = 0
set i = 0
foreach want $expected
  let at = 10n + $i*60n + 55n
  let qv = -100
  let dv = -100
  meas tran qv find v(q) at=$&at
  meas tran dv find v(dout) at=$&at
  if qv lt -50 or dv lt -50
    echo "read $i: Q or DOUT not measured"
    quit 1
  end
  let qbit = qv gt v(vdd)[0]/2
  let dbit = dv gt v(vddc)[0]/2
  echo "read $i: expected $want, Q $&qbit, DOUT $&dbit"
  if qbit ne $want or dbit ne $want
    let more = $errors + 1
    set errors = "$&more"
  end
  let next = $checked + 1
  set checked = "$&next"
  let nexti = $i + 1
  set i = "$&nexti"
end
if $checked eq 4
  echo "errors = $errors"
end

* Bit line, VREF, SAEN and DOUT of the four reads, for the datasheet's read plot
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.bl) v(vref) v(saen) v(dout)
.endc
