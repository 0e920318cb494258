* squef_sff input offset

.option method=gear reltol=1e-4
.param vdiff=0 tap=2

* supplies
vsupply vdd 0 {vdd}
vcore vddc 0 {vddc}

* inputs from 100 Ohm sources at a tap voltage
vbl blsrc 0 {vdd*tap/12 + vdiff/2}
rbl blsrc bl 100
vref refsrc 0 {vdd*tap/12 - vdiff/2}
rref refsrc vref 100

* controls
vsaen saensrc 0 pwl(0 0 5n 0 6n {vdd} 15n {vdd} 16n 0)
rsaen saensrc saen 300
rpcg pcg 0 300
rloadb loadb vdd 300

xsff bl vref pcg loadb saen q dout vdd vddc 0 squef_sff
cq q 0 10f
cdout dout 0 5f

.ic v(q)=0 v(xsff.qb)={vdd}

.control
set num_threads=1
save v(q) v(vdd)
set taps = ( 2 5 )
set names = ( sff_offset_mv sff_offset_verify_mv )
set i = 0
foreach tap $taps
  let next = $i + 1
  set i = "$&next"
  alterparam tap = $tap
  set lower = -0.1
  set upper = 0.1

* bisect on the input difference that flips Q
  repeat 12
    let mid = ($lower + $upper)/2
    set middle = "$&mid"
    alterparam vdiff = $middle
    reset
    tran 100p 20n
    let bit = v(q)[length(v(q))-1] gt v(vdd)[0]/2
    if bit
      set upper = $middle
    else
      set lower = $middle
    end
  end
  let offset = 1000*($lower + $upper)/2
  if abs(offset) lt 99
    echo "$names[$i] = $&offset"
  else
    echo "$names[$i]: no flip within 100 mV"
  end
end
.endc
.end
