* squef_sff at the verify tap, with its cell and read path

.option method=gear reltol=1e-4

* the column under test: four cells on its bit line, SL held at VSS by its driver
* Row 0 holds 9 kOhm and row 1 holds 3 kOhm, so one flip-flop reads both states in turn.
xsff bl vref pcg loadb saen q dout vdd vddc 0 squef_sff
xbit0 ft0 bl rwl0 0 0 squef_bit
xbit1 ft1 bl rwl1 0 0 squef_bit
xbit2 ft2 bl 0 0 0 squef_bit
xbit3 ft3 bl 0 0 0 squef_bit
xfuse0 sl ft0 squef_fuse r=9k rblow=9k
xfuse1 sl ft1 squef_fuse r=3k rblow=3k
xfuse2 sl ft2 squef_fuse r=100 rblow=100
xfuse3 sl ft3 squef_fuse r=100 rblow=100
xsldrv 0 vdd 0 vdd 0 sl 0 vdd 0 squef_sldrv
cwire bl 0 50f ; estimated bit-line wire
cq q 0 10f ; compare inputs
cdout dout 0 5f ; sequencer input

* the reference at the verify tap, loaded by seven more flip-flops
* Their bit lines stand for three intact and four blown cells.
.subckt bench_load VREF PCG LOADB SAEN VDD VDDC VSS rstate=100
xsff BL VREF PCG LOADB SAEN Q DOUT VDD VDDC VSS squef_sff
rstate BL VSS {rstate} ; cell, read path and fuse state
cbl BL VSS 250f ; cells and wire
cq Q VSS 10f ; compare inputs
cdout DOUT VSS 5f ; sequencer input
.ends bench_load

xvref loadb pcg vsel vselb vref vdd 0 squef_vref
xload1 vref pcg loadb saen vdd vddc 0 bench_load rstate=100
xload2 vref pcg loadb saen vdd vddc 0 bench_load rstate=9k
xload3 vref pcg loadb saen vdd vddc 0 bench_load rstate=100
xload4 vref pcg loadb saen vdd vddc 0 bench_load rstate=9k
xload5 vref pcg loadb saen vdd vddc 0 bench_load rstate=100
xload6 vref pcg loadb saen vdd vddc 0 bench_load rstate=9k
xload7 vref pcg loadb saen vdd vddc 0 bench_load rstate=9k

* supplies
vsupply vdd 0 {vdd}
vcore vddc 0 {vddc}

* controls from 300 Ohm sources with 1 ns edges, in the sequencer's phases for a verify
* Each pass: PCG and RWL at 0, loads at 10 ns, SAEN at 40 ns, loads off at 50 ns, SAEN and RWL
* off at 60 ns. The pass of row 1 starts at 70 ns.
vpcg pcgsrc 0 pwl(0 0 2n 0 3n {vdd} 12n {vdd} 13n 0 72n 0 73n {vdd} 82n {vdd} 83n 0)
rpcg pcgsrc pcg 300
vloadb loadbsrc 0 pwl(0 {vdd} 12n {vdd} 13n 0 52n 0 53n {vdd} 82n {vdd} 83n 0 122n 0 123n {vdd})
rloadb loadbsrc loadb 300
vsaen saensrc 0 pwl(0 0 42n 0 43n {vdd} 62n {vdd} 63n 0 112n 0 113n {vdd} 132n {vdd} 133n 0)
rsaen saensrc saen 300
vrwl0 rwl0src 0 pwl(0 0 2n 0 3n {vdd} 62n {vdd} 63n 0)
rrwl0 rwl0src rwl0 300
vrwl1 rwl1src 0 pwl(0 0 72n 0 73n {vdd} 132n {vdd} 133n 0)
rrwl1 rwl1src rwl1 300
vvsel vselsrc 0 {vdd}
rvsel vselsrc vsel 300
vvselb vselbsrc 0 0
rvselb vselbsrc vselb 300

* latch starts, each opposite to the first value that it must read
.ic v(q)=0 v(xsff.qb)={vdd}
.ic v(xload1.q)={vdd} v(xload1.xsff.qb)=0 v(xload2.q)=0 v(xload2.xsff.qb)={vdd}
.ic v(xload3.q)={vdd} v(xload3.xsff.qb)=0 v(xload4.q)=0 v(xload4.xsff.qb)={vdd}
.ic v(xload5.q)={vdd} v(xload5.xsff.qb)=0 v(xload6.q)=0 v(xload6.xsff.qb)={vdd}
.ic v(xload7.q)=0 v(xload7.xsff.qb)={vdd}

.control
set num_threads=1
save v(q) v(dout) v(bl) v(vref) v(saen) v(vdd) v(vddc)
tran 1n 140n

* read Q and DOUT after each pass, and the input difference as SAEN rises
let half = v(vdd)[0]/2
let halfcore = v(vddc)[0]/2
let q9k = -1
let q3k = -1
let dout9k = -1
let dout3k = -1
let dv9k = -1e6
let dv3k = -1e6
meas tran q9k find v(q) at=69n
meas tran q3k find v(q) at=139.9n
meas tran dout9k find v(dout) at=69n
meas tran dout3k find v(dout) at=139.9n
let difference = 1000*(v(bl) - v(vref))
meas tran dv9k find difference at=42n
meas tran dv3k find difference at=112n
if q9k lt 0 or q3k lt 0 or dout9k lt 0 or dout3k lt 0 or dv9k lt -1e5 or dv3k lt -1e5
  echo "sffv: a level was not measured"
  quit 1
end

* count wrong results, Q and DOUT alike
let errors = (q9k lt half) + (q3k gt half) + (dout9k lt halfcore) + (dout3k gt halfcore)
echo "errors = $&errors"
echo "dv9k_mv = $&dv9k"
echo "dv3k_mv = $&dv3k"
.endc
.end
