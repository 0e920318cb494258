* squef_vref settling, kickback and string current

.option method=gear reltol=1e-4
.param vsel=0

* one sense flip-flop on a resistive bit line
.subckt bench_load VREF PCG LOADB SAEN VDD VDDC VSS
xsff BL VREF PCG LOADB SAEN Q DOUT VDD VDDC VSS squef_sff
rstate BL VSS 100 ; intact cell and read path
cbl BL VSS 200f ; estimated bit line
cq Q VSS 10f ; compare inputs
cdout DOUT VSS 5f ; sequencer input
.ends bench_load

* supplies, the reference and one flip-flop on their own
vsupply vdd 0 {vdd}
vstring vddref 0 {vdd}
vflipflop vddsff 0 {vdd}
vcore vddc 0 {vddc}

* controls from 300 Ohm sources with 1 ns edges
* SAEN rises half a clock after the loads at the read tap and one and a half clocks after them at
* the verify tap, as the sequencer sets it. The loads then stay on, so the string reaches its
* final level.
vpcg pcgsrc 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rpcg pcgsrc pcg 300
vloadb loadbsrc 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rloadb loadbsrc loadb 300
vsaen saensrc 0 pwl(0 0 {30n+20n*vsel} 0 {31n+20n*vsel} {vdd} {50n+20n*vsel} {vdd} {51n+20n*vsel} 0)
rsaen saensrc saen 300
vvsel vselsrc 0 {vdd*vsel}
rvsel vselsrc vsel 300
vvselb vselbsrc 0 {vdd*(1-vsel)}
rvselb vselbsrc vselb 300

* reference with eight sense flip-flops
xvref loadb pcg vsel vselb vref vddref 0 squef_vref
xload0 vref pcg loadb saen vddsff vddc 0 bench_load
xload1 vref pcg loadb saen vdd vddc 0 bench_load
xload2 vref pcg loadb saen vdd vddc 0 bench_load
xload3 vref pcg loadb saen vdd vddc 0 bench_load
xload4 vref pcg loadb saen vdd vddc 0 bench_load
xload5 vref pcg loadb saen vdd vddc 0 bench_load
xload6 vref pcg loadb saen vdd vddc 0 bench_load
xload7 vref pcg loadb saen vdd vddc 0 bench_load

* latch start states
.ic v(xload0.q)=0 v(xload0.xsff.qb)={vdd} v(xload1.q)=0 v(xload1.xsff.qb)={vdd}
.ic v(xload2.q)=0 v(xload2.xsff.qb)={vdd} v(xload3.q)=0 v(xload3.xsff.qb)={vdd}
.ic v(xload4.q)=0 v(xload4.xsff.qb)={vdd} v(xload5.q)=0 v(xload5.xsff.qb)={vdd}
.ic v(xload6.q)=0 v(xload6.xsff.qb)={vdd} v(xload7.q)=0 v(xload7.xsff.qb)={vdd}

.control
set num_threads=1
save v(vref) i(vstring) i(vflipflop)
set taps = ( read verify )
set selects = ( 0 1 )
set saentimes = ( 30n 50n )
set kickends = ( 35n 55n )
set levelnames = ( vref_read_v vref_verify_v )
set settlenames = ( vref_settle_read_pct vref_settle_verify_pct )
set kicknames = ( vref_kick_read_mv vref_kick_verify_mv )
set onnames = ( vref_ion_read_ua vref_ion_verify_ua )
set offnames = ( vref_ioff_read_na vref_ioff_verify_na )
set sffnames = ( vref_sff_ioff_read_na vref_sff_ioff_verify_na )
set i = 0
foreach tap $taps
  let next = $i + 1
  set i = "$&next"
  alterparam vsel = $selects[$i]
  reset
  tran 100p 240n

* measure the final level, the settling at SAEN, the kick and the currents
  let vfinal = -1
  let vsaen = -1
  let vpeak = -1
  let ioff = 1e3
  let ion = 1e3
  let isff = 1e3
  meas tran vfinal avg v(vref) from=230n to=240n
  meas tran vsaen find v(vref) at=$saentimes[$i]
  meas tran vpeak max v(vref) from=$saentimes[$i] to=$kickends[$i]
  meas tran ioff avg i(vstring) from=5n to=15n
  meas tran ion avg i(vstring) from=230n to=240n
  meas tran isff avg i(vflipflop) from=5n to=15n
  if vfinal le 0 or vsaen lt 0 or vpeak lt 0 or ioff gt 1 or ion gt 1 or isff gt 1
    echo "$tap: reference not measured"
    quit 1
  end
  let settle = 100*(vfinal - vsaen)/vfinal
  let kick = 1000*(vpeak - vsaen)
  let ioffna = -1e9*ioff
  let ionua = -1e6*ion
  let isffna = -1e9*isff
  echo "$levelnames[$i] = $&vfinal"
  echo "$settlenames[$i] = $&settle"
  echo "$kicknames[$i] = $&kick"
  echo "$onnames[$i] = $&ionua"
  echo "$offnames[$i] = $&ioffna"
  echo "$sffnames[$i] = $&isffna"
end
.endc
.end
