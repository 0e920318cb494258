SQUEF sense margin after a verify

* The drawn column verifies an intact cell at the verify tap and then reads a 3 kOhm cell at the
* read tap, as column 0 does in the verify bench when a verify of row 2 is followed by the read of
* row 1 into PD. The held difference of the flip-flop's inputs is taken as SAEN isolates them and
* again where the latch outputs are VDD/4 apart, and the figure is the smaller share of the two
* senses. The probes are the extracted column's net names.

.option noopiter abstol=1e-11 vntol=1e-5
.param tread=60n t0=10n

.include ../include/column_parts.inc

* supplies at the corner
vvdd vdd 0 {vdd}
vvddc vddc 0 {vddc}

* Control inputs of the output stages, inverted, with 0.5 ns edges, in the column bench's phases
.param r0={t0} r1={t0+tread}
vpcg pcg_in 0 pwl(0 {vdd} {r0} {vdd} {r0+0.5n} 0 {r0+10n} 0 {r0+10.5n} {vdd}
+ {r1} {vdd} {r1+0.5n} 0 {r1+10n} 0 {r1+10.5n} {vdd})
vloadb loadb_in 0 pwl(0 0 {r0+10n} 0 {r0+10.5n} {vdd} {r0+30n} {vdd} {r0+30.5n} 0
+ {r1+10n} 0 {r1+10.5n} {vdd} {r1+30n} {vdd} {r1+30.5n} 0)
vsaen saen_in 0 pwl(0 {vdd} {r0+20n} {vdd} {r0+20.5n} 0 {r0+40n} 0 {r0+40.5n} {vdd}
+ {r1+20n} {vdd} {r1+20.5n} 0 {r1+40n} 0 {r1+40.5n} {vdd})
vvsel vsel_in 0 pwl(0 0 {r1-15n} 0 {r1-14.5n} {vdd})
vrwl0 rwl0_in 0 pwl(0 {vdd} {r0} {vdd} {r0+0.5n} 0 {r0+40n} 0 {r0+40.5n} {vdd})
vrwl1 rwl1_in 0 pwl(0 {vdd} {r1} {vdd} {r1+0.5n} 0 {r1+40n} 0 {r1+40.5n} {vdd})

* drivers as in the macro
xpcg pcg_in pcg vdd 0 shifter_out
xloadb loadb_in loadb vdd 0 shifter_out
xsaen saen_in saen vdd 0 shifter_out
xvsel vsel_in vsel vdd 0 shifter_out
xvselb vsel vselb vdd 0 shifter_out
xrwl0 rwl0_in rwl0 vdd 0 row_out
xrwl1 rwl1_in rwl1 vdd 0 row_out

* read gates of the seven other columns and the word-line wire on each RWL, VREF wire
xrwlload0 rwl0 0 cap_cmim w=14u l=14u ; 0.3 pF
xrwlload1 rwl1 0 cap_cmim w=14u l=14u ; 0.3 pF
xvrefwire vref 0 cap_cmim w=4.5u l=4.5u ; 30 fF

* drawn column under test: 100 Ohm in row 0, 3 kOhm in row 1, SL through the SL driver's pull-down
xwwl wwl vdd 0 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdut ft0 ft1 ft2 ft3 rwl0 rwl1 0 0 wwl wwl wwl wwl pcg loadb saen vsel vselb vref q dout vdd vddc 0 vssb squef_core
xf0 sl ft0 squef_fuse r=100
xf1 sl ft1 squef_fuse r=3k
xf2 sl ft2 squef_fuse r=100
xf3 sl ft3 squef_fuse r=100
xsl sl vdd 0 0 sg13_hv_nmos w=48u l=0.45u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xvssb 0 vssb Rparasitic r=0.375
cq q 0 10f ; compare inputs
xdq dq dout vddc 0 sg13g2_buf_1

* seven more flip-flops on VREF, their cells intact and blown by turns
xcol1 vref pcg loadb saen q1 dout1 vdd vddc 0 other_column rfuse=9k
xcol2 vref pcg loadb saen q2 dout2 vdd vddc 0 other_column rfuse=100
xcol3 vref pcg loadb saen q3 dout3 vdd vddc 0 other_column rfuse=9k
xcol4 vref pcg loadb saen q4 dout4 vdd vddc 0 other_column rfuse=100
xcol5 vref pcg loadb saen q5 dout5 vdd vddc 0 other_column rfuse=9k
xcol6 vref pcg loadb saen q6 dout6 vdd vddc 0 other_column rfuse=100
xcol7 vref pcg loadb saen q7 dout7 vdd vddc 0 other_column rfuse=9k

* latch start opposite to the first read (0)
.ic v(q)={vdd} v(xdut.xsense_qb)=0

.control
set num_threads=1
save v(vdd) v(saen) v(q) v(xdut.bl) v(vref) v(xdut.xsense_gbl) v(xdut.xsense_gref) v(xdut.xsense_sa0) v(xdut.xsense_sa1)
+ v(xdut.xsense_tail) v(xdut.xsense_p0) v(xdut.xsense_p1)
tran 0.1n 125n

* Held difference at SAEN and at regeneration, each sense
let quarter = v(vdd)[0]/4
let half = v(vdd)[0]/2
let held = v(xdut.xsense_gbl) - v(xdut.xsense_gref)
let split = abs(v(xdut.xsense_sa0) - v(xdut.xsense_sa1))
let worst = 10
let i = 0
while i lt 2
  let start = 10n + i*60n + 20n
  let sampled = -100
  let tsplit = -1
  let left = -100
  let qv = -100
  meas tran tsaen when v(saen)=half rise=1 from=$&start
  meas tran sampled find held at=tsaen
  meas tran tsplit when split=quarter rise=1 from=$&tsaen
  meas tran left find held at=tsplit
  let tq = start + 30n
  meas tran qv find v(q) at=$&tq
  if sampled lt -50 or left lt -50 or tsplit lt 0 or qv lt -50
    echo "sense_margin: sense $&i not measured"
    quit 1
  end
  let share = left/sampled
  let sampled_mv = 1000*sampled
  let left_mv = 1000*left
  let regen_ns = 1e9*(tsplit - tsaen)
  echo "sense $&i: sampled $&sampled_mv mV, left $&left_mv mV after $&regen_ns ns, share $&share, Q $&qv"
  if share lt worst
    let worst = share
  end
  let i = i + 1
end
echo "share = $&worst"
.endc
.end
