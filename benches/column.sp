SQUEF drawn column bench

* Rows 0 and 1 of the drawn column are read at the read tap, rows 2 and 3 at the verify tap. Each
* read keeps the sequencer's phases, but reads follow each other after 60 ns instead of 100 ns,
* since the idle clocks between them change nothing in the column and cost run time.

* Go straight to gmin stepping for the operating point, as the block benches do, since a plain
* Newton pass can overflow the fuse model's timer. Loosen abstol and vntol tenfold, because at fs,
* -40 C and 2.7 V the run stopped with 'timestep too small' on PCG a few ns after SAEN rose. With
* the latch nets on the lowest tracks, tt and ff at -40 C and 3.3 V stopped the same way, and every
* point finished with a 1 GOhm node shunt instead of the common 1 TOhm (a few nA a node) and reltol
* halved to 5e-4.
.option noopiter abstol=1e-11 vntol=1e-5 rshunt=1e9 reltol=5e-4
.include ../ip/squef_sff.sp
.include ../ip/squef_bit.sp
.include ../ip/squef_fuse.sp
.param tread=60n t0=10n

* Level-shifter output stage, the source of PCG, LOADB, SAEN, VSEL and VSELB in the macro
.subckt shifter_out IN OUT VDD VSS
xp OUT IN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends shifter_out

* Final stage of the RWL driver
.subckt row_out IN OUT VDD VSS
xp OUT IN VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xn OUT IN VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends row_out

* One of the seven other flip-flops on VREF, with one cell of its column selected throughout and
* its bit line's extracted wire load. Its DOUT drives nothing, since no figure is taken from it.
.subckt other_column VREF PCG LOADB SAEN Q DOUT VDD VDDC VSS rfuse=100
xsff BL VREF PCG LOADB SAEN Q DOUT VDD VDDC VSS squef_sff
xbit FT BL VDD VSS VSS squef_bit
xf SL FT squef_fuse r={rfuse}
xsl SL VDD VSS VSS sg13_hv_nmos w=48u l=0.45u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xwire BL VSS cap_cmim w=6.3u l=6.3u ; 60 fF
.ends other_column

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

* Drawn column: 5 kOhm, 100 Ohm, 9 kOhm and 3 kOhm in rows 0 to 3, SL through the SL driver's
* pull-down and the strap, the array ground through its rail estimate
xdut ft0 ft1 ft2 ft3 rwl0 rwl1 rwl2 rwl3 wwl0 wwl1 wwl2 wwl3 pcg loadb saen vsel vselb vref q dout vdd vddc 0 vssb squef_core
xf0 sl0 ft0 squef_fuse r=5k
xf1 sl1 ft1 squef_fuse r=100
xf2 sl2 ft2 squef_fuse r=9k
xf3 sl3 ft3 squef_fuse r=3k
xstrap0 sld sl0 Rparasitic r=0.75
xstrap1 sl0 sl1 Rparasitic r=0.75
xstrap2 sl1 sl2 Rparasitic r=0.75
xstrap3 sl2 sl3 Rparasitic r=0.75
xsl sld vdd 0 0 sg13_hv_nmos w=48u l=0.45u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xvssb 0 vssb Rparasitic r=0.375
xdq dq dout vddc 0 sg13g2_buf_1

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

* Cap the step at 0.2 ns. With 1 ns the run at ff, and with 0.5 ns the run at fs, both at -40 C
* and 3.6 V, stopped with 'timestep too small' on PCG a few ns after SAEN fired.
tran 0.2n 250n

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
.end
