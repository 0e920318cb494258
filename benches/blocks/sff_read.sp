* squef_sff read and verify thresholds

* Go straight to gmin stepping for every operating point. The plain first Newton pass can overflow
* in the timer of the fuse model at -40 C and 3.6 V, which voids the run.
.option method=gear reltol=1e-4 noopiter
.param rdut=5k vsel=0 qinit=0

* one column: four cells on a bit line, the selected one in row 0, SL held at VSS by its driver
.subckt bench_column BL RWL PCG LOADB SAEN VREF Q DOUT VDD VDDC VSS rsel=100
xsff BL VREF PCG LOADB SAEN Q DOUT VDD VDDC VSS squef_sff
xbit0 FT0 BL RWL VSS VSS squef_bit
xbit1 FT1 BL VSS VSS VSS squef_bit
xbit2 FT2 BL VSS VSS VSS squef_bit
xbit3 FT3 BL VSS VSS VSS squef_bit
xfuse0 SL FT0 squef_fuse r={rsel}
xfuse1 SL FT1 squef_fuse r=100
xfuse2 SL FT2 squef_fuse r=100
xfuse3 SL FT3 squef_fuse r=100
xsldrv VSS VDD VSS VDD VSS SL VSS VDD VSS squef_sldrv
cwire BL VSS 50f ; estimated bit-line wire
cq Q VSS 10f ; compare inputs
cdout DOUT VSS 5f ; sequencer input
.ends bench_column

* supplies, column 0 on its own for the bit-line current
vsupply vdd 0 {vdd}
vbitline vddcol0 0 {vdd}
vcore vddc 0 {vddc}

* controls from 300 Ohm sources with 1 ns edges, in the sequencer's phases
* The loads turn on as PCG falls, SAEN rises 10 ns later (30 ns at the verify tap), the loads turn
* off 10 ns after SAEN, and RWL falls with SAEN.
vpcg pcgsrc 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rpcg pcgsrc pcg 300
vrwl rwlsrc 0 pwl(0 {vdd} {50n+20n*vsel} {vdd} {51n+20n*vsel} 0)
rrwl rwlsrc rwl 300
vloadb loadbsrc 0 pwl(0 {vdd} 20n {vdd} 21n 0 {40n+20n*vsel} 0 {41n+20n*vsel} {vdd})
rloadb loadbsrc loadb 300
vsaen saensrc 0 pwl(0 0 {30n+20n*vsel} 0 {31n+20n*vsel} {vdd} {50n+20n*vsel} {vdd} {51n+20n*vsel} 0)
rsaen saensrc saen 300
vvsel vselsrc 0 {vdd*vsel}
rvsel vselsrc vsel 300
vvselb vselbsrc 0 {vdd*(1-vsel)}
rvselb vselbsrc vselb 300

* reference and eight columns, column 0 under test, three intact and four blown beside it
xvref loadb pcg vsel vselb vref vdd 0 squef_vref
xcol0 bl0 rwl pcg loadb saen vref q0 dout0 vddcol0 vddc 0 bench_column rsel={rdut}
xcol1 bl1 rwl pcg loadb saen vref q1 dout1 vdd vddc 0 bench_column rsel=100
xcol2 bl2 rwl pcg loadb saen vref q2 dout2 vdd vddc 0 bench_column rsel=9k
xcol3 bl3 rwl pcg loadb saen vref q3 dout3 vdd vddc 0 bench_column rsel=100
xcol4 bl4 rwl pcg loadb saen vref q4 dout4 vdd vddc 0 bench_column rsel=9k
xcol5 bl5 rwl pcg loadb saen vref q5 dout5 vdd vddc 0 bench_column rsel=100
xcol6 bl6 rwl pcg loadb saen vref q6 dout6 vdd vddc 0 bench_column rsel=9k
xcol7 bl7 rwl pcg loadb saen vref q7 dout7 vdd vddc 0 bench_column rsel=9k

* latch start states, the neighbours opposite to the value that they read
.ic v(q0)={vdd*qinit} v(xcol0.xsff.qb)={vdd*(1-qinit)}
.ic v(q1)={vdd} v(xcol1.xsff.qb)=0
.ic v(q2)=0 v(xcol2.xsff.qb)={vdd}
.ic v(q3)={vdd} v(xcol3.xsff.qb)=0
.ic v(q4)=0 v(xcol4.xsff.qb)={vdd}
.ic v(q5)={vdd} v(xcol5.xsff.qb)=0
.ic v(q6)=0 v(xcol6.xsff.qb)={vdd}
.ic v(q7)=0 v(xcol7.xsff.qb)={vdd}

.control
set num_threads=1
save v(q0) v(dout0) v(saen) v(vdd) v(vddc) v(bl0) v(vref) i(vbitline)

* fixed states, each latch starting from the opposite value
set names = ( sff_q100 sff_q5k sff_v3k sff_v9k )
set states = ( 100 5000 3000 9000 )
set selects = ( 0 0 1 1 )
set starts = ( 1 0 1 0 )
set edges = ( fall rise fall rise )
set decision = 0
set i = 0
foreach name $names
  let next = $i + 1
  set i = "$&next"
  alterparam rdut = $states[$i]
  alterparam vsel = $selects[$i]
  alterparam qinit = $starts[$i]
  reset
  tran 100p 80n
  let qend = v(q0)[length(v(q0))-1]
  let doutend = v(dout0)[length(v(dout0))-1]
  let bit = qend gt v(vdd)[0]/2
  let doutbit = doutend gt v(vddc)[0]/2
  if bit ne doutbit
    echo "$name: Q and DOUT disagree"
    quit 1
  end
  echo "$name = $&bit"
  if $i eq 1
    let ibl = 1
    meas tran ibl avg i(vbitline) from=25n to=29n
    if ibl lt 0
      let iblma = -1000*ibl
      echo "sff_ibl_ma = $&iblma"
    end
  end
  if bit ne $starts[$i]
    let half = v(vdd)[0]/2
    let halfcore = v(vddc)[0]/2
    let tsaen = -1
    let tdout = -1
    meas tran tsaen when v(saen)=$&half rise=1
    meas tran tdout when v(dout0)=$&halfcore $edges[$i]=1
    if tsaen lt 0 or tdout lt 0
      echo "$name: decision time not measured"
      quit 1
    end
    let tdec = max($decision, (tdout - tsaen)*1e9)
    set decision = "$&tdec"
  end
end
if $decision gt 0
  echo "sff_tdec_ns = $decision"
end

* threshold search, latch starting at 0
alterparam qinit = 0
alterparam vsel = 0
set lower = 300
set upper = 4000
repeat 10
  let mid = ($lower + $upper)/2
  set middle = "$&mid"
  alterparam rdut = $middle
  reset
  tran 100p 80n
  let bit = v(q0)[length(v(q0))-1] gt v(vdd)[0]/2
  if bit
    set upper = $middle
  else
    set lower = $middle
  end
end
let dvth = -1e6
let before = 1000*(v(bl0) - v(vref))
meas tran dvth find before at=29.5n
let rth = ($lower + $upper)/2
if dvth gt -1e5
  echo "sff_rth_read_ohm = $&rth"
  echo "sff_dvth_read_mv = $&dvth"
end

alterparam vsel = 1
set lower = 2500
set upper = 12000
repeat 10
  let mid = ($lower + $upper)/2
  set middle = "$&mid"
  alterparam rdut = $middle
  reset
  tran 100p 80n
  let bit = v(q0)[length(v(q0))-1] gt v(vdd)[0]/2
  if bit
    set upper = $middle
  else
    set lower = $middle
  end
end
let dvth = -1e6
let before = 1000*(v(bl0) - v(vref))
meas tran dvth find before at=49.5n
let rth = ($lower + $upper)/2
if dvth gt -1e5
  echo "sff_rth_verify_ohm = $&rth"
  echo "sff_dvth_verify_mv = $&dvth"
end
.endc
.end
